* inverter with a keeper pair
.subckt leaf VDD VSS IN OUT
xmp OUT IN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmn OUT IN VSS VSS
+ sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmk IN OUT VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 m=2
.ends leaf
