* Pointer latches and swap for the front-end steering, 3.3 V
.subckt steering VDDA VSSA PTR0 PTR1 PTR2 PTR3 PTR4 PTR5 PTR6 SWAP LATCH S0 S1 S2 S3 S4 S5 S6 SB0 SB1 SB2 SB3 SB4 SB5 SB6

* shared complements
xmplb latchb LATCH VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1  ; P twice N for even edges, drives seven latches
xmnlb latchb LATCH VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpsb swapb SWAP VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmnsb swapb SWAP VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
clatchb latchb VSSA 10f  ; wire estimate
cswapb swapb VSSA 10f  ; wire estimate

* line 0, latch transparent while LATCH is high, then S = q XOR SWAP
xmnd0 m0 LATCH PTR0 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1  ; near-minimum switches, they only move gates
xmpd0 m0 latchb PTR0 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmpa0 mb0 m0 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1  ; P twice N for even edges
xmna0 mb0 m0 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpq0 q0 mb0 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmnq0 q0 mb0 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmnf0 m0 latchb q0 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpf0 m0 LATCH q0 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
* the mux gives y = NOT S
xmnx0 y0 SWAP q0 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpx0 y0 swapb q0 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmny0 y0 swapb mb0 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpy0 y0 SWAP mb0 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmps0 S0 y0 VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1  ; drives four switch gates and the line to the front end
xmns0 S0 y0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmpb0 SB0 S0 VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xmnb0 SB0 S0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
cm0 m0 VSSA 2f  ; wire estimate
cy0 y0 VSSA 2f  ; wire estimate

* line 1
xmnd1 m1 LATCH PTR1 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpd1 m1 latchb PTR1 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmpa1 mb1 m1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmna1 mb1 m1 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpq1 q1 mb1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmnq1 q1 mb1 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmnf1 m1 latchb q1 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpf1 m1 LATCH q1 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmnx1 y1 SWAP q1 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpx1 y1 swapb q1 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmny1 y1 swapb mb1 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpy1 y1 SWAP mb1 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmps1 S1 y1 VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xmns1 S1 y1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmpb1 SB1 S1 VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xmnb1 SB1 S1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
cm1 m1 VSSA 2f  ; wire estimate
cy1 y1 VSSA 2f  ; wire estimate

* line 2
xmnd2 m2 LATCH PTR2 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpd2 m2 latchb PTR2 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmpa2 mb2 m2 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmna2 mb2 m2 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpq2 q2 mb2 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmnq2 q2 mb2 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmnf2 m2 latchb q2 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpf2 m2 LATCH q2 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmnx2 y2 SWAP q2 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpx2 y2 swapb q2 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmny2 y2 swapb mb2 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpy2 y2 SWAP mb2 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmps2 S2 y2 VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xmns2 S2 y2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmpb2 SB2 S2 VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xmnb2 SB2 S2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
cm2 m2 VSSA 2f  ; wire estimate
cy2 y2 VSSA 2f  ; wire estimate

* line 3
xmnd3 m3 LATCH PTR3 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpd3 m3 latchb PTR3 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmpa3 mb3 m3 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmna3 mb3 m3 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpq3 q3 mb3 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmnq3 q3 mb3 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmnf3 m3 latchb q3 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpf3 m3 LATCH q3 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmnx3 y3 SWAP q3 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpx3 y3 swapb q3 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmny3 y3 swapb mb3 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpy3 y3 SWAP mb3 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmps3 S3 y3 VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xmns3 S3 y3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmpb3 SB3 S3 VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xmnb3 SB3 S3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
cm3 m3 VSSA 2f  ; wire estimate
cy3 y3 VSSA 2f  ; wire estimate

* line 4
xmnd4 m4 LATCH PTR4 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpd4 m4 latchb PTR4 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmpa4 mb4 m4 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmna4 mb4 m4 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpq4 q4 mb4 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmnq4 q4 mb4 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmnf4 m4 latchb q4 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpf4 m4 LATCH q4 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmnx4 y4 SWAP q4 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpx4 y4 swapb q4 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmny4 y4 swapb mb4 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpy4 y4 SWAP mb4 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmps4 S4 y4 VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xmns4 S4 y4 VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmpb4 SB4 S4 VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xmnb4 SB4 S4 VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
cm4 m4 VSSA 2f  ; wire estimate
cy4 y4 VSSA 2f  ; wire estimate

* line 5
xmnd5 m5 LATCH PTR5 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpd5 m5 latchb PTR5 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmpa5 mb5 m5 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmna5 mb5 m5 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpq5 q5 mb5 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmnq5 q5 mb5 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmnf5 m5 latchb q5 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpf5 m5 LATCH q5 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmnx5 y5 SWAP q5 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpx5 y5 swapb q5 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmny5 y5 swapb mb5 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpy5 y5 SWAP mb5 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmps5 S5 y5 VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xmns5 S5 y5 VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmpb5 SB5 S5 VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xmnb5 SB5 S5 VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
cm5 m5 VSSA 2f  ; wire estimate
cy5 y5 VSSA 2f  ; wire estimate

* line 6
xmnd6 m6 LATCH PTR6 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpd6 m6 latchb PTR6 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmpa6 mb6 m6 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmna6 mb6 m6 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpq6 q6 mb6 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmnq6 q6 mb6 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmnf6 m6 latchb q6 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpf6 m6 LATCH q6 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmnx6 y6 SWAP q6 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpx6 y6 swapb q6 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmny6 y6 swapb mb6 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpy6 y6 SWAP mb6 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmps6 S6 y6 VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xmns6 S6 y6 VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmpb6 SB6 S6 VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xmnb6 SB6 S6 VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
cm6 m6 VSSA 2f  ; wire estimate
cy6 y6 VSSA 2f  ; wire estimate
.ends steering
