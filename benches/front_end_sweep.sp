front end temperature sweep, pointer at source 0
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
vel el 0 0
ver er 0 0

.control
set num_threads=1
* dVBE is read to a tenth of a microvolt, so the solver tolerances are tightened.
option reltol=1e-6 vntol=1e-9
save vl vdda xfe.d1

* one unit into QL
dc temp 0 60 10
set one = $curplot
let high = v(vdda)[0]

* six units into QL, buses crossed
alter vswap dc=$&high
alter vswapb dc=0
dc temp 0 60 10

let vbe = {$one}.v(vl)
let dvbe = v(vl) - {$one}.v(vl)
let i = 0
foreach t 0 10 20 30 40 50 60
  let vbe_t = vbe[i]
  let dvbe_t = dvbe[i]
  echo "vbe_$t = $&vbe_t"
  echo "dvbe_$t = $&dvbe_t"
  let i = i + 1
end

* saturation margins (VDS - VDSAT) at the corner's own temperature, six units into QL
* The parameter names sit in variables because ngspice reads $name[vds] as an element of a list.
op
set model = .nsg13_hv_pmos
set vds = [vds]
set vdsat = [vdss]
let source_margin = 10
let cascode_margin = 10
* Device probes need the schematic's names: run this bench with --schematic (make does).
foreach k 0a 0b 1a 1b 2a 2b 3a 3b 4a 4b 5a 5b 6a 6b
  set source = n.xfe.xmu$k$model
  set cascode = n.xfe.xmc$k$model
  let margin = @$source$vds - @$source$vdsat
  let source_margin = source_margin * (source_margin lt margin) + margin * (margin le source_margin)
  let margin = @$cascode$vds - @$cascode$vdsat
  let cascode_margin = cascode_margin * (cascode_margin lt margin) + margin * (margin le cascode_margin)
end
let switch_drop_mv = (v(xfe.d1) - v(vl)) * 1e3
echo "source_margin_v = $&source_margin"
echo "cascode_margin_v = $&cascode_margin"
echo "switch_drop_mv = $&switch_drop_mv"
.endc
.end
