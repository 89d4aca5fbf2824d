* sc_int2: capacitors and switches of the second integrator
.subckt sc_int2 VDDA VSSA VL VR EL VCM W1P W1N XP XN OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB BSQ BSQB IRST IRSTB

* w1 sampling caps, three 8 x 8 um units a side for k2 = 0.5
* W1P is sampled onto the XN side, so a positive w1 raises w2.
xcwa1 topa bota cap_cmim w=8u l=8u
xcwa2 topa bota cap_cmim w=8u l=8u
xcwa3 topa bota cap_cmim w=8u l=8u
xcwb1 topb botb cap_cmim w=8u l=8u
xcwb2 topb botb cap_cmim w=8u l=8u
xcwb3 topb botb cap_cmim w=8u l=8u

* w1 bottom plates: the output of integrator 1 in phi2, VCM in phi1
xswa2n bota P2 W1P VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xswa2p bota P2B W1P VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xswb2n botb P2 W1N VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xswb2p botb P2B W1N VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xswa1n bota P1 VCM VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xswa1p bota P1B VCM VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xswb1n botb P1 VCM VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xswb1p botb P1B VCM VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1

* w1 top plates: VCM in phi2, the summing nodes in phi1, on the early phases
xsta2n topa P2E VCM VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsta2p topa P2EB VCM VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xstb2n topb P2E VCM VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xstb2p topb P2EB VCM VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xsta1n topa P1E XN VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsta1p topa P1EB XN VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xstb1n topb P1E XP VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xstb1p topb P1EB XP VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1

* front-end bank, ten units a side for k2*b*alpha = 10/3
xcbp1 topp bankl cap_cmim w=8u l=8u
xcbp2 topp bankl cap_cmim w=8u l=8u
xcbp3 topp bankl cap_cmim w=8u l=8u
xcbp4 topp bankl cap_cmim w=8u l=8u
xcbp5 topp bankl cap_cmim w=8u l=8u
xcbp6 topp bankl cap_cmim w=8u l=8u
xcbp7 topp bankl cap_cmim w=8u l=8u
xcbp8 topp bankl cap_cmim w=8u l=8u
xcbp9 topp bankl cap_cmim w=8u l=8u
xcbp10 topp bankl cap_cmim w=8u l=8u
xcbn1 topn bankr cap_cmim w=8u l=8u
xcbn2 topn bankr cap_cmim w=8u l=8u
xcbn3 topn bankr cap_cmim w=8u l=8u
xcbn4 topn bankr cap_cmim w=8u l=8u
xcbn5 topn bankr cap_cmim w=8u l=8u
xcbn6 topn bankr cap_cmim w=8u l=8u
xcbn7 topn bankr cap_cmim w=8u l=8u
xcbn8 topn bankr cap_cmim w=8u l=8u
xcbn9 topn bankr cap_cmim w=8u l=8u
xcbn10 topn bankr cap_cmim w=8u l=8u

* bank bottom plates, on VL and VR in both phases and open in the gaps
* The late-phase gates open after the tops float and close after the tops are connected,
* so the bank samples VL and VR as they stand when P1E and P2E open and never sees a steering step.
xsbl1n bankl P1 VL VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsbl1p bankl P1B VL VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xsbl2n bankl P2 VL VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsbl2p bankl P2B VL VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xsbr1n bankr P1 VR VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsbr1p bankr P1B VR VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xsbr2n bankr P2 VR VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsbr2p bankr P2B VR VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1

* VBE caps for k2*b = 1/3, and their dummies on the other side
xcv1 topn vbot cap_cmim w=8u l=8u
xcv2 topn vbot cap_cmim w=8u l=8u
xcd1 topp dummybot cap_cmim w=8u l=8u
xcd2 topp dummybot cap_cmim w=8u l=8u

* bank top plates: VCM in phi1, the summing nodes in phi2, on the early phases
xstp1n topp P1E VCM VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xstp1p topp P1EB VCM VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xstn1n topn P1E VCM VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xstn1p topn P1EB VCM VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xstp2n topp P2E XP VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xstp2p topp P2EB XP VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xstn2n topn P2E XN VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xstn2p topn P2EB XN VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1

* VBE bottom plate: EL in phi1, then VL in a VBE cycle or EL again
xsv1n vbot P1 EL VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsv1p vbot P1B EL VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xsv2n vbot P2 vsel VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsv2p vbot P2B vsel VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xsv3n vsel BSQ VL VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsv3p vsel BSQB VL VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xsv4n vsel BSQB EL VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsv4p vsel BSQ EL VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1

* dummy bottom plate, switched like the VBE caps but always to EL
xsd1n dummybot P1 EL VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsd1p dummybot P1B EL VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xsd2n dummybot P2 dummysel VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsd2p dummybot P2B dummysel VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xsd3n dummysel BSQ EL VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsd3p dummysel BSQB EL VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xsd4n dummysel BSQB EL VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsd4p dummysel BSQ EL VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1

* integration caps, six units a side
xcip1 XP OUTN cap_cmim w=8u l=8u
xcip2 XP OUTN cap_cmim w=8u l=8u
xcip3 XP OUTN cap_cmim w=8u l=8u
xcip4 XP OUTN cap_cmim w=8u l=8u
xcip5 XP OUTN cap_cmim w=8u l=8u
xcip6 XP OUTN cap_cmim w=8u l=8u
xcin1 XN OUTP cap_cmim w=8u l=8u
xcin2 XN OUTP cap_cmim w=8u l=8u
xcin3 XN OUTP cap_cmim w=8u l=8u
xcin4 XN OUTP cap_cmim w=8u l=8u
xcin5 XN OUTP cap_cmim w=8u l=8u
xcin6 XN OUTP cap_cmim w=8u l=8u

* reset across the integration caps
xsrpn XP IRST OUTN VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsrpp XP IRSTB OUTN VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xsrnn XN IRST OUTP VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsrnp XN IRSTB OUTP VDDA sg13_hv_pmos w=1u l=0.4u ng=1 m=1

* wiring
cwxp XP VSSA 5f  ; wire estimate
cwxn XN VSSA 5f  ; wire estimate
cwtopa topa VSSA 2f  ; wire estimate
cwtopb topb VSSA 2f  ; wire estimate
cwbota bota VSSA 2f  ; wire estimate
cwbotb botb VSSA 2f  ; wire estimate
cwtopp topp VSSA 5f  ; wire estimate
cwtopn topn VSSA 5f  ; wire estimate
cwbankl bankl VSSA 5f  ; wire estimate
cwbankr bankr VSSA 5f  ; wire estimate
cwvbot vbot VSSA 2f  ; wire estimate
cwvsel vsel VSSA 2f  ; wire estimate
cwdummybot dummybot VSSA 2f  ; wire estimate
cwdummysel dummysel VSSA 2f  ; wire estimate
.ends sc_int2
