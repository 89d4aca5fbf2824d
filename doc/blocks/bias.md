# Bias, comparator and phase generator

## PTAT bias

The core is the usual op-amp-forced PTAT cell. Two cascoded unit sources (`w=2u l=10u` with a `w=2u l=2u` cascode, the same unit as the front end) feed one npn13G2 on VA and eight separate npn13G2 behind a 54.7 kOhm rppd on VB. The op-amp drives VBP so that VA equals VB, which sets the branch current to nf·kT/q·ln 8 over R, 1.00 uA at 27 C. Every other current is a copy of the same unit: two units each for IBOP, IB1 and IB2, two for VCM and one for the cascode bias and start-up reference.

VBPC comes from a self-cascode replica. A quarter-width unit (`w=0.5u l=10u`) in triode sits above a cascode replica, and both gates are tied to VBPC with a 1 uA sink. That leaves about 0.6 V across every unit source (0.57 V at ss_cold, 0.78 V at ff_hot). The sink's reference leg has no cascode, so it conducts before VBPC exists.

VCM is VBE plus 2 uA through five core resistors in series, that is VBE + 10·kT/q·ln 8. It is nearly flat in temperature (1.216 V at 0 C, 1.234 V at 27 C, 1.256 V at 60 C), and the rppd spread cancels because the current and the resistor come from the same material. Its output resistance is about 290 kOhm, so the two 5 pF cap_cmim decouplers carry every charge that an integrator draws from it. A 0.2 pC kick moves VCM by 20 mV and recovers with a 3 us time constant.

The start-up branch is an inverter with a weak pull-up (six `w=0.3u l=10u` devices in series, 0.5 uA) against a 25x mirror of the reference leg. While the core is off its output pulls VBP and VBPC low. Once the core carries a few per cent of its current the output drops to a few mV and both start-up devices are off (startup_gate_v is 2.2 to 2.7 mV at the three corners).

The op-amp has a PMOS input pair (`w=8u l=4u`, about 0.8 mV offset, 1.5 % of the current), an NMOS mirror load and an NMOS common-source output stage, 2 uA each. It is compensated by 1.35 pF of cap_cmim in series with a 42 kOhm rppd. The output drives the gates of 18 unit sources, the seven of the front end included. INP is VB and INN is VA. Note that the op-amp biases itself from IBOP, so its bias is part of the same loop, and that breaking the loop at VBP also breaks this path.

## Comparator

The comparator is a StrongARM latch with an NMOS input pair, because its input common mode is VCM and an NMOS pair at 1.2 V has room at every corner. It evaluates while STROBE is high and precharges both outputs to VDDA while STROBE is low. The outputs go through equal inverters into a NOR SR latch, which holds BS while both outputs are precharged. BS_LV comes from an hv inverter on VDDD. Its PMOS sees at most VDDD as gate drive, so it is `w=4u`.

## Phase generator

All timing comes from a line of six rppd-C slots (about 200 kOhm and 2 pF each) read by inverters. A slot is about 260 ns at tt on a rising edge and somewhat longer on a falling edge, because the reading inverters switch below half the supply. The taps D0 to D6 are the clock delayed by 0 to 6 slots, and every output is a gate of two taps.

| slot | rising edge of CLK_HV | falling edge of CLK_HV |
|---|---|---|
| 0 | P2E opens | P1E opens |
| 1 | P2 opens | P1 opens |
| 2 | STROBE rises, LATCH rises, SWAP falls, IRST takes RST_HV | BSQ takes BS, STROBE falls |
| 3 | LATCH falls | BSQ holds |
| 4 | | SWAP rises if BSQ = 0 |
| 5 | P1E closes | P2E closes |
| 6 | P1 closes | P2 closes |

STROBE falling in slot 2 of the falling gap does not change BS, because the comparator's SR latch holds it. The inverters that read the RC nodes are 5 um long to limit their crossover current on the slow edges, which brought the block's average supply current from 1.85 to 0.75 uA at tt. Each phase line and its complement are driven by `w=4u/2u` inverters for up to 1 pF, and the complement lags by one small inverter.

## Results

Every figure is from the schematic.

| bench | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| bias_op | unit_current_ua | 0.999 | 0.827 | 1.231 |
| bias_op | ib1_ua, ib2_ua, ibop_ua | 1.998 | 1.653 | 2.463 |
| bias_op | vcm_v | 1.234 | 1.221 | 1.253 |
| bias_op | bias_supply_ua | 18.5 | 15.3 | 22.8 |
| bias_loop | phase_margin_deg | 102.0 | 103.6 | 100.3 |
| bias_loop | crossover_khz | 207 | 181 | 236 |
| bias_startup | settle_us | 13.8 | 14.6 | 13.2 |
| comparator_tran | decision_ns | 1.30 | 1.25 | 1.40 |
| comparator_tran | resolution_errors | 0 | 0 | 0 |
| comparator_tran | kickback_mv | 5.5 | 4.8 | 6.1 |
| phase_gen_tran | min_gap_ns | 262.8 | 322.0 | 211.7 |
| phase_gen_tran | swap_bsq_margin_ns | 686 | 817 | 570 |
| phase_gen_tran | supply_ua | 0.75 | 0.66 | 0.85 |

Five mismatch samples of bias_op at tt gave a unit current from 0.973 to 1.058 uA (sigma 3 %) and VCM from 1.223 to 1.264 V. A current error moves VBE by kT/q times ln(1 + error), which the one-point trim removes as long as the error does not change with temperature.

The bias draws 18.5 uA at tt against the 15 uA of the budget. The total budget still has room, and the op-amp's 2 uA mirror leg is the first thing to halve if it is needed.

## Testbenches

bias_op ramps the supply and averages the currents from 250 to 300 us. The unit current is the front end's QL with the pointer at source 0, measured in its emitter. bias_loop uses Tian's method, a voltage and a current injection at VBP, so both the op-amp output and the 18 gates see their real loads. bias_startup ramps VDDA in 10 us through 2 Ohm and 10 nH onto 100 pF and reports the last time the unit current is more than 1 % from its final value. comparator_tran drives the inputs through 20 kOhm onto 0.3 pF (a stand-in for OTA2's output), alternates +1 and -1 mV with a 50 mV step in between to show that no decision is remembered, and counts wrong bits. phase_gen_tran checks every ordered pair of edges in three rising and three falling gaps, phase complements included.
