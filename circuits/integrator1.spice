* integrator1: first integrator, OTA1 with its capacitors and switches
.include ota1.spice
.include sc_int1.spice

.subckt integrator1 VDDA VSSA VL VR EL VCM IB OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB BSQ BSQB IRST IRSTB
xota VDDA VSSA sump sumn OUTP OUTN IB VCM P1 P2 ota1
xsc VDDA VSSA VL VR EL sump sumn OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB BSQ BSQB IRST IRSTB sc_int1
.ends integrator1
