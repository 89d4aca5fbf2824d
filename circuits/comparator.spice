* StrongARM comparator with 3.3 V and 1.2 V outputs
.subckt comparator VDDA VDDD VSSA INP INN STROBE BS BS_LV

* StrongARM latch, NMOS input for a common mode near VCM
* STROBE is low only for a short reset in the rising gap. The latch then holds its decision with
* the tail on until the next reset, so no SR latch follows it.
xm0 tail STROBE VSSA VSSA sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xm1 x1 INP tail VSSA sg13_hv_nmos w=4u l=0.5u ng=1 m=1
xm2 x2 INN tail VSSA sg13_hv_nmos w=4u l=0.5u ng=1 m=1
xm3 on op x1 VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xm4 op on x2 VSSA sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xm5 on op VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xm6 op on VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1

* reset to VDDA while STROBE is low
xm7 on STROBE VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xm8 op STROBE VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xm9 x1 STROBE VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xm10 x2 STROBE VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1

* outputs, one equal inverter on each side of the latch
* BS is high during the reset, so SWAP stays low whatever the reset does to it, and BS_LV is low.
* Both move only inside the rising gap, and the logic reads BS_LV at the falling clock edge.
xml1 BS_LV on VDDD VDDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1  ; wide because VSG is only VDDD
xml2 BS_LV on VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmbbp bsb op VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1  ; the same gate as BS_LV's, to balance the latch
xmbbn bsb op VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmbsp BS bsb VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1  ; two gates in the phase generator and 10 fF
xmbsn BS bsb VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* wiring
cwtail tail VSSA 2f  ; wire estimate
cwx1 x1 VSSA 2f  ; wire estimate
cwx2 x2 VSSA 2f  ; wire estimate
cwon on VSSA 3f  ; wire estimate
cwop op VSSA 3f  ; wire estimate
cwbsb bsb VSSA 2f  ; wire estimate
cwbs BS VSSA 5f  ; wire estimate
cwbslv BS_LV VSSA 20f  ; wire estimate
.ends comparator
