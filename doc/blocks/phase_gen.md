# Phase generator

The phase generator makes every 3.3 V control line of the modulator from the level-shifted clock CLK_HV, and the 1.2 V clock LATCH_LV on which the logic registers the pointer and int_rst. Each clock edge opens a non-overlap gap with three clusters of edges, at t, t + T and t + 2T, where T is one delay slot. Nothing else switches in a cycle.

| time | rising gap (CLK_HV rises) | falling gap (CLK_HV falls) |
|---|---|---|
| t | P2E and P2EB open, then P2 and P2B | P1EB and P1E open, then P1B and P1 |
| t + T | SWAP falls if it was high, STROBE pulses, LATCH_LV rises, the new bit reaches BS, BSQ and BS_LV | LATCH_LV falls, SWAP rises if the bit is 0 |
| t + 2T | P1EB and P1E close, then P1B and P1 | P2E and P2EB close, then P2 and P2B |

The early pair of each phase always moves ahead of its late pair, at opening and at closing. The pointer and IRST lines, which the level shifters drive from the logic, follow LATCH_LV by about 2 ns (the new unit) and 4 ns (the old unit) and so fall into the t + T cluster of the rising gap, together with the end of the strobe pulse.

## Delay slots

A slot is a long-channel inverter (PMOS 1.05/10 um, NMOS 0.3/10 um) that charges or discharges a 24 x 24 um cap_cmim (about 0.86 pF) at roughly 10 mV/ns, read by a plain inverter. The first slot is driven by CLK_HV itself and its reader gives `middle`, the clock delayed by T. The second slot is driven by `middle` and its reader gives `late`, the clock delayed by 2T.

Both slots of the rising gap are timed by the NMOS and both of the falling gap by the PMOS. A skewed corner therefore shortens or lengthens a gap as a whole, and the middle of the gap stays in the middle. The PMOS is wider than the NMOS so that both gaps are about equal at tt.

## Phase lines

P1EB is NAND(CLK_HV, late) and P2E is NOR(CLK_HV, late), so each phase opens straight from the clock and closes from the second slot. Each phase then runs as a chain of line drivers, P1EB, P1E, P1B, P1 and P2E, P2EB, P2, P2B, where each line drives the next one's driver. The line drivers are 2/1 um inverters for the 150 to 250 fF of a phase line. The first late driver of each chain is a third of that size, which holds the late pair about 2 ns behind the early pair.

## Strobe, latch clock and bit

STROBE is a short pulse, NOR(middle_b, pulse_end), that starts when `middle` rises and ends when a weak inverter (PMOS 0.3/5 um) has pulled `pulse_end` up, about 3 ns later. It never fires in the falling gap, because there `middle_b` rises first. The comparator decides within about 1 ns of the pulse's start at every corner, and the pulse ends as the pointer moves, so both fall into one burst of time steps. BS therefore changes only in the rising gap, after P2 has opened, and stays put through the whole of the next phi2, so no bit copy is needed. BSQB and BSQ are two inverters on BS.

The StrongARM is kept in reset between pulses on purpose. Held with its tail on through phi1 (STROBE high from the rising to the falling gap), it flipped on its own in simulation, at ss_cold and at tt, at a time step that ngspice retried next to the first slot's edge.

BS is held as charge between decisions, not in a latch. A PMOS (through an inverter on `set`) pulls it up and an NMOS on `reset` pulls it down, and both are off while the StrongARM is in reset. The NOR SR latch that held BS before flipped at ss_cold_bcs in every falling gap of phase_gen_tran (20 sequence errors), after accepted steps of 13 to 24 ns with every input steady. ngspice retries a rejected step from the last Newton iterate on the kit's devices, and a bistable node can converge to its other state from there. A held charge has one solution, so the same retry restores it. BS carries about 30 fF, and at ff and 60 °C its held level stays within 0.12 V of its rail over a whole cycle (a hand run of the comparator alone).

LATCH_LV is `middle_b` brought down to VDDD by an inverter on VDDD (hv devices, PMOS 2 um because its VSG is only VDDD). It rises with the strobe pulse in the rising gap and falls in the falling gap, where the logic ignores it.

SWAP is NOR(BSQ, middle) and SWAPB its complement. SWAP falls as `middle` rises, before the strobe pulse starts, so a new decision on BS can never lift it. It rises at the fall of `middle` if the bit is 0.

## Devices and loads

The block has 48 MOS and two cap_cmim, against 57 MOS before and 120 MOS in the first design. The comparator has 23 MOS (25 with the SR latch, 29 before). Every internal node carries a wire estimate of 1 to 10 fF. The output loads assumed for sizing are those of the testbench below.

| output | load | driver (PMOS/NMOS) |
|---|---|---|
| P1, P1B, P1E, P1EB, P2, P2B, P2E, P2EB | 200 fF each | 2/1 um, NAND 2/2 um, NOR 4/1 um |
| STROBE | comparator tail and reset gates, 30 fF | NOR 3/1 um |
| LATCH_LV | 20 fF (one logic input and its wire) | 2/0.5 um on VDDD |
| SWAP, SWAPB | 70 fF each | NOR 3/1 um, 1.5/0.7 um |
| BSQ, BSQB | 70 fF each | 1/0.5 um |

## Integration notes

All 3.3 V outputs are active high as named. P1/P1E and P2/P2E are high while their switches conduct, and the B lines are their complements. SWAP = 1 crosses the front end's buses, and BSQ is the bit of the current cycle from the strobe in the rising gap until the next strobe, which covers all of phi2.

BS_LV is valid from about 3 ns after the strobe pulse until the next rising gap, so the logic can register it at the falling clock edge.

No start-up condition is needed. From an all-zero start the phases take the clock's state within a few hundred nanoseconds, and the first strobe sets BS.

## Results

phase_gen_tran runs 4.5 clock cycles of 125 us with the comparator on STROBE and checks four rising and four falling gaps. The tt, ss_cold and ff_hot rows come from `signoff sim signoff/tobel_therm.toml`, the others from `signoff sim benches/crossed_corners.toml`. Every figure is from the schematic.

| corner | min_gap_ns | t_rise_ns | t_fall_ns | t2_rise_ns | t2_fall_ns | strobe_ns | early_lead_ns | sequence_errors | points_per_cycle |
|---|---|---|---|---|---|---|---|---|---|
| tt | 155.0 | 165.1 | 161.0 | 172.8 | 171.3 | 2.86 | 2.21 | 0 | 776 |
| ss_cold | 192.2 | 203.6 | 199.6 | 210.3 | 209.5 | 2.93 | 2.70 | 0 | 786 |
| ff_hot | 130.7 | 136.7 | 135.8 | 144.8 | 146.4 | 2.97 | 1.90 | 0 | 764 |
| sf_hv_cold | 130.7 | 139.0 | 135.8 | 145.9 | 143.5 | 2.45 | 1.99 | 0 | 781 |
| fs_lv_hot | 192.4 | 200.7 | 199.5 | 209.4 | 213.3 | 3.52 | 2.42 | 0 | 765 |
| ss_hv_hot | 181.4 | 202.7 | 188.4 | 213.5 | 200.8 | 3.17 | 2.61 | 0 | 783 |
| ff_lv_cold | 131.0 | 136.4 | 140.2 | 142.1 | 149.1 | 2.66 | 1.93 | 0 | 762 |
| ss_cold_bcs | 158.2 | 169.2 | 165.6 | 174.1 | 173.6 | 2.88 | 2.70 | 0 | 784 |
| ff_hot_wcs | 158.5 | 164.4 | 163.6 | 174.7 | 176.8 | 3.05 | 1.90 | 0 | 769 |


## Testbench

phase_gen_tran drives CLK_HV through 2 kOhm with 2 ns edges and feeds the comparator from an OTA2 stand-in (20 kOhm and a 14 x 14 um cap_cmim a side). The input difference of ±20 mV moves 40 us after a rising edge and gives the bits 1, 0, 0, 1, 1, which cover SWAP rising after a 0, rising again after a second 0, and staying flat after a 1 that follows a 0. The outputs carry the loads in the table above. The run starts from all nodes at zero (`uic`), like the conversion bench, and uses a tmax of 1 us.

For every gap the deck counts the crossings of each line at half its supply, with crossing times interpolated between time points, and checks the levels a few microseconds later. sequence_errors counts every wrong count or level, a SWAP that rises above a quarter of the supply after a 1 bit, an early pair that does not lead its late pair, and a strobe pulse outside 2 to 30 ns.

| figure | meaning |
|---|---|
| min_gap_ns | smallest margin of any control edge (STROBE, LATCH_LV, SWAP, SWAPB, BSQ, BSQB) to the last opening of the ending phase and the first closing of the next |
| t_rise_ns, t_fall_ns | first slot, from the clock edge to `middle`, in the rising and falling gaps |
| t2_rise_ns, t2_fall_ns | second slot, from `middle` to the first closing phase line |
| strobe_ns, strobe_max_ns | shortest and longest strobe pulse |
| early_lead_ns | smallest lead of an early phase pair over its late pair |
| sequence_errors | 0 when every line moves as in the table at the top |
| supply_ua, vddd_supply_ua | mean VDDA and VDDD current over three cycles, comparator included |
| points_per_cycle | accepted time points in one steady cycle |

## Cost in the modulator

benches/control_tran.sp holds both integrators, the comparator and the phase generator driven through a clock level shifter, with a front-end stand-in whose VL and VR swap with SWAP. It runs at the conversion's settings (reltol 2e-4, gear, trtol 1, tmax 5 us, KLU) and prints the accepted time points a cycle over five cycles. The integrators alone, under ideal phases at the same settings, take about 495 points a cycle (integrator_tran).

In the whole-circuit conversion (`make convert_short CYCLES=8`, tt) the control with this phase generator, the 3 ns strobe, BS held as charge and the faster level shifters takes 1,136 points a counted cycle against 1,140 before, measured side by side. The faster shifters and the shorter strobe alone gave 1,112. The middle burst of the rising gap still holds three clusters about 2.5 ns apart: SWAP, STROBE and the decision, then LATCH_LV's pointer edges with the end of the strobe, then the old unit's lines, whose level-shifter node rises through a ratioed pull-up.
