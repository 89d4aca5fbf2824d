* a subcircuit cut short
.subckt leaf VDD VSS IN OUT
xmp OUT IN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
