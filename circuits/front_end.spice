* Tobel-Therm front end: seven cascoded unit sources steered between QL and QR
.subckt front_end VDDA VSSA VBP VBPC S0 S1 S2 S3 S4 S5 S6 SB0 SB1 SB2 SB3 SB4 SB5 SB6 VL VR EL ER

* unit 0
xmu0 c0 VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1  ; W*L = 20 um2 for 1 % matching, as in ptat_core
xmc0 d0 VBPC c0 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1  ; cascode, as in ptat_core
xnl0 VL S0 d0 VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1  ; the NMOS carries the current near VBE, a few mV drop at 6 uA
xpl0 VL SB0 d0 VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1  ; cancels part of the NMOS charge injection
xnr0 VR SB0 d0 VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xpr0 VR S0 d0 VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
cc0 c0 VSSA 2f  ; wire estimate
cd0 d0 VSSA 5f  ; wire estimate

* unit 1
xmu1 c1 VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
xmc1 d1 VBPC c1 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
xnl1 VL S1 d1 VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xpl1 VL SB1 d1 VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xnr1 VR SB1 d1 VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xpr1 VR S1 d1 VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
cc1 c1 VSSA 2f  ; wire estimate
cd1 d1 VSSA 5f  ; wire estimate

* unit 2
xmu2 c2 VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
xmc2 d2 VBPC c2 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
xnl2 VL S2 d2 VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xpl2 VL SB2 d2 VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xnr2 VR SB2 d2 VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xpr2 VR S2 d2 VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
cc2 c2 VSSA 2f  ; wire estimate
cd2 d2 VSSA 5f  ; wire estimate

* unit 3
xmu3 c3 VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
xmc3 d3 VBPC c3 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
xnl3 VL S3 d3 VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xpl3 VL SB3 d3 VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xnr3 VR SB3 d3 VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xpr3 VR S3 d3 VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
cc3 c3 VSSA 2f  ; wire estimate
cd3 d3 VSSA 5f  ; wire estimate

* unit 4
xmu4 c4 VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
xmc4 d4 VBPC c4 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
xnl4 VL S4 d4 VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xpl4 VL SB4 d4 VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xnr4 VR SB4 d4 VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xpr4 VR S4 d4 VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
cc4 c4 VSSA 2f  ; wire estimate
cd4 d4 VSSA 5f  ; wire estimate

* unit 5
xmu5 c5 VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
xmc5 d5 VBPC c5 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
xnl5 VL S5 d5 VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xpl5 VL SB5 d5 VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xnr5 VR SB5 d5 VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xpr5 VR S5 d5 VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
cc5 c5 VSSA 2f  ; wire estimate
cd5 d5 VSSA 5f  ; wire estimate

* unit 6
xmu6 c6 VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
xmc6 d6 VBPC c6 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
xnl6 VL S6 d6 VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xpl6 VL SB6 d6 VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xnr6 VR SB6 d6 VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xpr6 VR S6 d6 VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
cc6 c6 VSSA 2f  ; wire estimate
cd6 d6 VSSA 5f  ; wire estimate

* diode-connected pair
xql VL VL EL VSSA npn13G2 Nx=8  ; re = 3.6 ohm, so the ohmic part of dVBE is about 20 uV
xqr VR VR ER VSSA npn13G2 Nx=8
cvl VL VSSA 20f  ; wire estimate
cvr VR VSSA 20f  ; wire estimate
cel EL VSSA 10f  ; wire estimate
cer ER VSSA 10f  ; wire estimate
.ends front_end
