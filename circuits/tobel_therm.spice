* Tobel-Therm analog macro: bias, front end, modulator and the 1.2 V interface
.include bias.spice
.include front_end.spice
.include level_shifter.spice
.include phase_gen.spice
.include integrator1.spice
.include integrator2.spice
.include comparator.spice

.subckt tobel_therm VDDA VSSA VDDD VSSD CLK INT_RST PTR0 PTR1 PTR2 PTR3 PTR4 PTR5 PTR6 BS_LV LATCH_LV

* level shifters, driven by the logic's own outputs
* Each pointer shifter drives its unit's switch pair itself (OUT the unit bus, OUTB the six bus),
* and the reset shifter both integrators' reset switches.
xlsclk VDDA VDDD VSSA CLK clk_hv clk_hvb level_shifter
xlsrst VDDA VDDD VSSA INT_RST irst irstb level_shifter
xlsptr0 VDDA VDDD VSSA PTR0 s0 sb0 level_shifter
xlsptr1 VDDA VDDD VSSA PTR1 s1 sb1 level_shifter
xlsptr2 VDDA VDDD VSSA PTR2 s2 sb2 level_shifter
xlsptr3 VDDA VDDD VSSA PTR3 s3 sb3 level_shifter
xlsptr4 VDDA VDDD VSSA PTR4 s4 sb4 level_shifter
xlsptr5 VDDA VDDD VSSA PTR5 s5 sb5 level_shifter
xlsptr6 VDDA VDDD VSSA PTR6 s6 sb6 level_shifter

* bias and front end
xbias VDDA VSSA vbp vbpc ib1 ib2 vcm bias
xfe VDDA VSSA vbp vbpc s0 s1 s2 s3 s4 s5 s6 sb0 sb1 sb2 sb3 sb4 sb5 sb6 swap swapb vl vr el er front_end
* The emitters return to VSSA by wires of their own, so no other block's current drops across them.
rel el VSSA 0.5  ; wire estimate
rer er VSSA 0.5  ; wire estimate

* phases
xphase VDDA VDDD VSSA clk_hv bs p1 p1b p1e p1eb p2 p2b p2e p2eb strobe LATCH_LV swap swapb bsq bsqb phase_gen

* modulator
xint1 VDDA VSSA vl vr el vcm ib1 w1p w1n p1 p1b p1e p1eb p2 p2b p2e p2eb bsq bsqb irst irstb integrator1
xint2 VDDA VSSA vl vr el vcm ib2 w1p w1n w2p w2n p1 p1b p1e p1eb p2 p2b p2e p2eb bsq bsqb irst irstb integrator2
xcomp VDDA VDDD VSSA w2p w2n strobe bs BS_LV comparator

* wires between the blocks
cwvbp vbp VSSA 50f  ; wire estimate
cwvbpc vbpc VSSA 50f  ; wire estimate
cwib1 ib1 VSSA 20f  ; wire estimate
cwib2 ib2 VSSA 20f  ; wire estimate
cwvl vl VSSA 50f  ; wire estimate, front end to both banks
cwvr vr VSSA 50f  ; wire estimate
cwel el VSSA 30f  ; wire estimate
cwclk clk_hv VSSA 20f  ; wire estimate
cws0 s0 VSSA 20f  ; wire estimate
cws1 s1 VSSA 20f  ; wire estimate
cws2 s2 VSSA 20f  ; wire estimate
cws3 s3 VSSA 20f  ; wire estimate
cws4 s4 VSSA 20f  ; wire estimate
cws5 s5 VSSA 20f  ; wire estimate
cws6 s6 VSSA 20f  ; wire estimate
cwsb0 sb0 VSSA 20f  ; wire estimate
cwsb1 sb1 VSSA 20f  ; wire estimate
cwsb2 sb2 VSSA 20f  ; wire estimate
cwsb3 sb3 VSSA 20f  ; wire estimate
cwsb4 sb4 VSSA 20f  ; wire estimate
cwsb5 sb5 VSSA 20f  ; wire estimate
cwsb6 sb6 VSSA 20f  ; wire estimate
* the phase lines run along both integrators and the OTAs' CMFB
cwp1 p1 VSSA 100f  ; wire estimate
cwp1b p1b VSSA 100f  ; wire estimate
cwp1e p1e VSSA 100f  ; wire estimate
cwp1eb p1eb VSSA 100f  ; wire estimate
cwp2 p2 VSSA 100f  ; wire estimate
cwp2b p2b VSSA 100f  ; wire estimate
cwp2e p2e VSSA 100f  ; wire estimate
cwp2eb p2eb VSSA 100f  ; wire estimate
cwstrobe strobe VSSA 30f  ; wire estimate
cwlatch LATCH_LV VSSA 10f  ; wire estimate, to the logic
cwswap swap VSSA 50f  ; wire estimate
cwswapb swapb VSSA 50f  ; wire estimate
cwbsq bsq VSSA 50f  ; wire estimate
cwbsqb bsqb VSSA 50f  ; wire estimate
cwirst irst VSSA 50f  ; wire estimate
cwirstb irstb VSSA 50f  ; wire estimate
cwbs bs VSSA 10f  ; wire estimate
cww1p w1p VSSA 20f  ; wire estimate
cww1n w1n VSSA 20f  ; wire estimate
cww2p w2p VSSA 20f  ; wire estimate
cww2n w2n VSSA 20f  ; wire estimate

.ends tobel_therm
