# Design notes

Each design failure met so far, with its cause and its fix. Figures name the bench and corner that made them. They come from the schematic, except those that say they come from the extracted front end.

## Bias, comparator and phase generator

- The first start-up pull-up was a single `w=0.3u l=10u` PMOS with its gate at ground. It carried about 6 uA, more than the detector could sink, so the start-up devices stayed on and the loop settled at 5 uA a unit. The pull-up is now a stack of six and the detector is 25 times the reference diode.
- With the start-up branch disabled, the core still left the zero state at ss_cold in simulation, in 212 us from a forced-off state, through leakage. With the branch it starts in 23 us from the same state, and a 2 ms supply ramp at ss_cold also starts cleanly. We do not rely on the leakage.
- In an ngspice .control block `>` in a `let` is taken as output redirection, so comparisons must use `gt` and `lt`. `&` is a logical AND and does not join vectors.
- signoff reads both the `meas` line and the `echo` line when they share a name, so the raw measures are named `m_...` and only the scaled figure carries the row's name.
- A failed operating point leaves the comparator's SR latch metastable at time zero. The first strobe sets it, and the bench ignores the bit before it.
- The first version of the new bias_startup held only VBP and VBPC at VDDA for its zero-current case. With the start-up branch disabled the core still started within 7 us of the release at ff_hot, because the op-amp's first stage had come up at a level that turned its output device on. The hold now also keeps the op-amp's output device off, so the case is the real zero-current state, and the disabled branch then leaves the core off for the whole 1.2 ms run at every corner.
- Three copies of `signoff sim` of one bench at three corners, started together, share one run folder and empty it for each other. Corners of one bench are run one after the other.

### Phase generator, second design

- The new bit copy would not store a 1. Its NMOS-only pass lifted the storage node only to about 1.5 V while its gate was still rising, and the keeper won. The first inverter now has a low threshold (0.5/1.5 um), the keeper is 10 um long and the delay inverter falls more slowly, so a 1 is written 4 to 7 ns after the window opens.
- With equal drivers the early pair of a phase led the late pair by only 0.9 ns. The first late driver is now a third of a line driver, which gives 1.9 to 2.7 ns.
- The slots of the two gaps were unequal (200 and 176 ns at tt) until the ramp PMOS was widened to 1.05 um.
- Dropping the second slot's reader saves two MOS but gave phase edges that closed partly on for 42 to 53 ns, so the reader stays.
- Averaging 0/1 marks in phase_gen_tran gave 0.9999 crossings and 93 false errors at sf, 3.6 V. The marks are now rounded.
- Hand runs copied from signoff's decks kept the source corner's supply, because the deck repeats `.param vdd` after `.endc`. Those results were discarded and the runs repeated.

## Front end, level shifter and steering

- The first steering switches were PMOS pairs. With their bodies at VDDA their threshold at ss_cold was about 1.3 V, so the switch sat in saturation and held the cascode drain at 1.36 V, only 0.2 V below the edge of the cascode's saturation with a low VBPC. The switches became transmission gates, and the cascode drain now sits 1 mV above VBE.
- The first draft of the steering mux passed q while SWAP was low, which inverts every line. It was found by reading the netlist and fixed by swapping the mux gate lines. `steering_tran` counts such errors (a copy with the latch enable inverted reads 16 wrong outputs of 112).
- The bias stand-in used before `bias.spice` existed gave 0.69 µA with 1.2 MΩ because its two VSG drops were larger than estimated. It was cut to about 0.7 MΩ (0.93 µA at tt). The benches now use `bias`.
- In an ngspice control block, `<` and `>` inside `let` are taken as redirection, which made the first `flips` expression write a file named `0.1` and leave `flips` undefined. The benches use `lt` and `gt`.
- Vectors made with `let` belong to the plot that was current, so they vanish after the next `dc` or `op`. The sweep and `dem` decks refer to earlier results by plot name (`{$one}.v(vl)`, `{$table}.vbe`).
- A shifter that never flips would leave the delay measures undefined. `level_shifter_tran` prints `flips` first from fixed-time levels and measures the delays only when it flipped.
- The crossbar was first drawn with transmission gates, to cancel feedthrough. The dip of the rising node at a swap was 22.0 mV with the PMOS halves and 22.4 mV without, so they were removed. The bus selectors are single NMOS for the same reason: a PMOS with its body at VDDA never conducts at VBE.
- Wire loads of the S, SB, PTR, LATCH and SWAP lines were first put inside front_end and steering as well as in the top level, which counted them twice. They now sit only in the top level and in the block benches.
- In an ngspice `foreach`, `$k.nsg13_hv_pmos` is read as one variable name and `$name[vds]` as a list element. The front_end_sweep deck builds such names in variables first.
- Hand runs of the front end stopped with "Unknown model type psp103va" until the kit's `.spiceinit` was copied beside the deck and PDK was set to ihp-sg13g2.

## Integrators

- The first integrator_tran run started from a DC point with vctl fixed but the outputs free. The outputs came up at 1.73 and 2.29 V and took more than five cycles to come back to 1.2 V. The run now starts with `.ic` on vctl and on the outputs, and the CMFB's sampled caps grew from 8 x 8 to 12 x 12 um, the size of the sense caps. A hand run of the same deck at tt with a 10 us supply ramp from 0 V and no `.ic` at all shows what a conversion bench will see: OTA1's output common mode starts at 0.89 V and is within 20 mV of its final 1.21 V after four cycles, OTA2's starts at 1.18 V, and every w1 and w2 step matches the run with `.ic` within 1e-4 of the step. A conversion bench therefore needs no initial conditions for the integrators.
- The first ota_loops transient stopped with "timestep too small" at node ib1 when IRST fell, while the freeze branches (source and 1 GH inductor) were closed. Opening them during the transient with a 1e15 Ohm resistor and closing them only for the AC runs fixed it.
- The common-mode loop runs wholly inside the OTA, so it has no break point at a port. The OTA got a small rppd between vctl and the sink gates, and the bench reaches both ends by their flattened names.
- With the dummy VBE cap hardwired to EL, w1 drifted by 2.5e-5 V a cycle with no input, because only the XN side carried the VBE switches and their charge. The dummy now has the same switches (always to EL), which brought the drift down to 7e-6 V a cycle. Integrator 2's dummies got the same switches.
- ota2 first had 4.7 mV of offset (sigma), mostly from its NMOS sinks, which would cost about 8.6e-4 in mu. Larger sinks, loads and input pair brought it to 1.3 mV and raised its gain from 76.5 to 86.7 dB.
- In the ngspice control language, vectors made in the transient plot are lost once the AC runs open their own plots. The settled values are copied into variables with `set` before the AC runs.
- With the banks switched at their bottom plates, the summing nodes of integrator 1 had almost no capacitance to ground in the gaps. After a VBE cycle the VBE cap and its dummy switch from different voltages, which stepped XP - XN by 9.5 mV, and OTA1 integrated that with no feedback: at ss_cold with a 1 us gap its output reached 0.90 V from VCM, beyond its 0.65 V linear range, and the realised alpha was off by 1.2e-4 to 4.7e-4. One 16 x 16 um cap_cmim from each bank bottom plate to VSSA (the ballast) brings the step to 2.2 mV and the alpha error under 1.1e-4. It adds nothing to the charge transfer, because the bank bottoms are driven in both phases.
- ota_loops stopped with "timestep too small" at a late-phase edge once it had a 1 us tmax. The 1 GH freeze inductors were in the circuit during the transient. They are now 1 H in the transient and altered to 1 GH before the AC runs, and the margins then agree with a run at 0.2 us tmax within 0.001 deg.
- ota_loops printed believable margins from a stalled transient, because a failed `meas` keeps its old value. Every measure of the four integrator benches now starts from a marker value, and a bench prints `measure_failed` and no figures if any measure did not run.
- comparator_tran could not run under mismatch. Its delay measures counted BS edges from time zero, and the SR latch starts from an arbitrary state, so in half the seeds the count slipped. Its ±1 mV pattern was centred on zero while the offset sigma is about 9 mV, so BS often never toggled. Each edge is now counted from its own strobe, and the pattern is centred on the threshold that a bisection finds.
- One mismatch sample of comparator_tran stopped with "timestep too small" at a strobe edge, erratically (inputs just beside it ran). The bench's STROBE had none of the 30 fF that the macro puts on it. With that load, twelve probe inputs around the threshold and all 20 seeds ran. As the tool notes say of such stalls, this moves the stall rather than proving it gone, so the bench prints `measure_failed` if a measure does not run.
- Moving the old design's VL and VR steps from the gaps to 1 us into the phase changed its step errors by less than 1e-5 (integrator_tran by hand at tt). The steps in the gaps cost the rail excursion and a stall at a 500 ns slot, not the step errors. Integrator 1's step error of about -6e-4 on both packets is finite gain, 1/(A*beta) with beta = 4/11, which scales both packets alike and cancels in mu.
## Refit of alpha and of the reading

The reference design (Design of a High Precision Temperature Sensor, sections 2.1 and 5.2) uses p = 6 and α = 12 on a substrate PNP, with A ≈ 665.33 and B ≈ −277.77. We keep p = 6. The front_end_sweep bench at tt (pointer at source 0, fed by the real bias) gives VBE of QL at one unit falling from 0.6507 V at 0 °C to 0.5599 V at 60 °C and ΔVBE rising from 42.98 mV to 52.95 mV. `python3 -m tobel.fit` on that run fits the straight line T = A·μ + B over 0 to 60 °C for each α:

| α | A (K) | B (°C) | curvature left |
|---|---|---|---|
| 10.59 (best) | 675.58 | −278.04 | 1 mK |
| 10 (chosen) | 679.55 | −270.25 | 43 mK |
| 12 (reference) | 670.77 | −296.66 | 93 mK |

So α moved from 12 to 10, realised with whole unit capacitors (five a side on the ΔVBE bank, sampled twice, against one for VBE), A from 665.33 to 679.55 and B from −277.77 to −270.25 °C. The 43 mK of curvature at α = 10 fits the plan's 0.07 °C. The sweep has seven points only, so the curvature figures are coarse.

When the front end was drawn, each unit became two 1 um halves (Front end layout), which moved the sweep a little. `python3 -m tobel.fit` on `signoff sim signoff/tobel_therm.toml front_end_sweep --corner tt --schematic` of the drawn circuit gives A = 679.91 K and B = −270.12 °C at α = 10 (best α 10.61), and `tobel/reading.py` now holds these. On the model bench at tt without mismatch the worst error after trim is 0.080 °C with them, against 0.119 °C with the old pair in a first hand run of the model on the seven-point sweep.

## Whole circuit

### Conversion, attempt 1

The conversion bench co-simulates the control logic in Icarus with every analog block at transistor level. It has not yet finished its 128 counted cycles at any corner.

- With the supplies ramped from zero, ngspice stopped with "timestep too small" in an npn13G2 instance (first the PTAT core's 1x device, in other runs the VCM reference's or QR) about 2 us into the run. With the integrators and comparator left out, or with the phase generator left out, the same deck ran, so the stall comes from the switching of the whole circuit and not from the bias alone. Neither the npn13G2 self-heating switched off (selft = 0, tried only to find the cause), a 1 Ohm wire between collector and base, gmin, abstol, rshunt, cshunt, itl4, first-order integration nor the KLU solver removed it.
- The bench now starts the supplies at their corner values, with the bias nodes near their operating point (`.ic`) and no operating-point solution (`uic`). The supply ramp itself is covered by bias_startup.
- Speed is the larger problem. ngspice sets trtol to 1 whenever XSPICE devices are present, and the d_cosim model of the logic is one. At reltol = 1e-4, 300 us of simulated time (2.4 cycles) took 6 minutes on one core. Each clock edge sets off about 13 events in the phase generator and the steering, and each event costs 100 to 230 time points, so a cycle needs about 3,000 points at about 46 ms each. 75 % of that is device evaluation (4,534 circuit equations). 128 cycles would take about 5 hours against the bench's 20 minutes.
- Looser tolerances (reltol = 1e-3, or trtol restored to 3 or 7 with `set xtrtol`) bring the npn13G2 stall back within the first 64 us.
- An earlier supply model of 2 Ohm, 10 nH and 100 pF rang for about 100 ns after every edge and doubled the time points. The bench now feeds the supplies through 2 Ohm onto 1 nF.

A shorter hand run of the same deck at tt (reset released at 50 us, 925 us in all, so four counted cycles) finished in 17 minutes and shows the whole circuit working: IRST clears both integrators for the whole cleared cycle, frame marks the first counted cycle, SWAP and BSQ move only after a 0 bit, the pointer rotates after each dVBE cycle, w1 and w2 stay within ±0.3 V, and VL − EL = 0.610 V with VR − VL = 47.4 mV at the end of phi1. Its average VDDA current over the four counted cycles is 79.3 uA (78.7 uA between edges), against the 160 uA of the specification. The run is too short for a 128-cycle figure, so none of this is a row's figure.

Reduced decks at reltol = 1e-3, each run by hand at tt, narrow the stall down:

| deck | result |
|---|---|
| bias, front end, steering, phase generator | 400 us without trouble |
| the same with either integrator, or only the two OTAs in unity feedback | stall within 250 ns |
| bias, front end and both OTAs in unity feedback, their CMFB switched by pulse sources | 400 us without trouble |
| the same with the CMFB switched by the phase generator | stall at 245 ns, while P2 is still high and nothing in the OTAs has moved |
| one OTA with the phase generator running, its CMFB held with P1 high and P2 low | 400 us without trouble |
| one OTA with the phase generator switching its CMFB, VCM from an ideal source and IB from a resistor | 400 us without trouble |
| the same with IB from the bias | stall at 63 us |
| the same with VCM from the bias and IB from a resistor | stall at 237 ns |
| every npn13G2 replaced by a junction diode, the VCM string's rppd by plain resistors, or the CMFB cap_cmim by plain capacitors | stall all the same |

None of reltol up to 1e-2, abstol, gmin, pivtol, pivrel, KLU or trapezoidal integration removed it, and vntol = 1e-4 only delayed it to 1.5 us. So the device that ngspice names is only the first one that fails to converge. The stall needs the OTA's CMFB capacitors hung between VCM and IB in phi2, with both nodes driven by the bias, while the phase generator's slow delay slots are switching.

The next attempt has to find the cause of that stall at ordinary tolerances (the CMFB capacitors between VCM and IB first, and the rppd between vctl and the sink gates is not it: a copy with that resistor shorted stalled the same way), which would cut the time points per event about fivefold, and then bring the events per cycle down. The conversion rows, supply_current and min_gap stay on the pending list until then.

### Conversion, attempt 2

The blocks were redesigned for the cost of the conversion, each on its own bench first (the sections above): a phase generator with two long-channel delay slots and six event clusters a cycle instead of 14, a crossbar swap in the front end with static pointer latches instead of fourteen XOR lines, bottom-plate switched banks in both integrators (finding R10), and wire loads inside and between the blocks. The whole circuit has 109 fewer MOS (456 against 565, with the nine level shifters). The conversion bench now starts every corner from all nodes at 0 V with the supplies at their value (R12), uses KLU, and prints its time points and CPU seconds a cycle.

| run (`signoff sim`, tt) | reltol | points a counted cycle | CPU s a cycle |
|---|---|---|---|
| first circuit, 5 counted cycles | 1e-4 | 2,816 | 70.4 |
| second circuit, 3 counted cycles | 1e-4 | 1,714 | 18.8 |
| second circuit, 19 counted cycles | 1e-4 | 1,744 | 15.7 |
| second circuit, 19 counted cycles | 2e-4 | 1,421 | 12.9 |
| second circuit, 128 counted cycles, first runs | 2e-4 | 1,432 | 15.3 |
| final circuit, 128 counted cycles | 2e-4 | 1,423 | 25.7 (with five other simulations running) |

CPU seconds move by up to a quarter with the load of the machine, so the points are the figure to compare. The two 19-cycle runs are the comparison of `make tolerance_check`: identical bits, w1 within 1.8 uV and w2 within 8.1 uV at the ends of the cycles, so the conversion deck runs at reltol 2e-4. The circuit started from all nodes at 0 V at every corner without a stall.

The first 128-cycle runs at tt, ss_cold and ff_hot met supply_current (79.0, 65.0 and 97.6 uA) and min_gap (158, 197 and 130 ns), with OTA outputs within 0.27 V of VCM, but missed both conversion rows: mu read 5.4e-3, 7.1e-3 and 3.8e-3 high. The frame from the co-simulated logic came one cycle before the first cycle that the analog side integrated. The logic bench in Icarus alone gives the right sequence, and in the co-simulation int_rst and frame fell and rose on the same clock edge. The bench's adc_bridge had a band from 0.5 to 0.7 V in which it reports an unknown level, so every clock edge reached Icarus as 0 to X to 1, which Verilog counts as two edges. The reset synchroniser, the cycle counter and the DEM pointer all stepped twice an edge. The bridge now switches at 0.6 V with no band, and a short co-simulation then gives the same edges as Icarus alone (int_rst falls and frame rises a cycle apart).

With the logic right, the second runs read mu 3.1e-3, 2.0e-3 and 4.1e-3 low. A fit of w1's steps to the ideal loop showed the charge packets right to about 6e-4 (OTA1's finite gain, the same on both packets), and the waveforms showed why the figure was wrong: the early switches that open at the end of each phase kick VL and VR by up to 2.8 mV for about 20 ns (through integrator 2's bank, whose top plates they release), and the conversion figures read VBE and dVBE exactly at those phase ends. The specification holds the bitstream to mu from the DC VBE and dVBE, so the figures now read them 1 us before each phase ends, where the front end has settled. Read that way, the same runs give mu errors of 1.3e-6 (tt), 1.5e-4 (ss_cold) and 1.2e-4 (ff_hot), and the packets themselves did not change. The kick still reaches the integrators. It costs less than the figures above show, and it is the first thing to look at if a later change moves mu.

| corner | mu_error | supply_current_ua | min_gap_ns | ota_excursion_v | points_per_cycle | cpu_s_per_cycle |
|---|---|---|---|---|---|---|
| tt | 1.3e-6 | 79.0 | 158.5 | 0.224 | 1,423 | 25.7 |
| ss_cold | 1.50e-4 | 65.0 | 196.6 | 0.219 | 1,432 | 26.4 |
| ff_hot | 1.21e-4 | 97.6 | 130.1 | 0.237 | 1,398 | 24.6 |

The run of `.ci/run` on a clean clone of the final circuit gave the same figures, with 22.8 to 23.8 CPU seconds a cycle and 3,431 s for the whole of CI. These come from `signoff sim signoff/tobel_therm.toml conversion --corner CORNER` on the final circuit, the three corners run together with two more simulations on the machine, with the conversion figures taken again from the same waveforms after the change of reading. Each run took 56 to 59 minutes, against 15.3 s a cycle (35 minutes) for the first runs of the same circuit with fewer other simulations beside them. Short runs of one deck with the op-amp and OTA2 of before and after their offset mend, and with the bridge of before and after its fix, took 210 to 222 s each with four other simulations running, so the CPU seconds of a time point follow the load of the machine and not these changes. The time points are the figure to compare, and the bench's limit is 90 minutes a corner.

The cost target of 20 CPU seconds a counted cycle at tt was met by the first runs of the second circuit (15.3 s, with the three corners and a few block benches running), and the final circuit has not been timed on a quieter machine. With the three corners running together in CI it is 23.1 s at tt, about 52 to 57 minutes a corner, against a budget of 45, so that target stands unmet under CI's load. The time points a cycle halved (2,816 to 1,423), and they are held by the project row conversion_points.

### DEM operating point at one mismatch sample

That CI run failed in `signoff/front_end.toml` alone: the dem operating point of ss_cold, 60 C, seed 20 did not converge at the bench's tight tolerances (reltol 1e-7, vntol 1e-10, abstol 1e-15), and ngspice's transient fallback stopped with "timestep too small" in the npn13G2 self-heating. The op-amp's larger devices had changed the mismatch draws. A gmin of 1 fS instead of 1 pS made it converge but stopped two other samples, and 1,000 iterations did not help. A 1 TOhm shunt from every node to ground (rshunt) made all 120 runs of both configurations converge without the transient fallback, and it moves each VBE by less than 0.3 uV, nearly the same on both points of a step. With it the worst DEM residue is 0.536 uV (ss_cold, 0 C, seed 16) and the fixed-source spread 117 to 128 uV, from `signoff sim signoff/tobel_therm.toml dem --corner CORNER --samples 20` at each corner and `signoff run signoff/front_end.toml` (SIGNOFF OPEN, with dem_residue pending on the drawn front end). The whole of `.ci/run` has not been run again after this change.

### Start-up branch not exercised by bias_startup

With the start-up devices' gates tied to VSSA in a copy of ptat_core, bias_startup gave the same 13.8 to 14.6 us at all three corners, because the 10 us supply ramp pulls the core out of its zero state by itself. The row therefore does not show that the start-up branch works. A hand run of the bias from a forced-off state at ss_cold shows it (23 us with the branch, 212 us through leakage without it), but no row holds that yet. This is why the planted circuit fault is aimed at the bias loop's phase margin and not at the start-up branch.

## Front end layout

`layout/front_end.py` draws the front end (doc/blocks/front_end.md, Layout). A common centroid of seven units needs each unit in at least two pieces, so every unit is now two half branches of 1/10 um and 1/2 um in parallel, and `circuits/front_end.spice` says so. Each half draws its own threshold, so a unit's spread is that of the 2/10 um device it replaces. The block's wire estimates went with the layout: every bench that includes it simulates the extracted netlist.

What failed on the way, each mended in the script:

- The first kit DRC run found four kinds of error: the n-well enclosed the n-tap ring by 0.6 um against 0.62 um in thick oxide (NW.e1), the ring's corner contacts merged into bars (CntB.a1, M1.c1), and 27 Metal2 via landings of 0.32 x 0.32 um were under the 0.144 um2 minimum area (M2.d). The well now encloses the ring by 0.8 um, the sides' contacts stop short of the corners, and landings on Metal2 to Metal4 are 0.4 x 0.4 um.
- The first LVS found the cascode drains on nets of their own: the Metal2 tracks of the channel began at the array's right edge and not under the drains' risers.
- The second LVS found d_k shorted in pairs. In a column, row A's riser runs down to its unit's track and row B's up to its own; with the units in mirrored order, row A's track is the lower one in half the columns, so the two risers overlapped. Row B's risers now stand 0.65 um right of their drain strips, and the column pitch gained 0.38 um of field for the strap.

Then `signoff run signoff/front_end.toml` ended SIGNOFF PASS: zero DRC errors in the kit's deck, LVS matched (the 44 shorted dummies dropped), capacitance-only extraction, and dem_residue at every corner on the extracted netlist, worst 0.442 uV (ss_cold, 0 C, seed 16; 120 runs from 0.109 to 0.442 uV) against 0.536 uV on the schematic before, with the fixed-source spread sigma 103.6 uV at 0 C and 114.3 uV at 60 C (tt). The planted fault (one cascode gate left off the VBPC line) fails LVS. The block measures 209.4 x 26.7 um, 5,591.5 um2 (front_end_area).

The extracted front end costs the conversion time. `make convert_short CYCLES=8` at tt (five counted cycles), run at the same time on the commit before the layout and on the layout, gave 1,420.4 and 1,421.4 time points a cycle, and 44.0 and 49.1 CPU seconds a cycle (422 and 472 s for the transient): the points do not move, and each point costs 12 % more, as the device count does (456 to 514 MOS; 44 of the 58 added are the dummies, which the extracted netlist keeps with every terminal on VDDA). Dummy cascodes in the top and bottom rows could go for about 3 %, at the price of unequal neighbours for the cascodes, and were kept.

The first `.ci/run` on a clean clone of the drawn front end (commit ba4ca56, on the same slower machine) passed `signoff/front_end.toml` and `signoff/level_shifter.toml` (SIGNOFF PASS) and the three planted faults of the whole circuit, but ended SIGNOFF FAIL in `signoff/tobel_therm.toml`: the ss_cold conversion had not finished when the bench's 90-minute time-out stopped it, so its four rows had no value. tt and ff_hot finished, in 87.8 and 85.8 minutes (39.3 and 38.0 CPU seconds a counted cycle, against 23.1 and 22.8 in the CI run of the schematic front end on the earlier machine). The time points did not move (1,423.2 and 1,395.0 a cycle against 1,423 and 1,398), so the time-out, not the circuit, failed: this machine runs the same deck about 1.7 times slower, and the extracted front end adds 12 %. The cost of the conversion stays held by conversion_points, a count; the time-out is now 110 minutes, which fits a corner on this machine inside CI's 120 minutes. The rows that moved with the extracted front end, from that run:

| corner | mu_error | supply_current_ua | min_gap_ns | ota_excursion_v | points_per_cycle |
|---|---|---|---|---|---|
| tt, schematic front end | 1.3e-6 | 79.0 | 158.5 | 0.224 | 1,423 |
| tt, extracted front end | 6.40e-5 | 79.26 | 158.457 | 0.222 | 1,423.2 |
| ff_hot, schematic front end | 1.21e-4 | 97.6 | 130.1 | 0.237 | 1,398 |
| ff_hot, extracted front end | 1.62e-4 | 97.89 | 130.125 | 0.235 | 1,395.0 |

The second `.ci/run` on a clean clone (commit af17d75, with the 110-minute time-out) passed: SIGNOFF PASS for the front end and the level shifter, SIGNOFF OPEN for the whole circuit with only the pending rows failing, 6,977 s in all. The machine was slower again than in the first run: the conversion took 104, 107 and 109 minutes at ff_hot, tt and ss_cold (46.0, 47.4 and 48.2 CPU seconds a counted cycle), with the same time points, so ss_cold finished 1 minute inside the time-out. ss_cold, from that run: mu_error 6.63e-5 (1.50e-4 with the schematic front end), supply 65.27 uA, min_gap 196.625 ns, ota_excursion 0.219 V, 1,428.6 points a cycle; tt and ff_hot repeated the first run's figures to the printed digit.

The 128-cycle error moved by 6e-5 at tt, 4e-5 at ff_hot and -8e-5 at ss_cold, against limits of 1.5e-3 and 2.5e-3. The extraction puts less on the nodes that the swap moves than the estimates did (VL 7.0 fF and VR 8.9 fF of wiring against 20 fF each, the unit and six buses 3 fF against 20 fF) and more on the cascode drains (20 to 32 fF against 7 fF), so the switch kicks on VL and VR that reach the integrators (Conversion, attempt 2) change a little. The DC ratio moved too, for another reason: a half unit of 1 um width carries about 4 % more current than the 2 um device it replaced at the same gate voltages (narrow-width effect), which raises VBE by about 1.06 mV with dVBE unchanged within 1 uV (`make front_end_sweep` at tt, 20 C: 0.62188 V and 46.279 mV against 0.620822 V and 46.2786 mV before). Mu from the DC values at tt went from 0.437381 to 0.436964, and the reading before trim from 26.97 to 26.73 C (ff_hot: 61.07 to 60.97 C), an offset that the one-point trim takes out. The supply current rose by 0.3 uA with the unit current.

## Crossed corners

The locked corners pair slow with cold and fast with hot. `benches/crossed_corners.toml` holds six more that the specification's ranges allow, and `make crossed_corners` runs every block bench there with `signoff sim`, outside CI: sf at 3.6 V and 0 C (the level shifters' worst case), fs at 3.0 V and 60 C, ss at 3.6 V and 60 C, ff at 3.0 V and 0 C, and ss and ff with the passives of the opposite corner (ss_cold_bcs, ff_hot_wcs). Each bench was run once at each of them on the design of this section, one run at a time.

| block | bench and figure | worst of the six crossed corners | row or purpose |
|---|---|---|---|
| bias | bias_loop phase margin | 100.5 deg (ff_lv_cold) | at least 55 deg |
| bias | bias_startup settle_us | 14.1 us (ss_hv_hot), with the mend below | at most 100 us |
| bias | bias_op unit current | 0.909 to 1.110 uA, start-up gate 1.8 to 3.5 mV | PTAT, start-up off |
| front end | front_end_sweep unit-source margin | 0.232 V (sf_hv_cold), switch drop 11.5 to 19.2 mV | sources saturated |
| front end | dem, 20 seeds at 0 and 60 C, by hand | 0.362 uV (ff_hot_wcs) | at most 20 uV |
| steering | steering_tran wrong outputs | 0 of 126, LATCH to S within 0.94 ns | none wrong |
| level shifter | level_shifter_tran delays | 3.66 ns (ss_cold_bcs) | flips, at most 20 ns |
| phase generator | phase_gen_tran min_gap_ns, by hand | 125.3 ns (fs at 3.6 V, 0 C) | at least 50 ns |
| integrators | ota_loops margins | 83.5 deg (int2 common mode, ff_lv_cold) | at least 55 deg |
| integrators | ota_ac DC gain | 73.5 dB (OTA1), 86.5 dB (OTA2) | at least 70 and 60 dB |
| integrators | integrator_tran alpha error, OTA1 and OTA2 excursion | -1.76e-4 (ff_lv_cold), 0.142 and 0.202 V | inside the linear range |
| comparator | comparator_tran errors and delay | 0 errors, 1.86 ns (ss_hv_hot) | no wrong decision |

The op-amp and OTA2 were resized after these runs (see Mismatch against the budget), so bias_loop, bias_startup, bias_op, ota_loops, ota_ac and integrator_tran were run again at the six crossed corners with `signoff sim benches/crossed_corners.toml`. Every figure still holds: bias_loop 78.8 deg at worst (ff_lv_cold), bias_startup 21.4 us at worst (fs_lv_hot, from the zero-current state), the start-up gate 1.8 to 3.5 mV, the four ota_loops margins 100.2, 107.6, 87.3 and 82.4 deg at worst, DC gains of 73.5 and 91.2 dB at worst, and in integrator_tran an alpha error of -1.80e-4 at worst (ff_lv_cold) with OTA outputs within 0.142 and 0.218 V of VCM.

One case failed, in a testbench rather than a block. bias_startup stopped with "timestep too small" at sf_hv_cold (1.30 us) and ss_cold_bcs (3.96 us), in the 1x core transistor of the fast-ramp copy, with every node turning to NaN through the npn13G2 self-heating. The circuit starts at both corners whenever the run gets through, the same deck with self-heating off ran (a diagnostic only), and a 200 ns tmax stalled at another corner instead, so this is the runaway of the tool notes and not the start-up. The fast ramp is now written as 100 steps of 0.1 us, whose breakpoints hold the time step short while the core starts, and the bench then ran at all nine corners (12.5 to 14.1 us at the crossed ones, 19.8 us at ss_cold, from the zero-current state). Because such a stall moves with small changes, a later circuit change can bring it back.

Two benches could not be run from the crossed configuration at first: dem was missing there (it has been added), and dem in `signoff/tobel_therm.toml` always runs its row's 20 seeds. The dem figures above come from hand copies of signoff's decks with the crossed corners' libraries, checked against signoff's own result at ff_hot, 0 C, seed 1.

`make crossed_corners` now runs each bench in a worker of its own over the six corners, holds the block rows with their limits (bias loop and start-up, the four integrator margins, the level shifter's flips and delays, the phase sequence and its gaps, the comparator's decisions), prints a pass or fail line a run and fails when one does. Before, it piped its loop into tee and exited 0 whatever failed, and `bias_startup` had stopped at fs_lv_hot (Start-up release and the held copy). On the final circuits of the control of lower cost all 66 runs passed (`make crossed_corners` in the work tree of dbb103b, whose circuits this head keeps but for a comment). The worst figures: bias loop 78.7 deg (ff_lv_cold), start-up 21.4 us (fs_lv_hot), integrator margins 82.4 deg (int2 common mode, ff_lv_cold) and 83.8 deg (int1 differential, ss_cold_bcs), DC gains 85.4 and 91.2 dB, level-shifter delays 5.8 ns (ss_cold_bcs), phase generator min_gap 130.6 ns (sf_hv_cold) with no sequence error, comparator decisions 0.68 to 1.13 ns with no wrong bit, OTA excursions in `integrator_tran` 0.144 and 0.220 V, and the DEM residue of the nominal sample 0.09 to 0.10 uV.

## Mismatch against the budget

Each block whose offset enters the error budget was run with 20 fixed seeds (1 to 20) at tt with `signoff sim ... --samples 20`, outside CI.

| block | figure | mean | sigma | worst (seed) | budget line | verdict |
|---|---|---|---|---|---|---|
| unit sources | sigma(dI/I), from dem's fixed-source spread (103.4 and 107.7 uV at 0 and 60 C) divided by 1.08 nVT | | 0.40 % (0 C), 0.34 % (60 C) | | 1 % | met, 2.5 times better |
| unit sources, after the op-amp mend (new draws) | the same, from 120.3 and 125.6 uV | | 0.46 % (0 C), 0.39 % (60 C) | | 1 % | met |
| bias op-amp, first | bias_op va_minus_vb_mv | +0.12 mV | 1.44 mV | +4.01 mV (8) | 0.8 mV, 0.04 C after trim | missed, mended |
| bias op-amp, mended | bias_op va_minus_vb_mv | -0.06 mV | 0.58 mV | +1.35 mV (8) | 0.8 mV, 0.04 C after trim | met |
| OTA2, first | ota_ac ota2_offset_mv | -0.08 mV | 1.27 mV | +2.92 mV (11) | 2e-4 of mu at 128 cycles (about 1.1 mV) | missed, mended |
| OTA2, mended | ota_ac ota2_offset_mv | -0.01 mV | 0.79 mV | +1.81 mV (11) | 2e-4 of mu at 128 cycles (about 1.1 mV) | met |
| comparator | comparator_tran offset_mv | -2.44 mV | 8.96 mV | -19.6 mV (10) | part of the rest (0.1 C) | met, the loop shapes it |

The unit sources match better than planned because their gm/I is 3.3 /V, an effective overdrive of about 0.6 V rather than 0.3 V. The DEM residue goes with the square of that mismatch, so it lands at about 0.3 uV instead of 2 uV.

The op-amp's loads had a gm/I of 7.6 /V against 9.1 /V for its input pair, so their threshold mismatch reached the input almost undivided (0.9 to 1.3 mV against 0.8 to 1.1 mV from the pair). By hand, with the tt sweep of front_end_sweep and a trim at 37 C applied as a constant in 1/mu, 1.44 mV costs about 21 mK after trim and seed 8 about 56 mK, against 40 mK. The loads are now stacks of three 3/10 um devices (gm/I 4.4 /V) under a 40/4 um pair (gm/I 16.2 /V), which brings the sigma to 0.58 mV (about 8.5 mK) with bias_loop still at 78.7 deg or more. OTA2's sigma cost 2.3e-4 of mu at 128 cycles against the 2e-4 line, mostly from its sinks. A pair twice as wide and sinks of 30/9.2 um bring it to 0.79 mV (1.4e-4), with every ota_loops margin at 82.5 deg or more. The length of 9.2 um keeps the output common mode within 3 mV of VCM: a first try at 8.5 um left it 9.7 mV low and cost output range, and widening instead made it worse. The comparator's offset sits in front of the quantiser, so the loop shapes it: a hand run of the ideal loop's difference equations, not kept in the project, moved the largest 128-cycle error from 1.97e-4 to 2.04e-4 for a 27 mV threshold shift.


## Model of errors and noise

`model` runs, for each corner and mismatch sample, one ngspice process with three circuits (`benches/model_blocks.sp`): the bias and the extracted front end swept over 0 to 60 °C in 5 °C steps for every pointer with the crossbar straight and crossed, and `.noise` of the packets under the banks' load; integrator 1's banks and both OTAs at 10 Hz; and a bisection of the comparator's offset. `tobel/model.py` then runs 800-cycle conversions of the loop's difference equations at every temperature, with the measured α, OTA gains and offsets, trims at 37 °C and estimates the noise. A sample takes 17.6 to 26 CPU seconds alone and up to 34 s with other runs on the machine, against the plan's 30 s.

With 20 samples at each corner (`signoff sim signoff/tobel_therm.toml model --corner C`, and the same figures in the CI run of 87a9120), the worst error after trim is 0.121 °C at tt, 0.127 °C at ss_cold and 0.120 °C at ff_hot, and up to 3.2 °C before trim. The noise estimate is 14.3 to 16.4 mK. The planted fault `vbe_cap_size` (the VBE unit of integrator 1 drawn 16 × 20 µm) reads α = 8.005, and 7.73 to 7.84 °C after trim over the 60 samples in CI. In that CI run the model bench ran beside the conversions, but the fault's 60 samples ran after them and took most of the 13 minutes of the fault phase, which brought the whole run to 7,240 s on this machine.

What went wrong on the way:

- Integrator 2's offset was first taken with the convention of `tobel.decode.modulate`, w2 += k2·Vos a cycle. Counting the charge on the circuit's capacitors gives something else. OTA2's summing nodes sit at its offset and take 3 w1 units in φ1 and 12 units in φ2 from VCM against 6 integrating units, so a cycle adds −2.5·Vos to w2. That costs −0.27·Vos in μ at 128 cycles and −0.045·Vos at 800, not the plan's 0.18·Vos. OTA2's 0.79 mV σ (Mismatch against the budget) is then worth about 2.1e-4 at 128 cycles, just over its 2e-4 budget line. The conversion rows stand at 6.4e-5 to 1.6e-4 against 1.5e-3 and 2.5e-3, and the model carries the offset from each sample, so OTA2 was left as it is.
- In one tt sample the DC sweeps settled on a bias point with about 3 % less current and gave a ΔVBE 1.3 mV low, with no error printed. A 1 TΩ shunt on every node (`rshunt`, as in `dem`) removes it. The deck also fails when the total emitter current differs between its 14 sweeps by more than 2e-5 (the worst seen since is 5.6e-8). `front_end_sweep` has the same tolerances without the shunt and runs without mismatch only.
- The comparator's bisection stopped with "timestep too small" at the strobe edge of one tt sample. Gear integration with 0.2 ns steps flipped a nearly balanced decision, whose latch regenerates in about 100 ps. The step is now held to 40 ps in 10 ns runs. Over 4,140 stand-alone transients it did not stall again, against one stall in 2,520 before. That is a count, not a proof.
- ngspice draws the mismatch again from the seed of every circuit that sets one, so the second and third circuits would have had the first one's draws. They include the header without its seed line, so their draws carry on from the first circuit's.

`model_delta` is the conversion bench's own figure: the model's ideal loop at `tobel.reading.ALPHA` on the same run's VBE and ΔVBE, against the transistors' 128-cycle ratio. On the waveforms of the af17d75 CI run it gives the same 128 bits as the transistors at every corner, so model_delta is 0, and the CI run of 87a9120 printed 0 at every corner too. The run measures no other non-ideality for the model to take.

## Control logic flow

`flow/run.py` takes `rtl/tobel_therm_ctrl.sv` through the kit's stock OpenROAD flow (`flow/config.mk`, `flow/constraint.sdc`) and times the routed design in OpenSTA with the slow and the fast Liberty, each with a 0.95 and 1.05 derate. `make logic_flow` takes about two and a half minutes. The block has 133 cells (2,313 µm², of which 591 µm² is repair buffering) in a 71.5 × 68.0 µm core. It routes with no violation, and the worst slacks are 37,497.5 ns for setup (slow) and 0.226 ns for hold (fast).

- With HOLD_SLACK_MARGIN 0.1 the fast corner's hold slack came out at 0.087 ns after extraction, 13 ps under the margin the flow had repaired to. At 0.2 it is 0.226 ns, for 24 more buffers.
- The slacks were first printed with four decimals, so a small negative slack would have read −0.0000 and passed. They are printed with six significant digits.
- The flow's own DRC, run by hand, reports 15 density and fill errors on the block, which has no metal fill. No row judges them.

## Cost of the long runs

On a slower machine the whole of `.ci/run` for 87a9120 did not finish inside CI's 120 minutes: the ss_cold conversion ran into its 110-minute time-out, and the planted faults still had to run after it. The conversion cost 43 to 48 CPU seconds a counted cycle, against the plan's 20, and on this machine the faults' 60 model samples took 12.5 minutes after it.

A four-cycle hand run of the CI deck at tt (the deck and extracted netlist of that CI run, `rusage all`, alone on the machine) took 8,369 accepted and 2,973 rejected time points and 36,868 Newton iterations in 293 s, 84 % of it in loading the devices. Outside the first 200 us each cycle took 1,300 to 1,530 points, about 650 at each clock edge in three bursts: the clock edge itself with the logic's outputs and their level shifters, the strobe, latch and swap 150 to 200 ns later, and the next phase's switches about 340 ns later. Through a 2.5 ns phase edge the step stays at 60 to 100 ps. The cost is therefore set by the edges and by the number of devices that every iteration evaluates.

| change, four-cycle run at tt | accepted points | iterations | result |
|---|---|---|---|
| CI deck as it was | 8,369 | 36,868 | reference, 293 s alone |
| `set xtrtol=3` or `7` (ngspice holds trtol at 1 with XSPICE devices) | | | "timestep too small" at 62.8 us and 250 us |
| `method=trap` | 6,248 | 28,984 | 21 % fewer iterations, but a 20-cycle run stopped at 875 us with NaN in the npn13G2 self-heating |
| `itl4=40` | 8,369 | 36,868 | no change: no time point fails on the iteration limit, the rejections are truncation-error ones |
| clock edges of 1 ns instead of 5 ns | 8,364 | 36,301 | no change |
| tmax 2 us | 8,049 | 36,186 | |
| tmax 5 us | 7,886 | 35,810 | about 90 fewer points a cycle, adopted |
| tmax 10 us with 1 ns clock edges | 7,831 | 35,195 | little more than 5 us |
| the 44 dummies taken out of the extracted netlist | 8,366 | 36,858 | device load time 245.7 s against 274.9 s in a run of the unchanged deck beside it, 10.6 % less, adopted by redrawing the dummies |

Three changes were kept:

- The dummies of the unit-source array are drawn without a transistor. Each was a kit PMOS with every terminal on VDDA, which the extraction kept and ngspice evaluated at every iteration. `layout/front_end.py` now copies the PCell's layers for a dummy and cuts its Activ 0.07 um away from the gate poly, so the poly pitch and the diffusion edges around the edge units stay as they were. The cut leaves no room for the Activ's enclosure of a contact (Cnt.c), so the dummies' diffusion strips are left uncontacted. DRC has no error, LVS matches with 28 PMOS, and the block's area is unchanged.
- The conversion runs with a 5 us tmax. Over 20 cycles at tt against the deck at reltol 1e-4 and a 1 us tmax (both hand runs of the CI deck, compared by `tobel.tolerance`) it gave identical bits over the 17 counted cycles compared, with w1 within 1.48 uV and w2 within 15.1 uV at the cycle ends.
- The run ends 75 us after the rising edge that closes the 128th counted cycle, 131 cycles after the release instead of 134. The post's figures on the tt waveforms of the CI run of 87a9120 cut at that time equal those of the whole run to the printed digit, all but the cost.

With 44 devices fewer in the netlist the mismatch draws of every later device moved, and 2 of the 120 `dem` runs (tt, 60 °C, seed 20 and ss_cold, 60 °C, seed 13) no longer found their operating point at the bench's tolerances, through gmin stepping, source stepping and the transient fallback alike. Going straight to gmin stepping and a gmin of 0.1 pS made those two converge and stopped two others. A 100 GOhm shunt with `noopiter` made all four converge, but moved VBE by 0.9 uV at one unit and 1.6 uV at six and raised the mean DEM residue of the 120 runs to 1.12 uV, against 0.34 uV with the starting guesses below, so it was not kept. The bench now gives every operating point a starting guess (`.nodeset` on the bias and the front end's buses at tt and 0 °C, rounded to mV), and all 120 runs converge with the shunt of 1 TOhm as before.

The same starting guesses serve the `model` bench. Each of its 14 sweeps began with about 450 iterations of gmin stepping (1,426 iterations for the first operating point and two sweeps of one tt sample). One nested sweep over a pointer source and temperature took 16.5 s and 20 s (in either order) against 18.9 s, and a pointer moved continuously between sources took 34 s. With the starting guesses the same first operating point and two sweeps took 334 iterations at tt and 300 at ff_hot, and a tt guess of 19 nodes only, or of the bias without the front end's buses, still fell back to gmin stepping. A sample now takes about 15 s alone. With `signoff sim signoff/tobel_therm.toml model --corner C` at each corner, every figure of the 20 ff_hot samples, and the ranges and spreads printed for the 20 tt and 20 ss_cold samples, equal those of the deck without the guesses to the printed digit. In the 20 ss_cold samples no sweep fell back to gmin stepping.

The whole of `.ci/run` on a clean clone of db53a0a (these three changes) still did not pass on this machine, which ran slower than in the earlier runs (13 % of its CPU time taken by the host): 7,297 s, SIGNOFF PASS for the front end (dem_residue worst 0.694 uV at ss_cold, 0 °C, seed 16, 120 runs in 108 s) and the level shifter, and SIGNOFF FAIL for the whole circuit because the tt and ss_cold conversions had not finished at the 110-minute time-out. ff_hot finished with the conversion figures of before (mu_error 1.61685e-4 against 1.61686e-4, model_delta 0, supply 97.9 uA, min_gap 130.1 ns, OTA excursion 0.235 V), 1,302.6 time points a counted cycle against 1,395.0, and 49.3 CPU seconds a cycle against 43.2 on the earlier machine. Every other row was met, the model rows from the same 60 samples as the `signoff sim` runs above (worst 0.118 °C after trim, noise 14.3 to 16.4 mK), and all four planted faults were caught in 561 s.

Two further cuts were measured on four-cycle runs of the same deck, four runs side by side:

| change, four cycles at tt | accepted points | iterations | transient |
|---|---|---|---|
| db53a0a as in CI | 7,883 | 35,806 | 291 s |
| no buffer on the level shifters' OUTB | 7,773 | 35,086 | 272 s |
| `set xtrtol=2` | 6,356 | 30,357 | 240 s |
| `set xtrtol=7` at reltol 1e-4 | | | "timestep too small" at 625 us |

The level shifter's OUTB had its own inverter, which no line of the macro uses, so each of the nine shifters switched two MOS for nothing. OUTB is now the core node that drives the output inverter, and the level shifter bench loads it with its wire only, as the macro does. `signoff run signoff/level_shifter.toml` passes (sf, 3.6 V from 1.08 V, 0 °C: delays 0.47 and 2.57 ns), and the six crossed corners give 2.35 to 3.52 ns (ss_cold_bcs). This change went in after the CI run above, so no whole run of CI covers it. Hand runs of the CI deck with it, 20 cycles at each corner side by side, ran without a stall and took 1,307.9 (tt), 1,309.2 (ss_cold) and 1,293.7 (ff_hot) time points a counted cycle, and the tt run matched the same deck at reltol 1e-4 (`tobel.tolerance`): identical bits over 17 counted cycles, w1 within 2.77 uV and w2 within 46.8 uV at the cycle ends.

xtrtol = 2 ran the four cycles without a stall and would save about 17 %, but a 20-cycle run of the same deck at tt with the level shifter above stopped with "timestep too small" at 750.14 us, a clock edge just past the four cycles. It is the runaway of the tool notes, which moves with small changes, and the setting is not adopted.

## Start-up release and the held copy

`bias_startup` compared each copy only with copy a's final current, so a start-up branch that never lets go, which moves every copy to the same wrong current, passed. With the detector's gate drawn on VSSA instead of the reference diode (`tests/faults/startup_pullup_never_released.patch`), the old bench read 9.9 us at tt and met its row, while the unit current sat at 14.4 uA instead of 1.04 uA. The bench now reads the detector output `su` of each copy over the last 100 us, and a copy whose output is above 0.3 V has not started and reads the end of the run. A started core holds `su` at 1.8 to 2.7 mV at the three locked corners, and the fault reads 1,200 us at tt and sf_hv_cold. The figure `startup_gate_end_v` prints the largest of the three.

At fs_lv_hot the held copy, which started with the supply at its value and the core switched off, stopped in its operating point with "Transient op failed, timestep too small" after the npn13G2 self-heating returned NaN at zero current. The copy now ramps up with copy a's 100-step ramp while held and is let go at 20 us, so it still sits in its zero-current state at full supply for 10 us, and its operating point is the all-zero one of the other copies. `signoff sim` runs it at fs_lv_hot (21.4 us) and at the locked corners (17.4, 25.7 and 12.5 us at tt, ss_cold and ff_hot).

## Control at a lower cost

The conversion decides whether CI fits, and almost all of its time points sit in the switching bursts at the clock edges, while every point evaluates every device. The circuit that first met every row took 1,310 accepted points, 4,300 Newton iterations and 29 to 32 CPU seconds a counted cycle on 488 MOS (tt, `make convert_short CYCLES=8`, run beside each new deck below). Both integrators alone under ideal phases take about 495 to 525 points a cycle, so the control was where the cost could go.

What changed in the control:

- The logic registers the pointer and int_rst on LATCH_LV, a 1.2 V copy of the phase generator's latch edge in the rising gap, instead of at the falling clock edge. The seven 3.3 V pointer latches of `steering` are gone, and the pointer's level shifters drive S_k (OUT) and SB_k (OUTB) themselves, the reset shifter IRST and IRSTB. The logic-side buffers in front of the shifters are left out of the conversion, since the level shifter's own configuration drives it from the kit's buffer at its worst corner. The macro has no steering block any more.
- The phase generator is written by hand (48 MOS, was 57 from a generator script): two chained long-channel ramp slots, so a skewed corner scales a whole gap, NAND and NOR gates of the clock and the late slot for the phase pairs, a 3 ns strobe pulse, SWAP as one NOR of the bit and the middle slot, and LATCH_LV from an inverter on VDDD.
- The comparator (23 MOS, was 29) sits in reset except for the strobe pulse, and holds its bit as charge on BS instead of in an SR latch.
- The level shifters' pull-ups are 0.4/1 um against 10/0.45 um pull-downs (were 0.3/2 and 4/0.45 um), so the core node that now drives SB_k rises in about 2.4 ns and the ratio that flips at sf with a 1.08 V input is kept.

The macro has 379 MOS against 488 (`macro_mos`, counted by the conversion bench from the cells it simulates). Each step was run at tt for 8 cycles (5 counted) beside the deck before it, so that both saw the same load:

| attempt | points | iterations | CPU s | bursts at the rising edge | bursts at the falling edge |
|---|---|---|---|---|---|
| circuit before (488 MOS) | 1,310.2 | 4,300.2 | 29.1 to 32.4 | 155 / 220 / 137 | 287 / 173 / 131 |
| 1: no steering or buffers, first hand-written phase generator, comparator without SR latch (371 MOS) | 1,148.4 | 3,689.1 | 18.6 | 141 / 320 | 200 / 107 / 131 |
| 2: strobe pulse with the StrongARM in reset, SR latch back (381 MOS) | 1,140.2 | 3,650.6 | 20.8 | 141 / 276 / 111 | 200 / 109 / 131 |
| 3: faster shifter pull-ups, 3 ns strobe, charge-held bit (379 MOS) | 1,135.6 | 3,677.0 | 19.6 | 143 / 262 / 110 | 189 / 112 / 130 |
| 3 with the quieter OTA1 (below) | 1,149.8 | 3,715.6 | 24.9, beside `make crossed_corners` | 144 / 261 / 110 | 192 / 111 / 131 |

Bursts are the runs of points closer than 3 ns after each clock edge (`burst_rise_*`, `burst_fall_*`); in attempt 1 the rising middle and closing bursts ran together. The third control at ss_cold and ff_hot took 1,154.0 and 1,109.8 points. A 131-cycle run of attempt 1 at tt (`signoff sim ... conversion`) met every conversion row: mu_error 6.4e-5, model_delta 0, 79.2 uA, min_gap 158.4 ns, OTA excursion 0.197 V, 1,148.8 points and 19.7 CPU s a counted cycle, 44 minutes in all.

The device evaluations a cycle (iterations times MOS) fell to 66 % of the old circuit's, against the 40 % asked for, and the points to 87 %, against 650. Where the rest goes, at tt with the third control: about 260 points in the rising middle burst, in three clusters 2.5 ns apart (the swap, strobe and decision at 167 to 168.5 ns, LATCH_LV's new unit lines and the strobe's end at 170 to 171.5 ns, the old unit's lines at 173 ns), with steps of 17 to 60 ps, and about 190 and 145 at the falling and rising openings (the logic's outputs, CLK_HV and the four-stage chains of each phase pair), against about 75 under ideal phases. The closing bursts and the slow settling cost what they cost under ideal phases. The points target stays open in `signoff/pending` with these three attempts.

What went wrong on the way:

- A StrongARM held with its tail on for the rest of a cycle, as the first attempt had it, flipped on its own in `phase_gen_tran`: at ss_cold 174 ns into a falling gap, with every node at a rail, an accepted 14.3 ns step was followed by a 1.6 ns one that already held the other state, and at tt the same happened 132 ns into a gap when STROBE came straight from the first slot's reader. It is the retry from the last Newton iterate of the tool notes, next to the slot reader's edge. The StrongARM now sits in reset outside the strobe pulse.
- A NAND SR latch wired straight to the StrongARM's outputs gave a threshold that depended on the last bit: in `comparator_tran` at tt a +1 mV strobe after a 0 decided 0. Equal inverters went back in front of the latch.
- The NOR SR latch then flipped in every falling gap of `phase_gen_tran` at ss_cold_bcs (20 sequence errors), after accepted steps of 13 to 24 ns with its inputs steady, while the same deck with a 10 ns tmax had none. Either state of a latch solves the circuit, so a diverged iterate can land in the other. BS is now driven only while a decision is up and held as charge otherwise, which has one solution. It costs about 24 points a cycle (1,135.6 against 1,112.2 with the latch and the other changes of attempt 3). At ff and 60 °C the held level stays within 0.12 V of its rail over a whole cycle (a hand run of the comparator with a 25 fF load).
- A 6 x 6 um capacitor on the strobe's pulse timer made the pulse 24 ns at tt and split the rising middle burst in two. It was removed.
- Faster drivers for the late phase pair (1.3/0.65 instead of 0.7/0.35 um) cut the early lead from 1.9 to 1.2 ns at ff_hot, and the tt conversion then stopped with "timestep too small" at 125.001 us in QR, with or without the charge-held bit. They were put back.
- In `phase_gen_tran`, indexing a vector named through a `foreach` variable gave "RHS invalid"; the line is copied into a plain vector first.
- The stock flow first took the latch clock as a clock at 0 ns with 100 to 250 ns of source latency, paired the rising clk edge that releases the reset with the same cycle's latch edge, reported a -249.8 ns removal miss on 27 endpoints and stopped at clock-tree build with "Max buffer count reached" after 141 hold buffers. The latch clock now has its 100 ns offset in its waveform and 150 ns of late source latency: 0 violations, setup 98.44 ns and hold 0.189 ns.
- The planted fault `logic_no_clear_between_conversions` no longer applied after the RTL change, because its context held the removed `assign int_rst`. It was made again against the new RTL and still fails `logic_failures`.

The whole of `.ci/run` on a clean clone of 1644b37 (empty HOME, beside the shared documents) exited 0 in 3,756 s: SIGNOFF PASS for the front end and the level shifter, and SIGNOFF OPEN for the whole circuit, whose only failing row is the 650-point budget on the pending list, with all six planted faults caught. The three conversions ran side by side in 48.7 to 51.2 minutes (21.8 to 22.9 CPU s and 1,121 to 1,168 points a counted cycle, the same points as the 8-cycle runs within 2 %), and the run used 13,658 CPU seconds, so a two-core machine would need at least 114 minutes. The two start-up faults took most of the nine minutes of the fault phase, because each reruns `bias_startup` at every corner and ss_cold alone takes 6 to 7 minutes there (400 s alone, against 629 s for the bench before its held copy ramped up held).

The run before it, on 8801b84, failed in two ways, both mended in 1644b37:

- One of the 60 model samples (ss_cold, seed 9) stopped in the comparator circuit of `benches/model_blocks.sp` with "Transient op failed, timestep too small". BS, now held as charge, has no DC path while the StrongARM is in reset, and the operating point of that one sample found none. The circuit now starts BS at 0 with an `.ic`, and only the bit after the strobe is read, as before. The nine ss_cold samples up to seed 9 then ran.
- Rewriting the conversion's rows had dropped the row `temperature_error_nominal` from `signoff/tobel_therm.toml`, so the unit-capacitor fault aimed at a row that no longer existed and the fault check failed. The row is back, and the fault is caught at every corner.

## Logic reset check

The logic bench counted unknown outputs only while rst_n was high, from one falling edge after the release, so an output flop without a reset had been loaded before it was ever counted. The bench now also checks every output 3 ns after rst_n falls, at power-up with the clock held, in mid-conversion with the clock stopped and with the clock running, and after every clock edge and latch pulse during reset, against its reset value. The planted fault `logic_frame_without_reset` (frame without its reset) reads 3 unknown outputs and 2 failures, and the design 0 and 0.

## Model agreement and noise

The conversion is now a command bench (`tobel/conversion_bench.py`). It runs the model's block runs of the same corner at the nominal sample first, then `benches/conversion.sp` as it stands on the corner's header and cells, and prints `model_delta`, the transistors' decoded 128-cycle ratio against the model's ratio at the corner's temperature through the loop with the measured α, OTA gains, OTA2 offset and comparator offset. The old figure, the ideal loop on the run's own VBE and ΔVBE, is printed as `ideal_delta`. A deck's post could not do this, because signoff gives it no header. At the nominal sample the model's non-idealities leave the 128 bits of the ideal loop unchanged (μ 0.437028 at tt, 0.395663 at ss_cold, 0.487406 at ff_hot), so the row compares the model's DC sweep with the conversion's own front end. A model whose α is 0.5 % off moves that ratio by 1.18e-3, and an OTA2 offset of 5.1 mV by 1.42e-3 (`tests/test_model_agreement.py`).

The noise estimate now takes OTA1 and OTA2 from `.noise` of each in its φ1 and φ2 configurations with the integrators' loads (switches as wires, their noise being the kT/C term), and carries integrator 2's kT/C. Both kit switches, fully on into 1 pF, give kT/C within 0.4 %. With OTA1 as it was, the estimate rose from 15.3 to 25.5 mK at tt (23.4 at ss_cold, 27.9 at ff_hot), 20.3 mK of it from OTA1, whose NMOS sinks gave 46 % of its noise, the pair 25 % and the loads 13 %.

OTA1 was then made quieter within its current (`model_nominal`, noise_mk at tt, ss_cold and ff_hot, OTA1's share in brackets):

| attempt | change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0 | OTA1 as it was | 25.46 (20.34) | 23.41 (18.47) | 27.91 (22.62) |
| 1 | pair 40/1 um on a 20 uA tail, 2 uA loads, plain 12 uA sinks | about 21.1, a hand estimate | | |
| 2 | sinks on 0.2 V of rppd, pair 100/0.5 um | 19.56 (12.19) | no operating point | 21.21 (13.50) |
| 3 | loads 4 uA, sinks 14 uA | 20.02 (12.91) | 18.57 (11.75) | 21.72 (14.30) |
| 4 | pair 160/0.5 um | 19.79 (12.55) | 18.38 (11.44) | 21.45 (13.89) |
| 5 | pair 240/1 um (kept) | 19.66 (12.34) | 18.27 (11.28) | 21.28 (13.61) |
| 5, each OTA on its own bias source | the same OTA1 | 19.27 (11.72) | 17.93 (10.70) | 20.85 (12.94) |

The pair now runs in weak inversion (gm/I about 20 /V against 8) on a 20 uA tail, and each sink sits on 14 kOhm of rppd, so it adds little more than the resistor's noise. OTA1 draws 33.4 uA at tt (35.5 before), its DC gain is 86.5 dB or more and its loop margins 84.9 deg or more at the locked corners (83.8 deg at ss_cold_bcs). With only 2 uA loads (attempt 2) the OTA's operating point in the model's gain circuit failed at ss_cold with a singular matrix in a sink, because the cascodes then carried a small difference of two large currents; 4 uA loads and 14 uA sinks cured it. The 160/0.5 um pair of attempt 4 integrated the summing nodes' switch charge open loop in the gaps, and `integrator_tran` showed OTA1's output 0.249 V from VCM at ff_hot (0.117 V before). A 1 um length brought it back to 0.165 V.

The model's noise circuit had put both copies of each OTA (its φ1 and φ2 configurations) on one bias source, so each ran at half its current. Each now has its own, which gives the last row above. The stretch row still misses at ff_hot by 0.85 mK, where integrator 1's kT/C (14.4 mK) and OTA1 (12.9 mK) both fall as 1/C, so capacitors about 16 % larger would close it. That is left open in `signoff/pending`.

The planted fault `vbe_cap_size` is now judged by `temperature_error_nominal` (the `model_nominal` bench, the nominal sample at each corner, 15 to 20 s a run): 7.79 °C at every corner against 0.080 °C, where it reran 60 model samples before. A model sample takes about 17.5 CPU s alone with the noise circuit, against 13.5 s before and the 20 s of the budget.

OTA2's offset: over the 20 tt seeds of the model bench it has σ 0.60 mV, and 1.62 mV at seed 11, where the model loop moves μ by -4.72e-4 at 128 cycles. The charge count gives -0.278·Vos = -4.52e-4, and a separate ideal loop with the same charge per cycle -4.72e-4. Its budget line is raised from 2e-4 to 5e-4 of μ at 128 cycles rather than adding correlated double sampling to integrator 2, which would cost switches and device evaluations that the conversion cannot afford now. The 128-cycle budget then adds to 12.2e-4 against 1.5e-3 at tt. The measured conversion errors of 0.6e-4 to 1.6e-4 with the worst seed's 4.9e-4 stay under 6.5e-4. Each sample's offset is in the model, and at 800 cycles it is worth 8.4e-5 in μ, about 0.06 °C before trim and mostly removed by the trim.
