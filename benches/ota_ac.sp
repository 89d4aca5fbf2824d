OTA open-loop gain, unity-gain frequency and phase margin
.include ../circuits/ota1.spice
.include ../circuits/ota2.spice

* supplies and references
vdda vdda 0 {vdd}
vcm vcmsrc 0 1.2
rcm vcmsrc vcm 1k
xrib1 vdda ib1 0 rppd w=0.5u l=48u b=49
xrib2 vdda ib2 0 rppd w=0.5u l=48u b=49
xcib1 ib1 0 cap_cmim w=20u l=20u
xcib2 ib2 0 cap_cmim w=20u l=20u

* phase lines held in phi1, the CMFB sense caps then sit on the outputs
vp1 p1src 0 {vdd}
rp1 p1src p1 1k
vp2 p2 0 0

* OTA1, loaded as in phi2 of integrator 1
xota1 vdda 0 inp1 inn1 outp1 outn1 ib1 vcm p1 p2 ota1
xl1p outp1 0 cap_cmim w=29u l=29u
xl1n outn1 0 cap_cmim w=29u l=29u

* OTA2, loaded as in phi2 of integrator 2 with the comparator
xota2 vdda 0 inp2 inn2 outp2 outn2 ib2 vcm p1 p2 ota2
xl2p outp2 0 cap_cmim w=22u l=22u
xl2n outn2 0 cap_cmim w=22u l=22u

* DC feedback and AC drive through the loop break
* The large inductors close each loop at DC only, and the E sources hold the CMFB
* node at the level that the switched-capacitor network settles to.
ld1p outn1 inp1 1e9
ld1n outp1 inn1 1e9
cd1p inp1 acp 1
cd1n inn1 acn 1
ld2p outn2 inp2 1e9
ld2n outp2 inn2 1e9
cd2p inp2 acp 1
cd2n inn2 acn 1
vacp acp 0 dc 0 ac 0.5
eacn acn 0 acp 0 -1
ecm1 cm1 0 vol='v(ib1) + (v(outp1) + v(outn1))/2 - v(vcm)'
lcm1 cm1 xota1.vctl 1e9
ecm2 cm2 0 vol='v(ib2) + (v(outp2) + v(outn2))/2 - v(vcm)'
lcm2 cm2 xota2.vctl 1e9

.control
set num_threads=1
op
print v(outp1) v(outn1) v(xota1.vctl) v(ib1) v(xota1.folda) v(xota1.loada) v(xota1.tail)
print v(outp2) v(outn2) v(xota2.vctl) v(ib2) v(xota2.folda) v(xota2.loada) v(xota2.tail)
ac dec 20 1 1e9
let g1 = (v(outp1) - v(outn1)) / (v(inp1) - v(inn1))
let g2 = (v(outp2) - v(outn2)) / (v(inp2) - v(inn2))
let g1db = db(g1)
let g2db = db(g2)
let p1deg = 180/pi*cph(g1)
let p2deg = 180/pi*cph(g2)
meas ac a_dc_db_1 find g1db at=10
meas ac a_dc_db_2 find g2db at=10
meas ac ugf_1 when g1db=0
meas ac ugf_2 when g2db=0
meas ac ph_1 find p1deg when g1db=0
meas ac ph_2 find p2deg when g2db=0
let pm_1 = 180 + ph_1
let pm_2 = 180 + ph_2
let ugf_mhz_1 = ugf_1/1e6
let ugf_mhz_2 = ugf_2/1e6
echo "ugf_mhz_1 = $&ugf_mhz_1"
echo "ugf_mhz_2 = $&ugf_mhz_2"
echo "pm_deg_1 = $&pm_1"
echo "pm_deg_2 = $&pm_2"
.endc
.end
