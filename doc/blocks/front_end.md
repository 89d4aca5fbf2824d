# Front end, level shifter and steering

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

The block carries no wire estimates of its own: every bench that includes it simulates the netlist extracted from its layout (capacitance only). The lines between the blocks (S, SB, SWAP, SWAPB and the runs of VL and VR to the banks) get their estimates in `tobel_therm`, and `steering_tran` adds the same values.

A swap first pulls the node that is about to rise down by up to 15 mV, which is a third of the dVBE step that the swap makes anyway. We ran the front end and the steering by hand with the PTAT bias and the wire estimates of the top level (50 fF more on VL and VR, and on SWAP, SWAPB and LATCH). After a swap, VL and VR are back within 10 µV of their final values after 69 ns at tt, 72 ns at ff_hot and 110 ns at ss_cold, and within 1 µV after 200 ns at ss_cold. After a pointer move together with the return of the swap they take 38 to 48 ns. The banks of the integrators are open in the gaps, and whatever is left when the next phase closes settles with the bank attached.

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

A cross-coupled pair of long 0.3 × 2 µm PMOS pull-ups against 4 × 0.45 µm NMOS pull-downs, with an hv inverter on VDDD for the complement and an inverter on each output. The sizes come from the hardest case, sf at 3.6 V with a 1.08 V input at 0 °C. It draws no static current.

| port | level | meaning |
|---|---|---|
| VDDA, VDDD, VSSA | 3.3 V, 1.2 V, 0 V | supplies |
| IN | 0 / VDDD | from a kit sg13g2 buffer |
| OUT | 0 / VDDA | follows IN |
| OUTB | 0 / VDDA | complement of OUT |

## Steering

Each line has a jam latch and an output inverter. A transmission gate on LATCH and its complement writes PTR_k into the latch node while LATCH is high. The node drives an inverter that makes SB_k, and a weak inverter (0.3 × 4 µm NMOS, 0.3 × 2 µm PMOS) feeds SB_k back to the node, so the latch is static and holds for as long as needed. A second inverter makes S_k from SB_k, so S_k lags SB_k by one gate. Both lines are driven by full inverters, and the keeper never drives a line that leaves the block.

The pass gate overrides the keeper within a fraction of a nanosecond. In hand runs of `steering_tran` a LATCH pulse of 0.6 ns at half height still wrote every line at ss_cold and at five crossed corners (sf and fs at 3.0 V and 0 °C, fs at 3.0 V and 60 °C, sf at 3.6 V and 60 °C, fs at 3.6 V and 0 °C), against the 5 ns that `phase_gen` gives at its shortest. S and SB settle within 1 ns after LATCH rises, so they switch within the LATCH cluster of the rising gap.

One inverter for LATCHB is shared by the seven lines. The block has 58 MOS (the first steering, with its swap gates, had 116). Without the wire it puts about 14 fF on LATCH. The PTR, LATCH, S and SB lines get their wire estimates in `tobel_therm`, as for the front end.

After power-up the latches hold arbitrary values until the first LATCH pulse. S_k and SB_k are still complements, so each source sits on exactly one bus, but the unit bus can carry any number of sources until then.

| port | level | meaning |
|---|---|---|
| VDDA, VSSA | 3.3 V, 0 V | supply |
| PTR0 … PTR6 | 0 / VDDA | one-hot pointer from the level shifters |
| LATCH | 0 / VDDA | from `phase_gen`, latch transparent while high |
| S0 … S6, SB0 … SB6 | 0 / VDDA | S_k = latched PTR_k, SB_k its complement |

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

| bench | corner | figures |
|---|---|---|
| level_shifter_tran | tt | flips = 1, delay_rise_ns = 0.344, delay_fall_ns = 2.779 |
| level_shifter_tran | ss_cold | flips = 1, delay_rise_ns = 0.551, delay_fall_ns = 3.661 |
| level_shifter_tran | ff_hot | flips = 1, delay_rise_ns = 0.253, delay_fall_ns = 2.431 |
| level_shifter_tran, by hand | sf, 3.6 V, VDDD 1.08 V, 0 °C | flips = 1, delay_rise_ns = 0.471, delay_fall_ns = 2.713 |
| steering_tran | tt | wrong_outputs = 0 of 126, latch_to_s_rise_ns = 0.779, latch_to_s_fall_ns = 0.629 |
| steering_tran | ss_cold | wrong_outputs = 0 of 126, latch_to_s_rise_ns = 0.936, latch_to_s_fall_ns = 0.773 |
| steering_tran | ff_hot | wrong_outputs = 0 of 126, latch_to_s_rise_ns = 0.679, latch_to_s_fall_ns = 0.534 |
| steering_tran, by hand | sf, 3.0 V, 0 °C | wrong_outputs = 0 of 126, latch_to_s_rise_ns = 0.809, latch_to_s_fall_ns = 0.657 |
| steering_tran, by hand | fs, 3.0 V, 0 °C | wrong_outputs = 0 of 126, latch_to_s_rise_ns = 0.809, latch_to_s_fall_ns = 0.658 |
| steering_tran, by hand | sf, 3.6 V, 60 °C | wrong_outputs = 0 of 126, latch_to_s_rise_ns = 0.770, latch_to_s_fall_ns = 0.618 |
| steering_tran, by hand | fs, 3.6 V, 60 °C | wrong_outputs = 0 of 126, latch_to_s_rise_ns = 0.773, latch_to_s_fall_ns = 0.624 |
| steering_tran, by hand | sf, 3.6 V, 0 °C | wrong_outputs = 0 of 126, latch_to_s_rise_ns = 0.703, latch_to_s_fall_ns = 0.556 |
| steering_tran, by hand | fs, 3.0 V, 60 °C | wrong_outputs = 0 of 126, latch_to_s_rise_ns = 0.895, latch_to_s_fall_ns = 0.739 |
| steering_tran, by hand | ss, 3.6 V, 60 °C | wrong_outputs = 0 of 126, latch_to_s_rise_ns = 0.890, latch_to_s_fall_ns = 0.735 |
| steering_tran, by hand | ff, 3.0 V, 0 °C | wrong_outputs = 0 of 126, latch_to_s_rise_ns = 0.707, latch_to_s_fall_ns = 0.565 |

The hand run at sf used typical resistors, capacitors and HBTs, and the kit buffer at the same MOS corner. At that corner the shifter still flips with VDDD at 0.8 V (5.4 and 10.9 ns) and fails at 0.7 V.

The `steering_tran` hand runs used typical resistors, capacitors and HBTs. Each LATCH pulse is 5 ns at half height with 0.5 ns edges, fed through 1 kOhm, and the pointer walks over all seven lines before every line is turned against the latched value for a hold of 125 µs.
