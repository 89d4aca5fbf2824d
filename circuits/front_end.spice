* Tobel-Therm front end: seven cascoded unit sources, two buses, swap crossbar and the npn13G2 pair
.subckt front_end VDDA VSSA VBP VBPC S0 S1 S2 S3 S4 S5 S6 SB0 SB1 SB2 SB3 SB4 SB5 SB6 SWAP SWAPB VL VR EL ER
* Drawn by layout/front_end.py: each unit is two half branches placed symmetrically about the
* array's centre (common centroid, dummies on every side). The block has no estimated wire
* loads: every bench simulates its extracted netlist.

* unit 0
xmu0a c0a VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1  ; half of a unit; two halves make W*L = 20 um2 for 1 % matching, as in ptat_core
xmu0b c0b VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1  ; the other half, across the array's centre
xmc0a d0 VBPC c0a VDDA sg13_hv_pmos w=1u l=2u ng=1 m=1  ; cascode of each half, as in ptat_core
xmc0b d0 VBPC c0b VDDA sg13_hv_pmos w=1u l=2u ng=1 m=1
* A single NMOS picks the bus. The PMOS half of a gate would never conduct at VBE with its body at VDDA.
xnu0 unit S0 d0 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1  ; one unit, a few mV drop
xns0 six SB0 d0 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* unit 1
xmu1a c1a VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
xmu1b c1b VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
xmc1a d1 VBPC c1a VDDA sg13_hv_pmos w=1u l=2u ng=1 m=1
xmc1b d1 VBPC c1b VDDA sg13_hv_pmos w=1u l=2u ng=1 m=1
xnu1 unit S1 d1 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xns1 six SB1 d1 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* unit 2
xmu2a c2a VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
xmu2b c2b VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
xmc2a d2 VBPC c2a VDDA sg13_hv_pmos w=1u l=2u ng=1 m=1
xmc2b d2 VBPC c2b VDDA sg13_hv_pmos w=1u l=2u ng=1 m=1
xnu2 unit S2 d2 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xns2 six SB2 d2 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* unit 3
xmu3a c3a VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
xmu3b c3b VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
xmc3a d3 VBPC c3a VDDA sg13_hv_pmos w=1u l=2u ng=1 m=1
xmc3b d3 VBPC c3b VDDA sg13_hv_pmos w=1u l=2u ng=1 m=1
xnu3 unit S3 d3 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xns3 six SB3 d3 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* unit 4
xmu4a c4a VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
xmu4b c4b VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
xmc4a d4 VBPC c4a VDDA sg13_hv_pmos w=1u l=2u ng=1 m=1
xmc4b d4 VBPC c4b VDDA sg13_hv_pmos w=1u l=2u ng=1 m=1
xnu4 unit S4 d4 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xns4 six SB4 d4 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* unit 5
xmu5a c5a VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
xmu5b c5b VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
xmc5a d5 VBPC c5a VDDA sg13_hv_pmos w=1u l=2u ng=1 m=1
xmc5b d5 VBPC c5b VDDA sg13_hv_pmos w=1u l=2u ng=1 m=1
xnu5 unit S5 d5 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xns5 six SB5 d5 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* unit 6
xmu6a c6a VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
xmu6b c6b VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
xmc6a d6 VBPC c6a VDDA sg13_hv_pmos w=1u l=2u ng=1 m=1
xmc6b d6 VBPC c6b VDDA sg13_hv_pmos w=1u l=2u ng=1 m=1
xnu6 unit S6 d6 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xns6 six SB6 d6 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* swap crossbar
* NMOS only, like the selectors. A PMOS half would stay off at VBE and does not reduce the swap glitch.
xnlu VL SWAPB unit VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1  ; about 10 mV at six units
xnrs VR SWAPB six VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xnls VL SWAP six VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xnru VR SWAP unit VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* diode-connected pair
xql VL VL EL VSSA npn13G2 Nx=8  ; re = 3.6 ohm, so the ohmic part of dVBE is about 20 uV
xqr VR VR ER VSSA npn13G2 Nx=8
.ends front_end
