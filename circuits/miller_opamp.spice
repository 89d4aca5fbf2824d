* Two-stage Miller op-amp, PMOS input, for the PTAT loop
.subckt miller_opamp VDDA VSSA INP INN OUT IBIAS

* bias, 2 uA from IBIAS
xmb IBIAS IBIAS VSSA VSSA sg13_hv_nmos w=2u l=10u ng=1 m=1
xmbn pg IBIAS VSSA VSSA sg13_hv_nmos w=2u l=10u ng=1 m=1
xmbp pg pg VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
cpg pg VSSA 3f  ; wire estimate

* input stage
xmt tail pg VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1  ; 2 uA tail
xm1 d1 INN tail VDDA sg13_hv_pmos w=40u l=4u ng=4 m=1  ; 160 um2 near weak inversion (gm/I 16 /V), 0.5 mV of offset from the pair
xm2 d2 INP tail VDDA sg13_hv_pmos w=40u l=4u ng=4 m=1
ctail tail VSSA 3f  ; wire estimate

* mirror load, three 3u/10u devices in series a side
* The load's threshold mismatch reaches the input scaled by gm_load/gm_pair, not divided by the
* stage's gain, so the stacks run at a gm/I of about 4.4 /V against the pair's 16 /V.
xm3a d1 d1 la1 VSSA sg13_hv_nmos w=3u l=10u ng=1 m=1
xm3b la1 d1 la2 VSSA sg13_hv_nmos w=3u l=10u ng=1 m=1
xm3c la2 d1 VSSA VSSA sg13_hv_nmos w=3u l=10u ng=1 m=1
xm4a d2 d1 lb1 VSSA sg13_hv_nmos w=3u l=10u ng=1 m=1
xm4b lb1 d1 lb2 VSSA sg13_hv_nmos w=3u l=10u ng=1 m=1
xm4c lb2 d1 VSSA VSSA sg13_hv_nmos w=3u l=10u ng=1 m=1
cd1 d1 VSSA 5f  ; wire estimate
cd2 d2 VSSA 5f  ; wire estimate

* output stage
xm5a OUT d2 o1 VSSA sg13_hv_nmos w=6u l=10u ng=2 m=1  ; two load stacks side by side, for 2 uA at zero offset
xm5b o1 d2 o2 VSSA sg13_hv_nmos w=6u l=10u ng=2 m=1
xm5c o2 d2 VSSA VSSA sg13_hv_nmos w=6u l=10u ng=2 m=1
xm6 OUT pg VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1

* compensation, nulling resistor in series with the Miller capacitor
xrz d2 cz VSSA rppd w=0.5u l=20u b=3  ; about 40 kOhm
xcc cz OUT cap_cmim w=30u l=30u  ; 1.35 pF

.ends miller_opamp
