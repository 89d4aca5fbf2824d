Integrator 1 and integrator 2 in cascade, steps against the ideal loop equations
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice

* supplies, bias and common-mode reference
vdd1 vdda1 0 {vdd}
vdd2 vdda2 0 {vdd}
vddb vddb 0 {vdd}
xrib1 vddb ib1 0 rppd w=0.5u l=48u b=49
xrib2 vddb ib2 0 rppd w=0.5u l=48u b=49
vcmsrc vcmsrc 0 1.2
rcm vcmsrc vcm 20k
xcvcm1 vcm 0 cap_cmim w=58u l=58u
xcvcm2 vcm 0 cap_cmim w=58u l=58u

* phase lines: P2E opens at 92.5 us + k*125 us and P1E at 30 us + k*125 us, each gap is
* two delay slots long and every late phase follows its early one by 5 ns
.param slot=150n late=5n edge=5n
.param p1low={62.5u + 2*slot - edge}
.param p2high={62.5u - 2*slot - edge}
vp1e p1es 0 pulse({vdd} 0 30u {edge} {edge} {p1low} 125u)
vp1eb p1ebs 0 pulse(0 {vdd} 30u {edge} {edge} {p1low} 125u)
vp1 p1s 0 pulse({vdd} 0 {30u + late} {edge} {edge} {p1low} 125u)
vp1b p1bs 0 pulse(0 {vdd} {30u + late} {edge} {edge} {p1low} 125u)
vp2e p2es 0 pulse(0 {vdd} {30u + 2*slot} {edge} {edge} {p2high} 125u)
vp2eb p2ebs 0 pulse({vdd} 0 {30u + 2*slot} {edge} {edge} {p2high} 125u)
vp2 p2s 0 pulse(0 {vdd} {30u + 2*slot + late} {edge} {edge} {p2high} 125u)
vp2b p2bs 0 pulse({vdd} 0 {30u + 2*slot + late} {edge} {edge} {p2high} 125u)
rp1 p1s p1 1k
rp1b p1bs p1b 1k
rp1e p1es p1e 1k
rp1eb p1ebs p1eb 1k
rp2 p2s p2 1k
rp2b p2bs p2b 1k
rp2e p2es p2e 1k
rp2eb p2ebs p2eb 1k

* the rest of each phase line, wire and the other blocks' gates
cp1 p1 0 100f
cp1b p1b 0 100f
cp1e p1e 0 100f
cp1eb p1eb 0 100f
cp2 p2 0 100f
cp2b p2b 0 100f
cp2e p2e 0 100f
cp2eb p2eb 0 100f

* reset for the first cycle, then bs = 0 1 0 1 0, each moved one slot into its gap
.param rise0={92.5u + slot} fall0={30u + slot}
virst irsts 0 pwl(0 {vdd} {rise0} {vdd} {rise0 + 10n} 0)
virstb irstbs 0 pwl(0 0 {rise0} 0 {rise0 + 10n} {vdd})
vbsq bsqs 0 pwl(0 0 {fall0 + 250u} 0 {fall0 + 250.01u} {vdd} {fall0 + 375u} {vdd} {fall0 + 375.01u} 0
+ {fall0 + 500u} 0 {fall0 + 500.01u} {vdd} {fall0 + 625u} {vdd} {fall0 + 625.01u} 0)
vbsqb bsqbs 0 pwl(0 {vdd} {fall0 + 250u} {vdd} {fall0 + 250.01u} 0 {fall0 + 375u} 0 {fall0 + 375.01u} {vdd}
+ {fall0 + 500u} {vdd} {fall0 + 500.01u} 0 {fall0 + 625u} 0 {fall0 + 625.01u} {vdd})
rirst irsts irst 1k
rirstb irstbs irstb 1k
rbsq bsqs bsq 1k
rbsqb bsqbs bsqb 1k

* front end: the pair swaps one slot into the falling gap of each dVBE cycle and returns
* one slot into the next rising gap, where the pointer would also move
vvl vls 0 pwl(0 0.7 {fall0} 0.7 {fall0 + 20n} 0.745 {rise0} 0.745 {rise0 + 20n} 0.7
+ {fall0 + 125u} 0.7 {fall0 + 125.02u} 0.745 {rise0 + 125u} 0.745 {rise0 + 125.02u} 0.7
+ {fall0 + 375u} 0.7 {fall0 + 375.02u} 0.745 {rise0 + 375u} 0.745 {rise0 + 375.02u} 0.7
+ {fall0 + 625u} 0.7 {fall0 + 625.02u} 0.745)
vvr vrs 0 pwl(0 0.745 {fall0} 0.745 {fall0 + 20n} 0.7 {rise0} 0.7 {rise0 + 20n} 0.745
+ {fall0 + 125u} 0.745 {fall0 + 125.02u} 0.7 {rise0 + 125u} 0.7 {rise0 + 125.02u} 0.745
+ {fall0 + 375u} 0.745 {fall0 + 375.02u} 0.7 {rise0 + 375u} 0.7 {rise0 + 375.02u} 0.745
+ {fall0 + 625u} 0.745 {fall0 + 625.02u} 0.7)
vel els 0 0
rvl vls vl 10k
rvr vrs vr 10k
rel els el 30

* the integrators, and a comparator-like load
xint1 vdda1 0 vl vr el vcm ib1 w1p w1n p1 p1b p1e p1eb p2 p2b p2e p2eb bsq bsqb irst irstb integrator1
xint2 vdda2 0 vl vr el vcm ib2 w1p w1n w2p w2n p1 p1b p1e p1eb p2 p2b p2e p2eb bsq bsqb irst irstb integrator2
xlp w2p 0 cap_cmim w=14u l=14u
xln w2n 0 cap_cmim w=14u l=14u

* routes between the blocks, as in the macro
cwvl vl 0 50f
cwvr vr 0 50f
cww1p w1p 0 20f
cww1n w1n 0 20f
cww2p w2p 0 20f
cww2n w2n 0 20f

* The CMFB nodes have no DC path, so the run starts from their settled levels.
.ic v(xint1.xota.vctl)=0.9 v(xint2.xota.vctl)=0.8 v(w1p)=1.2 v(w1n)=1.2 v(w2p)=1.2 v(w2n)=1.2

.control
set num_threads=1
save v(vcm) v(w1p) v(w1n) v(w2p) v(w2n) v(xint1.xota.vctl) v(xint2.xota.vctl) v(xint1.sump) v(xint1.sumn) v(xint2.sump) v(xint2.sumn) i(vdd1) i(vdd2) v(vl) v(vr) v(el)
tran 10n 717.5u 0 1u

* A failed meas keeps its old value, so every measure starts from a mark and is checked below.
set measures = ( w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w2_0 w2_1 w2_2 w2_3 w2_4 w2_5 vr_phi1 vl_phi1 vbe vel w1_cm w2_cm ota1_i ota2_i )
foreach name $measures
  let $name = 1e30
end
let w1 = v(w1p) - v(w1n)
let w2 = v(w2p) - v(w2n)
meas tran w1_0 find w1 at=92.4u
meas tran w1_1 find w1 at=217.4u
meas tran w1_2 find w1 at=342.4u
meas tran w1_3 find w1 at=467.4u
meas tran w1_4 find w1 at=592.4u
meas tran w1_5 find w1 at=717.4u
meas tran w2_0 find w2 at=92.4u
meas tran w2_1 find w2 at=217.4u
meas tran w2_2 find w2 at=342.4u
meas tran w2_3 find w2 at=467.4u
meas tran w2_4 find w2 at=592.4u
meas tran w2_5 find w2 at=717.4u
meas tran vr_phi1 find v(vr) at=120u
meas tran vl_phi1 find v(vl) at=120u
meas tran vbe find v(vl) at=340u
meas tran vel find v(el) at=340u
let w1c = (v(w1p) + v(w1n))/2
let w2c = (v(w2p) + v(w2n))/2
meas tran w1_cm find w1c at=592.4u
meas tran w2_cm find w2c at=592.4u
meas tran ota1_i avg i(vdd1) from=467.5u to=592.5u
meas tran ota2_i avg i(vdd2) from=467.5u to=592.5u
set failed = 0
foreach name $measures
  if $name eq 1e30
    set failed = 1
  end
end
echo "measure_failed = $failed"

let dv = vr_phi1 - vl_phi1
let vb = vbe - vel
let e_dvbe = 10*dv
let e_vbe = -vb
let w1_step_error_dvbe = (w1_3 - w1_2 - 0.25*e_dvbe)/(0.25*e_dvbe)
let w1_step_error_vbe = (w1_4 - w1_3 - 0.25*e_vbe)/(0.25*e_vbe)
let w2_step_error_dvbe = (w2_3 - w2_2 - 0.5*(w1_2 + 2/3*e_dvbe))/(0.5*(w1_2 + 2/3*e_dvbe))
let w2_step_error_vbe = (w2_4 - w2_3 - 0.5*(w1_3 + 2/3*e_vbe))/(0.5*(w1_3 + 2/3*e_vbe))
let w1_alpha_error = (1 + w1_step_error_dvbe)/(1 + w1_step_error_vbe) - 1
let ota1_current_ua = -ota1_i*1e6
let ota2_current_ua = -ota2_i*1e6

* largest distance of any OTA output from VCM, reset cycle included
let d1p = abs(v(w1p) - v(vcm))
let d1n = abs(v(w1n) - v(vcm))
let d2p = abs(v(w2p) - v(vcm))
let d2n = abs(v(w2n) - v(vcm))
let ota1_excursion_v = vecmax(d1p)
let ota1_excursion_v = (ota1_excursion_v gt vecmax(d1n))*ota1_excursion_v + (ota1_excursion_v le vecmax(d1n))*vecmax(d1n)
let ota2_excursion_v = vecmax(d2p)
let ota2_excursion_v = (ota2_excursion_v gt vecmax(d2n))*ota2_excursion_v + (ota2_excursion_v le vecmax(d2n))*vecmax(d2n)
let tran_points = length(time)
if $failed eq 0
  echo "w1_step_error_dvbe = $&w1_step_error_dvbe"
  echo "w1_step_error_vbe = $&w1_step_error_vbe"
  echo "w2_step_error_dvbe = $&w2_step_error_dvbe"
  echo "w2_step_error_vbe = $&w2_step_error_vbe"
  echo "w1_alpha_error = $&w1_alpha_error"
  echo "ota1_current_ua = $&ota1_current_ua"
  echo "ota2_current_ua = $&ota2_current_ua"
  echo "ota1_excursion_v = $&ota1_excursion_v"
  echo "ota2_excursion_v = $&ota2_excursion_v"
  echo "tran_points = $&tran_points"
end
.endc
.end
