* a multiplier that is no whole number
.subckt top VDD VSS
xa VDD VSS VDD VDD sg13_hv_pmos w=1u l=0.4u m=two
.ends top
