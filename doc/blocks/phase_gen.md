# Phase generator

The phase generator makes every 3.3 V control line of the modulator from the level-shifted clock CLK_HV. Each clock edge opens a non-overlap gap with three clusters of edges, at t, t + T and t + 2T, where T is one delay slot. Nothing else switches in a cycle, so the block adds six switching events a cycle to the whole circuit.

| time | rising gap (CLK_HV rises) | falling gap (CLK_HV falls) |
|---|---|---|
| t | P2E and P2EB open, then P2 and P2B | P1EB and P1E open, then P1B and P1 |
| t + T | STROBE rises, LATCH pulses and IRST takes RST_HV, SWAP falls if it was high | STROBE falls, BSQ takes BS, SWAP rises if the new bit is 0 |
| t + 2T | P1EB and P1E close, then P1B and P1 | P2E and P2EB close, then P2 and P2B |

The early pair of each phase always moves ahead of its late pair, at opening and at closing.

## Delay slots

A slot is a long-channel inverter (PMOS 1.05/10 um, NMOS 0.3/10 um) that charges or discharges a 24 x 24 um cap_cmim (about 0.86 pF) at roughly 10 mV/ns, read by a plain 1/0.5 um inverter. Each edge of a slot depends on a single device, so T follows the MOS corner rather than a resistor, and the ramp node is quiet and cheap to simulate. The PMOS is wider than the NMOS so that both edges take about the same time at tt.

The first slot takes the buffered clock and gives `slot1b`, which drives STROBE. The second slot is driven from the first through a weak inverter (0.3/2 um PMOS, 0.3/10 um NMOS), whose output `slot1late` trails `slot1b` by 10 to 17 ns on its rise and 14 to 24 ns on its fall. The rise sets the LATCH width, the fall closes the bit copy, and the gates of the second slot are the inverter's whole load. The second slot's reader gives `slot2`, the clock delayed by 2T.

The rising gap times its first slot with the PMOS and its second with the NMOS, and the falling gap the other way round, so each gap has one slot of each kind and the crossed corners shift the two slots in opposite directions.

## Phase lines

P1EB is NAND(CLK_HV, slot2) and P2E is NOR(CLK_HV, slot2), so each phase opens straight from the clock and closes from the second slot. Each phase then runs as a chain of line drivers, P1EB, P1E, P1B, P1 and P2E, P2EB, P2, P2B, where each line drives the next one's driver. The line drivers are 2/1 um inverters for the 150 to 250 fF of a phase line. The first late driver of each chain is a third of that size, which holds the late pair about 2 ns behind the early pair at the fast corners and 2.7 ns at ss_cold.

## LATCH, IRST, BSQ and SWAP

LATCH is NOR(slot1b, slot1late), a pulse at the start of the rising slot that never fires in the falling gap. It drives the seven steering latches and the pass device of the reset latch. IRST is the storage node of that latch and a weak keeper holds it between pulses. The integrator reset therefore changes only in the rising gap, whatever RST_HV does elsewhere in the cycle.

The bit copy is transparent while both `slot1b` and `slot1late` are high, which happens only at the start of the falling slot, for 14 to 24 ns between their half-supply crossings. Two series NMOS pass BS onto a small storage node, which drives BSQB and then BSQ. The NMOS pass lifts that node only to VDDA minus a threshold, so the first inverter has a low threshold (0.5 um PMOS, 1.5 um NMOS) and the keeper is long. A 1 is written 4 to 7 ns after the window opens, at least 10 ns before it closes. The window is closed long before the comparator strobes again, so a new bit never races it.

SWAP is NOR(bit store, slot1late) and SWAPB its complement. SWAP can only rise after the window has closed on the new bit, so a 1 bit never lets it start to rise, and it falls with the end of the LATCH pulse in the rising gap.

## Devices and loads

The block has 57 MOS and two cap_cmim, against 120 MOS, six rppd and six cap_cmim before. Every internal node carries a wire estimate of 1 to 10 fF. The output loads assumed for sizing are those of the testbench below.

| output | load | driver (PMOS/NMOS) |
|---|---|---|
| P1, P1B, P1E, P1EB, P2, P2B, P2E, P2EB | 200 fF each | 2/1 um, NAND 2/2 um, NOR 4/1 um |
| STROBE | 100 fF | 2/1 um |
| LATCH | 80 fF | NOR 3/1 um |
| SWAP, SWAPB | 70 fF each | NOR 3/1 um, 1.5/0.7 um |
| BSQ, BSQB | 70 fF each | 1/0.5 um, 0.5/1.5 um |
| IRST, IRSTB | 60 fF each | pass 1/0.45 um with keeper, 1/0.5 um |

## Integration notes

All outputs are active high as named. P1/P1E and P2/P2E are high while their switches conduct, and the B lines are their complements. SWAP = 1 crosses the front end's buses, and BSQ is the bit of the current cycle from the start of its phi2.

Complements trail their lines by one driver delay: SWAPB lags SWAP by about 0.9 ns, BSQ lags BSQB by about 1 ns, and IRSTB follows IRST by about 1.4 ns. SWAP rises in about 5 ns (10 to 90 %) because it follows the slow `slot1late` ramp, while SWAPB falls in about 1 ns.

IRST rises in two steps when it is written high. The pass device lifts it to about 2 V and the keeper takes it to VDDA within about 8 ns, still far inside the gap.

No start-up condition is needed. From an all-zero start the phases take the clock's state within a few hundred nanoseconds. IRST starts low and follows RST_HV from the first LATCH pulse, while BSQ starts low and SWAP high until the first falling and rising gaps.

## Results

phase_gen_tran runs 4.5 clock cycles of 125 us and checks four rising and four falling gaps. The tt, ss_cold and ff_hot rows come from signoff sim. The other rows come from copies of the same deck run with plain ngspice, with the MOS section, supply and temperature changed (res and cap typ for sf and fs, wcs for ss and bcs for ff). Every figure is from the schematic.

| corner | min_gap_ns | t_rise_ns | t_fall_ns | t2_rise_ns | t2_fall_ns | latch_ns | early_lead_ns | supply_ua | points_per_cycle |
|---|---|---|---|---|---|---|---|---|---|
| tt | 155.3 | 162.1 | 164.3 | 178.1 | 185.9 | 12.6 | 2.21 | 0.30 | 795 |
| ss_cold | 192.7 | 200.8 | 202.5 | 217.2 | 226.0 | 13.4 | 2.70 | 0.22 | 810 |
| ff_hot | 127.7 | 136.8 | 136.2 | 149.9 | 159.5 | 12.5 | 1.90 | 0.39 | 777 |
| sf, 3.6 V, 0 C | 130.4 | 136.6 | 138.4 | 149.1 | 156.6 | 10.5 | 1.99 | 0.35 | 802 |
| sf, 3.0 V, 60 C | 191.8 | 199.7 | 207.7 | 225.1 | 230.1 | 16.2 | 2.62 | 0.26 | 790 |
| fs, 3.6 V, 0 C | 125.3 | 135.8 | 132.6 | 144.0 | 154.8 | 10.0 | 1.91 | 0.35 | 798 |
| fs, 3.0 V, 60 C | 190.1 | 201.2 | 199.6 | 218.0 | 229.7 | 15.9 | 2.42 | 0.26 | 787 |
| ss, 3.6 V, 60 C | 181.8 | 189.7 | 201.9 | 216.4 | 216.8 | 13.8 | 2.61 | 0.36 | 798 |
| ff, 3.0 V, 0 C | 128.6 | 141.3 | 135.6 | 149.1 | 162.6 | 11.8 | 1.93 | 0.25 | 786 |

sequence_errors is 0 at every corner. Twenty mismatch samples each at ss_cold and ff_hot also gave no sequence error and moved T by less than 1.6 ns (one sigma), with min_gap_ns from 191.3 to 193.9 and from 126.1 to 129.1.

The first design, a tapped rppd and cap_cmim line read by 5 um long inverters, took 1,405, 1,411 and 1,398 time points a cycle at tt, ss_cold and ff_hot in this testbench, against 795, 810 and 777 now.

## Testbench

phase_gen_tran drives CLK_HV, RST_HV and BS through 2 kOhm with 2 ns edges and loads the outputs with the capacitances in the table above. It starts from all nodes at zero (`uic`), like the conversion bench, and uses a tmax of 1 us. BS changes 150 ns after a rising clock edge, so at the fast corners it moves after STROBE and at the slow ones before it, and in both cases BSQ must wait for the falling gap. The bit sequence 1, 0, 0, 1, 1 covers SWAP rising after a 0, rising again after a second 0, and staying flat after a 1 that follows a 0. RST_HV also changes once inside a falling gap, where IRST must ignore it.

For every gap the deck counts the crossings of each line at half the supply, with crossing times interpolated between time points, and checks the levels a few microseconds later. sequence_errors counts every wrong count or level, a SWAP that rises above a quarter of the supply after a 1 bit, an early pair that does not lead its late pair, and a LATCH pulse outside 5 to 30 ns.

| figure | meaning |
|---|---|
| min_gap_ns | smallest margin of any control edge (STROBE, LATCH, SWAP, SWAPB, BSQ, BSQB, IRST, IRSTB) to the last opening of the ending phase and the first closing of the next |
| t_rise_ns, t_fall_ns | first slot, from the clock edge to STROBE, in the rising and falling gaps |
| t2_rise_ns, t2_fall_ns | second slot, from STROBE to the first closing phase line |
| latch_ns, latch_max_ns | shortest and longest LATCH pulse |
| early_lead_ns | smallest lead of an early phase pair over its late pair |
| sequence_errors | 0 when every line moves as in the table at the top |
| supply_ua | mean VDDA current over three cycles |
| points_per_cycle | accepted time points in one steady cycle |
