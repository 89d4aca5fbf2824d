PTAT bias operating point after start-up
.include ../circuits/ptat_core.spice
.include ../circuits/miller_opamp.spice
.include ../circuits/front_end.spice

* supply ramp, bias and front end on separate sense sources
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdda 10
vsbias vdda vdda_bias 0
vsfe vdda vdda_fe 0

* bias, IBOP brought out to measure it
xcore vdda_bias 0 vbp va vb vbpc ibop ib1 ib2 vcm ptat_core
vibop ibop ibop_op 0
xopamp vdda_bias 0 vb va vbp ibop_op miller_opamp
cvbp vbp 0 50f  ; wire estimate
cvbpc vbpc 0 50f  ; wire estimate

* OTA bias diodes, as in ota1 and ota2
vib1 ib1 ib1_d 0
xmd1 ib1_d ib1_d 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
vib2 ib2 ib2_d 0
xmd2 ib2_d ib2_d 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* front end, pointer at source 0, so QL carries one unit
vsh sh 0 {vdd}
rsh sh shi 1k
rsl sl 0 1k
xfe vdda_fe 0 vbp vbpc shi sl sl sl sl sl sl sl shi shi shi shi shi shi sl shi vl vr el er front_end
vel el 0 0
ver er 0 0

.control
set num_threads=1
save vbp vbpc va vb vcm i(vsbias) i(vibop) i(vib1) i(vib2) i(vel) i(ver) xcore.su
tran 50n 300u 0 200n
meas tran m_unit_current_ua avg i(vel) from=250u to=300u
meas tran m_six_units_ua avg i(ver) from=250u to=300u
meas tran m_ib1_ua avg i(vib1) from=250u to=300u
meas tran m_ib2_ua avg i(vib2) from=250u to=300u
meas tran m_ibop_ua avg i(vibop) from=250u to=300u
meas tran m_vcm_v avg v(vcm) from=250u to=300u
meas tran m_bias_supply_ua avg i(vsbias) from=250u to=300u
meas tran m_vbp_v avg v(vbp) from=250u to=300u
meas tran m_vbpc_v avg v(vbpc) from=250u to=300u
let vab = v(va)-v(vb)
meas tran m_va_minus_vb_mv avg vab from=250u to=300u
meas tran m_startup_gate_v avg v(xcore.su) from=250u to=300u
let scale = 1e6
let unit_current_ua = m_unit_current_ua*scale
let six_units_ua = m_six_units_ua*scale
let ib1_ua = m_ib1_ua*scale
let ib2_ua = m_ib2_ua*scale
let ibop_ua = m_ibop_ua*scale
let bias_supply_ua = m_bias_supply_ua*scale
let va_minus_vb_mv = m_va_minus_vb_mv*1e3
echo "unit_current_ua = $&unit_current_ua"
echo "six_units_ua = $&six_units_ua"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ibop_ua = $&ibop_ua"
echo "vcm_v = $&m_vcm_v"
echo "bias_supply_ua = $&bias_supply_ua"
echo "vbp_v = $&m_vbp_v"
echo "vbpc_v = $&m_vbpc_v"
echo "va_minus_vb_mv = $&va_minus_vb_mv"
echo "startup_gate_v = $&m_startup_gate_v"
.endc
.end
