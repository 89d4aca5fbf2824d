* PTAT bias core: 1 : 8 npn13G2 pair, rppd, cascoded PMOS mirrors, start-up, VCM
.subckt ptat_core VDDA VSSA VBP VA VB VBPC IBOP IB1 IB2 VCM

* core branches
xmua sa VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1  ; unit source, same as the front end
xmca VA VBPC sa VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1   ; unit cascode
xqa VA VA VSSA VSSA npn13G2 Nx=1  ; 1x side
cva VA VSSA 5f  ; wire estimate

xmub sb VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1  ; same unit, matched to xmua
xmcb VB VBPC sb VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
xrb VB re VSSA rppd w=0.5u l=10.17u b=9  ; 54.7 kOhm, nf*kT/q*ln 8 over 1 uA at 27 C
cvb VB VSSA 5f  ; wire estimate
xqb1 re re VSSA VSSA npn13G2 Nx=1  ; 8x side, eight separate devices
xqb2 re re VSSA VSSA npn13G2 Nx=1
xqb3 re re VSSA VSSA npn13G2 Nx=1
xqb4 re re VSSA VSSA npn13G2 Nx=1
xqb5 re re VSSA VSSA npn13G2 Nx=1
xqb6 re re VSSA VSSA npn13G2 Nx=1
xqb7 re re VSSA VSSA npn13G2 Nx=1
xqb8 re re VSSA VSSA npn13G2 Nx=1
cre re VSSA 10f  ; wire estimate

* bias outputs, two units each (2 uA)
xmuop1 sop1 VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
xmcop1 IBOP VBPC sop1 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
xmuop2 sop2 VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
xmcop2 IBOP VBPC sop2 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1

xmu11 s11 VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
xmc11 IB1 VBPC s11 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
xmu12 s12 VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
xmc12 IB1 VBPC s12 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1

xmu21 s21 VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
xmc21 IB2 VBPC s21 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
xmu22 s22 VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
xmc22 IB2 VBPC s22 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1

* common-mode reference
* VBE plus 2 uA through five core resistors, so VCM = VBE + 10*kT/q*ln 8 is nearly flat in temperature and tracks rppd.
xmucm1 scm1 VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
xmccm1 VCM VBPC scm1 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
xmucm2 scm2 VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
xmccm2 VCM VBPC scm2 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
xrcm1 VCM rcm1 VSSA rppd w=0.5u l=10.17u b=9
xrcm2 rcm1 rcm2 VSSA rppd w=0.5u l=10.17u b=9
xrcm3 rcm2 rcm3 VSSA rppd w=0.5u l=10.17u b=9
xrcm4 rcm3 rcm4 VSSA rppd w=0.5u l=10.17u b=9
xrcm5 rcm4 qcm VSSA rppd w=0.5u l=10.17u b=9
xqcm qcm qcm VSSA VSSA npn13G2 Nx=1
xccm1 VCM VSSA cap_cmim w=58u l=58u  ; 5 pF each, 10 pF decoupling
xccm2 VCM VSSA cap_cmim w=58u l=58u

* cascode bias
* The reference leg has no cascode so that it conducts before VBPC exists.
xmur nd VBP VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
xmnd nd nd VSSA VSSA sg13_hv_nmos w=2u l=10u ng=1 m=1
cnd nd VSSA 5f  ; wire estimate
xmns VBPC nd VSSA VSSA sg13_hv_nmos w=2u l=10u ng=1 m=1  ; 1 uA sink for the cascode bias
xmpt tc VBPC VDDA VDDA sg13_hv_pmos w=0.5u l=10u ng=1 m=1  ; quarter-width unit in triode, leaves about 0.6 V across the unit sources
xmpc VBPC VBPC tc VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1  ; cascode replica

* start-up
* The detector is an inverter with a weak pull-up (six long devices, 0.5 uA) against a mirror of the reference leg,
* so the start-up devices are held off as soon as the core carries a few per cent of its current.
xmsp1 sp1 VSSA VDDA VDDA sg13_hv_pmos w=0.3u l=10u ng=1 m=1  ; 0.3 x 60 um in all
xmsp2 sp2 VSSA sp1 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xmsp3 sp3 VSSA sp2 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xmsp4 sp4 VSSA sp3 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xmsp5 sp5 VSSA sp4 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xmsp6 su VSSA sp5 VDDA sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xmsd su nd VSSA VSSA sg13_hv_nmos w=10u l=2u ng=2 m=1  ; 25 times the reference diode
xms1 VBP su VSSA VSSA sg13_hv_nmos w=1u l=1u ng=1 m=1  ; pulls the mirrors on
xms2 VBPC su VSSA VSSA sg13_hv_nmos w=1u l=1u ng=1 m=1  ; opens the cascodes

.ends ptat_core
