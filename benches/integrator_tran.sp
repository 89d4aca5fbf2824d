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

* phase lines, cycle edges at 92.5 us + k*125 us, gaps of 200 ns
vp1 p1s 0 pulse({vdd} 0 30.2u 10n 10n 63.09u 125u)
vp1b p1bs 0 pulse(0 {vdd} 30.2u 10n 10n 63.09u 125u)
vp1e p1es 0 pulse({vdd} 0 30u 10n 10n 63.29u 125u)
vp1eb p1ebs 0 pulse(0 {vdd} 30u 10n 10n 63.29u 125u)
vp2 p2s 0 pulse(0 {vdd} 30.8u 10n 10n 61.89u 125u)
vp2b p2bs 0 pulse({vdd} 0 30.8u 10n 10n 61.89u 125u)
vp2e p2es 0 pulse(0 {vdd} 30.8u 10n 10n 61.69u 125u)
vp2eb p2ebs 0 pulse({vdd} 0 30.8u 10n 10n 61.69u 125u)
rp1 p1s p1 1k
rp1b p1bs p1b 1k
rp1e p1es p1e 1k
rp1eb p1ebs p1eb 1k
rp2 p2s p2 1k
rp2b p2bs p2b 1k
rp2e p2es p2e 1k
rp2eb p2ebs p2eb 1k

* reset for the first cycle, then bs = 0 1 0 1 0
virst irsts 0 pwl(0 {vdd} 92.9u {vdd} 92.91u 0)
virstb irstbs 0 pwl(0 0 92.9u 0 92.91u {vdd})
vbsq bsqs 0 pwl(0 0 280.3u 0 280.31u {vdd} 405.3u {vdd} 405.31u 0 530.3u 0 530.31u {vdd} 655.3u {vdd} 655.31u 0)
vbsqb bsqbs 0 pwl(0 {vdd} 280.3u {vdd} 280.31u 0 405.3u 0 405.31u {vdd} 530.3u {vdd} 530.31u 0 655.3u 0 655.31u {vdd})
rirst irsts irst 1k
rirstb irstbs irstb 1k
rbsq bsqs bsq 1k
rbsqb bsqbs bsqb 1k

* front end: the pair swaps in the falling-edge gap of each dVBE cycle
vvl vls 0 pwl(0 0.7 30.4u 0.7 30.42u 0.745 92.9u 0.745 92.92u 0.7 155.4u 0.7 155.42u 0.745 217.9u 0.745 217.92u 0.7 405.4u 0.7 405.42u 0.745 467.9u 0.745 467.92u 0.7 655.4u 0.7 655.42u 0.745 717.9u 0.745 717.92u 0.7)
vvr vrs 0 pwl(0 0.745 30.4u 0.745 30.42u 0.7 92.9u 0.7 92.92u 0.745 155.4u 0.745 155.42u 0.7 217.9u 0.7 217.92u 0.745 405.4u 0.745 405.42u 0.7 467.9u 0.7 467.92u 0.745 655.4u 0.745 655.42u 0.7 717.9u 0.7 717.92u 0.745)
vel els 0 0
rvl vls vl 10k
rvr vrs vr 10k
rel els el 30

* the integrators, and a comparator-like load
xint1 vdda1 0 vl vr el vcm ib1 w1p w1n p1 p1b p1e p1eb p2 p2b p2e p2eb bsq bsqb irst irstb integrator1
xint2 vdda2 0 vl vr el vcm ib2 w1p w1n w2p w2n p1 p1b p1e p1eb p2 p2b p2e p2eb bsq bsqb irst irstb integrator2
xlp w2p 0 cap_cmim w=14u l=14u
xln w2n 0 cap_cmim w=14u l=14u

* The CMFB nodes have no DC path, so the run starts from their settled levels.
.ic v(xint1.xota.vctl)=0.8 v(xint2.xota.vctl)=0.8 v(w1p)=1.2 v(w1n)=1.2 v(w2p)=1.2 v(w2n)=1.2

.control
set num_threads=1
save v(w1p) v(w1n) v(w2p) v(w2n) v(xint1.xota.vctl) v(xint2.xota.vctl) v(xint1.sump) v(xint1.sumn) v(xint2.sump) v(xint2.sumn) i(vdd1) i(vdd2) v(vl) v(vr) v(el)
tran 20n 717.5u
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
let dv = vr_phi1 - vl_phi1
let vb = vbe - vel
let e_dvbe = 10*dv
let e_vbe = -vb
let w1_step_error_dvbe = (w1_3 - w1_2 - 0.25*e_dvbe)/(0.25*e_dvbe)
let w1_step_error_vbe = (w1_4 - w1_3 - 0.25*e_vbe)/(0.25*e_vbe)
let w2_step_error_dvbe = (w2_3 - w2_2 - 0.5*(w1_2 + 2/3*e_dvbe))/(0.5*(w1_2 + 2/3*e_dvbe))
let w2_step_error_vbe = (w2_4 - w2_3 - 0.5*(w1_3 + 2/3*e_vbe))/(0.5*(w1_3 + 2/3*e_vbe))
let ota1_current_ua = -ota1_i*1e6
let ota2_current_ua = -ota2_i*1e6
echo "w1_step_error_dvbe = $&w1_step_error_dvbe"
echo "w1_step_error_vbe = $&w1_step_error_vbe"
echo "w2_step_error_dvbe = $&w2_step_error_dvbe"
echo "w2_step_error_vbe = $&w2_step_error_vbe"
echo "ota1_current_ua = $&ota1_current_ua"
echo "ota2_current_ua = $&ota2_current_ua"
.endc
.end
