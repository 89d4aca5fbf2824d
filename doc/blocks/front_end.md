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

Every 1.2 V control line that enters the macro goes through one `level_shifter`: the seven pointer lines, the integrator reset and the clock. A cross-coupled pair of 0.4 × 1 µm PMOS pull-ups sits against 10 × 0.45 µm NMOS pull-downs (two fingers), with an hv inverter on VDDD for the input's complement and one inverter on the core node. The ratio comes from the hardest case for the flip, sf at 3.6 V with a 1.08 V input at 0 °C, where the pull-downs see a weak gate and the pull-ups are strong. It draws no static current and has 8 MOS.

The shifters drive their lines themselves. OUT is the inverter's output and OUTB the core node, so each shifter gives a line and its complement without a further gate:

| shifter | IN from the logic | OUT drives | OUTB drives |
|---|---|---|---|
| pointer k (seven) | ptr[k] | S_k, the unit-bus switch (NMOS 0.5/0.45 µm) and 20 fF of wire | SB_k, the six-bus switch (NMOS 0.5/0.45 µm) and 20 fF |
| reset | int_rst | IRST, four NMOS 0.5/0.45 µm in `sc_int1` and `sc_int2` and 50 fF | IRSTB, four PMOS 1/0.4 µm and 50 fF |
| clock | clk | CLK_HV into `phase_gen` and 20 fF | nothing beyond its own 2 fF |

The logic registers ptr and int_rst on the latch pulse in the rising gap, so S, SB, IRST and IRSTB move there, a few nanoseconds after the pulse. On the chip each output leaves the logic from a kit cell, so `level_shifter_tran` drives each shifter from a `sg13g2_buf_1` through 5 fF of wire. The conversion deck leaves those drivers out and feeds the shifters straight from the co-simulated logic.

OUTB rises through one pull-up alone, so it is the slower edge: about 3 ns from 10 to 90 % on SB_k at tt and 3.4 ns at ss_cold, and OUT falls once OUTB has passed the inverter's threshold. When IN rises, the pull-down takes OUTB down within 0.6 ns and OUT follows within a nanosecond. The pull-ups were 0.3 × 2 µm against 4 × 0.45 µm before, and SB_k then rose in 6 to 10 ns and IRSTB in 12 to 19 ns, which kept the conversion's step short for longer after each pointer change. Both sides grew together, so the ratio that flips at sf is kept.

On the pointer lines this gives a short overlap as the pointer leaves source k (SB_k is on before S_k is off) and a shorter gap as it arrives. With the switch gates counted as on above 1.3 V (the buses sit near 0.7 V), the overlap is 0.57 to 0.69 ns and the gap 0.07 to 0.18 ns at tt, ss_cold and ff_hot. During the overlap the source feeds both buses through two 0.5 µm switches, and during the gap its drain rises slightly, both far inside the gap and long before the integrators' banks close again.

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

`level_shifter_tran` drives one shifter of each kind (S and SB, IRST and IRSTB, CLK_HV) from its own kit buffer and prints every delay from the buffer's output at half swing. The table gives the range over the three kinds of line, in ns, from `signoff sim` of the project configuration at tt, ss_cold and ff_hot and of `benches/crossed_corners.toml` at the crossed corners (`make crossed_corners`), all on the sizes above. The sf_cold corner of the shifter's own configuration is the sf_hv_cold corner here.

| corner | IN↑ to OUT↑ | IN↓ to OUT↓ | IN↓ to OUTB↑ | IN↑ to OUTB↓ |
|---|---|---|---|---|
| tt | 0.36 to 0.65 | 1.88 to 4.34 | 1.56 to 3.81 | 0.15 to 0.33 |
| ss_cold | 0.55 to 1.09 | 2.96 to 5.82 | 2.59 to 5.18 | 0.26 to 0.60 |
| ff_hot | 0.27 to 0.47 | 1.48 to 3.72 | 1.18 to 3.23 | 0.10 to 0.22 |
| sf_hv_cold | 0.43 to 0.91 | 2.04 to 4.06 | 1.74 to 3.51 | 0.22 to 0.55 |
| fs_lv_hot | 0.33 to 0.57 | 1.97 to 5.11 | 1.62 to 4.57 | 0.11 to 0.24 |
| ss_hv_hot | 0.59 to 1.22 | 2.82 to 5.63 | 2.45 to 4.99 | 0.29 to 0.71 |
| ff_lv_cold | 0.24 to 0.42 | 1.46 to 3.73 | 1.17 to 3.27 | 0.08 to 0.18 |
| ss_cold_bcs | 0.55 to 1.09 | 2.96 to 5.82 | 2.59 to 5.18 | 0.26 to 0.60 |
| ff_hot_wcs | 0.27 to 0.47 | 1.48 to 3.72 | 1.18 to 3.23 | 0.10 to 0.22 |

Every shifter flips at every corner (`flips = 1`), and the slowest delay, 5.8 ns, leaves most of the 20 ns limit. The CLK_HV load is the gates on the phase generator's input.
