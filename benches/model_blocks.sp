model blocks: VBE and dVBE over temperature, alpha, OTA gains and offset, comparator offset, noise
* tobel.model_blocks replaces the include paths. The netlist comes before the bias wrapper, so its
* leaves win over the copies that the wrapper includes (ngspice keeps the first definition).
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include ../circuits/bias.spice

vdda vdda 0 {vdd}

* PTAT bias, its OTA outputs loaded by the OTAs' input diodes
xbias vdda 0 vbp vbpc ib1 ib2 vcm bias
vib1 ib1 ib1d 0
vib2 ib2 ib2d 0
xmib1 ib1d ib1d 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xmib2 ib2d ib2d 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
cvbp vbp 0 50f  ; wire estimate
cvbpc vbpc 0 50f  ; wire estimate

* steering lines, pointer at source 0
vs0 s0r 0 {vdd}
vs1 s1r 0 0
vs2 s2r 0 0
vs3 s3r 0 0
vs4 s4r 0 0
vs5 s5r 0 0
vs6 s6r 0 0
vsb0 sb0r 0 0
vsb1 sb1r 0 {vdd}
vsb2 sb2r 0 {vdd}
vsb3 sb3r 0 {vdd}
vsb4 sb4r 0 {vdd}
vsb5 sb5r 0 {vdd}
vsb6 sb6r 0 {vdd}
rs0 s0r s0 1k
rs1 s1r s1 1k
rs2 s2r s2 1k
rs3 s3r s3 1k
rs4 s4r s4 1k
rs5 s5r s5 1k
rs6 s6r s6 1k
rsb0 sb0r sb0 1k
rsb1 sb1r sb1 1k
rsb2 sb2r sb2 1k
rsb3 sb3r sb3 1k
rsb4 sb4r sb4 1k
rsb5 sb5r sb5 1k
rsb6 sb6r sb6 1k

* crossbar, unit bus to QL
vswap swapr 0 0
vswapb swapbr 0 {vdd}
rswap swapr swap 1k
rswapb swapbr swapb 1k

xfe vdda 0 vbp vbpc s0 s1 s2 s3 s4 s5 s6 sb0 sb1 sb2 sb3 sb4 sb5 sb6 swap swapb vl vr el er front_end
vel el 0 0
ver er 0 0

* input banks on VL and VR, which set the noise bandwidth
* Integrator 1 puts five bank units and its ballast unit on each line, integrator 2 ten
* 8 x 8 um units. The banks' tops sit at a virtual ground or at VCM, so the caps go to ground.
xl1a vl 0 cap_cmim w=16u l=16u
xl1b vl 0 cap_cmim w=16u l=16u
xl1c vl 0 cap_cmim w=16u l=16u
xl1d vl 0 cap_cmim w=16u l=16u
xl1e vl 0 cap_cmim w=16u l=16u
xl1f vl 0 cap_cmim w=16u l=16u
xl2a vl 0 cap_cmim w=8u l=8u
xl2b vl 0 cap_cmim w=8u l=8u
xl2c vl 0 cap_cmim w=8u l=8u
xl2d vl 0 cap_cmim w=8u l=8u
xl2e vl 0 cap_cmim w=8u l=8u
xl2f vl 0 cap_cmim w=8u l=8u
xl2g vl 0 cap_cmim w=8u l=8u
xl2h vl 0 cap_cmim w=8u l=8u
xl2i vl 0 cap_cmim w=8u l=8u
xl2j vl 0 cap_cmim w=8u l=8u
xr1a vr 0 cap_cmim w=16u l=16u
xr1b vr 0 cap_cmim w=16u l=16u
xr1c vr 0 cap_cmim w=16u l=16u
xr1d vr 0 cap_cmim w=16u l=16u
xr1e vr 0 cap_cmim w=16u l=16u
xr1f vr 0 cap_cmim w=16u l=16u
xr2a vr 0 cap_cmim w=8u l=8u
xr2b vr 0 cap_cmim w=8u l=8u
xr2c vr 0 cap_cmim w=8u l=8u
xr2d vr 0 cap_cmim w=8u l=8u
xr2e vr 0 cap_cmim w=8u l=8u
xr2f vr 0 cap_cmim w=8u l=8u
xr2g vr 0 cap_cmim w=8u l=8u
xr2h vr 0 cap_cmim w=8u l=8u
xr2i vr 0 cap_cmim w=8u l=8u
xr2j vr 0 cap_cmim w=8u l=8u
cwvl vl 0 50f  ; wire estimate
cwvr vr 0 50f  ; wire estimate

* input of the noise runs, which only refer their output to it
vnin nin 0 dc 0 ac 1
rnin nin 0 1k

* Starting guesses for the operating points below: the bias and the front end's buses at tt and
* 0 C, pointer 0 straight, rounded to mV. Each sweep otherwise began with some 450 iterations of
* gmin stepping, and a start from which Newton fails still falls back to it. They only choose
* the start, not the solution.
.nodeset v(ib1)=0.802 v(ib1d)=0.802 v(ib2)=0.802 v(ib2d)=0.802 v(vbp)=2.048
.nodeset v(vbpc)=1.495 v(vcm)=1.251 v(vl)=0.653 v(vr)=0.696 v(xbias.ibop)=1.062
.nodeset v(xbias.va)=0.705 v(xbias.vb)=0.705 v(xbias.xcore.nd)=0.931 v(xbias.xcore.qcm)=0.714
.nodeset v(xbias.xcore.rcm1)=1.144 v(xbias.xcore.rcm2)=1.036 v(xbias.xcore.rcm3)=0.929
.nodeset v(xbias.xcore.rcm4)=0.821 v(xbias.xcore.re)=0.651 v(xbias.xcore.su)=0.003
.nodeset v(xbias.xcore.s11)=2.680 v(xbias.xcore.s12)=2.677 v(xbias.xcore.s21)=2.678
.nodeset v(xbias.xcore.s22)=2.678 v(xbias.xcore.sa)=2.677 v(xbias.xcore.sb)=2.680
.nodeset v(xbias.xcore.scm1)=2.682 v(xbias.xcore.scm2)=2.681 v(xbias.xcore.sop1)=2.679
.nodeset v(xbias.xcore.sop2)=2.677 v(xbias.xcore.sp1)=3.136 v(xbias.xcore.sp2)=2.950
.nodeset v(xbias.xcore.sp3)=2.745 v(xbias.xcore.sp4)=2.498 v(xbias.xcore.sp5)=2.176
.nodeset v(xbias.xcore.tc)=2.683 v(xbias.xopamp.cz)=1.049 v(xbias.xopamp.d1)=1.049
.nodeset v(xbias.xopamp.d2)=1.049 v(xbias.xopamp.la1)=0.143 v(xbias.xopamp.la2)=0.060
.nodeset v(xbias.xopamp.lb1)=0.143 v(xbias.xopamp.lb2)=0.060 v(xbias.xopamp.o1)=0.144
.nodeset v(xbias.xopamp.o2)=0.060 v(xbias.xopamp.pg)=1.804 v(xbias.xopamp.tail)=1.954
.nodeset v(xfe.unit)=0.654 v(xfe.six)=0.706 v(xfe.d0)=0.658 v(xfe.d1)=0.709 v(xfe.d2)=0.710
.nodeset v(xfe.d3)=0.710 v(xfe.d4)=0.710 v(xfe.d5)=0.710 v(xfe.d6)=0.710

.control
set num_threads=1
set numdgt=10
* dVBE is read to a tenth of a microvolt, so the DC tolerances are tightened.
* Without a shunt, the sweeps of one tt sample settled at a bias current 3 % low in most
* configurations, which cost 1.3 mV of dVBE. With 1 TOhm from every node to ground every sweep
* lands on the same point, and the total emitter current is compared across the sweeps to catch
* a stray one.
option reltol=1e-6 vntol=1e-9 rshunt=1e12

* Every figure starts from a mark, and a failed analysis leaves the last plot current, so each
* analysis is checked for a plot of its own.
set failed = 0
setplot new
set results = $curplot
set figures = ( vbe_sum dvbe_sum pointers current_low current_high opamp_offset_v vn_dvbe_v vn_vbe_v cap_left cap_right cap_vbe ota1_gain ota2_gain ota2_vod comparator_offset_v vn_ota1_phi1_v vn_ota1_phi2_v vn_ota2_phi1_v vn_ota2_phi2_v cap_int2_unit_f )
foreach name $figures
  let $name = 1e30
end
let vbe_sum = vector(13)*0
let dvbe_sum = vector(13)*0
let pointers = 0
let current_low = vector(13)*0 + 1
let current_high = vector(13)*0

* bias at the corner's temperature, handed to the OTA and comparator benches below
set before = $curplot
op
set after = $curplot
strcmp new_plot $before $after
if $new_plot eq 0
  set failed = 1
  let high = 0
  let ib1_now = 0
  let ib2_now = 0
  let vcm_now = 0
else
  let high = v(vdda)
  let ib1_now = i(vib1)
  let ib2_now = i(vib2)
  let vcm_now = v(vcm)
end
set high = "$&high"
set ib1 = "$&ib1_now"
set ib2 = "$&ib2_now"
set vcm = "$&vcm_now"

* VBE and dVBE for every pointer, crossbar straight and crossed
foreach k 0 1 2 3 4 5 6
  foreach j 0 1 2 3 4 5 6
    if $j eq $k
      alter vs$j dc=$high
      alter vsb$j dc=0
    else
      alter vs$j dc=0
      alter vsb$j dc=$high
    end
  end
  alter vswap dc=0
  alter vswapb dc=$high
  set before = $curplot
  dc temp 0 60 5
  set straight = $curplot
  alter vswap dc=$high
  alter vswapb dc=0
  dc temp 0 60 5
  set crossed = $curplot
  strcmp new_straight $before $straight
  strcmp new_crossed $straight $crossed
  if $new_straight eq 0 or $new_crossed eq 0
    set failed = 1
  else
    let vbe = {$straight}.v(vl) - {$straight}.v(el)
    let dvbe = ({$straight}.v(vr) - {$straight}.v(vl) - v(vr) + v(vl))/2
    let total_straight = {$straight}.i(vel) + {$straight}.i(ver)
    let total_crossed = i(vel) + i(ver)
    if length(vbe) eq 13 and length(dvbe) eq 13
      let {$results}.vbe_sum = {$results}.vbe_sum + vbe
      let {$results}.dvbe_sum = {$results}.dvbe_sum + dvbe
      let {$results}.pointers = {$results}.pointers + 1
      foreach total total_straight total_crossed
        let low = {$results}.current_low
        let high_now = {$results}.current_high
        let {$results}.current_low = (low lt $total)*low + (low ge $total)*$total
        let {$results}.current_high = (high_now gt $total)*high_now + (high_now le $total)*$total
      end
    else
      set failed = 1
    end
    destroy $straight $crossed
  end
end

* bias op-amp offset at 27 C, pointer 0 straight
foreach j 1 2 3 4 5 6
  alter vs$j dc=0
  alter vsb$j dc=$high
end
alter vs0 dc=$high
alter vsb0 dc=0
alter vswap dc=0
alter vswapb dc=$high
set before = $curplot
dc temp 27 27 1
set after = $curplot
strcmp new_plot $before $after
if $new_plot ne 0
  let {$results}.opamp_offset_v = v(xbias.va) - v(xbias.vb)
  destroy $after
end

* noise of the two packets at the corner's temperature, pointer 0 straight
* A packet is the difference of the phi1 and phi2 samples, 62.5 us apart, which takes out the
* slower noise, so the integral starts at 1 kHz.
set before = $curplot
noise v(vr,vl) vnin dec 10 1k 1g
set after = $curplot
strcmp new_plot $before $after
if $new_plot ne 0
  let {$results}.vn_dvbe_v = onoise_total
end
set before = $curplot
noise v(vl,el) vnin dec 10 1k 1g
set after = $curplot
strcmp new_plot $before $after
if $new_plot ne 0
  let {$results}.vn_vbe_v = onoise_total
end

* The OTAs, integrator 1's capacitors and the comparator run as circuits of their own, so the
* sweeps above and the transients below solve only the blocks that they measure. Their header
* has no seed, so their mismatch draws continue those of the first circuit.
circbyline model blocks: OTA gains and offset, capacitor ratio
circbyline .include CONTINUED_HEADER
circbyline .include SIGNOFF_NETLIST
circbyline vdda vdda 0 {vdd}
circbyline iib1 vdda ib1 dc $ib1
circbyline iib2 vdda ib2 dc $ib2
circbyline vcm vcm 0 dc $vcm
circbyline xsc1 vdda 0 cl cr ce cxp cxn cout cout vdda 0 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda sc_int1
circbyline vcl cl 0 dc 0.65 ac 1
circbyline vcr cr 0 dc 0.70 ac 1
circbyline vce ce 0 dc 0 ac 0
circbyline vcxp cxp 0 1.2
circbyline vcxn cxn 0 1.2
circbyline vcout cout 0 1.2
circbyline vp1 p1src 0 {vdd}
circbyline rp1 p1src p1 1k
circbyline vp2 p2 0 0
circbyline xota1 vdda 0 inp1 inn1 outp1 outn1 ib1 vcm p1 p2 ota1
circbyline xl1p outp1 0 cap_cmim w=29u l=29u
circbyline xl1n outn1 0 cap_cmim w=29u l=29u
circbyline xota2 vdda 0 inp2 inn2 outp2 outn2 ib2 vcm p1 p2 ota2
circbyline xl2p outp2 0 cap_cmim w=22u l=22u
circbyline xl2n outn2 0 cap_cmim w=22u l=22u
circbyline ld1p outn1 inp1 1e9
circbyline ld1n outp1 inn1 1e9
circbyline cd1p inp1 acp 1
circbyline cd1n inn1 acn 1
circbyline ld2p outn2 inp2 1e9
circbyline ld2n outp2 inn2 1e9
circbyline cd2p inp2 acp 1
circbyline cd2n inn2 acn 1
circbyline vacp acp 0 dc 0 ac 0.5
circbyline eacn acn 0 acp 0 -1
circbyline ecm1 cm1 0 vol='v(ib1) + (v(outp1) + v(outn1))/2 - v(vcm)'
circbyline lcm1 cm1 xota1.vctl 1e9
circbyline ecm2 cm2 0 vol='v(ib2) + (v(outp2) + v(outn2))/2 - v(vcm)'
circbyline lcm2 cm2 xota2.vctl 1e9
circbyline .end
* The sc_int1 instance has every switch held in phi1 with the feedback open, and its summing
* nodes sit on sources, so each bank's charge reads as a current there. The OTAs are in phi1,
* loaded as in phi2, with the DC loops of ota_ac: the inductors close each loop at DC only, and
* the E sources hold the CMFB node where the switched-capacitor network settles.
option reltol=1e-6 vntol=1e-9

* OTA2 offset: the DC loop puts it in unity feedback
set before = $curplot
op
set after = $curplot
strcmp new_plot $before $after
if $new_plot ne 0
  let {$results}.ota2_vod = v(outp2) - v(outn2)
end

* bank capacitances and open-loop gains at 10 Hz, first with VL and VR driven, then EL
set before = $curplot
ac lin 1 10 10
set after = $curplot
strcmp new_plot $before $after
if $new_plot ne 0
  let {$results}.cap_left = imag(i(vcxp))/(2*pi*10)
  let {$results}.cap_right = imag(i(vcxn))/(2*pi*10)
  let {$results}.ota1_gain = real((v(outp1) - v(outn1))/(v(inp1) - v(inn1)))
  let {$results}.ota2_gain = real((v(outp2) - v(outn2))/(v(inp2) - v(inn2)))
end
alter vcl acmag=0
alter vcr acmag=0
alter vce acmag=1
set before = $curplot
ac lin 1 10 10
set after = $curplot
strcmp new_plot $before $after
if $new_plot ne 0
  let {$results}.cap_vbe = imag(i(vcxn))/(2*pi*10)
end

circbyline model blocks: comparator offset
circbyline .include CONTINUED_HEADER
circbyline .include SIGNOFF_NETLIST
circbyline vdda vdda 0 {vdd}
circbyline vddd vddd 0 {vddd}
circbyline vstb stb 0 pulse(0 {vdd} 0.5n 5n 5n 62.5u 125u)
circbyline rstb stb strobe 500
circbyline cstrobe strobe 0 30f
circbyline vcm cm 0 dc $vcm
circbyline vofs ofs 0 dc 0
circbyline ep inp_s 0 vol='v(cm) + v(ofs)/2'
circbyline en inn_s 0 vol='v(cm) - v(ofs)/2'
circbyline rinp inp_s inp 20k
circbyline rinn inn_s inn 20k
circbyline xcinp inp 0 cap_cmim w=14u l=14u
circbyline xcinn inn 0 cap_cmim w=14u l=14u
circbyline xdut vdda vddd 0 inp inn strobe bs bs_lv comparator
circbyline xlh1 bsl bs vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 m=1
circbyline xlh2 bsl bs 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
circbyline xll1 bsll bs_lv vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
circbyline xll2 bsll bs_lv 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
circbyline cbs bs 0 10f
circbyline .ic v(bs)=0
circbyline .end
* The comparator sits on an OTA2 stand-in at VCM, with the strobe load of the macro. BS holds
* the last bit as charge while the StrongARM is in reset, so it has no DC path in the operating
* point, which failed at ss_cold for one mismatch sample in 60. The operating point therefore
* starts it at 0, and only the bit after the strobe is read.
option reltol=1e-4 vntol=1e-6 noinit
save bs vdda

* offset: bisect the input difference at which the decision flips, to 24 uV
* The latch regenerates with a time constant of about 100 ps. With 0.2 ns steps, gear integration
* flipped a nearly balanced decision and then stopped with "timestep too small" (tt, one sample
* of 20), so the step is held to 40 ps, and each run lasts 10 ns with the strobe rising at 0.5 ns.
set flip_low = -50m
set flip_high = 50m
set ones = 0
set zeros = 0
repeat 12
  let trial = ($flip_low + $flip_high)/2
  set trial = "$&trial"
  alter vofs dc = $trial
  set before = $curplot
  tran 10p 10n 0 40p
  set after = $curplot
  strcmp new_plot $before $after
  set bit = 2
  if $new_plot ne 0
    let last = length(v(bs)) - 1
    if time[last] gt 9.99n
      let high_bit = v(bs)[last] gt v(vdda)[0]/2
      set bit = "$&high_bit"
    end
    destroy $after
  end
  if $bit eq 1
    set flip_high = $trial
    set ones = 1
  end
  if $bit eq 0
    set flip_low = $trial
    set zeros = 1
  end
  if $bit eq 2
    set failed = 1
  end
end
if $ones eq 1 and $zeros eq 1
  let {$results}.comparator_offset_v = ($flip_low + $flip_high)/2
end

circbyline model blocks: OTA noise in both phases
circbyline .include CONTINUED_HEADER
circbyline .include SIGNOFF_NETLIST
circbyline vdda vdda 0 {vdd}
circbyline iib1a vdda ib1a dc $ib1
circbyline iib1b vdda ib1b dc $ib1
circbyline iib2a vdda ib2a dc $ib2
circbyline iib2b vdda ib2b dc $ib2
circbyline vcm vcm 0 dc $vcm
circbyline vnin nin 0 dc 0 ac 1
circbyline rnin nin 0 1k
circbyline vp1 p1src 0 {vdd}
circbyline rp1 p1src p1 1k
circbyline vp2 p2 0 0
circbyline vq1 q1 0 0
circbyline vq2 q2src 0 {vdd}
circbyline rq2 q2src q2 1k
circbyline xa1 vdda 0 a1p a1n a1n a1p ib1a vcm p1 p2 ota1
circbyline xa1p a1p 0 cap_cmim w=16u l=16u m=6
circbyline xa1n a1n 0 cap_cmim w=16u l=16u m=6
circbyline xb1 vdda 0 b1p b1n b1op b1on ib1b vcm q1 q2 ota1
circbyline xb1p b1p 0 cap_cmim w=16u l=16u m=6
circbyline xb1n b1n 0 cap_cmim w=16u l=16u m=6
circbyline xb1ip b1p b1on cap_cmim w=16u l=16u m=4
circbyline xb1in b1n b1op cap_cmim w=16u l=16u m=4
circbyline xb1lp b1op 0 cap_cmim w=8u l=8u m=3
circbyline xb1ln b1on 0 cap_cmim w=8u l=8u m=3
circbyline lb1p b1on b1p 1e9
circbyline lb1n b1op b1n 1e9
circbyline xa2 vdda 0 a2p a2n a2op a2on ib2a vcm p1 p2 ota2
circbyline xa2p a2p 0 cap_cmim w=8u l=8u m=3
circbyline xa2n a2n 0 cap_cmim w=8u l=8u m=3
circbyline xa2ip a2p a2on cap_cmim w=8u l=8u m=6
circbyline xa2in a2n a2op cap_cmim w=8u l=8u m=6
circbyline la2p a2on a2p 1e9
circbyline la2n a2op a2n 1e9
circbyline xb2 vdda 0 b2p b2n b2op b2on ib2b vcm q1 q2 ota2
circbyline xb2p b2p 0 cap_cmim w=8u l=8u m=12
circbyline xb2n b2n 0 cap_cmim w=8u l=8u m=12
circbyline xb2ip b2p b2on cap_cmim w=8u l=8u m=6
circbyline xb2in b2n b2op cap_cmim w=8u l=8u m=6
circbyline lb2p b2on b2p 1e9
circbyline lb2n b2op b2n 1e9
circbyline ecma1 cma1 0 vol='v(ib1a) + (v(a1p) + v(a1n))/2 - v(vcm)'
circbyline lcma1 cma1 xa1.vctl 1e9
circbyline ecmb1 cmb1 0 vol='v(ib1b) + (v(b1op) + v(b1on))/2 - v(vcm)'
circbyline lcmb1 cmb1 xb1.vctl 1e9
circbyline ecma2 cma2 0 vol='v(ib2a) + (v(a2op) + v(a2on))/2 - v(vcm)'
circbyline lcma2 cma2 xa2.vctl 1e9
circbyline ecmb2 cmb2 0 vol='v(ib2b) + (v(b2op) + v(b2on))/2 - v(vcm)'
circbyline lcmb2 cmb2 xb2.vctl 1e9
circbyline vu2a u2a 0 dc 0 ac 1
circbyline xu2 u2a u2b cap_cmim w=8u l=8u
circbyline vu2b u2b 0 0
circbyline .end
* Each OTA sits in its phi1 and phi2 configurations with the summing-node and output loads of
* the integrators, switches closed as wires: their own noise is the kT/C that the model counts.
* Every OTA has a bias source of its own, as in the macro; two OTAs on one source each took half
* of its current.
* In phi1 OTA1 is in unity feedback on its bank and VBE or dummy unit. In phi2 it integrates
* onto four units with integrator 2's w1 units on its outputs. OTA2 integrates onto six 8 x 8
* units with the three w1 units on its summing nodes in phi1 and twelve in phi2. The inductors
* and E sources set the DC points as above. The summing nodes' noise is what the capacitors
* carry from one phase to the next; as for the packets, it starts at 1 kHz. The default solver
* stays, because KLU breaks .noise.
option reltol=1e-6 vntol=1e-9
set before = $curplot
noise v(a1p,a1n) vnin dec 10 1k 1g
set after = $curplot
strcmp new_plot $before $after
if $new_plot ne 0
  let {$results}.vn_ota1_phi1_v = onoise_total
end
set before = $curplot
noise v(b1p,b1n) vnin dec 10 1k 1g
set after = $curplot
strcmp new_plot $before $after
if $new_plot ne 0
  let {$results}.vn_ota1_phi2_v = onoise_total
end
set before = $curplot
noise v(a2p,a2n) vnin dec 10 1k 1g
set after = $curplot
strcmp new_plot $before $after
if $new_plot ne 0
  let {$results}.vn_ota2_phi1_v = onoise_total
end
set before = $curplot
noise v(b2p,b2n) vnin dec 10 1k 1g
set after = $curplot
strcmp new_plot $before $after
if $new_plot ne 0
  let {$results}.vn_ota2_phi2_v = onoise_total
end

* integrator 2's unit at 10 Hz
set before = $curplot
ac lin 1 10 10
set after = $curplot
strcmp new_plot $before $after
if $new_plot ne 0
  let {$results}.cap_int2_unit_f = imag(i(vu2b))/(2*pi*10)
end

* figures
setplot $results
foreach name $figures
  if vecmax(abs($name)) ge 1e30
    set failed = 1
    echo "no result for $name"
  end
end
if pointers ne 7
  set failed = 1
end
let current_spread = vecmax((current_high - current_low)/current_high)
if current_spread gt 2e-5
  set failed = 1
  echo "the sweeps disagree on the total emitter current"
end
echo "measure_failed = $failed"
if $failed eq 0
  let alpha = (cap_left + cap_right)/cap_vbe
  let cap_unit_f = (cap_left + cap_right + cap_vbe)/11
  let int2_offset_v = -ota2_vod*(1 + 1/ota2_gain)
  let i = 0
  foreach t 0 5 10 15 20 25 30 35 40 45 50 55 60
    let vbe_$t = vbe_sum[i]/7
    let dvbe_$t = dvbe_sum[i]/7
    print vbe_$t dvbe_$t
    let i = i + 1
  end
  print current_spread opamp_offset_v alpha cap_unit_f ota1_gain ota2_gain int2_offset_v comparator_offset_v vn_dvbe_v vn_vbe_v
  print cap_int2_unit_f vn_ota1_phi1_v vn_ota1_phi2_v vn_ota2_phi1_v vn_ota2_phi2_v
end
.endc
.end
