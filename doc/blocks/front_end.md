# Front end and level shifter

## Front end

Each of the seven unit sources is two half branches in parallel, each a 1 × 10 µm `sg13_hv_pmos` with its own 1 × 2 µm cascode, so a unit has the area of the 2 × 10 µm source and 2 × 2 µm cascode of `ptat_core`. At the same gate voltages the 1 µm wide halves carry about 4 % more than the core's branch current (their narrower width shifts the threshold), which raises VBE by about 1 mV and leaves the 1 : 6 ratio, and so dVBE, as it was. The halves exist for the layout: they sit on either side of the array's centre (below). The cascode drain of source k goes through one NMOS to the unit bus (S_k high) or through another to the six-unit bus (SB_k high). A source therefore only changes its bus when the pointer moves. A PMOS beside these NMOS would stay off at VBE with its body at VDDA, so each selector is a single NMOS.

A crossbar of four NMOS switches joins the two buses to QL and QR. With SWAP low the unit bus goes to VL and the six-unit bus to VR, and with SWAP high the two are crossed. A swap thus moves four gates on two lines (SWAP, SWAPB) instead of fourteen steering lines. We tried transmission gates here too, but their PMOS halves stay off at VBE and did not change the swap glitch on VL and VR, so they were left out. SWAP and SWAPB each carry two gates, about 4 fF without the wire. The block has 46 MOS and the two npn13G2 in the schematic (the first front end had 42 MOS, the one before the layout 32); the layout adds 44 dummy PMOS, which the extracted netlist carries with every terminal on VDDA.

The sources are current outputs, so the series resistance of two switches only adds a drop and does not change the currents. At six units the selector and the crossbar drop 14 to 18 mV together (`switch_drop_mv`), of which the crossbar takes about 10 mV.

QL and QR are npn13G2 with Nx = 8, collector tied to base. At Nx = 8 the emitter resistance is about 3.6 Ω, so the ohmic part of dVBE between one and six units is about 18 µV (23 µV with the wcs resistances). Nx = 4 would give 36 µV typical and 45 µV at wcs. A three-term fit of the `dem` points recovers this resistance (3.3 to 3.8 Ω in the tt samples) and moves the residue by at most 1 nV against the plain fit, so `tobel.dem_post` fits VBE against ln(IE) only.

The worst headroom is at ss_cold (3.0 V, 0 °C) with six units through both switches into a cold transistor. There VL is 0.699 V, the six-unit bus 0.708 V and the cascode drains 0.712 V, so every cascode has 1.53 V above its saturation voltage. Every unit source has 0.22 V above its own, which is set by VBPC from the bias and not by the front end. `front_end_sweep` prints both margins at each corner.

| port | level | meaning |
|---|---|---|
| VDDA, VSSA | 3.0 to 3.6 V, 0 V | supply |
| VBP, VBPC | from `bias` | unit source and cascode gates |
| S0 … S6 | 0 / VDDA | high puts source k on the unit bus |
| SB0 … SB6 | 0 / VDDA | complement of S_k, high puts source k on the six-unit bus |
| SWAP, SWAPB | 0 / VDDA | from `phase_gen`, SWAP low joins the unit bus to VL and the six-unit bus to VR, SWAP high crosses them |
| VL, VR | about 0.55 to 0.70 V | collector and base of QL and QR |
| EL, ER | 0 V | emitters, joined to VSSA by their own wire at the top |

The block carries no wire estimates of its own: every bench that includes it simulates the netlist extracted from its layout (capacitance only). The lines between the blocks (S, SB, SWAP, SWAPB and the runs of VL and VR to the banks) get their estimates in `tobel_therm`, and `level_shifter_tran` puts the same 20 fF on S and SB.

A swap first pulls the node that is about to rise down by up to 15 mV, which is a third of the dVBE step that the swap makes anyway. We ran the front end and the 3.3 V pointer latches of that time by hand with the PTAT bias and the wire estimates of the top level (50 fF more on VL and VR, and on SWAP, SWAPB and LATCH). After a swap, VL and VR are back within 10 µV of their final values after 69 ns at tt, 72 ns at ff_hot and 110 ns at ss_cold, and within 1 µV after 200 ns at ss_cold. After a pointer move together with the return of the swap they take 38 to 48 ns. The banks of the integrators are open in the gaps, and whatever is left when the next phase closes settles with the bank attached.

## Layout

`layout/front_end.py` draws the block from the kit's PCells with plain klayout.db (`make layout`, build/gds/front_end.gds, not committed; `make layout_png` renders doc/plots/front_end_layout.png). It places and wires this one block:

![front end layout](../plots/front_end_layout.png)

- The unit-source array, in an n-well with an n-tap ring, has four rows of nine columns. A column is one half branch: the 1/10 source and its 1/2 cascode side by side, every device in the same orientation. Row A holds the halves of units 0 to 6 in columns 1 to 7 and row B those of units 6 to 0, so the two halves of unit k lie point-symmetric about the centre column and every unit's centroid is the array's centre. The end columns of rows A and B and the whole top and bottom rows are dummy half branches with gate, source and drain on VDDA, so every unit has drawn neighbours on every side.
- VBP and VBPC run on Metal2 under the gates of rows A and B and join two Metal3 risers at the left, where they are labelled.
- Between rows A and B a channel of seven Metal2 tracks carries d0 … d6 to the switches. Each cascode drain rises on Metal3 to its track; in row B the riser stands 0.65 µm to the right of the drain strip, because in a column the unit of row A may have the lower track.
- The steering switches stand beside the array, one column a unit (the unit-bus switch above the channel, the six-bus switch below), then the crossbar's two columns. Their gates leave on Metal3 to the top (S_k, SWAPB, SWAP) and bottom (SB_k) edges.
- The npn13G2 pair lies side by side in the same orientation, collector and base tied on Metal1 at the left end. VL reaches QL on Metal2, VR reaches QR on Metal4 over QL, and each emitter leaves on a Metal3 wire of its own to the bottom edge (EL, ER).
- A p-tap ring (VSSA) surrounds the block. Every port is labelled on metal in the top cell.

`signoff/front_end.toml` judges the drawn block: the kit's DRC deck, LVS against `circuits/front_end.spice` (the dummies, shorted, are dropped), capacitance-only extraction, and the DEM row on the extracted netlist at every corner, with the fixed-source spread beside it. Its area is recorded as `front_end_area`. A planted fault (a cascode gate left off the VBPC line by a slip in the script) must fail LVS.

## Level shifter

Every 1.2 V control line that enters the macro goes through one `level_shifter`: the seven pointer lines, the integrator reset and the clock. A cross-coupled pair of long 0.3 × 2 µm PMOS pull-ups sits against 4 × 0.45 µm NMOS pull-downs, with an hv inverter on VDDD for the input's complement and one inverter on the core node. The sizes come from the hardest case for the flip, sf at 3.6 V with a 1.08 V input at 0 °C, where the pull-downs see a weak gate and the pull-ups are strong. It draws no static current and has 8 MOS.

The shifters drive their lines themselves. OUT is the inverter's output and OUTB the core node, so each shifter gives a line and its complement without a further gate:

| shifter | IN from the logic | OUT drives | OUTB drives |
|---|---|---|---|
| pointer k (seven) | ptr[k] | S_k, the unit-bus switch (NMOS 0.5/0.45 µm) and 20 fF of wire | SB_k, the six-bus switch (NMOS 0.5/0.45 µm) and 20 fF |
| reset | int_rst | IRST, four NMOS 0.5/0.45 µm in `sc_int1` and `sc_int2` and 50 fF | IRSTB, four PMOS 1/0.4 µm and 50 fF |
| clock | clk | CLK_HV into `phase_gen` and 20 fF | nothing beyond its own 2 fF |

The logic registers ptr and int_rst on the latch pulse in the rising gap, so S, SB, IRST and IRSTB move there, a few nanoseconds after the pulse. On the chip each output leaves the logic from a kit cell, so `level_shifter_tran` drives each shifter from a `sg13g2_buf_1` through 5 fF of wire. The conversion deck leaves those drivers out and feeds the shifters straight from the co-simulated logic.

OUTB rises through one 0.3 × 2 µm pull-up alone, so it is the slow edge. When IN falls, OUTB climbs in 6 to 10 ns (10 to 90 %) on SB and 12 to 19 ns on IRSTB, and OUT falls once OUTB has passed the inverter's threshold. When IN rises, the 4 µm pull-down takes OUTB down within 2 ns and OUT follows within a nanosecond. A wider pull-up would shorten the rise but would fight the pull-down at the sf corner, and no delay exceeds 11 ns against the 20 ns limit, so the sizes were kept.

On the pointer lines this gives a short overlap as the pointer leaves source k (SB_k is on before S_k is off) and a shorter gap as it arrives. With the switch gates counted as on above 1.3 V (the buses sit near 0.7 V), the overlap is 0.9 to 1.4 ns and the gap 0.02 to 0.22 ns at tt, ss_cold, ff_hot and sf_cold. During the overlap the source feeds both buses through two 0.5 µm switches, and during the gap its drain rises slightly, both far inside the gap and long before the integrators' banks close again.

| port | level | meaning |
|---|---|---|
| VDDA, VDDD, VSSA | 3.3 V, 1.2 V, 0 V | supplies |
| IN | 0 / VDDD | from a logic output |
| OUT | 0 / VDDA | follows IN |
| OUTB | 0 / VDDA | complement of OUT, the core node |

## Results

`front_end_sweep`, pointer at source 0, fed by `bias`, run with `--schematic` (`make front_end_sweep CORNER=...`) because it probes devices by their schematic names. VBE is QL at one unit (SWAP low) and dVBE is QL at six units (SWAP high) minus QL at one unit, both in volts. These runs have the units in halves; the earlier 2/10 µm units gave VBE about 1.06 mV lower and the same dVBE within 1 µV (0.620822 V and 0.0462786 V at tt, 20 °C).

| temp (°C) | VBE tt | dVBE tt | VBE ss_cold | dVBE ss_cold | VBE ff_hot | dVBE ff_hot |
|---|---|---|---|---|---|---|
| 0 | 0.65182 | 0.042977 | 0.65674 | 0.042983 | 0.6488 | 0.042972 |
| 10 | 0.63689 | 0.044626 | 0.642 | 0.044631 | 0.63376 | 0.04462 |
| 20 | 0.62188 | 0.046279 | 0.62717 | 0.046285 | 0.61863 | 0.046274 |
| 30 | 0.60676 | 0.047938 | 0.61224 | 0.047944 | 0.6034 | 0.047933 |
| 40 | 0.59156 | 0.049603 | 0.59722 | 0.049609 | 0.58808 | 0.049597 |
| 50 | 0.57626 | 0.051272 | 0.58211 | 0.051279 | 0.57267 | 0.051266 |
| 60 | 0.56087 | 0.052947 | 0.56691 | 0.052954 | 0.55716 | 0.052941 |

dVBE is 1.9 % above kT/q·ln 6, which is the emission coefficient of the model (nf = 1.018) plus the ohmic term. From the tt end points, VBE falls by 1.516 mV/K and dVBE rises by 0.166 mV/K, so a flat VBE + α·dVBE needs α of about 9.1.

The first front end, which steered each source straight to QL or QR through transmission gates, gave the same figures within 0.03 µV except at ff_hot. There VBE is now 0.14 to 0.49 µV lower and dVBE 0.12 to 0.41 µV higher from 0 to 60 °C. The PMOS halves of the old gates leaked from their wells at VDDA into VL and VR. At 60 °C the current that reached QL beyond its own source was 19.8 pA, and it is now -0.6 pA, so the new figures are the closer ones.

| corner | source_margin_v | cascode_margin_v | switch_drop_mv |
|---|---|---|---|
| tt | 0.263 | 1.752 | 15.2 |
| ss_cold | 0.220 | 1.526 | 13.8 |
| ff_hot | 0.323 | 1.946 | 17.6 |

`dem`, 20 mismatch samples at 0 and 60 °C. The residue is the largest `dvbe_error_uv` (limit 20 µV), and the spread is the sigma of `fixed_error_uv`. On the extracted layout, from `signoff run signoff/front_end.toml` in `.ci/run` on a clean clone of the commit that drew it:

| corner | residue at 0 °C (µV) | residue at 60 °C (µV) | spread at 0 °C (µV) | spread at 60 °C (µV) |
|---|---|---|---|---|
| tt | 0.418 | 0.404 | 103.6 | 114.3 |
| ss_cold | 0.442 | 0.421 | 105.1 | 115.7 |
| ff_hot | 0.383 | 0.381 | 101.8 | 112.7 |

An earlier schematic, with one 2/10 µm device a unit and wire estimates, from `signoff sim` at each corner at an earlier stage of the design (the last schematic runs, after the mends of the bias op-amp and OTA2, gave 0.536 µV at worst, `doc/design_notes.md`):

| corner | residue at 0 °C (µV) | residue at 60 °C (µV) | spread at 0 °C (µV) | spread at 60 °C (µV) |
|---|---|---|---|---|
| tt | 0.340 | 0.331 | 103 | 108 |
| ss_cold | 0.356 | 0.341 | 105 | 110 |
| ff_hot | 0.309 | 0.315 | 101 | 105 |

`level_shifter_tran` drives one shifter of each kind from its own kit buffer and prints every delay from the buffer's output at half swing, and the edges from 10 to 90 %. The tt, ss_cold and ff_hot rows are from `signoff sim` of the project configuration, sf_cold (sf, 3.6 V, VDDD 1.08 V, 0 °C) from `signoff run signoff/level_shifter.toml`, and fs_lv_hot (fs, 3.0 V, VDDD 1.32 V, 60 °C) from `signoff sim` of `benches/crossed_corners.toml`, the slowest corner found for the pull-up. All in ns.

| corner | line | IN↑ to OUT↑ | IN↓ to OUT↓ | IN↑ to OUTB↓ | IN↓ to OUTB↑ | OUT rise, fall | OUTB rise, fall |
|---|---|---|---|---|---|---|---|
| tt | S, SB | 0.55 | 4.90 | 0.34 | 4.70 | 0.27, 1.31 | 7.49, 0.49 |
| tt | IRST, IRSTB | 1.02 | 8.70 | 0.58 | 8.18 | 0.59, 2.62 | 14.42, 0.92 |
| tt | CLK_HV | 0.41 | 2.82 | 0.18 | 2.41 | 0.39, 0.97 | 3.00, 0.21 |
| ss_cold | S, SB | 0.94 | 6.02 | 0.61 | 5.76 | 0.41, 1.30 | 8.19, 0.96 |
| ss_cold | IRST, IRSTB | 1.76 | 10.34 | 1.07 | 9.70 | 0.88, 2.65 | 15.97, 1.79 |
| ss_cold | CLK_HV | 0.63 | 3.65 | 0.31 | 3.19 | 0.51, 0.99 | 3.20, 0.39 |
| ff_hot | S, SB | 0.39 | 4.46 | 0.24 | 4.27 | 0.21, 1.38 | 7.21, 0.34 |
| ff_hot | IRST, IRSTB | 0.73 | 8.00 | 0.40 | 7.50 | 0.46, 2.70 | 13.75, 0.64 |
| ff_hot | CLK_HV | 0.31 | 2.49 | 0.12 | 2.11 | 0.33, 0.97 | 2.94, 0.15 |
| sf_cold | S, SB | 0.83 | 4.37 | 0.59 | 4.08 | 0.36, 1.12 | 6.05, 0.99 |
| sf_cold | IRST, IRSTB | 1.55 | 7.50 | 1.04 | 6.83 | 0.75, 2.24 | 11.61, 1.81 |
| sf_cold | CLK_HV | 0.53 | 2.68 | 0.28 | 2.28 | 0.37, 0.84 | 2.45, 0.41 |
| fs_lv_hot | S, SB | 0.43 | 5.99 | 0.24 | 5.90 | 0.27, 1.60 | 9.63, 0.31 |
| fs_lv_hot | IRST, IRSTB | 0.82 | 10.84 | 0.39 | 10.48 | 0.61, 3.18 | 18.60, 0.59 |
| fs_lv_hot | CLK_HV | 0.39 | 3.29 | 0.13 | 2.86 | 0.47, 1.15 | 3.80, 0.15 |

Every shifter flips at every corner above (`flips = 1`). The overlap of S_k and SB_k above 1.3 V is 1.16 ns at tt, 0.93 ns at ss_cold, 1.37 ns at ff_hot and 1.28 ns at sf_cold, and the gap below it 0.11, 0.22, 0.07 and 0.02 ns. The CLK_HV load is the three gates on the present `phase_gen` input (PMOS 2, 2 and 4 µm, NMOS 1, 2 and 1 µm).
