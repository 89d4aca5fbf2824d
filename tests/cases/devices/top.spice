* two leaves, a wrapper and kit devices that hold no MOS
.include leaf.spice

.subckt top VDD VSS A
xleft VDD VSS A l1 leaf
xright VDD VSS l1 l2 leaf  ; second copy
xwrap VDD VSS l2 wrap
xc l2 VSS cap_cmim w=10u l=10u
xq l2 l2 VSS VSS npn13G2 Nx=1
.ends top

.subckt wrap VDD VSS A
xinner VDD VSS A b leaf m=2
xr b VSS rppd w=0.5u l=10u b=0
.ends wrap
