Integrator loop stability, differential and common-mode loops in both phases
.include ../circuits/ota1.spice
.include ../circuits/ota2.spice
.include ../circuits/sc_int1.spice
.include ../circuits/sc_int2.spice

* supplies, bias and common-mode reference
vdd1 vdda 0 {vdd}
xrib1 vdda ib1 0 rppd w=0.5u l=48u b=49
xrib2 vdda ib2 0 rppd w=0.5u l=48u b=49
vcmsrc vcmsrc 0 1.2
rcm vcmsrc vcm 20k
xcvcm1 vcm 0 cap_cmim w=58u l=58u
xcvcm2 vcm 0 cap_cmim w=58u l=58u

* phase lines as in integrator_tran; the dc values set the static phase of each AC run
.param slot=150n late=5n edge=5n
.param p1low={62.5u + 2*slot - edge}
.param p2high={62.5u - 2*slot - edge}
vp1e p1es 0 dc 0 pulse({vdd} 0 30u {edge} {edge} {p1low} 125u)
vp1eb p1ebs 0 dc 0 pulse(0 {vdd} 30u {edge} {edge} {p1low} 125u)
vp1 p1s 0 dc 0 pulse({vdd} 0 {30u + late} {edge} {edge} {p1low} 125u)
vp1b p1bs 0 dc 0 pulse(0 {vdd} {30u + late} {edge} {edge} {p1low} 125u)
vp2e p2es 0 dc 0 pulse(0 {vdd} {30u + 2*slot} {edge} {edge} {p2high} 125u)
vp2eb p2ebs 0 dc 0 pulse({vdd} 0 {30u + 2*slot} {edge} {edge} {p2high} 125u)
vp2 p2s 0 dc 0 pulse(0 {vdd} {30u + 2*slot + late} {edge} {edge} {p2high} 125u)
vp2b p2bs 0 dc 0 pulse({vdd} 0 {30u + 2*slot + late} {edge} {edge} {p2high} 125u)
rp1 p1s p1 1k
rp1b p1bs p1b 1k
rp1e p1es p1e 1k
rp1eb p1ebs p1eb 1k
rp2 p2s p2 1k
rp2b p2bs p2b 1k
rp2e p2es p2e 1k
rp2eb p2ebs p2eb 1k
cp1 p1 0 100f
cp1b p1b 0 100f
cp1e p1e 0 100f
cp1eb p1eb 0 100f
cp2 p2 0 100f
cp2b p2b 0 100f
cp2e p2e 0 100f
cp2eb p2eb 0 100f

* reset for the first cycle, then bs = 0 1 0, so the last phi2 takes VBE
.param rise0={92.5u + slot} fall0={30u + slot}
virst irsts 0 dc 0 pwl(0 {vdd} {rise0} {vdd} {rise0 + 10n} 0)
virstb irstbs 0 dc {vdd} pwl(0 0 {rise0} 0 {rise0 + 10n} {vdd})
vbsq bsqs 0 dc {vdd} pwl(0 0 {fall0 + 250u} 0 {fall0 + 250.01u} {vdd} {fall0 + 375u} {vdd} {fall0 + 375.01u} 0)
vbsqb bsqbs 0 dc 0 pwl(0 {vdd} {fall0 + 250u} {vdd} {fall0 + 250.01u} 0 {fall0 + 375u} 0 {fall0 + 375.01u} {vdd})
rirst irsts irst 1k
rirstb irstbs irstb 1k
rbsq bsqs bsq 1k
rbsqb bsqbs bsqb 1k

* front end
vvl vls 0 pwl(0 0.7 {fall0} 0.7 {fall0 + 20n} 0.745 {rise0} 0.745 {rise0 + 20n} 0.7
+ {fall0 + 125u} 0.7 {fall0 + 125.02u} 0.745 {rise0 + 125u} 0.745 {rise0 + 125.02u} 0.7
+ {fall0 + 375u} 0.7 {fall0 + 375.02u} 0.745)
vvr vrs 0 pwl(0 0.745 {fall0} 0.745 {fall0 + 20n} 0.7 {rise0} 0.7 {rise0 + 20n} 0.745
+ {fall0 + 125u} 0.745 {fall0 + 125.02u} 0.7 {rise0 + 125u} 0.7 {rise0 + 125.02u} 0.745
+ {fall0 + 375u} 0.745 {fall0 + 375.02u} 0.7)
vel els 0 0
rvl vls vl 10k
rvr vrs vr 10k
rel els el 30

* integrator 1, the OTA inputs reached through the injection sources
xota1 vdda 0 g1p g1n w1p w1n ib1 vcm p1 p2 ota1
xsc1 vdda 0 vl vr el x1p x1n w1p w1n p1 p1b p1e p1eb p2 p2b p2e p2eb bsq bsqb irst irstb sc_int1
vinj1p g1p x1p dc 0 ac 0
vinj1n g1n x1n dc 0 ac 0
iinj1p 0 x1p dc 0 ac 0
iinj1n 0 x1n dc 0 ac 0

* integrator 2 with a comparator-like load
xota2 vdda 0 g2p g2n w2p w2n ib2 vcm p1 p2 ota2
xsc2 vdda 0 vl vr el vcm w1p w1n x2p x2n w2p w2n p1 p1b p1e p1eb p2 p2b p2e p2eb bsq bsqb irst irstb sc_int2
vinj2p g2p x2p dc 0 ac 0
vinj2n g2n x2n dc 0 ac 0
iinj2p 0 x2p dc 0 ac 0
iinj2n 0 x2n dc 0 ac 0
xlp w2p 0 cap_cmim w=14u l=14u
xln w2n 0 cap_cmim w=14u l=14u

* routes between the blocks, as in the macro
cwvl vl 0 50f
cwvr vr 0 50f
cww1p w1p 0 20f
cww1n w1n 0 20f
cww2p w2p 0 20f
cww2n w2n 0 20f

* common-mode loops, broken across the CMFB resistor inside each OTA
vinjc1 xota1.cmgate xota1.vctl dc 0 ac 0
iinjc1 0 xota1.vctl dc 0 ac 0
vinjc2 xota2.cmgate xota2.vctl dc 0 ac 0
iinjc2 0 xota2.vctl dc 0 ac 0

* state freeze, bench only
* Each branch is open during the transient. For the AC runs its resistor drops to 1 Ohm,
* and the branch then holds at DC the charge that the transient left on an integration
* cap or on the CMFB sense caps, while its inductor keeps it open at the loop's crossover.
* The inductors are 1 H in the transient and 1 GH only for the AC runs, because with
* 1 GH and a 1 us tmax the transient stopped at a late-phase edge (timestep too small).
vfz1p x1p fz1p dc 0
lfz1p fz1p fr1p 1
rfz1p fr1p xsc1.rightn 1e15
vfz1n x1n fz1n dc 0
lfz1n fz1n fr1n 1
rfz1n fr1n xsc1.rightp 1e15
vfz2p x2p fz2p dc 0
lfz2p fz2p fr2p 1
rfz2p fr2p w2n 1e15
vfz2n x2n fz2n dc 0
lfz2n fz2n fr2n 1
rfz2n fr2n w2p 1e15
ecm1 cm1 0 vol='v(ib1) + (v(w1p) + v(w1n))/2 - v(vcm)'
vcmd1 cm1 cmd1 dc 0
lcm1 cmd1 cmr1 1
rcm1 cmr1 xota1.vctl 1e15
ecm2 cm2 0 vol='v(ib2) + (v(w2p) + v(w2n))/2 - v(vcm)'
vcmd2 cm2 cmd2 dc 0
lcm2 cmd2 cmr2 1
rcm2 cmr2 xota2.vctl 1e15

* The CMFB nodes have no DC path, so the transient starts from their settled levels.
.ic v(xota1.vctl)=0.9 v(xota2.vctl)=0.8 v(w1p)=1.2 v(w1n)=1.2 v(w2p)=1.2 v(w2n)=1.2

.control
set num_threads=1

* Tian-style break: run 1 injects a voltage (x to y), run 2 a current into x. In a unilateral
* model the loop side drives -a*v(y) into x through zs and the amplifier side loads y with zl.
* Across the CMFB resistor the voltage source also drives that resistor, so its current at
* 1 kHz, where the gates draw almost nothing, is taken off the first run's current.
define gainof(vx1, vy1, i1, v2, i2) -(vx1*(1 - i2) + i1*v2)/(vy1*(1 - i2) + i1*v2)
define loopgain(vx1, vy1, i1, v2, i2) gainof(vx1, vy1, i1, v2, i2)*(vy1/i1)/(v2*(1 + gainof(vx1, vy1, i1, v2, i2))/(1 - i2) + vy1/i1)
save v(vdda) v(w1p) v(w1n) v(w2p) v(w2n) v(x1p) v(x1n) v(x2p) v(x2n) v(xsc1.rightn) v(xsc1.rightp) v(xota1.vctl) v(xota2.vctl) v(ib1) v(ib2) v(vcm) v(g1p) v(g2p) v(xota1.cmgate) v(xota2.cmgate) i(vinj1p) i(vinj2p) i(vinjc1) i(vinjc2)

* settle the switched-capacitor state, then read it at the end of phi1 and of phi2
tran 10n 467.5u 0 1u
let fz1p = v(x1p) - v(xsc1.rightn)
let fz1n = v(x1n) - v(xsc1.rightp)
let fz2p = v(x2p) - v(w2n)
let fz2n = v(x2n) - v(w2p)
let cmd1 = v(xota1.vctl) - v(ib1) - (v(w1p) + v(w1n))/2 + v(vcm)
let cmd2 = v(xota2.vctl) - v(ib2) - (v(w2p) + v(w2n))/2 + v(vcm)

* A failed meas keeps its old value, so every measure starts from a mark and is checked.
set measures = ( fz1p_a fz1n_a fz2p_a fz2n_a cmd1_a cmd2_a fz1p_b fz1n_b fz2p_b fz2n_b cmd1_b cmd2_b vh )
foreach name $measures
  let $name = 1e30
end
meas tran fz1p_a find fz1p at=404.9u
meas tran fz1n_a find fz1n at=404.9u
meas tran fz2p_a find fz2p at=404.9u
meas tran fz2n_a find fz2n at=404.9u
meas tran cmd1_a find cmd1 at=404.9u
meas tran cmd2_a find cmd2 at=404.9u
meas tran fz1p_b find fz1p at=467.4u
meas tran fz1n_b find fz1n at=467.4u
meas tran fz2p_b find fz2p at=467.4u
meas tran fz2n_b find fz2n at=467.4u
meas tran cmd1_b find cmd1 at=467.4u
meas tran cmd2_b find cmd2 at=467.4u
meas tran vh find v(vdda) at=1u
set failed = 0
foreach name $measures
  if $name eq 1e30
    set failed = 1
  end
end
set fz1p_a = "$&fz1p_a"
set fz1n_a = "$&fz1n_a"
set fz2p_a = "$&fz2p_a"
set fz2n_a = "$&fz2n_a"
set cmd1_a = "$&cmd1_a"
set cmd2_a = "$&cmd2_a"
set fz1p_b = "$&fz1p_b"
set fz1n_b = "$&fz1n_b"
set fz2p_b = "$&fz2p_b"
set fz2n_b = "$&fz2n_b"
set cmd1_b = "$&cmd1_b"
set cmd2_b = "$&cmd2_b"
set vh = "$&vh"
alter lfz1p = 1e9
alter lfz1n = 1e9
alter lfz2p = 1e9
alter lfz2n = 1e9
alter lcm1 = 1e9
alter lcm2 = 1e9
alter rfz1p = 1
alter rfz1n = 1
alter rfz2p = 1
alter rfz2n = 1
alter rcm1 = 1
alter rcm2 = 1

* phi1 switch states and the charge left at the end of phi1
alter vp1 dc = $vh
alter vp1b dc = 0
alter vp1e dc = $vh
alter vp1eb dc = 0
alter vp2 dc = 0
alter vp2b dc = $vh
alter vp2e dc = 0
alter vp2eb dc = $vh
alter vfz1p dc = $fz1p_a
alter vfz1n dc = $fz1n_a
alter vfz2p dc = $fz2p_a
alter vfz2n dc = $fz2n_a
alter vcmd1 dc = $cmd1_a
alter vcmd2 dc = $cmd2_a

* int1 dm, phi1: voltage injection, then current injection
alter @vinj1p[acmag] = 1
alter @vinj1n[acmag] = -1
ac dec 20 1k 1g
let vx1 = v(x1p)
let vy1 = v(g1p)
let i1 = -i(vinj1p)
alter @vinj1p[acmag] = 0
alter @vinj1n[acmag] = 0
alter @iinj1p[acmag] = 1
alter @iinj1n[acmag] = -1
ac dec 20 1k 1g
let v2 = v(x1p)
let i2 = -i(vinj1p)
alter @iinj1p[acmag] = 0
alter @iinj1n[acmag] = 0
let t = loopgain(ac1.vx1, ac1.vy1, ac1.i1, v2, i2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph0 = 1e30
let tphc = 1e30
meas ac tph0 find tph at=1k
meas ac ugf_int1_dm_phi1 when tdb=0 fall=1
meas ac tphc find tph when tdb=0 fall=1
let pm = 180 + tphc - 360*floor((tph0 + 180)/360)
if tph0 eq 1e30 or tphc eq 1e30
  set failed = 1
end
set pm_int1_dm_phi1 = "$&pm"

* int1 cm, phi1: voltage injection, then current injection
alter @vinjc1[acmag] = 1
ac dec 20 1k 1g
let vx1 = v(xota1.vctl)
let vy1 = v(xota1.cmgate)
let i1 = -i(vinjc1) + real(i(vinjc1)[0])
alter @vinjc1[acmag] = 0
alter @iinjc1[acmag] = 1
ac dec 20 1k 1g
let v2 = v(xota1.vctl)
let i2 = -i(vinjc1)
alter @iinjc1[acmag] = 0
let t = loopgain(ac3.vx1, ac3.vy1, ac3.i1, v2, i2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph0 = 1e30
let tphc = 1e30
meas ac tph0 find tph at=1k
meas ac ugf_int1_cm_phi1 when tdb=0 fall=1
meas ac tphc find tph when tdb=0 fall=1
let pm = 180 + tphc - 360*floor((tph0 + 180)/360)
if tph0 eq 1e30 or tphc eq 1e30
  set failed = 1
end
set pm_int1_cm_phi1 = "$&pm"

* int2 dm, phi1: voltage injection, then current injection
alter @vinj2p[acmag] = 1
alter @vinj2n[acmag] = -1
ac dec 20 1k 1g
let vx1 = v(x2p)
let vy1 = v(g2p)
let i1 = -i(vinj2p)
alter @vinj2p[acmag] = 0
alter @vinj2n[acmag] = 0
alter @iinj2p[acmag] = 1
alter @iinj2n[acmag] = -1
ac dec 20 1k 1g
let v2 = v(x2p)
let i2 = -i(vinj2p)
alter @iinj2p[acmag] = 0
alter @iinj2n[acmag] = 0
let t = loopgain(ac5.vx1, ac5.vy1, ac5.i1, v2, i2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph0 = 1e30
let tphc = 1e30
meas ac tph0 find tph at=1k
meas ac ugf_int2_dm_phi1 when tdb=0 fall=1
meas ac tphc find tph when tdb=0 fall=1
let pm = 180 + tphc - 360*floor((tph0 + 180)/360)
if tph0 eq 1e30 or tphc eq 1e30
  set failed = 1
end
set pm_int2_dm_phi1 = "$&pm"

* int2 cm, phi1: voltage injection, then current injection
alter @vinjc2[acmag] = 1
ac dec 20 1k 1g
let vx1 = v(xota2.vctl)
let vy1 = v(xota2.cmgate)
let i1 = -i(vinjc2) + real(i(vinjc2)[0])
alter @vinjc2[acmag] = 0
alter @iinjc2[acmag] = 1
ac dec 20 1k 1g
let v2 = v(xota2.vctl)
let i2 = -i(vinjc2)
alter @iinjc2[acmag] = 0
let t = loopgain(ac7.vx1, ac7.vy1, ac7.i1, v2, i2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph0 = 1e30
let tphc = 1e30
meas ac tph0 find tph at=1k
meas ac ugf_int2_cm_phi1 when tdb=0 fall=1
meas ac tphc find tph when tdb=0 fall=1
let pm = 180 + tphc - 360*floor((tph0 + 180)/360)
if tph0 eq 1e30 or tphc eq 1e30
  set failed = 1
end
set pm_int2_cm_phi1 = "$&pm"

* phi2 switch states and the charge left at the end of phi2
alter vp1 dc = 0
alter vp1b dc = $vh
alter vp1e dc = 0
alter vp1eb dc = $vh
alter vp2 dc = $vh
alter vp2b dc = 0
alter vp2e dc = $vh
alter vp2eb dc = 0
alter vfz1p dc = $fz1p_b
alter vfz1n dc = $fz1n_b
alter vfz2p dc = $fz2p_b
alter vfz2n dc = $fz2n_b
alter vcmd1 dc = $cmd1_b
alter vcmd2 dc = $cmd2_b

* int1 dm, phi2: voltage injection, then current injection
alter @vinj1p[acmag] = 1
alter @vinj1n[acmag] = -1
ac dec 20 1k 1g
let vx1 = v(x1p)
let vy1 = v(g1p)
let i1 = -i(vinj1p)
alter @vinj1p[acmag] = 0
alter @vinj1n[acmag] = 0
alter @iinj1p[acmag] = 1
alter @iinj1n[acmag] = -1
ac dec 20 1k 1g
let v2 = v(x1p)
let i2 = -i(vinj1p)
alter @iinj1p[acmag] = 0
alter @iinj1n[acmag] = 0
let t = loopgain(ac9.vx1, ac9.vy1, ac9.i1, v2, i2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph0 = 1e30
let tphc = 1e30
meas ac tph0 find tph at=1k
meas ac ugf_int1_dm_phi2 when tdb=0 fall=1
meas ac tphc find tph when tdb=0 fall=1
let pm = 180 + tphc - 360*floor((tph0 + 180)/360)
if tph0 eq 1e30 or tphc eq 1e30
  set failed = 1
end
set pm_int1_dm_phi2 = "$&pm"

* int1 cm, phi2: voltage injection, then current injection
alter @vinjc1[acmag] = 1
ac dec 20 1k 1g
let vx1 = v(xota1.vctl)
let vy1 = v(xota1.cmgate)
let i1 = -i(vinjc1) + real(i(vinjc1)[0])
alter @vinjc1[acmag] = 0
alter @iinjc1[acmag] = 1
ac dec 20 1k 1g
let v2 = v(xota1.vctl)
let i2 = -i(vinjc1)
alter @iinjc1[acmag] = 0
let t = loopgain(ac11.vx1, ac11.vy1, ac11.i1, v2, i2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph0 = 1e30
let tphc = 1e30
meas ac tph0 find tph at=1k
meas ac ugf_int1_cm_phi2 when tdb=0 fall=1
meas ac tphc find tph when tdb=0 fall=1
let pm = 180 + tphc - 360*floor((tph0 + 180)/360)
if tph0 eq 1e30 or tphc eq 1e30
  set failed = 1
end
set pm_int1_cm_phi2 = "$&pm"

* int2 dm, phi2: voltage injection, then current injection
alter @vinj2p[acmag] = 1
alter @vinj2n[acmag] = -1
ac dec 20 1k 1g
let vx1 = v(x2p)
let vy1 = v(g2p)
let i1 = -i(vinj2p)
alter @vinj2p[acmag] = 0
alter @vinj2n[acmag] = 0
alter @iinj2p[acmag] = 1
alter @iinj2n[acmag] = -1
ac dec 20 1k 1g
let v2 = v(x2p)
let i2 = -i(vinj2p)
alter @iinj2p[acmag] = 0
alter @iinj2n[acmag] = 0
let t = loopgain(ac13.vx1, ac13.vy1, ac13.i1, v2, i2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph0 = 1e30
let tphc = 1e30
meas ac tph0 find tph at=1k
meas ac ugf_int2_dm_phi2 when tdb=0 fall=1
meas ac tphc find tph when tdb=0 fall=1
let pm = 180 + tphc - 360*floor((tph0 + 180)/360)
if tph0 eq 1e30 or tphc eq 1e30
  set failed = 1
end
set pm_int2_dm_phi2 = "$&pm"

* int2 cm, phi2: voltage injection, then current injection
alter @vinjc2[acmag] = 1
ac dec 20 1k 1g
let vx1 = v(xota2.vctl)
let vy1 = v(xota2.cmgate)
let i1 = -i(vinjc2) + real(i(vinjc2)[0])
alter @vinjc2[acmag] = 0
alter @iinjc2[acmag] = 1
ac dec 20 1k 1g
let v2 = v(xota2.vctl)
let i2 = -i(vinjc2)
alter @iinjc2[acmag] = 0
let t = loopgain(ac15.vx1, ac15.vy1, ac15.i1, v2, i2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph0 = 1e30
let tphc = 1e30
meas ac tph0 find tph at=1k
meas ac ugf_int2_cm_phi2 when tdb=0 fall=1
meas ac tphc find tph when tdb=0 fall=1
let pm = 180 + tphc - 360*floor((tph0 + 180)/360)
if tph0 eq 1e30 or tphc eq 1e30
  set failed = 1
end
set pm_int2_cm_phi2 = "$&pm"

let pm_int1_dm_phi1_deg = $pm_int1_dm_phi1
let pm_int1_dm_phi2_deg = $pm_int1_dm_phi2
let pm_int1_dm_deg = (pm_int1_dm_phi1_deg lt pm_int1_dm_phi2_deg)*pm_int1_dm_phi1_deg + (pm_int1_dm_phi1_deg ge pm_int1_dm_phi2_deg)*pm_int1_dm_phi2_deg
let pm_int1_cm_phi1_deg = $pm_int1_cm_phi1
let pm_int1_cm_phi2_deg = $pm_int1_cm_phi2
let pm_int1_cm_deg = (pm_int1_cm_phi1_deg lt pm_int1_cm_phi2_deg)*pm_int1_cm_phi1_deg + (pm_int1_cm_phi1_deg ge pm_int1_cm_phi2_deg)*pm_int1_cm_phi2_deg
let pm_int2_dm_phi1_deg = $pm_int2_dm_phi1
let pm_int2_dm_phi2_deg = $pm_int2_dm_phi2
let pm_int2_dm_deg = (pm_int2_dm_phi1_deg lt pm_int2_dm_phi2_deg)*pm_int2_dm_phi1_deg + (pm_int2_dm_phi1_deg ge pm_int2_dm_phi2_deg)*pm_int2_dm_phi2_deg
let pm_int2_cm_phi1_deg = $pm_int2_cm_phi1
let pm_int2_cm_phi2_deg = $pm_int2_cm_phi2
let pm_int2_cm_deg = (pm_int2_cm_phi1_deg lt pm_int2_cm_phi2_deg)*pm_int2_cm_phi1_deg + (pm_int2_cm_phi1_deg ge pm_int2_cm_phi2_deg)*pm_int2_cm_phi2_deg
echo "measure_failed = $failed"
if $failed eq 0
  echo "pm_int1_dm_phi1_deg = $&pm_int1_dm_phi1_deg"
  echo "pm_int1_dm_phi2_deg = $&pm_int1_dm_phi2_deg"
  echo "pm_int1_cm_phi1_deg = $&pm_int1_cm_phi1_deg"
  echo "pm_int1_cm_phi2_deg = $&pm_int1_cm_phi2_deg"
  echo "pm_int2_dm_phi1_deg = $&pm_int2_dm_phi1_deg"
  echo "pm_int2_dm_phi2_deg = $&pm_int2_dm_phi2_deg"
  echo "pm_int2_cm_phi1_deg = $&pm_int2_cm_phi1_deg"
  echo "pm_int2_cm_phi2_deg = $&pm_int2_cm_phi2_deg"
  echo "pm_int1_dm_deg = $&pm_int1_dm_deg"
  echo "pm_int1_cm_deg = $&pm_int1_cm_deg"
  echo "pm_int2_dm_deg = $&pm_int2_dm_deg"
  echo "pm_int2_cm_deg = $&pm_int2_cm_deg"
end
.endc
.end
