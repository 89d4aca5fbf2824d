* Pointer latches and bus-select drivers for the front end, 3.3 V
.subckt steering VDDA VSSA PTR0 PTR1 PTR2 PTR3 PTR4 PTR5 PTR6 LATCH S0 S1 S2 S3 S4 S5 S6 SB0 SB1 SB2 SB3 SB4 SB5 SB6

* latch enable
xmplb latchb LATCH VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1  ; seven pass gates follow LATCH within a fraction of the shortest pulse
xmnlb latchb LATCH VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
clatchb latchb VSSA 10f  ; wire estimate

* line 0
xmnp0 m0 LATCH PTR0 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1  ; transparent while LATCH is high
xmpp0 m0 latchb PTR0 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmni0 SB0 m0 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1  ; P twice N for even edges
xmpi0 SB0 m0 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmnk0 m0 SB0 VSSA VSSA sg13_hv_nmos w=0.3u l=4u ng=1 m=1  ; weak keeper, the pass gate overrides it within the pulse
xmpk0 m0 SB0 VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 m=1
xmnd0 S0 SB0 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpd0 S0 SB0 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
cm0 m0 VSSA 2f  ; wire estimate

* line 1
xmnp1 m1 LATCH PTR1 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpp1 m1 latchb PTR1 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmni1 SB1 m1 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpi1 SB1 m1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmnk1 m1 SB1 VSSA VSSA sg13_hv_nmos w=0.3u l=4u ng=1 m=1
xmpk1 m1 SB1 VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 m=1
xmnd1 S1 SB1 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpd1 S1 SB1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
cm1 m1 VSSA 2f  ; wire estimate

* line 2
xmnp2 m2 LATCH PTR2 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpp2 m2 latchb PTR2 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmni2 SB2 m2 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpi2 SB2 m2 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmnk2 m2 SB2 VSSA VSSA sg13_hv_nmos w=0.3u l=4u ng=1 m=1
xmpk2 m2 SB2 VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 m=1
xmnd2 S2 SB2 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpd2 S2 SB2 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
cm2 m2 VSSA 2f  ; wire estimate

* line 3
xmnp3 m3 LATCH PTR3 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpp3 m3 latchb PTR3 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmni3 SB3 m3 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpi3 SB3 m3 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmnk3 m3 SB3 VSSA VSSA sg13_hv_nmos w=0.3u l=4u ng=1 m=1
xmpk3 m3 SB3 VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 m=1
xmnd3 S3 SB3 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpd3 S3 SB3 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
cm3 m3 VSSA 2f  ; wire estimate

* line 4
xmnp4 m4 LATCH PTR4 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpp4 m4 latchb PTR4 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmni4 SB4 m4 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpi4 SB4 m4 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmnk4 m4 SB4 VSSA VSSA sg13_hv_nmos w=0.3u l=4u ng=1 m=1
xmpk4 m4 SB4 VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 m=1
xmnd4 S4 SB4 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpd4 S4 SB4 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
cm4 m4 VSSA 2f  ; wire estimate

* line 5
xmnp5 m5 LATCH PTR5 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpp5 m5 latchb PTR5 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmni5 SB5 m5 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpi5 SB5 m5 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmnk5 m5 SB5 VSSA VSSA sg13_hv_nmos w=0.3u l=4u ng=1 m=1
xmpk5 m5 SB5 VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 m=1
xmnd5 S5 SB5 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpd5 S5 SB5 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
cm5 m5 VSSA 2f  ; wire estimate

* line 6
xmnp6 m6 LATCH PTR6 VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpp6 m6 latchb PTR6 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xmni6 SB6 m6 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpi6 SB6 m6 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmnk6 m6 SB6 VSSA VSSA sg13_hv_nmos w=0.3u l=4u ng=1 m=1
xmpk6 m6 SB6 VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 m=1
xmnd6 S6 SB6 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmpd6 S6 SB6 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
cm6 m6 VSSA 2f  ; wire estimate
.ends steering
