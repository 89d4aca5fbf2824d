* sc_int1: capacitors and switches of the first integrator, offset cancelled by correlated double sampling
.subckt sc_int1 VDDA VSSA VL VR EL XP XN OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB BSQ BSQB IRST IRSTB

* input bank, five units a side
xcbp1 XP bankl cap_cmim w=16u l=16u
xcbp2 XP bankl cap_cmim w=16u l=16u
xcbp3 XP bankl cap_cmim w=16u l=16u
xcbp4 XP bankl cap_cmim w=16u l=16u
xcbp5 XP bankl cap_cmim w=16u l=16u
xcbn1 XN bankr cap_cmim w=16u l=16u
xcbn2 XN bankr cap_cmim w=16u l=16u
xcbn3 XN bankr cap_cmim w=16u l=16u
xcbn4 XN bankr cap_cmim w=16u l=16u
xcbn5 XN bankr cap_cmim w=16u l=16u

* bank bottom plates, on VL and VR in both phases and open in the gaps
* The steering moves VL and VR inside the gaps, where OTA1 has no feedback, so the bank
* must not see them there. These late-phase gates open after P1E or P2E and close after them.
xsbl1n bankl P1 VL VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsbl1p bankl P1B VL VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xsbl2n bankl P2 VL VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsbl2p bankl P2B VL VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xsbr1n bankr P1 VR VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsbr1p bankr P1B VR VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xsbr2n bankr P2 VR VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsbr2p bankr P2B VR VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1

* ballast unit on each bank bottom
* In the gaps every cap on XP and XN floats, and after a VBE cycle the charge that the VBE
* cap's P2 switch leaves steps XP - XN by about 9 mV while OTA1 has no feedback. These units
* bring that to about 2 mV. They cost nothing in the transfer, because the bottoms are driven
* in both phases.
xcgl bankl VSSA cap_cmim w=16u l=16u
xcgr bankr VSSA cap_cmim w=16u l=16u

* VBE unit and its dummy on the other side
xcv XN vbot cap_cmim w=16u l=16u
xcd XP dummybot cap_cmim w=16u l=16u

* integration caps, four units a side for k1 = 0.25
xcip1 XP rightn cap_cmim w=16u l=16u
xcip2 XP rightn cap_cmim w=16u l=16u
xcip3 XP rightn cap_cmim w=16u l=16u
xcip4 XP rightn cap_cmim w=16u l=16u
xcin1 XN rightp cap_cmim w=16u l=16u
xcin2 XN rightp cap_cmim w=16u l=16u
xcin3 XN rightp cap_cmim w=16u l=16u
xcin4 XN rightp cap_cmim w=16u l=16u

* unity feedback in phi1, opened first
xsfpn XP P1E OUTN VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsfpp XP P1EB OUTN VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xsfnn XN P1E OUTP VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsfnp XN P1EB OUTP VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1

* integration caps onto the outputs in phi2, opened first
xsipn rightn P2E OUTN VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsipp rightn P2EB OUTN VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xsinn rightp P2E OUTP VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsinp rightp P2EB OUTP VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1

* reset across the integration caps
xsrpn XP IRST rightn VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsrpp XP IRSTB rightn VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xsrnn XN IRST rightp VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsrnp XN IRSTB rightp VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1

* VBE bottom plate: EL in phi1, then VL in a VBE cycle or EL again
xsv1n vbot P1 EL VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsv1p vbot P1B EL VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xsv2n vbot P2 vsel VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsv2p vbot P2B vsel VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xsv3n vsel BSQ VL VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsv3p vsel BSQB VL VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xsv4n vsel BSQB EL VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsv4p vsel BSQ EL VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1

* dummy bottom plate, switched like the VBE cap but always to EL
* A hardwired dummy left the XN side alone with the switch charge and cost 2.5e-5 V of w1 a cycle.
xsd1n dummybot P1 EL VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsd1p dummybot P1B EL VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xsd2n dummybot P2 dummysel VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsd2p dummybot P2B dummysel VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xsd3n dummysel BSQ EL VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsd3p dummysel BSQB EL VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xsd4n dummysel BSQB EL VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsd4p dummysel BSQ EL VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1

* wiring
cwxp XP VSSA 5f  ; wire estimate
cwxn XN VSSA 5f  ; wire estimate
cwbankl bankl VSSA 5f  ; wire estimate
cwbankr bankr VSSA 5f  ; wire estimate
cwrightn rightn VSSA 3f  ; wire estimate
cwrightp rightp VSSA 3f  ; wire estimate
cwvbot vbot VSSA 2f  ; wire estimate
cwvsel vsel VSSA 2f  ; wire estimate
cwdummybot dummybot VSSA 2f  ; wire estimate
cwdummysel dummysel VSSA 2f  ; wire estimate
.ends sc_int1
