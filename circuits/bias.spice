* PTAT bias generator: core and op-amp joined
.include ptat_core.spice
.include miller_opamp.spice

.subckt bias VDDA VSSA VBP VBPC IB1 IB2 VCM
xcore VDDA VSSA VBP va vb VBPC ibop IB1 IB2 VCM ptat_core
xopamp VDDA VSSA vb va VBP ibop miller_opamp
.ends bias
