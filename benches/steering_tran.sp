steering latches and swap, pointer changes while the latch is closed
.include ../circuits/steering.spice
.include ../circuits/front_end.spice

vdda vdda 0 {vdd}

* control lines, one cycle a microsecond
vptr0 ptr0r 0 pwl(
+ 0 {vdd} 0.600u {vdd} 0.605u 0 6.600u 0
+ 6.605u {vdd} 7.600u {vdd} 7.605u 0)
vptr1 ptr1r 0 pwl(
+ 0 0 0.600u 0 0.605u {vdd} 1.600u {vdd}
+ 1.605u 0 7.600u 0 7.605u {vdd})
vptr2 ptr2r 0 pwl(
+ 0 0 1.600u 0 1.605u {vdd} 2.600u {vdd}
+ 2.605u 0)
vptr3 ptr3r 0 pwl(
+ 0 0 2.600u 0 2.605u {vdd} 3.600u {vdd}
+ 3.605u 0)
vptr4 ptr4r 0 pwl(
+ 0 0 3.600u 0 3.605u {vdd} 4.600u {vdd}
+ 4.605u 0)
vptr5 ptr5r 0 pwl(
+ 0 0 4.600u 0 4.605u {vdd} 5.600u {vdd}
+ 5.605u 0)
vptr6 ptr6r 0 pwl(
+ 0 0 5.600u 0 5.605u {vdd} 6.600u {vdd}
+ 6.605u 0)
vlatch latchr 0 pwl(
+ 0 {vdd} 0.200u {vdd} 0.205u 0 1.100u 0
+ 1.105u {vdd} 1.200u {vdd} 1.205u 0 2.100u 0
+ 2.105u {vdd} 2.200u {vdd} 2.205u 0 3.100u 0
+ 3.105u {vdd} 3.200u {vdd} 3.205u 0 4.100u 0
+ 4.105u {vdd} 4.200u {vdd} 4.205u 0 5.100u 0
+ 5.105u {vdd} 5.200u {vdd} 5.205u 0 6.100u 0
+ 6.105u {vdd} 6.200u {vdd} 6.205u 0 7.100u 0
+ 7.105u {vdd} 7.200u {vdd} 7.205u 0)
vswap swapr 0 pwl(
+ 0 0 0.650u 0 0.655u {vdd} 1.250u {vdd}
+ 1.255u 0 1.650u 0 1.655u {vdd} 2.250u {vdd}
+ 2.255u 0 3.650u 0 3.655u {vdd} 4.250u {vdd}
+ 4.255u 0 4.650u 0 4.655u {vdd} 5.250u {vdd}
+ 5.255u 0 6.650u 0 6.655u {vdd} 7.250u {vdd}
+ 7.255u 0)
rptr0 ptr0r ptr0 1k
rptr1 ptr1r ptr1 1k
rptr2 ptr2r ptr2 1k
rptr3 ptr3r ptr3 1k
rptr4 ptr4r ptr4 1k
rptr5 ptr5r ptr5 1k
rptr6 ptr6r ptr6 1k
rlatch latchr latch 1k
rswap swapr swap 1k

xst vdda 0 ptr0 ptr1 ptr2 ptr3 ptr4 ptr5 ptr6 swap latch s0 s1 s2 s3 s4 s5 s6 sb0 sb1 sb2 sb3 sb4 sb5 sb6 steering

* front end as the load, on a bias stand-in of about 1 uA
xmb1 vbp vbp vdda vdda sg13_hv_pmos w=2u l=10u ng=1 m=1
xmb2 vbpc vbpc vbp vdda sg13_hv_pmos w=2u l=2u ng=1 m=1
xrb vbpc 0 0 rppd w=0.5u l=100u b=13
xfe vdda 0 vbp vbpc s0 s1 s2 s3 s4 s5 s6 sb0 sb1 sb2 sb3 sb4 sb5 sb6 vl vr el er front_end
vel el 0 0
ver er 0 0
cs0 s0 0 30f  ; wire estimate
csb0 sb0 0 30f  ; wire estimate
cs1 s1 0 30f  ; wire estimate
csb1 sb1 0 30f  ; wire estimate
cs2 s2 0 30f  ; wire estimate
csb2 sb2 0 30f  ; wire estimate
cs3 s3 0 30f  ; wire estimate
csb3 sb3 0 30f  ; wire estimate
cs4 s4 0 30f  ; wire estimate
csb4 sb4 0 30f  ; wire estimate
cs5 s5 0 30f  ; wire estimate
csb5 sb5 0 30f  ; wire estimate
cs6 s6 0 30f  ; wire estimate
csb6 sb6 0 30f  ; wire estimate

.control
set num_threads=1
save latch swap s0 s1 s2 s3 s4 s5 s6 sb0 sb1 sb2 sb3 sb4 sb5 sb6 vdda
tran 1n 8.1u

* delays from LATCH and SWAP to the lines
let vhalf = v(vdda)[0] / 2
meas tran delay_latch trig v(latch) val=vhalf rise=1 targ v(s1) val=vhalf cross=2
meas tran delay_swap trig v(swap) val=vhalf rise=1 targ v(s2) val=vhalf rise=1
let delay_latch_ns = delay_latch * 1e9
let delay_swap_ns = delay_swap * 1e9
echo "delay_latch_ns = $&delay_latch_ns"
echo "delay_swap_ns = $&delay_swap_ns"

* S and SB late in each half cycle, against latched pointer XOR swap
linearize s0 s1 s2 s3 s4 s5 s6 sb0 sb1 sb2 sb3 sb4 sb5 sb6 vdda
let top = v(vdda)[0]
compose at_ns values 550 1050 1550 2050 2550 3050 3550 4050 4550 5050 5550 6050 6550 7050 7550 8050
compose pointer values 0 0 1 1 2 2 3 3 4 4 5 5 6 6 0 0
compose swapped values 0 1 0 1 0 0 0 1 0 1 0 0 0 1 0 0
let wrong = 0
let c = 0
while c lt length(at_ns)
  let index = at_ns[c]
  foreach k 0 1 2 3 4 5 6
    let selected = pointer[c] eq $k
    let want = selected + swapped[c] - 2 * selected * swapped[c]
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
