* 1.2 V to 3.3 V level shifter, cross-coupled, driving a control line on each output
.subckt level_shifter VDDA VDDD VSSA IN OUT OUTB

* input complement on VDDD
xmpi inb IN VDDD VDDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1  ; wide because a 1.08 V swing barely clears the hv threshold
xmni inb IN VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* cross-coupled core
* The pull-downs see only VDDD on their gates, so they are wide and the pull-ups narrow.
* OUTB is the core node and drives its line (SB_k, IRSTB) itself. A buffer of its own once cost
* the whole-circuit conversion 6 % of its time. OUTB rises through the 0.4/1 um pull-up alone, in
* about 2.4 ns under the 20 fF of SB_k at sf, so the old unit leaves its bus about 2 ns after the
* new one has joined. The pull-downs grew with the pull-ups to keep the ratio that flips at sf
* with 1.08 V.
xmn1 OUTB IN VSSA VSSA sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xmn2 x inb VSSA VSSA sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xmp1 OUTB x VDDA VDDA sg13_hv_pmos w=0.4u l=1u ng=1 m=1
xmp2 x OUTB VDDA VDDA sg13_hv_pmos w=0.4u l=1u ng=1 m=1

* output inverter
xmp3 OUT OUTB VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1  ; sub-ns rise into S_k, IRST and CLK_HV
xmn3 OUT OUTB VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1

cx x VSSA 2f  ; wire estimate
cxb OUTB VSSA 2f  ; wire estimate
cinb inb VSSA 2f  ; wire estimate
.ends level_shifter
