* Non-overlapping phase generator at 3.3 V, from CLK_HV through a tapped RC delay line
.subckt phase_gen VDDA VSSA CLK_HV RST_HV BS P1 P1B P1E P1EB P2 P2B P2E P2EB STROBE LATCH SWAP BSQ BSQB IRST IRSTB

* Gates are 1u/0.5u hv CMOS with 1u NMOS stacks, and the line drivers are 4u/2u for up to 1 pF.

* clock input, tap 0
xmc0ap d0b CLK_HV VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmc0an d0b CLK_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmc0bp d0 d0b VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmc0bn d0 d0b VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* delay taps, one gap slot each
* Each slot is one rppd-C time constant read by an inverter, so the gaps follow R*C and not the MOS corner.
xr1 d0 r1 VSSA rppd w=0.5u l=20u b=18  ; about 200 kOhm
xc1 r1 VSSA cap_cmim w=36u l=36u  ; about 2 pF
xmt1ap d1b r1 VDDA VDDA sg13_hv_pmos w=1u l=5u ng=1 m=1  ; long, limits the crossover current on the slow RC edge
xmt1an d1b r1 VSSA VSSA sg13_hv_nmos w=0.5u l=5u ng=1 m=1
xmt1bp d1 d1b VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmt1bn d1 d1b VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xr2 d1 r2 VSSA rppd w=0.5u l=20u b=18
xc2 r2 VSSA cap_cmim w=36u l=36u
xmt2ap d2b r2 VDDA VDDA sg13_hv_pmos w=1u l=5u ng=1 m=1
xmt2an d2b r2 VSSA VSSA sg13_hv_nmos w=0.5u l=5u ng=1 m=1
xmt2bp d2 d2b VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmt2bn d2 d2b VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xr3 d2 r3 VSSA rppd w=0.5u l=20u b=18
xc3 r3 VSSA cap_cmim w=36u l=36u
xmt3ap d3b r3 VDDA VDDA sg13_hv_pmos w=1u l=5u ng=1 m=1
xmt3an d3b r3 VSSA VSSA sg13_hv_nmos w=0.5u l=5u ng=1 m=1
xmt3bp d3 d3b VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmt3bn d3 d3b VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xr4 d3 r4 VSSA rppd w=0.5u l=20u b=18
xc4 r4 VSSA cap_cmim w=36u l=36u
xmt4ap d4b r4 VDDA VDDA sg13_hv_pmos w=1u l=5u ng=1 m=1
xmt4an d4b r4 VSSA VSSA sg13_hv_nmos w=0.5u l=5u ng=1 m=1
xmt4bp d4 d4b VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmt4bn d4 d4b VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xr5 d4 r5 VSSA rppd w=0.5u l=20u b=18
xc5 r5 VSSA cap_cmim w=36u l=36u
xmt5ap d5b r5 VDDA VDDA sg13_hv_pmos w=1u l=5u ng=1 m=1
xmt5an d5b r5 VSSA VSSA sg13_hv_nmos w=0.5u l=5u ng=1 m=1
xmt5bp d5 d5b VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmt5bn d5 d5b VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xr6 d5 r6 VSSA rppd w=0.5u l=20u b=18
xc6 r6 VSSA cap_cmim w=36u l=36u
xmt6ap d6b r6 VDDA VDDA sg13_hv_pmos w=1u l=5u ng=1 m=1
xmt6an d6b r6 VSSA VSSA sg13_hv_nmos w=0.5u l=5u ng=1 m=1
xmt6bp d6 d6b VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmt6bn d6 d6b VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* P1E and P1EB
xmp1egpa p1en d0 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmp1egpb p1en d5 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmp1egna p1en d0 p1egs VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmp1egnb p1egs d5 VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmp1edp P1E p1en VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 m=1  ; drives up to 1 pF of switch gates
xmp1edn P1E p1en VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xmp1eip p1ea p1en VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmp1ein p1ea p1en VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmp1eep P1EB p1ea VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xmp1een P1EB p1ea VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* P1 and P1B
xmp1gpa p1n d1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmp1gpb p1n d6 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmp1gna p1n d1 p1gs VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmp1gnb p1gs d6 VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmp1dp P1 p1n VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xmp1dn P1 p1n VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xmp1ip p1a p1n VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmp1in p1a p1n VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmp1ep P1B p1a VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xmp1en P1B p1a VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* P2E and P2EB
xmp2egpa p2en d0b VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmp2egpb p2en d5b VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmp2egna p2en d0b p2egs VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmp2egnb p2egs d5b VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmp2edp P2E p2en VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xmp2edn P2E p2en VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xmp2eip p2ea p2en VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmp2ein p2ea p2en VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmp2eep P2EB p2ea VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xmp2een P2EB p2ea VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* P2 and P2B
xmp2gpa p2n d1b VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmp2gpb p2n d6b VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmp2gna p2n d1b p2gs VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmp2gnb p2gs d6b VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmp2dp P2 p2n VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xmp2dn P2 p2n VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xmp2ip p2a p2n VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmp2in p2a p2n VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmp2ep P2B p2a VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xmp2en P2B p2a VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* comparator strobe, high from slot 2 of the rising gap
xmstbp STROBE d2b VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xmstbn STROBE d2b VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* pointer latch pulse, slot 2 of the rising gap
xmlatpa latn d2 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmlatpb latn d3b VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmlatna latn d2 lats VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmlatnb lats d3b VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmlatdp LATCH latn VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xmlatdn LATCH latn VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xmlatip lat latn VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmlatin lat latn VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* integrator reset, taken while LATCH is high
xmirstn irsm lat RST_HV VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmirstp irsm latn RST_HV VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmirsip irsx irsm VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmirsin irsx irsm VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmirsfp irsy irsx VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmirsfn irsy irsx VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmirskn irsm latn irsy VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmirskp irsm lat irsy VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmirsqp IRST irsx VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xmirsqn IRST irsx VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xmirsbp irsz irsx VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmirsbn irsz irsx VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmirsqbp IRSTB irsz VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xmirsqbn IRSTB irsz VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* bit copy, slot 2 of the falling gap
xmbqepa bqen d2b VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmbqepb bqen d3 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmbqena bqen d2b bqes VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmbqenb bqes d3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmbqip bqe bqen VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmbqin bqe bqen VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmbsqtn bsqm bqe BS VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmbsqtp bsqm bqen BS VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmbsqip bsqx bsqm VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmbsqin bsqx bsqm VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmbsqfp bsqy bsqx VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmbsqfn bsqy bsqx VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmbsqkn bsqm bqen bsqy VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmbsqkp bsqm bqe bsqy VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmbsqqp BSQ bsqx VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xmbsqqn BSQ bsqx VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xmbsqbp bsqz bsqx VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmbsqbn bsqz bsqx VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmbsqqbp BSQB bsqz VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xmbsqqbn BSQB bsqz VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* swap from slot 4 of the falling gap to slot 2 of the rising gap, only after a 0 copy
xmswgpa swn d2b VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmswgpb swn d4b VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmswgpc swn bsqx VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmswgna swn d2b swgs1 VSSA sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
xmswgnb swgs1 d4b swgs2 VSSA sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
xmswgnc swgs2 bsqx VSSA VSSA sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
xmswdp SWAP swn VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xmswdn SWAP swn VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1

.ends phase_gen
