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

* a: 10 us ramp, b: 1 ms ramp, c: the 10 us ramp with the core held off until 20 us, so it
* sits in its zero-current state at full supply for 10 us before it is let go
* Copy c once started from the held state at full supply, and that operating point stopped at
* fs_lv_hot with NaN from the npn13G2 self-heating at zero current, so it now ramps up held.
* The fast ramp is written as 100 steps, because its breakpoints keep the time step short while
* the core starts. With one straight segment the npn13G2 self-heating ran away at sf_hv_cold and
* ss_cold_bcs (benches/crossed_corners.toml) and the run stopped with "timestep too small".
vsupa supa 0 pwl(0u {vdd*0} 0.1u {vdd*0.01} 0.2u {vdd*0.02} 0.3u {vdd*0.03} 0.4u {vdd*0.04} 0.5u {vdd*0.05} 0.6u {vdd*0.06} 0.7u {vdd*0.07} 0.8u {vdd*0.08} 0.9u {vdd*0.09}
+ 1u {vdd*0.1} 1.1u {vdd*0.11} 1.2u {vdd*0.12} 1.3u {vdd*0.13} 1.4u {vdd*0.14} 1.5u {vdd*0.15} 1.6u {vdd*0.16} 1.7u {vdd*0.17} 1.8u {vdd*0.18} 1.9u {vdd*0.19}
+ 2u {vdd*0.2} 2.1u {vdd*0.21} 2.2u {vdd*0.22} 2.3u {vdd*0.23} 2.4u {vdd*0.24} 2.5u {vdd*0.25} 2.6u {vdd*0.26} 2.7u {vdd*0.27} 2.8u {vdd*0.28} 2.9u {vdd*0.29}
+ 3u {vdd*0.3} 3.1u {vdd*0.31} 3.2u {vdd*0.32} 3.3u {vdd*0.33} 3.4u {vdd*0.34} 3.5u {vdd*0.35} 3.6u {vdd*0.36} 3.7u {vdd*0.37} 3.8u {vdd*0.38} 3.9u {vdd*0.39}
+ 4u {vdd*0.4} 4.1u {vdd*0.41} 4.2u {vdd*0.42} 4.3u {vdd*0.43} 4.4u {vdd*0.44} 4.5u {vdd*0.45} 4.6u {vdd*0.46} 4.7u {vdd*0.47} 4.8u {vdd*0.48} 4.9u {vdd*0.49}
+ 5u {vdd*0.5} 5.1u {vdd*0.51} 5.2u {vdd*0.52} 5.3u {vdd*0.53} 5.4u {vdd*0.54} 5.5u {vdd*0.55} 5.6u {vdd*0.56} 5.7u {vdd*0.57} 5.8u {vdd*0.58} 5.9u {vdd*0.59}
+ 6u {vdd*0.6} 6.1u {vdd*0.61} 6.2u {vdd*0.62} 6.3u {vdd*0.63} 6.4u {vdd*0.64} 6.5u {vdd*0.65} 6.6u {vdd*0.66} 6.7u {vdd*0.67} 6.8u {vdd*0.68} 6.9u {vdd*0.69}
+ 7u {vdd*0.7} 7.1u {vdd*0.71} 7.2u {vdd*0.72} 7.3u {vdd*0.73} 7.4u {vdd*0.74} 7.5u {vdd*0.75} 7.6u {vdd*0.76} 7.7u {vdd*0.77} 7.8u {vdd*0.78} 7.9u {vdd*0.79}
+ 8u {vdd*0.8} 8.1u {vdd*0.81} 8.2u {vdd*0.82} 8.3u {vdd*0.83} 8.4u {vdd*0.84} 8.5u {vdd*0.85} 8.6u {vdd*0.86} 8.7u {vdd*0.87} 8.8u {vdd*0.88} 8.9u {vdd*0.89}
+ 9u {vdd*0.9} 9.1u {vdd*0.91} 9.2u {vdd*0.92} 9.3u {vdd*0.93} 9.4u {vdd*0.94} 9.5u {vdd*0.95} 9.6u {vdd*0.96} 9.7u {vdd*0.97} 9.8u {vdd*0.98} 9.9u {vdd*0.99}
+ 10u {vdd*1})
vsupb supb 0 pwl(0 0 1m {vdd})
vholdoff holdoff 0 0
vhold hold 0 pwl(0 1.2 20u 1.2 20.01u 0)
xa supa holdoff ela rig
xb supb holdoff elb rig
xc supa hold elc rig
vela ela 0 0
velb elb 0 0
velc elc 0 0

.control
set num_threads=1
save i(vela) i(velb) i(velc) xa.xbias.xcore.su xb.xbias.xcore.su xc.xbias.xcore.su
tran 100n 1.2m 0 500n
meas tran m_final avg i(vela) from=1.1m to=1.2m
meas tran su_a avg v(xa.xbias.xcore.su) from=1.1m to=1.2m
meas tran su_b avg v(xb.xbias.xcore.su) from=1.1m to=1.2m
meas tran su_c avg v(xc.xbias.xcore.su) from=1.1m to=1.2m

* Settling is the last time a unit current lies more than 1 % from the final one; a copy that
* never starts reads the end of the run. The slow ramp counts from the end of its ramp, when
* the supply has reached its value, and the held copy from its release.
* A start-up branch that never lets go can move every copy to the same wrong current, so a
* copy whose detector output still holds the start-up pull-downs on at the end has not started
* and reads the end of the run. At 0.3 V on their gates the pull-downs are far below threshold,
* and a started core holds the detector output at a few mV.
let su_on = 0.3
let late_a = (abs(i(vela)/m_final - 1) gt 0.01) + (su_a gt su_on)
let late_b = (abs(i(velb)/m_final - 1) gt 0.01) + (su_b gt su_on)
let late_c = (abs(i(velc)/m_final - 1) gt 0.01) + (su_c gt su_on)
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
let su_end = su_a
if su_b gt su_end
  let su_end = su_b
end
if su_c gt su_end
  let su_end = su_c
end
echo "unit_final_ua = $&final_ua"
echo "startup_gate_end_v = $&su_end"
echo "settle_ramp_us = $&settle_ramp_us"
echo "settle_slow_us = $&settle_slow_us"
echo "settle_zero_us = $&settle_zero_us"
echo "settle_us = $&settle_us"
.endc
.end
