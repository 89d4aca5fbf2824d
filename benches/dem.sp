DEM step of QL between one and six units for every pointer
.include ../circuits/bias.spice
.include ../circuits/front_end.spice

vdda vdda 0 {vdd}

* PTAT bias, its OTA outputs loaded by diode-connected NMOS
xbias vdda 0 vbp vbpc ib1 ib2 vcm bias
xmib1 ib1 ib1 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xmib2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
cvbp vbp 0 50f  ; wire estimate
cvbpc vbpc 0 50f  ; wire estimate

* steering lines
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

* Starting guesses for every operating point: the bias and the front end's buses at tt and 0 C,
* pointer 0 straight, rounded to mV. Without them some mismatch samples' operating points failed
* in gmin and source stepping alike. They only choose the start, not the solution.
.nodeset v(ib1)=0.802 v(ib2)=0.802 v(vbp)=2.048 v(vbpc)=1.495 v(vcm)=1.251
.nodeset v(vl)=0.653 v(vr)=0.696 v(xbias.ibop)=1.062 v(xbias.va)=0.705 v(xbias.vb)=0.705
.nodeset v(xbias.xcore.nd)=0.931 v(xbias.xcore.qcm)=0.714 v(xbias.xcore.rcm1)=1.144
.nodeset v(xbias.xcore.rcm2)=1.036 v(xbias.xcore.rcm3)=0.929 v(xbias.xcore.rcm4)=0.821
.nodeset v(xbias.xcore.re)=0.651 v(xbias.xcore.su)=0.003 v(xbias.xcore.s11)=2.680
.nodeset v(xbias.xcore.s12)=2.677 v(xbias.xcore.s21)=2.678 v(xbias.xcore.s22)=2.678
.nodeset v(xbias.xcore.sa)=2.677 v(xbias.xcore.sb)=2.680 v(xbias.xcore.scm1)=2.682
.nodeset v(xbias.xcore.scm2)=2.681 v(xbias.xcore.sop1)=2.679 v(xbias.xcore.sop2)=2.677
.nodeset v(xbias.xcore.sp1)=3.136 v(xbias.xcore.sp2)=2.950 v(xbias.xcore.sp3)=2.745
.nodeset v(xbias.xcore.sp4)=2.498 v(xbias.xcore.sp5)=2.176 v(xbias.xcore.tc)=2.683
.nodeset v(xbias.xopamp.cz)=1.049 v(xbias.xopamp.d1)=1.049 v(xbias.xopamp.d2)=1.049
.nodeset v(xbias.xopamp.la1)=0.143 v(xbias.xopamp.la2)=0.060 v(xbias.xopamp.lb1)=0.143
.nodeset v(xbias.xopamp.lb2)=0.060 v(xbias.xopamp.o1)=0.144 v(xbias.xopamp.o2)=0.060
.nodeset v(xbias.xopamp.pg)=1.804 v(xbias.xopamp.tail)=1.954
.nodeset v(xfe.unit)=0.654 v(xfe.six)=0.706 v(xfe.d0)=0.658 v(xfe.d1)=0.709 v(xfe.d2)=0.710
.nodeset v(xfe.d3)=0.710 v(xfe.d4)=0.710 v(xfe.d5)=0.710 v(xfe.d6)=0.710
vel el 0 0
ver er 0 0

.control
set num_threads=1
* The fit works on microvolts of VBE, so the operating points are solved far below the default tolerances.
* At these tolerances one mismatch sample's operating point did not converge (ss_cold, 60 C,
* seed 20) until every node got 1 TOhm to ground, which moves VBE by less than 0.3 uV.
option reltol=1e-7 vntol=1e-10 abstol=1e-15 rshunt=1e12
save vl el vdda i(vel) i(ver)

op
let high = v(vdda)
set high = "$&high"

* table of points
setplot new
set table = $curplot
let point = vector(14)
let pointer = vector(14)
let units = vector(14)
let ie = vector(14)
let ier = vector(14)
let vbe = vector(14)

* source k alone on the unit bus, which QL takes straight (one unit) and crossed (six units)
set n = 0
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
  foreach units 1 6
    if $units eq 1
      alter vswap dc=0
      alter vswapb dc=$high
    else
      alter vswap dc=$high
      alter vswapb dc=0
    end
    op
    let {$table}.pointer[$n] = $k
    let {$table}.units[$n] = $units
    let {$table}.ie[$n] = i(vel)
    let {$table}.ier[$n] = i(ver)
    let {$table}.vbe[$n] = v(vl) - v(el)
    let next = $n + 1
    set n = "$&next"
  end
end

setplot $table
set wr_vecnames
set wr_singlescale
wrdata dem_points.txt pointer units ie ier vbe
.endc
.end
