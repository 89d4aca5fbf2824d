# Front end, level shifter and steering

## Front end

Each of the seven unit sources is one `sg13_hv_pmos` of 2 × 10 µm with its own 2 × 2 µm cascode, the same pair as in `ptat_core`, so every unit carries the core's branch current. The cascode drain goes to QL or QR through a transmission gate. S_k high closes the gate to VL and SB_k high the one to VR. Near VBE the NMOS half does the work, because the PMOS half has its body at VDDA and stays nearly off at 0.6 V. The drop across the gate is about 1 mV at one unit.

QL and QR are npn13G2 with Nx = 8, collector tied to base. At Nx = 8 the emitter resistance is about 3.6 Ω, so the ohmic part of dVBE between one and six units is about 18 µV (23 µV with the wcs resistances). Nx = 4 would give 36 µV typical and 45 µV at wcs. A three-term fit of the `dem` points recovers this resistance (3.3 to 3.8 Ω in the tt samples) and moves the residue by at most 1 nV against the plain fit, so `tobel.dem_post` fits VBE against ln(IE) only.

At ss_cold (3.0 V, 0 °C) with the PTAT bias, a unit carries 0.83 µA, the unit source drain sits at 2.43 V and the cascode drain at 0.66 V with VBPC at 1.22 V, so both PMOS devices are saturated with more than 1 V to spare.

| port | level | meaning |
|---|---|---|
| VDDA, VSSA | 3.0 to 3.6 V, 0 V | supply |
| VBP, VBPC | from `bias` | unit source and cascode gates |
| S0 … S6 | 0 / VDDA | high steers source k to QL |
| SB0 … SB6 | 0 / VDDA | complement of S_k, high steers source k to QR |
| VL, VR | about 0.55 to 0.70 V | collector and base of QL and QR |
| EL, ER | 0 V | emitters, joined to VSSA by their own wire at the top |

## Level shifter

A cross-coupled pair of long 0.3 × 2 µm PMOS pull-ups against 4 × 0.45 µm NMOS pull-downs, with an hv inverter on VDDD for the complement and an inverter on each output. The sizes come from the hardest case, sf at 3.6 V with a 1.08 V input at 0 °C. It draws no static current.

| port | level | meaning |
|---|---|---|
| VDDA, VDDD, VSSA | 3.3 V, 1.2 V, 0 V | supplies |
| IN | 0 / VDDD | from a kit sg13g2 buffer |
| OUT | 0 / VDDA | follows IN |
| OUTB | 0 / VDDA | complement of OUT |

## Steering

Each line has a transmission-gate latch (transparent while LATCH is high, feedback gate closed while it is low) followed by a transmission-gate mux that picks q or its complement by SWAP, and two inverters that make S_k and SB_k. SB_k therefore lags S_k by one inverter delay. The outputs drive the front-end gates directly.

| port | level | meaning |
|---|---|---|
| VDDA, VSSA | 3.3 V, 0 V | supply |
| PTR0 … PTR6 | 0 / VDDA | one-hot pointer from the level shifters |
| SWAP | 0 / VDDA | from phase_gen, inverts every line while high |
| LATCH | 0 / VDDA | from phase_gen, latch transparent while high |
| S0 … S6, SB0 … SB6 | 0 / VDDA | S_k = latched PTR_k XOR SWAP, SB_k its complement |

## Results

`front_end_sweep`, pointer at source 0, fed by `bias`. VBE is QL at one unit and dVBE is QL at six units minus QL at one unit, both in volts.

| temp (°C) | VBE tt | dVBE tt | VBE ss_cold | dVBE ss_cold | VBE ff_hot | dVBE ff_hot |
|---|---|---|---|---|---|---|
| 0 | 0.650739 | 0.0429766 | 0.655657 | 0.0429819 | 0.647728 | 0.0429715 |
| 10 | 0.635827 | 0.0446249 | 0.640932 | 0.0446305 | 0.632703 | 0.0446196 |
| 20 | 0.620822 | 0.0462786 | 0.626114 | 0.0462844 | 0.617583 | 0.0462731 |
| 30 | 0.605724 | 0.0479376 | 0.611203 | 0.0479436 | 0.602370 | 0.0479319 |
| 40 | 0.590533 | 0.0496019 | 0.596201 | 0.0496081 | 0.587065 | 0.0495961 |
| 50 | 0.575251 | 0.0512716 | 0.581107 | 0.0512780 | 0.571667 | 0.0512656 |
| 60 | 0.559878 | 0.0529466 | 0.565923 | 0.0529532 | 0.556179 | 0.0529404 |

dVBE is 1.9 % above kT/q·ln 6, which is the emission coefficient of the model (nf = 1.018) plus the ohmic term. From the tt end points, VBE falls by 1.514 mV/K and dVBE rises by 0.166 mV/K, so a flat VBE + α·dVBE needs α of about 9.1.

`dem`, 20 mismatch samples at tt, 0 and 60 °C: the largest `dvbe_error_uv` is 0.32 µV (limit 20 µV), and `fixed_error_uv` has a spread of 101 µV at 0 °C and 104 µV at 60 °C. Three samples each at ss_cold and ff_hot stay below 0.36 µV.

| bench | corner | figures |
|---|---|---|
| level_shifter_tran | tt | flips = 1, delay_rise_ns = 0.344, delay_fall_ns = 2.779 |
| level_shifter_tran | ss_cold | flips = 1, delay_rise_ns = 0.551, delay_fall_ns = 3.661 |
| level_shifter_tran | ff_hot | flips = 1, delay_rise_ns = 0.253, delay_fall_ns = 2.431 |
| level_shifter_tran, by hand | sf, 3.6 V, VDDD 1.08 V, 0 °C | flips = 1, delay_rise_ns = 0.471, delay_fall_ns = 2.713 |
| steering_tran | tt | wrong_outputs = 0 of 112, delay_latch_ns = 1.125, delay_swap_ns = 0.370 |
| steering_tran | ss_cold | wrong_outputs = 0 of 112, delay_latch_ns = 1.328, delay_swap_ns = 0.490 |
| steering_tran | ff_hot | wrong_outputs = 0 of 112, delay_latch_ns = 1.005, delay_swap_ns = 0.307 |

The hand run at sf used typical resistors, capacitors and HBTs, and the kit buffer at the same MOS corner. At that corner the shifter still flips with VDDD at 0.8 V (5.4 and 10.9 ns) and fails at 0.7 V.
