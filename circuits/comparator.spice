* StrongARM comparator with a charge-held bit and 1.2 V output
.subckt comparator VDDA VDDD VSSA INP INN STROBE BS BS_LV

* StrongARM latch, NMOS input for a common mode near VCM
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

* equal inverter loads on both outputs
* They keep the SR latch's state off the StrongARM nodes: wired straight to a NAND latch, the
* held bit loaded one side more than the other and the next decision needed several mV more.
xmin1 set on VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmin2 set on VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmip1 reset op VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmip2 reset op VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* bit held on BS itself between decisions
* BS is driven only while a decision is up and otherwise holds its charge. A cross-coupled latch
* here flipped in simulation when ngspice retried a step from a diverged Newton iterate, because
* either of its states solves the circuit. A held charge has one solution. At ff and 60 C the held
* level stays within 0.12 V of its rail over a whole cycle.
xmsb1 setb set VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmsb2 setb set VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmbsp BS setb VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 m=1  ; BS carries 30 fF of gates and wire
xmbsn BS reset VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmqbp qb BS VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmqbn qb BS VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* 1.2 V output, the 3.3 V input only turns the PMOS harder off
xml1 BS_LV qb VDDD VDDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1  ; wide because VSG is only VDDD
xml2 BS_LV qb VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* wiring
cwtail tail VSSA 2f  ; wire estimate
cwx1 x1 VSSA 2f  ; wire estimate
cwx2 x2 VSSA 2f  ; wire estimate
cwon on VSSA 3f  ; wire estimate
cwop op VSSA 3f  ; wire estimate
cwset set VSSA 3f  ; wire estimate
cwreset reset VSSA 3f  ; wire estimate
cwsetb setb VSSA 1f  ; wire estimate
cwqb qb VSSA 3f  ; wire estimate
cwbs BS VSSA 5f  ; wire estimate
cwbslv BS_LV VSSA 20f  ; wire estimate
.ends comparator
