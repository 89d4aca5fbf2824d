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

* open-loop copies for the output range, inputs from a swept differential source
xrib3 vdda ib3 0 rppd w=0.5u l=48u b=49
xrib4 vdda ib4 0 rppd w=0.5u l=48u b=49
xcib3 ib3 0 cap_cmim w=20u l=20u
xcib4 ib4 0 cap_cmim w=20u l=20u
vid vid 0 dc 0
vicm vicm 0 dc 1.2
esp sp 0 vol='v(vicm) + v(vid)/2'
esn sn 0 vol='v(vicm) - v(vid)/2'
xota3 vdda 0 sp sn outp3 outn3 ib3 vcm p1 p2 ota1
xl3p outp3 0 cap_cmim w=29u l=29u
xl3n outn3 0 cap_cmim w=29u l=29u
ecm3 cm3 0 vol='v(ib3) + (v(outp3) + v(outn3))/2 - v(vcm)'
lcm3 cm3 xota3.vctl 1e9
xota4 vdda 0 sp sn outp4 outn4 ib4 vcm p1 p2 ota2
xl4p outp4 0 cap_cmim w=22u l=22u
xl4n outn4 0 cap_cmim w=22u l=22u
ecm4 cm4 0 vol='v(ib4) + (v(outp4) + v(outn4))/2 - v(vcm)'
lcm4 cm4 xota4.vctl 1e9

.control
set num_threads=1
let ota2_vod = 1e30
op
print v(outp1) v(outn1) v(xota1.vctl) v(ib1) v(xota1.folda) v(xota1.loada) v(xota1.tail)
print v(outp2) v(outn2) v(xota2.vctl) v(ib2) v(xota2.folda) v(xota2.loada) v(xota2.tail)

* OTA2 offset: the DC loop puts it in unity feedback, so its output carries the offset
let ota2_vod = v(outp2) - v(outn2)
ac dec 20 1 1e9
let g1 = (v(outp1) - v(outn1)) / (v(inp1) - v(inn1))
let g2 = (v(outp2) - v(outn2)) / (v(inp2) - v(inn2))
let g1db = db(g1)
let g2db = db(g2)
let p1deg = 180/pi*cph(g1)
let p2deg = 180/pi*cph(g2)
* A failed meas keeps its old value, so every measure starts from a mark and is checked.
set measures = ( a_dc_db_1 a_dc_db_2 ugf_1 ugf_2 ph_1 ph_2 )
foreach name $measures
  let $name = 1e30
end
meas ac a_dc_db_1 find g1db at=10
meas ac a_dc_db_2 find g2db at=10
meas ac ugf_1 when g1db=0
meas ac ugf_2 when g2db=0
meas ac ph_1 find p1deg when g1db=0
meas ac ph_2 find p2deg when g2db=0
set failed = 0
foreach name $measures
  if $name eq 1e30
    set failed = 1
  end
end
if ota2_vod eq 1e30
  set failed = 1
end
echo "measure_failed = $failed"
let pm_1 = 180 + ph_1
let pm_2 = 180 + ph_2
let ugf_mhz_1 = ugf_1/1e6
let ugf_mhz_2 = ugf_2/1e6
if $failed eq 0
  echo "ugf_mhz_1 = $&ugf_mhz_1"
  echo "ugf_mhz_2 = $&ugf_mhz_2"
  echo "pm_deg_1 = $&pm_1"
  echo "pm_deg_2 = $&pm_2"
  let ota2_offset_mv = ota2_vod*(1 + 1/mag(g2[0]))*1e3
  echo "ota2_offset_mv = $&ota2_offset_mv"
end

* output range: where the open-loop gain stays above half its peak
dc vid -3m 3m 2u
let vod3 = v(outp3) - v(outn3)
let vod4 = v(outp4) - v(outn4)
let g3 = deriv(vod3)
let g4 = deriv(vod4)
let ok3 = g3 ge vecmax(g3)/2
let ok4 = g4 ge vecmax(g4)/2
let vcm0 = v(vcm)[0]
let ota1_out_low_v = vecmin(v(outp3) + 10*(1 - ok3))
let ota1_out_high_v = vecmax(v(outp3) - 10*(1 - ok3))
let ota2_out_low_v = vecmin(v(outp4) + 10*(1 - ok4))
let ota2_out_high_v = vecmax(v(outp4) - 10*(1 - ok4))
let ota1_linear_v = vcm0 - ota1_out_low_v
let ota1_linear_v = (ota1_linear_v lt ota1_out_high_v - vcm0)*ota1_linear_v + (ota1_linear_v ge ota1_out_high_v - vcm0)*(ota1_out_high_v - vcm0)
let ota2_linear_v = vcm0 - ota2_out_low_v
let ota2_linear_v = (ota2_linear_v lt ota2_out_high_v - vcm0)*ota2_linear_v + (ota2_linear_v ge ota2_out_high_v - vcm0)*(ota2_out_high_v - vcm0)
echo "ota1_out_low_v = $&ota1_out_low_v"
echo "ota1_out_high_v = $&ota1_out_high_v"
echo "ota2_out_low_v = $&ota2_out_low_v"
echo "ota2_out_high_v = $&ota2_out_high_v"
echo "ota1_linear_v = $&ota1_linear_v"
echo "ota2_linear_v = $&ota2_linear_v"
.endc
.end
