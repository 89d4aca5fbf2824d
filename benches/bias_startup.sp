PTAT bias start-up: fast and slow supply ramps, and the zero-current state at full supply
.include ../circuits/bias.spice
.include ../circuits/front_end.spice

* one bias with its loads, behind the source impedance of a regulator and its wiring
.subckt rig vsup hold el
rsup vsup vsl 2
lsup vsl vdda 10n
cdec vdda 0 100p
xbias vdda 0 vbp vbpc ib1 ib2 vcm bias
cvbp vbp 0 50f  ; wire estimate
cvbpc vbpc 0 50f  ; wire estimate
xmd1 ib1 ib1 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xmd2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
rsh vdda shi 1k
rsl sl 0 1k
xfe vdda 0 vbp vbpc shi sl sl sl sl sl sl sl shi shi shi shi shi shi sl shi vl vr el 0 front_end
* The hold switches keep the mirrors, the cascodes and the op-amp's output device off, so the
* core sits in its zero-current state until hold falls. They belong to the testbench.
shp vbp vdda hold 0 holdsw
shc vbpc vdda hold 0 holdsw
sho xbias.xopamp.d2 0 hold 0 holdsw
.ends rig
.model holdsw sw(vt=0.6 vh=0.1 ron=10 roff=1e12)

* a: 10 us ramp, b: 1 ms ramp, c: supply at its value from the start, core held off until 20 us
vsupa supa 0 pwl(0 0 10u {vdd})
vsupb supb 0 pwl(0 0 1m {vdd})
vsupc supc 0 {vdd}
vholdoff holdoff 0 0
vhold hold 0 pwl(0 1.2 20u 1.2 20.01u 0)
xa supa holdoff ela rig
xb supb holdoff elb rig
xc supc hold elc rig
vela ela 0 0
velb elb 0 0
velc elc 0 0

.control
set num_threads=1
save i(vela) i(velb) i(velc)
tran 100n 1.2m 0 500n
meas tran m_final avg i(vela) from=1.1m to=1.2m

* Settling is the last time a unit current lies more than 1 % from the final one; a copy that
* never starts reads the end of the run. The slow ramp counts from the end of its ramp, when
* the supply has reached its value, and the held copy from its release.
let late_a = abs(i(vela)/m_final - 1) gt 0.01
let late_b = abs(i(velb)/m_final - 1) gt 0.01
let late_c = abs(i(velc)/m_final - 1) gt 0.01
let settle_ramp_us = vecmax(time*late_a)*1e6
let settle_slow_us = vecmax(time*late_b)*1e6 - 1000
let settle_zero_us = vecmax(time*late_c)*1e6 - 20
if settle_slow_us lt 0
  let settle_slow_us = 0
end
let settle_us = settle_ramp_us
if settle_slow_us gt settle_us
  let settle_us = settle_slow_us
end
if settle_zero_us gt settle_us
  let settle_us = settle_zero_us
end
let final_ua = m_final*1e6
echo "unit_final_ua = $&final_ua"
echo "settle_ramp_us = $&settle_ramp_us"
echo "settle_slow_us = $&settle_slow_us"
echo "settle_zero_us = $&settle_zero_us"
echo "settle_us = $&settle_us"
.endc
.end
