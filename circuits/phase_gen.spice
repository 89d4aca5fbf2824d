* Phase generator: two chained delay slots, non-overlapping phases, strobe pulse, latch clock and swap
.subckt phase_gen VDDA VDDD VSSA CLK_HV BS P1 P1B P1E P1EB P2 P2B P2E P2EB STROBE LATCH_LV SWAP SWAPB BSQ BSQB

* first slot, the middle of each gap
* A long-channel inverter ramps the cap_cmim at about 10 mV/ns and a plain inverter reads it.
* The NMOS times both slots of the rising gap and the PMOS both of the falling gap, so a skewed
* corner shortens one gap as a whole and never squeezes one half of it.
xmr1p ramp1 CLK_HV VDDA VDDA sg13_hv_pmos w=1.05u l=10u ng=1 m=1  ; wider than the NMOS to match its ramp at tt
xmr1n ramp1 CLK_HV VSSA VSSA sg13_hv_nmos w=0.3u l=10u ng=1 m=1  ; narrowest, longest device for the slowest ramp
xc1 ramp1 VSSA cap_cmim w=24u l=24u
cwramp1 ramp1 VSSA 3f  ; wire estimate
xmrd1p middle ramp1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1  ; the second ramp's gates, about 60 fF
xmrd1n middle ramp1 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
cwmiddle middle VSSA 10f  ; wire estimate

* second slot, the end of each gap
xmr2p ramp2 middle VDDA VDDA sg13_hv_pmos w=1.05u l=10u ng=1 m=1  ; as the first slot
xmr2n ramp2 middle VSSA VSSA sg13_hv_nmos w=0.3u l=10u ng=1 m=1
xc2 ramp2 VSSA cap_cmim w=24u l=24u
cwramp2 ramp2 VSSA 3f  ; wire estimate
xmrd2p late ramp2 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmrd2n late ramp2 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
cwlate late VSSA 5f  ; wire estimate

* phi1 lines, early pair first
xmp1gpa P1EB CLK_HV VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xmp1gpb P1EB late VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xmp1gna P1EB CLK_HV p1gs VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1  ; twice a line driver's NMOS, two in series
xmp1gnb p1gs late VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1
cwp1gs p1gs VSSA 1f  ; wire estimate
xmp1ep P1E P1EB VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1  ; line driver for 150 to 250 fF
xmp1en P1E P1EB VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmp1bp P1B P1E VDDA VDDA sg13_hv_pmos w=0.7u l=0.4u ng=1 m=1  ; a third of a line driver, so the late pair trails the early pair
xmp1bn P1B P1E VSSA VSSA sg13_hv_nmos w=0.35u l=0.45u ng=1 m=1
xmp1p P1 P1B VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xmp1n P1 P1B VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* phi2 lines, early pair first
xmp2gpa p2gs CLK_HV VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 m=1  ; twice a line driver's PMOS, two in series
xmp2gpb P2E late p2gs VDDA sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xmp2gna P2E CLK_HV VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmp2gnb P2E late VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
cwp2gs p2gs VSSA 1f  ; wire estimate
xmp2ebp P2EB P2E VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xmp2ebn P2EB P2E VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmp2p P2 P2EB VDDA VDDA sg13_hv_pmos w=0.7u l=0.4u ng=1 m=1  ; a third of a line driver, so the late pair trails the early pair
xmp2n P2 P2EB VSSA VSSA sg13_hv_nmos w=0.35u l=0.45u ng=1 m=1
xmp2bp P2B P2 VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xmp2bn P2B P2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* strobe, a short pulse at the start of the first slot's rise
* The comparator's StrongARM then sits in reset for the rest of the cycle and BS holds the bit as
* charge. A StrongARM held with its tail on through phi1 flipped on its own in simulation
* whenever a time step was retried near a slot edge. The pulse ends as the pointer moves, so both
* fall into one burst of time steps.
xmmbp middle_b middle VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmmbn middle_b middle VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
cwmiddle_b middle_b VSSA 3f  ; wire estimate
xmpep pulse_end middle_b VDDA VDDA sg13_hv_pmos w=0.3u l=5u ng=1 m=1  ; slow rise sets the pulse width, about 3 ns
xmpen pulse_end middle_b VSSA VSSA sg13_hv_nmos w=0.3u l=2u ng=1 m=1  ; only has to recover within phi1
cwpulse_end pulse_end VSSA 2f  ; wire estimate
xmstbpa stbs middle_b VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 m=1  ; two in series for the tail and reset gates, about 50 fF
xmstbpb STROBE pulse_end stbs VDDA sg13_hv_pmos w=3u l=0.4u ng=1 m=1
xmstbna STROBE middle_b VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmstbnb STROBE pulse_end VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
cwstbs stbs VSSA 1f  ; wire estimate

* latch clock for the logic, the first slot brought down to VDDD
* The logic registers the pointer and int_rst on its rising edge, with the strobe pulse.
xmlatp LATCH_LV middle_b VDDD VDDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1  ; wide because VSG is only VDDD
xmlatn LATCH_LV middle_b VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* bit lines for the integrators, buffered from the comparator
xmbsqbp BSQB BS VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1  ; 70 fF of switch gates and wire
xmbsqbn BSQB BS VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmbsqp BSQ BSQB VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmbsqn BSQ BSQB VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* swap, NOT bit while the first slot is low
* SWAP falls as the first slot rises, before the strobe pulse starts, and rises with its fall if
* the bit is 0.
xmswppa swps BSQ VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 m=1  ; two in series for 70 fF
xmswppb SWAP middle swps VDDA sg13_hv_pmos w=3u l=0.4u ng=1 m=1
xmswpna SWAP BSQ VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmswpnb SWAP middle VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
cwswps swps VSSA 1f  ; wire estimate
xmswpbp SWAPB SWAP VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
xmswpbn SWAPB SWAP VSSA VSSA sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1

.ends phase_gen
