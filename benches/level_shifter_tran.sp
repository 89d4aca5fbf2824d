level shifter, one edge each way from a kit buffer on VDDD
.include sg13g2_stdcell.spice
.include ../circuits/level_shifter.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* logic drive
vin in_src 0 pulse(0 {vddd} 1u 2n 2n 2u 6u)
rin in_src in_raw 1k
xb in in_raw vddd 0 sg13g2_buf_1
cin in 0 5f  ; wire estimate

xls vdda vddd 0 in out outb level_shifter

* next stage stand-in: one hv inverter on OUT
* OUTB is the core node, which no line of the macro uses, so it carries only its own wire.
xmpo outo out vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xmno outo out 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
cout out 0 20f  ; wire estimate

.control
set num_threads=1
save in out outb vdda vddd
tran 0.5n 5u 0 5n

* levels first, so that a stuck shifter reads flips = 0
let top = v(vdda)[0]
meas tran out_high find v(out) at=2.9u
meas tran outb_low find v(outb) at=2.9u
meas tran out_low find v(out) at=4.9u
meas tran outb_high find v(outb) at=4.9u
let flips = (out_high gt 0.9 * top) * (outb_low lt 0.1 * top) * (out_low lt 0.1 * top) * (outb_high gt 0.9 * top)
echo "flips = $&flips"

* delays from the buffer output to OUT
if flips
  let vhalf = top / 2
  let vinhalf = v(vddd)[0] / 2
  meas tran t_in_rise when v(in)=vinhalf rise=1
  meas tran t_out_rise when v(out)=vhalf rise=1
  meas tran t_in_fall when v(in)=vinhalf fall=1
  meas tran t_out_fall when v(out)=vhalf fall=1
  let delay_rise_ns = (t_out_rise - t_in_rise) * 1e9
  let delay_fall_ns = (t_out_fall - t_in_fall) * 1e9
  echo "delay_rise_ns = $&delay_rise_ns"
  echo "delay_fall_ns = $&delay_fall_ns"
end
.endc
.end
