PTAT bias loop gain, broken at VBP
.include ../circuits/ptat_core.spice
.include ../circuits/miller_opamp.spice
.include ../circuits/front_end.spice

vdda vdda 0 {vdd}

* loop broken between the op-amp output and VBP
xcore vdda 0 vbp va vb vbpc ibop ib1 ib2 vcm ptat_core
xopamp vdda 0 vb va out ibop miller_opamp
vinj out vbp dc 0 ac 1
iinj 0 out dc 0 ac 0
cvbp vbp 0 50f  ; wire estimate
cvbpc vbpc 0 50f  ; wire estimate

* OTA bias diodes, as in ota1 and ota2
xmd1 ib1 ib1 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xmd2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* front end gates on VBP and VBPC, pointer at source 0
vsh sh 0 {vdd}
rsh sh shi 1k
rsl sl 0 1k
xfe vdda 0 vbp vbpc shi sl sl sl sl sl sl sl shi shi shi shi shi shi sl shi vl vr 0 0 front_end

.control
set num_threads=1
save out vbp i(vinj)
* Tian's method: a voltage and a current injection give the loop gain with both ends loaded.
ac dec 20 10 1g
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 10 1g
let vx1 = ac1.v(out)
let iv1 = ac1.i(vinj)
let vx2 = ac2.v(out)
let iv2 = ac2.i(vinj)
let loop = -1/(1-1/(2*(iv1*vx2-vx1*iv2)+vx1+iv2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac m_crossover_hz when loop_db=0 fall=1
meas ac m_phase_deg find loop_deg when loop_db=0 fall=1
let dc_gain_db = loop_db[0]
let phase_margin_deg = 180 + m_phase_deg
let crossover_khz = m_crossover_hz/1e3
echo "loop_gain_db = $&dc_gain_db"
echo "crossover_khz = $&crossover_khz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
