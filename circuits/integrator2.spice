* integrator2: second integrator, OTA2 with its capacitors and switches
.include ota2.spice
.include sc_int2.spice

.subckt integrator2 VDDA VSSA VL VR EL VCM IB W1P W1N OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB BSQ BSQB IRST IRSTB
xota VDDA VSSA sump sumn OUTP OUTN IB VCM P1 P2 ota2
xsc VDDA VSSA VL VR EL VCM W1P W1N sump sumn OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB BSQ BSQB IRST IRSTB sc_int2
.ends integrator2
