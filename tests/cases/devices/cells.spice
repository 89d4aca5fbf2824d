* a drawn leaf of a single device, read before the schematics
.subckt LEAF VDD VSS IN OUT
X0 OUT IN VSS VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u
C0 OUT VSS 1f
.ends LEAF
