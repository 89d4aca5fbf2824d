* Two-stage Miller op-amp, PMOS input, for the PTAT loop
.subckt miller_opamp VDDA VSSA INP INN OUT IBIAS

* bias, 2 uA from IBIAS
xmb IBIAS IBIAS VSSA VSSA sg13_hv_nmos w=2u l=10u ng=1 m=1
xmbn pg IBIAS VSSA VSSA sg13_hv_nmos w=2u l=10u ng=1 m=1
xmbp pg pg VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1

* input stage
xmt tail pg VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1  ; 2 uA tail
xm1 d1 INN tail VDDA sg13_hv_pmos w=8u l=4u ng=2 m=1  ; 32 um2 for about 0.8 mV offset, 1.5 % of the PTAT current
xm2 d2 INP tail VDDA sg13_hv_pmos w=8u l=4u ng=2 m=1
xm3 d1 d1 VSSA VSSA sg13_hv_nmos w=4u l=10u ng=1 m=1  ; long load, its offset is divided by the pair's gain
xm4 d2 d1 VSSA VSSA sg13_hv_nmos w=4u l=10u ng=1 m=1
cd2 d2 VSSA 5f  ; wire estimate

* output stage
xm5 OUT d2 VSSA VSSA sg13_hv_nmos w=8u l=10u ng=2 m=1  ; twice the load diode for 2 uA at zero offset
xm6 OUT pg VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1

* compensation, nulling resistor in series with the Miller capacitor
xrz d2 cz VSSA rppd w=0.5u l=20u b=3  ; about 40 kOhm
xcc cz OUT cap_cmim w=30u l=30u  ; 1.35 pF

.ends miller_opamp
