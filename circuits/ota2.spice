* ota2: folded-cascode OTA of the second integrator
.subckt ota2 VDDA VSSA INP INN OUTP OUTN IB VCM P1 P2

* bias from the 2 uA PTAT reference
xmb0 IB IB VSSA VSSA sg13_hv_nmos w=2u l=2u ng=1 m=1  ; reference diode, also the CMFB target gate voltage
xmb1 pbias IB VSSA VSSA sg13_hv_nmos w=1u l=2u ng=1 m=1
xmb2 pbias pbias VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1 m=1
xmb3 pcasc IB VSSA VSSA sg13_hv_nmos w=1u l=2u ng=1 m=1
xmb4 pcasc pcasc VDDA VDDA sg13_hv_pmos w=0.5u l=6u ng=1 m=1  ; same current density as in ota1, so the same cascode gate voltage
xmb5 ncasc pbias VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1 m=1
xmb6 ncasc ncasc VSSA VSSA sg13_hv_nmos w=0.5u l=8u ng=1 m=1

* input pair, 8 uA tail
xmt tail pbias VDDA VDDA sg13_hv_pmos w=8u l=2u ng=1 m=1  ; 8x the bias diode
xm1 folda INP tail tail sg13_hv_pmos w=80u l=2u ng=8 m=1  ; 160 um2 near weak inversion (gm/I 16 /V), because this stage's offset is not cancelled
xm2 foldb INN tail tail sg13_hv_pmos w=80u l=2u ng=8 m=1

* NMOS sinks under CMFB control and cascodes
* The sinks carry more current than the pair, so their mismatch dominates the offset (276 um2 each).
* L is trimmed to 9.2u so that they carry their 7.4 uA with the gate at V(IB) and the output CM sits on VCM.
xm3 folda cmgate VSSA VSSA sg13_hv_nmos w=30u l=9.2u ng=3 m=1
xm4 foldb cmgate VSSA VSSA sg13_hv_nmos w=30u l=9.2u ng=3 m=1
xm5 OUTN ncasc folda VSSA sg13_hv_nmos w=4u l=1u ng=1 m=1
xm6 OUTP ncasc foldb VSSA sg13_hv_nmos w=4u l=1u ng=1 m=1

* PMOS loads and cascodes, 3 uA each
xm7 loada pbias VDDA VDDA sg13_hv_pmos w=6u l=4u ng=1 m=1
xm8 loadb pbias VDDA VDDA sg13_hv_pmos w=6u l=4u ng=1 m=1
xm9 OUTN pcasc loada VDDA sg13_hv_pmos w=3u l=1u ng=1 m=1
xm10 OUTP pcasc loadb VDDA sg13_hv_pmos w=3u l=1u ng=1 m=1

* switched-capacitor CMFB
* The sampled caps take VCM - V(IB) in phi2 and refresh the sense caps in phi1,
* so vctl settles at V(IB) plus the output common-mode error.
xcc1 OUTP vctl cap_cmim w=12u l=12u
xcc2 OUTN vctl cap_cmim w=12u l=12u
xcs1 cmsa cmsb cap_cmim w=12u l=12u  ; as large as the sense caps, so the CMFB halves its error every cycle
xcs2 cmsc cmsd cap_cmim w=12u l=12u
xs1 cmsa P2 VCM VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xs2 cmsb P2 IB VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xs3 cmsc P2 VCM VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xs4 cmsd P2 IB VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xs5 cmsa P1 OUTP VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xs6 cmsb P1 vctl VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xs7 cmsc P1 OUTN VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xs8 cmsd P1 vctl VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* The loop bench breaks the common-mode loop across this resistor.
xrcm vctl cmgate VSSA rppd w=0.5u l=1u

* wiring
cwib IB VSSA 5f  ; wire estimate
cwvcm VCM VSSA 5f  ; wire estimate
cwpbias pbias VSSA 5f  ; wire estimate
cwpcasc pcasc VSSA 5f  ; wire estimate
cwncasc ncasc VSSA 5f  ; wire estimate
cwtail tail VSSA 5f  ; wire estimate
cwfolda folda VSSA 10f  ; wire estimate
cwfoldb foldb VSSA 10f  ; wire estimate
cwloada loada VSSA 2f  ; wire estimate
cwloadb loadb VSSA 2f  ; wire estimate
cwoutp OUTP VSSA 10f  ; wire estimate
cwoutn OUTN VSSA 10f  ; wire estimate
cwvctl vctl VSSA 3f  ; wire estimate
cwcmgate cmgate VSSA 5f  ; wire estimate
cwcmsa cmsa VSSA 2f  ; wire estimate
cwcmsb cmsb VSSA 2f  ; wire estimate
cwcmsc cmsc VSSA 2f  ; wire estimate
cwcmsd cmsd VSSA 2f  ; wire estimate
.ends ota2
