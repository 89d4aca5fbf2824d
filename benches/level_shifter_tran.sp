level shifters, one edge each way from a kit buffer on VDDD into each kind of load
.include sg13g2_stdcell.spice
.include ../circuits/level_shifter.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* bus and integrator levels under the switches
vbus bus 0 0.7
vcm cm 0 1.23

* logic drive: each output of the logic through its own kit buffer
vin in_src 0 pulse(0 {vddd} 1u 2n 2n 2u 6u)
rin in_src in_raw 1k
xbline in_line in_raw vddd 0 sg13g2_buf_1
xbirst in_irst in_raw vddd 0 sg13g2_buf_1
xbclk in_clk in_raw vddd 0 sg13g2_buf_1
cinline in_line 0 5f  ; wire estimate
cinirst in_irst 0 5f  ; wire estimate
cinclk in_clk 0 5f  ; wire estimate

* pointer line: S_k and SB_k, each one front-end switch gate
xlsline vdda vddd 0 in_line out_line outb_line level_shifter
xmsu unit out_line bus 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmss six outb_line bus 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
vunit unit 0 0.7
vsix six 0 0.7
cwline out_line 0 20f  ; wire estimate
cwlineb outb_line 0 20f  ; wire estimate

* integrator reset: IRST on four NMOS, IRSTB on four PMOS of sc_int1 and sc_int2
xlsirst vdda vddd 0 in_irst out_irst outb_irst level_shifter
xmrn1 cm out_irst cm1 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmrn2 cm out_irst cm2 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmrn3 cm out_irst cm3 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmrn4 cm out_irst cm4 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmrp1 cm outb_irst cm1 vdda sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmrp2 cm outb_irst cm2 vdda sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmrp3 cm outb_irst cm3 vdda sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xmrp4 cm outb_irst cm4 vdda sg13_hv_pmos w=1u l=0.4u ng=1 m=1
* far sides of the reset switches, integrator nodes
ccm1 cm1 0 100f
ccm2 cm2 0 100f
ccm3 cm3 0 100f
ccm4 cm4 0 100f
cwirst out_irst 0 50f  ; wire estimate
cwirstb outb_irst 0 50f  ; wire estimate

* clock into the phase generator: the three gates on its present CLK_HV input
xlsclk vdda vddd 0 in_clk out_clk outb_clk level_shifter
xmcp1 clk1 out_clk vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xmcn1 clk1 out_clk 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmcp2 clk2 out_clk vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xmcn2 clk2 out_clk 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xmcp3 clk3 out_clk vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xmcn3 clk3 out_clk 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* next gates in the phase generator
cclk1 clk1 0 10f
cclk2 clk2 0 10f
cclk3 clk3 0 10f
cwclk out_clk 0 20f  ; wire estimate

.control
set num_threads=1
save in_line in_irst in_clk out_line outb_line out_irst outb_irst out_clk outb_clk vdda vddd
tran 0.5n 5u 0 5n

* levels first, so that a stuck shifter reads flips = 0
let top = v(vdda)[0]
let vhalf = top / 2
let vinhalf = v(vddd)[0] / 2
let v10 = 0.1 * top
let v90 = 0.9 * top

* line
meas tran line_out_high find v(out_line) at=2.9u
meas tran line_outb_low find v(outb_line) at=2.9u
meas tran line_out_low find v(out_line) at=4.9u
meas tran line_outb_high find v(outb_line) at=4.9u
let line_flips = (line_out_high gt v90) * (line_outb_low lt v10) * (line_out_low lt v10) * (line_outb_high gt v90)
echo "flips = $&line_flips"
if line_flips
  meas tran line_in_rise when v(in_line)=vinhalf rise=1
  meas tran line_in_fall when v(in_line)=vinhalf fall=1
  meas tran line_out_rise when v(out_line)=vhalf rise=1
  meas tran line_out_fall when v(out_line)=vhalf fall=1
  meas tran line_outb_fall when v(outb_line)=vhalf fall=1
  meas tran line_outb_rise when v(outb_line)=vhalf rise=1
  meas tran line_out_r10 when v(out_line)=v10 rise=1
  meas tran line_out_r90 when v(out_line)=v90 rise=1
  meas tran line_out_f90 when v(out_line)=v90 fall=1
  meas tran line_out_f10 when v(out_line)=v10 fall=1
  meas tran line_outb_r10 when v(outb_line)=v10 rise=1
  meas tran line_outb_r90 when v(outb_line)=v90 rise=1
  meas tran line_outb_f90 when v(outb_line)=v90 fall=1
  meas tran line_outb_f10 when v(outb_line)=v10 fall=1
  let line_delay_rise_ns = (line_out_rise - line_in_rise) * 1e9
  let line_delay_fall_ns = (line_out_fall - line_in_fall) * 1e9
  let line_outb_delay_fall_ns = (line_outb_fall - line_in_rise) * 1e9
  let line_outb_delay_rise_ns = (line_outb_rise - line_in_fall) * 1e9
  let line_out_rise_ns = (line_out_r90 - line_out_r10) * 1e9
  let line_out_fall_ns = (line_out_f10 - line_out_f90) * 1e9
  let line_outb_rise_ns = (line_outb_r90 - line_outb_r10) * 1e9
  let line_outb_fall_ns = (line_outb_f10 - line_outb_f90) * 1e9
  echo "delay_rise_ns = $&line_delay_rise_ns"
  echo "delay_fall_ns = $&line_delay_fall_ns"
  echo "outb_delay_rise_ns = $&line_outb_delay_rise_ns"
  echo "outb_delay_fall_ns = $&line_outb_delay_fall_ns"
  echo "line_out_rise_ns = $&line_out_rise_ns"
  echo "line_out_fall_ns = $&line_out_fall_ns"
  echo "line_outb_rise_ns = $&line_outb_rise_ns"
  echo "line_outb_fall_ns = $&line_outb_fall_ns"

  * Both front-end switches of a source conduct with their gates above about 1.3 V (0.7 V bus),
  * so the overlap as the pointer leaves and the gap as it arrives are read there.
  meas tran line_sb_on when v(outb_line)=1.3 rise=1
  meas tran line_s_off when v(out_line)=1.3 fall=1
  meas tran line_sb_off when v(outb_line)=1.3 fall=1
  meas tran line_s_on when v(out_line)=1.3 rise=1
  let line_overlap_ns = (line_s_off - line_sb_on) * 1e9
  let line_gap_ns = (line_s_on - line_sb_off) * 1e9
  echo "line_overlap_ns = $&line_overlap_ns"
  echo "line_gap_ns = $&line_gap_ns"
end

* irst
meas tran irst_out_high find v(out_irst) at=2.9u
meas tran irst_outb_low find v(outb_irst) at=2.9u
meas tran irst_out_low find v(out_irst) at=4.9u
meas tran irst_outb_high find v(outb_irst) at=4.9u
let irst_flips = (irst_out_high gt v90) * (irst_outb_low lt v10) * (irst_out_low lt v10) * (irst_outb_high gt v90)
echo "flips = $&irst_flips"
if irst_flips
  meas tran irst_in_rise when v(in_irst)=vinhalf rise=1
  meas tran irst_in_fall when v(in_irst)=vinhalf fall=1
  meas tran irst_out_rise when v(out_irst)=vhalf rise=1
  meas tran irst_out_fall when v(out_irst)=vhalf fall=1
  meas tran irst_outb_fall when v(outb_irst)=vhalf fall=1
  meas tran irst_outb_rise when v(outb_irst)=vhalf rise=1
  meas tran irst_out_r10 when v(out_irst)=v10 rise=1
  meas tran irst_out_r90 when v(out_irst)=v90 rise=1
  meas tran irst_out_f90 when v(out_irst)=v90 fall=1
  meas tran irst_out_f10 when v(out_irst)=v10 fall=1
  meas tran irst_outb_r10 when v(outb_irst)=v10 rise=1
  meas tran irst_outb_r90 when v(outb_irst)=v90 rise=1
  meas tran irst_outb_f90 when v(outb_irst)=v90 fall=1
  meas tran irst_outb_f10 when v(outb_irst)=v10 fall=1
  let irst_delay_rise_ns = (irst_out_rise - irst_in_rise) * 1e9
  let irst_delay_fall_ns = (irst_out_fall - irst_in_fall) * 1e9
  let irst_outb_delay_fall_ns = (irst_outb_fall - irst_in_rise) * 1e9
  let irst_outb_delay_rise_ns = (irst_outb_rise - irst_in_fall) * 1e9
  let irst_out_rise_ns = (irst_out_r90 - irst_out_r10) * 1e9
  let irst_out_fall_ns = (irst_out_f10 - irst_out_f90) * 1e9
  let irst_outb_rise_ns = (irst_outb_r90 - irst_outb_r10) * 1e9
  let irst_outb_fall_ns = (irst_outb_f10 - irst_outb_f90) * 1e9
  echo "delay_rise_ns = $&irst_delay_rise_ns"
  echo "delay_fall_ns = $&irst_delay_fall_ns"
  echo "outb_delay_rise_ns = $&irst_outb_delay_rise_ns"
  echo "outb_delay_fall_ns = $&irst_outb_delay_fall_ns"
  echo "irst_out_rise_ns = $&irst_out_rise_ns"
  echo "irst_out_fall_ns = $&irst_out_fall_ns"
  echo "irst_outb_rise_ns = $&irst_outb_rise_ns"
  echo "irst_outb_fall_ns = $&irst_outb_fall_ns"
end

* clk
meas tran clk_out_high find v(out_clk) at=2.9u
meas tran clk_outb_low find v(outb_clk) at=2.9u
meas tran clk_out_low find v(out_clk) at=4.9u
meas tran clk_outb_high find v(outb_clk) at=4.9u
let clk_flips = (clk_out_high gt v90) * (clk_outb_low lt v10) * (clk_out_low lt v10) * (clk_outb_high gt v90)
echo "flips = $&clk_flips"
if clk_flips
  meas tran clk_in_rise when v(in_clk)=vinhalf rise=1
  meas tran clk_in_fall when v(in_clk)=vinhalf fall=1
  meas tran clk_out_rise when v(out_clk)=vhalf rise=1
  meas tran clk_out_fall when v(out_clk)=vhalf fall=1
  meas tran clk_outb_fall when v(outb_clk)=vhalf fall=1
  meas tran clk_outb_rise when v(outb_clk)=vhalf rise=1
  meas tran clk_out_r10 when v(out_clk)=v10 rise=1
  meas tran clk_out_r90 when v(out_clk)=v90 rise=1
  meas tran clk_out_f90 when v(out_clk)=v90 fall=1
  meas tran clk_out_f10 when v(out_clk)=v10 fall=1
  meas tran clk_outb_r10 when v(outb_clk)=v10 rise=1
  meas tran clk_outb_r90 when v(outb_clk)=v90 rise=1
  meas tran clk_outb_f90 when v(outb_clk)=v90 fall=1
  meas tran clk_outb_f10 when v(outb_clk)=v10 fall=1
  let clk_delay_rise_ns = (clk_out_rise - clk_in_rise) * 1e9
  let clk_delay_fall_ns = (clk_out_fall - clk_in_fall) * 1e9
  let clk_outb_delay_fall_ns = (clk_outb_fall - clk_in_rise) * 1e9
  let clk_outb_delay_rise_ns = (clk_outb_rise - clk_in_fall) * 1e9
  let clk_out_rise_ns = (clk_out_r90 - clk_out_r10) * 1e9
  let clk_out_fall_ns = (clk_out_f10 - clk_out_f90) * 1e9
  let clk_outb_rise_ns = (clk_outb_r90 - clk_outb_r10) * 1e9
  let clk_outb_fall_ns = (clk_outb_f10 - clk_outb_f90) * 1e9
  echo "delay_rise_ns = $&clk_delay_rise_ns"
  echo "delay_fall_ns = $&clk_delay_fall_ns"
  echo "outb_delay_rise_ns = $&clk_outb_delay_rise_ns"
  echo "outb_delay_fall_ns = $&clk_outb_delay_fall_ns"
  echo "clk_out_rise_ns = $&clk_out_rise_ns"
  echo "clk_out_fall_ns = $&clk_out_fall_ns"
  echo "clk_outb_rise_ns = $&clk_outb_rise_ns"
  echo "clk_outb_fall_ns = $&clk_outb_fall_ns"
end
.endc
.end
