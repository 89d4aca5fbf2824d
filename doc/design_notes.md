# Design notes

Each design failure met so far, with its cause and its fix. Figures name the bench and corner that made them, and all of them come from the schematic.

## Bias, comparator and phase generator

- The first start-up pull-up was a single `w=0.3u l=10u` PMOS with its gate at ground. It carried about 6 uA, more than the detector could sink, so the start-up devices stayed on and the loop settled at 5 uA a unit. The pull-up is now a stack of six and the detector is 25 times the reference diode.
- With the start-up branch disabled, the core still left the zero state at ss_cold in simulation, in 212 us from a forced-off state, through leakage. With the branch it starts in 23 us from the same state, and a 2 ms supply ramp at ss_cold also starts cleanly. We do not rely on the leakage.
- In an ngspice .control block `>` in a `let` is taken as output redirection, so comparisons must use `gt` and `lt`. `&` is a logical AND and does not join vectors.
- signoff reads both the `meas` line and the `echo` line when they share a name, so the raw measures are named `m_...` and only the scaled figure carries the row's name.
- A failed operating point leaves the comparator's SR latch metastable at time zero. The first strobe sets it, and the bench ignores the bit before it.

## Front end, level shifter and steering

- The first steering switches were PMOS pairs. With their bodies at VDDA their threshold at ss_cold was about 1.3 V, so the switch sat in saturation and held the cascode drain at 1.36 V, only 0.2 V below the edge of the cascode's saturation with a low VBPC. The switches became transmission gates, and the cascode drain now sits 1 mV above VBE.
- The first draft of the steering mux passed q while SWAP was low, which inverts every line. It was found by reading the netlist and fixed by swapping the mux gate lines. `steering_tran` counts such errors (a copy with the latch enable inverted reads 16 wrong outputs of 112).
- The bias stand-in used before `bias.spice` existed gave 0.69 µA with 1.2 MΩ because its two VSG drops were larger than estimated. It was cut to about 0.7 MΩ (0.93 µA at tt). The benches now use `bias`.
- In an ngspice control block, `<` and `>` inside `let` are taken as redirection, which made the first `flips` expression write a file named `0.1` and leave `flips` undefined. The benches use `lt` and `gt`.
- Vectors made with `let` belong to the plot that was current, so they vanish after the next `dc` or `op`. The sweep and `dem` decks refer to earlier results by plot name (`{$one}.v(vl)`, `{$table}.vbe`).
- A shifter that never flips would leave the delay measures undefined. `level_shifter_tran` prints `flips` first from fixed-time levels and measures the delays only when it flipped.

## Integrators

- The first integrator_tran run started from a DC point with vctl fixed but the outputs free. The outputs came up at 1.73 and 2.29 V and took more than five cycles to come back to 1.2 V. The run now starts with `.ic` on vctl and on the outputs, and the CMFB's sampled caps grew from 8 x 8 to 12 x 12 um, the size of the sense caps. A hand run of the same deck at tt with a 10 us supply ramp from 0 V and no `.ic` at all shows what a conversion bench will see: OTA1's output common mode starts at 0.89 V and is within 20 mV of its final 1.21 V after four cycles, OTA2's starts at 1.18 V, and every w1 and w2 step matches the run with `.ic` within 1e-4 of the step. A conversion bench therefore needs no initial conditions for the integrators.
- The first ota_loops transient stopped with "timestep too small" at node ib1 when IRST fell, while the freeze branches (source and 1 GH inductor) were closed. Opening them during the transient with a 1e15 Ohm resistor and closing them only for the AC runs fixed it.
- The common-mode loop runs wholly inside the OTA, so it has no break point at a port. The OTA got a small rppd between vctl and the sink gates, and the bench reaches both ends by their flattened names.
- With the dummy VBE cap hardwired to EL, w1 drifted by 2.5e-5 V a cycle with no input, because only the XN side carried the VBE switches and their charge. The dummy now has the same switches (always to EL), which brought the drift down to 7e-6 V a cycle. Integrator 2's dummies got the same switches.
- ota2 first had 4.7 mV of offset (sigma), mostly from its NMOS sinks, which would cost about 8.6e-4 in mu. Larger sinks, loads and input pair brought it to 1.3 mV and raised its gain from 76.5 to 86.7 dB.
- In the ngspice control language, vectors made in the transient plot are lost once the AC runs open their own plots. The settled values are copied into variables with `set` before the AC runs.
