PTAT bias start-up from a supply ramp
.include ../circuits/bias.spice
.include ../circuits/front_end.spice

* supply ramp through the source impedance of a regulator and its wiring
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vsl 2
lsup vsl vdda 10n
cdec vdda 0 100p

xbias vdda 0 vbp vbpc ib1 ib2 vcm bias
cvbp vbp 0 50f  ; wire estimate
cvbpc vbpc 0 50f  ; wire estimate

* OTA bias diodes, as in ota1 and ota2
xmd1 ib1 ib1 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xmd2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* front end, pointer at source 0, QL current sensed in its emitter
vsh vdda sh 0
rsh sh shi 1k
rsl sl 0 1k
xfe vdda 0 vbp vbpc shi sl sl sl sl sl sl sl shi shi shi shi shi shi vl vr el 0 front_end
vel el 0 0

.control
set num_threads=1
save i(vel) vdda vbp
tran 20n 400u 0 100n
meas tran m_final avg i(vel) from=350u to=400u
let error = abs(i(vel)/m_final - 1)
meas tran m_settle when error=0.01 cross=last
let settle_us = m_settle*1e6
let final_ua = m_final*1e6
echo "unit_final_ua = $&final_ua"
echo "settle_us = $&settle_us"
.endc
.end
