steering latches on 5 ns LATCH pulses, pointer walk and a hold of one modulator cycle
.include ../circuits/steering.spice
.include ../circuits/front_end.spice

vdda vdda 0 {vdd}

* pointer, one-hot, moves 0.5 us after each latch pulse
* After the last walk pulse every line changes and LATCH stays low for 125 us.
vptr0 ptr0r 0 pwl(0 {vdd} 1.5u {vdd} 1.505u 0 7.5u 0 7.505u {vdd} 8.5u {vdd} 8.505u 0)
vptr1 ptr1r 0 pwl(0 0 1.5u 0 1.505u {vdd} 2.5u {vdd} 2.505u 0 8.5u 0 8.505u {vdd})
vptr2 ptr2r 0 pwl(0 0 2.5u 0 2.505u {vdd} 3.5u {vdd} 3.505u 0 8.5u 0 8.505u {vdd})
vptr3 ptr3r 0 pwl(0 0 3.5u 0 3.505u {vdd} 4.5u {vdd} 4.505u 0 8.5u 0 8.505u {vdd})
vptr4 ptr4r 0 pwl(0 0 4.5u 0 4.505u {vdd} 5.5u {vdd} 5.505u 0 8.5u 0 8.505u {vdd})
vptr5 ptr5r 0 pwl(0 0 5.5u 0 5.505u {vdd} 6.5u {vdd} 6.505u 0 8.5u 0 8.505u {vdd})
vptr6 ptr6r 0 pwl(0 0 6.5u 0 6.505u {vdd} 7.5u {vdd} 7.505u 0 8.5u 0 8.505u {vdd})
rptr0 ptr0r ptr0 1k
rptr1 ptr1r ptr1 1k
rptr2 ptr2r ptr2 1k
rptr3 ptr3r ptr3 1k
rptr4 ptr4r ptr4 1k
rptr5 ptr5r ptr5 1k
rptr6 ptr6r ptr6 1k

* LATCH, 5 ns at half height with 0.5 ns edges, every microsecond and once more after the hold
vlatch latchr 0 pwl(0 0
+ 1u 0 1.0005u {vdd} 1.005u {vdd} 1.0055u 0
+ 2u 0 2.0005u {vdd} 2.005u {vdd} 2.0055u 0
+ 3u 0 3.0005u {vdd} 3.005u {vdd} 3.0055u 0
+ 4u 0 4.0005u {vdd} 4.005u {vdd} 4.0055u 0
+ 5u 0 5.0005u {vdd} 5.005u {vdd} 5.0055u 0
+ 6u 0 6.0005u {vdd} 6.005u {vdd} 6.0055u 0
+ 7u 0 7.0005u {vdd} 7.005u {vdd} 7.0055u 0
+ 8u 0 8.0005u {vdd} 8.005u {vdd} 8.0055u 0
+ 133u 0 133.0005u {vdd} 133.005u {vdd} 133.0055u 0)
rlatch latchr latch 1k

xst vdda 0 ptr0 ptr1 ptr2 ptr3 ptr4 ptr5 ptr6 latch s0 s1 s2 s3 s4 s5 s6 sb0 sb1 sb2 sb3 sb4 sb5 sb6 steering

* lines between the blocks, as in tobel_therm
cptr0 ptr0 0 20f  ; wire estimate
cptr1 ptr1 0 20f  ; wire estimate
cptr2 ptr2 0 20f  ; wire estimate
cptr3 ptr3 0 20f  ; wire estimate
cptr4 ptr4 0 20f  ; wire estimate
cptr5 ptr5 0 20f  ; wire estimate
cptr6 ptr6 0 20f  ; wire estimate
clatch latch 0 50f  ; wire estimate
cs0 s0 0 20f  ; wire estimate
csb0 sb0 0 20f  ; wire estimate
cs1 s1 0 20f  ; wire estimate
csb1 sb1 0 20f  ; wire estimate
cs2 s2 0 20f  ; wire estimate
csb2 sb2 0 20f  ; wire estimate
cs3 s3 0 20f  ; wire estimate
csb3 sb3 0 20f  ; wire estimate
cs4 s4 0 20f  ; wire estimate
csb4 sb4 0 20f  ; wire estimate
cs5 s5 0 20f  ; wire estimate
csb5 sb5 0 20f  ; wire estimate
cs6 s6 0 20f  ; wire estimate
csb6 sb6 0 20f  ; wire estimate
cswap swap 0 50f  ; wire estimate
cswapb swapb 0 50f  ; wire estimate

* front end as the load, on a bias stand-in of about 1 uA, crossbar held straight
xmb1 vbp vbp vdda vdda sg13_hv_pmos w=2u l=10u ng=1 m=1
xmb2 vbpc vbpc vbp vdda sg13_hv_pmos w=2u l=2u ng=1 m=1
xrb vbpc 0 0 rppd w=0.5u l=100u b=13
vswap swapr 0 0
vswapb swapbr 0 {vdd}
rswap swapr swap 1k
rswapb swapbr swapb 1k
xfe vdda 0 vbp vbpc s0 s1 s2 s3 s4 s5 s6 sb0 sb1 sb2 sb3 sb4 sb5 sb6 swap swapb vl vr el er front_end
vel el 0 0
ver er 0 0

.control
set num_threads=1
save latch s0 s1 s2 s3 s4 s5 s6 sb0 sb1 sb2 sb3 sb4 sb5 sb6 vdda
tran 10n 134u 0 200n

* delays from the LATCH rise to S, at the pulse that moves the pointer from 0 to 1
let vhalf = v(vdda)[0] / 2
let latch_rise = -1
let latch_fall = -1
meas tran latch_rise trig v(latch) val=vhalf rise=2 targ v(s1) val=vhalf rise=1
meas tran latch_fall trig v(latch) val=vhalf rise=2 targ v(s0) val=vhalf fall=1
if latch_rise gt 0
  let latch_to_s_rise_ns = latch_rise * 1e9
  echo "latch_to_s_rise_ns = $&latch_to_s_rise_ns"
else
  echo "steering_tran: S1 never rose after the second LATCH pulse"
end
if latch_fall gt 0
  let latch_to_s_fall_ns = latch_fall * 1e9
  echo "latch_to_s_fall_ns = $&latch_to_s_fall_ns"
else
  echo "steering_tran: S0 never fell after the second LATCH pulse"
end

* S and SB against the latched pointer, before and after each pointer move, and at the end of the hold
linearize s0 s1 s2 s3 s4 s5 s6 sb0 sb1 sb2 sb3 sb4 sb5 sb6 vdda
let top = v(vdda)[0]
let step = 10e-9
compose at_ns values 1400 1900 2400 2900 3400 3900 4400 4900 5400 5900 6400 6900 7400 7900 8400 8900 132900 133400
compose pointer values 0 0 1 1 2 2 3 3 4 4 5 5 6 6 0 0 0 7
let wrong = 0
let c = 0
while c lt length(at_ns)
  let index = at_ns[c] * 1e-9 / step
  foreach k 0 1 2 3 4 5 6
    let selected = pointer[c] eq $k
    let all_but_zero = (pointer[c] eq 7) * ($k gt 0)
    let want = selected + all_but_zero
    let line = v(s$k)[index]
    let complement = v(sb$k)[index]
    let high = (line gt 0.9 * top) * (complement lt 0.1 * top)
    let low = (line lt 0.1 * top) * (complement gt 0.9 * top)
    let wrong = wrong + 1 - (want * high + (1 - want) * low)
  end
  let c = c + 1
end
let checked = 7 * length(at_ns)
echo "wrong_outputs = $&wrong"
echo "checked_outputs = $&checked"
.endc
.end
