* Tobel-Therm front end: seven cascoded unit sources, two buses, swap crossbar and the npn13G2 pair
.subckt front_end VDDA VSSA VBP VBPC S0 S1 S2 S3 S4 S5 S6 SB0 SB1 SB2 SB3 SB4 SB5 SB6 SWAP SWAPB VL VR EL ER

* unit 0
xmu0 c0 VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1  ; W*L = 20 um2 for 1 % matching, as in ptat_core
xmc0 d0 VBPC c0 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1  ; cascode, as in ptat_core
* A single NMOS picks the bus. The PMOS half of a gate would never conduct at VBE with its body at VDDA.
xnu0 unit S0 d0 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1  ; one unit, a few mV drop
xns0 six SB0 d0 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
cc0 c0 VSSA 2f  ; wire estimate
cd0 d0 VSSA 5f  ; wire estimate

* unit 1
xmu1 c1 VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
xmc1 d1 VBPC c1 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
xnu1 unit S1 d1 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xns1 six SB1 d1 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
cc1 c1 VSSA 2f  ; wire estimate
cd1 d1 VSSA 5f  ; wire estimate

* unit 2
xmu2 c2 VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
xmc2 d2 VBPC c2 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
xnu2 unit S2 d2 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xns2 six SB2 d2 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
cc2 c2 VSSA 2f  ; wire estimate
cd2 d2 VSSA 5f  ; wire estimate

* unit 3
xmu3 c3 VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
xmc3 d3 VBPC c3 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
xnu3 unit S3 d3 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xns3 six SB3 d3 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
cc3 c3 VSSA 2f  ; wire estimate
cd3 d3 VSSA 5f  ; wire estimate

* unit 4
xmu4 c4 VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
xmc4 d4 VBPC c4 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
xnu4 unit S4 d4 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xns4 six SB4 d4 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
cc4 c4 VSSA 2f  ; wire estimate
cd4 d4 VSSA 5f  ; wire estimate

* unit 5
xmu5 c5 VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
xmc5 d5 VBPC c5 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
xnu5 unit S5 d5 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xns5 six SB5 d5 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
cc5 c5 VSSA 2f  ; wire estimate
cd5 d5 VSSA 5f  ; wire estimate

* unit 6
xmu6 c6 VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
xmc6 d6 VBPC c6 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
xnu6 unit S6 d6 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xns6 six SB6 d6 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
cc6 c6 VSSA 2f  ; wire estimate
cd6 d6 VSSA 5f  ; wire estimate

* buses along the seven sources
cunit unit VSSA 20f  ; wire estimate
csix six VSSA 20f  ; wire estimate

* swap crossbar
* NMOS only, like the selectors. A PMOS half would stay off at VBE and does not reduce the swap glitch.
xnlu VL SWAPB unit VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1  ; about 10 mV at six units
xnrs VR SWAPB six VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xnls VL SWAP six VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xnru VR SWAP unit VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* diode-connected pair
xql VL VL EL VSSA npn13G2 Nx=8  ; re = 3.6 ohm, so the ohmic part of dVBE is about 20 uV
xqr VR VR ER VSSA npn13G2 Nx=8
cvl VL VSSA 20f  ; wire estimate
cvr VR VSSA 20f  ; wire estimate
cel EL VSSA 10f  ; wire estimate
cer ER VSSA 10f  ; wire estimate
.ends front_end
