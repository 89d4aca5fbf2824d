# Bias and comparator

## PTAT bias

The core is the usual op-amp-forced PTAT cell. Two cascoded unit sources (`w=2u l=10u` with a `w=2u l=2u` cascode, the same unit as the front end) feed one npn13G2 on VA and eight separate npn13G2 behind a 54.7 kOhm rppd on VB. The op-amp drives VBP so that VA equals VB, which sets the branch current to nf·kT/q·ln 8 over R, 1.00 uA at 27 C. Every other current is a copy of the same unit: two units each for IBOP, IB1 and IB2, two for VCM and one for the cascode bias and start-up reference.

VBPC comes from a self-cascode replica. A quarter-width unit (`w=0.5u l=10u`) in triode sits above a cascode replica, and both gates are tied to VBPC with a 1 uA sink. That leaves about 0.6 V across every unit source (0.57 V at ss_cold, 0.78 V at ff_hot). The sink's reference leg has no cascode, so it conducts before VBPC exists.

VCM is VBE plus 2 uA through five core resistors in series, that is VBE + 10·kT/q·ln 8. It is nearly flat in temperature (1.216 V at 0 C, 1.234 V at 27 C, 1.256 V at 60 C), and the rppd spread cancels because the current and the resistor come from the same material. Its output resistance is about 290 kOhm, so the two 5 pF cap_cmim decouplers carry every charge that an integrator draws from it. A 0.2 pC kick moves VCM by 20 mV and recovers with a 3 us time constant.

The start-up branch is an inverter with a weak pull-up (six `w=0.3u l=10u` devices in series, 0.5 uA) against a 25x mirror of the reference leg. While the core is off its output pulls VBP and VBPC low. Once the core carries a few per cent of its current the output drops to a few mV and both start-up devices are off (startup_gate_v is 2.2 to 2.7 mV at the three corners).

The op-amp has a PMOS input pair, an NMOS mirror load and an NMOS common-source output stage, 2 uA each. Its offset appears directly as VA - VB, so it is drawn for matching. The pair (`w=40u l=4u ng=4`, 160 um2) runs near weak inversion at a gm/I of 16 /V. Each side of the mirror is a stack of three `w=3u l=10u` devices in series, since sg13_hv devices end at L = 10 um, and the stacks run at a gm/I of 4.4 /V. That ratio matters as much as the area, because the loads' threshold mismatch reaches the input scaled by gm_load/gm_pair and is not divided by the stage's gain. The output device is three `w=6u l=10u ng=2` in series, two load stacks side by side, so it carries its 2 uA at zero offset. The op-amp is compensated by 1.35 pF of cap_cmim in series with a 42 kOhm rppd. The output drives the gates of 18 unit sources, the seven of the front end included. INP is VB and INN is VA. Note that the op-amp biases itself from IBOP, so its bias is part of the same loop, and that breaking the loop at VBP also breaks this path.

The first op-amp had a `w=8u l=4u` pair (gm/I 9.1 /V) on single `w=4u l=10u` loads (gm/I 7.6 /V), a ratio of 0.83, and its offset was 1.44 mV (sigma over 20 seeds at tt). That costs about 21 mK after the trim, and the worst seed about 56 mK, against the 40 mK that the budget gives the bias offset. The offset shifts VBE by about Vos/ln 8, flat in temperature, and a one-point trim applied as a constant in 1/mu removes that only at the trim temperature. With the sizes above the ratio is 0.27 and the sigma is 0.58 mV, about 8.5 mK, and the worst seed (1.35 mV) costs about 19 mK.

## Comparator

The comparator is a StrongARM latch with an NMOS input pair, because its input common mode is VCM and an NMOS pair at 1.2 V has room at every corner. It evaluates during a 3 ns STROBE pulse in the rising gap and precharges both outputs to VDDA for the rest of the cycle. The outputs go through equal inverters, and the decided side drives BS for the few nanoseconds of the pulse: a PMOS through one more inverter pulls it up after a 1, an NMOS pulls it down after a 0. Between pulses both drivers are off and BS holds its level as charge on about 30 fF of gates and wire. At ff and 60 °C the held level stays within 0.12 V of its rail over a whole cycle (a hand run of the comparator alone). A cross-coupled SR latch held the bit before, but in simulation it flipped at ss_cold_bcs whenever ngspice retried a step from a diverged Newton iterate, because either of its states solves the circuit; a held charge has one solution. BS_LV comes from an hv inverter on VDDD. Its PMOS sees at most VDDD as gate drive, so it is wide.

The phase generator has its own description in phase_gen.md.

## Results

Every figure is from the schematic.

| bench | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| bias_op | unit_current_ua | 0.999 | 0.827 | 1.231 |
| bias_op | ib1_ua, ib2_ua, ibop_ua | 1.998 | 1.653 | 2.463 |
| bias_op | vcm_v | 1.234 | 1.221 | 1.253 |
| bias_op | bias_supply_ua | 18.5 | 15.3 | 22.8 |
| bias_loop | phase_margin_deg | 82.6 | 86.1 | 78.7 |
| bias_loop | crossover_khz | 285 | 253 | 319 |
| bias_startup | settle_ramp_us (10 us ramp) | 12.2 | 12.5 | 11.9 |
| bias_startup | settle_slow_us (1 ms ramp) | 0 | 0 | 0 |
| bias_startup | settle_zero_us (zero-current state) | 18.1 | 26.3 | 13.0 |
| bias_startup | settle_us (worst of the three) | 18.1 | 26.3 | 13.0 |
| comparator_tran | decision_ns | 1.43 | 1.41 | 1.53 |
| comparator_tran | resolution_errors | 0 | 0 | 0 |
| comparator_tran | kickback_mv | 5.50 | 4.75 | 6.12 |

The bias figures come from `signoff sim` of each bench at each corner on the resized op-amp, and the comparator figures from the same with the wire loads of the comparator in place.

The resized op-amp left every current and voltage of bias_op within 0.1 % of the first one. It has more gain and a larger pair gm, so the loop crosses over higher (207 kHz before at tt) and its phase margin fell from 102.0, 103.6 and 100.3 deg to the values above. It also starts more slowly from the zero-current state (10.6, 19.9 and 5.8 us before). After the release d2 rises more slowly (0.33 V 1 us after it at tt, against 0.60 V), because it now has the larger output stack's gate and a higher operating point (1.05 V against 0.81 V) to reach. With the Miller capacitor drawn 3 um wide (the planted fault `miller_cap_width`) a hand run of the bias_loop deck gives 10.0, 12.2 and 8.2 deg at the three corners, so the fault is still caught.

Twenty mismatch samples of comparator_tran at tt (seeds 1 to 20) give an input offset of -2.4 mV mean and 9.0 mV sigma, worst -19.6 mV (seed 10), with no resolution error in any sample and decisions of 1.41 to 1.47 ns. The loop shapes this offset. A hand run of the ideal loop's difference equations in Python, which is not kept in the project, shows that a threshold shift of 27 mV (3 sigma) moves the largest 128-cycle quantisation error from 1.97e-4 to 2.04e-4 over mu from 0.30 to 0.60, and the 800-cycle error by about 2 mK, which is negligible against the 0.1 C that the budget leaves for the rest.

With the start-up pull-downs' gates on VSSA (the planted fault `startup_gates_on_vssa`), settle_zero_us reads 1180 us, the end of the run, at all three corners, because the core never leaves its zero-current state. The two ramps still start the core by themselves, so only the zero-current case shows that the branch works.

Twenty mismatch samples of bias_op at tt (seeds 1 to 20) give va_minus_vb_mv of -0.06 mV mean and 0.58 mV sigma, worst +1.35 mV (seed 8), a unit current from 0.929 to 1.076 uA (sigma 3.7 %) and VCM from 1.188 to 1.280 V (sigma 22 mV). A hand run of the same operating point over seeds 1 to 100 gives an offset sigma of 0.63 mV, against 1.74 mV for the first op-amp. A current error moves VBE by kT/q times ln(1 + error), which the one-point trim removes as long as the error does not change with temperature.

The bias draws 18.5 uA at tt against the 15 uA of the budget. The total budget still has room, and the op-amp's 2 uA mirror leg is the first thing to halve if it is needed.

## Testbenches

bias_op ramps the supply and averages the currents from 250 to 300 us. The unit current is the front end's QL with the pointer at source 0, measured in its emitter. bias_loop uses Tian's method, a voltage and a current injection at VBP, so both the op-amp output and the 18 gates see their real loads. bias_startup runs three copies of the bias with the front end as load, each behind 2 Ohm and 10 nH onto 100 pF. The first ramps VDDA in 10 us, the second in 1 ms, and the third takes the fast ramp while testbench switches hold VBP and VBPC at VDDA and the op-amp's output device off, which is the zero-current state, until 20 us, so it sits in that state at full supply for 10 us. Each reports the last time its unit current is more than 1 % from the final value of the first copy, counted from the start of the fast ramp, from the end of the slow ramp and from the release. A copy whose start-up detector output is still above 0.3 V at the end has not started and reports the end of the run, because a start-up branch that never lets go moves every copy to the same wrong current. settle_us is the worst of the three. comparator_tran drives the inputs through 20 kOhm onto 0.3 pF (a stand-in for OTA2's output) with the macro's 30 fF on STROBE and a 3 ns strobe pulse. It first finds the input offset by a 14-step bisection over ±50 mV, one strobe each, then alternates +1 and -1 mV about that threshold with a 50 mV step in between to show that no decision is remembered, and counts wrong bits. Each decision delay is measured from its own strobe, because BS starts from an arbitrary state.
