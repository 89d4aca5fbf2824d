StrongARM comparator, decisions at +/-1 mV and kickback
.include ../circuits/comparator.spice

.param vcm=1.2
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* strobe at 8 kHz, a 3 ns pulse as the phase generator makes it
vstb stb 0 pulse(0 {vdd} 20u 1n 1n 3n 125u)
rstb stb strobe 500
cstrobe strobe 0 30f  ; route from the phase generator, as in the macro

* differential input, changed while the comparator resets, per strobe:
* +1m -1m +50m -1m +1m -50m +1m -1m
vdiff diff 0 pwl(0 1m 140u 1m 141u -1m 265u -1m 266u 50m 390u 50m 391u -1m
+ 515u -1m 516u 1m 640u 1m 641u -50m 765u -50m 766u 1m 890u 1m 891u -1m)
vofs ofs 0 dc 0
ep inp_s 0 vol='{vcm} + (v(diff) + v(ofs))/2'
en inn_s 0 vol='{vcm} - (v(diff) + v(ofs))/2'

* OTA2 output stand-in: output resistance and load
rinp inp_s inp 20k
rinn inn_s inn 20k
xcinp inp 0 cap_cmim w=14u l=14u
xcinn inn 0 cap_cmim w=14u l=14u

xdut vdda vddd 0 inp inn strobe bs bs_lv comparator

* loads: a 3.3 V gate for BS and a logic input for BS_LV
xlh1 bsl bs vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xlh2 bsl bs 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xll1 bsll bs_lv vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xll2 bsll bs_lv 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
cbs bs 0 10f  ; route to the phase generator, as in the macro

.control
set num_threads=1
save strobe bs bs_lv inp inn inp_s inn_s vdda vddd

* offset: bisect the input difference at which the first decision flips
* The pattern holds +1 mV at the first strobe, so vofs adds the rest.
set low = -50m
set high = 50m
set offset_ok = 1
let step = 0
while step lt 14
  let trial = ($low + $high)/2
  let extra = trial - 1m
  alter vofs dc = $&extra
  tran 2n 22u 0 20n
  set bit = 2
  let last = length(v(bs)) - 1
  if time[last] gt 21.9u
    let high_bit = v(bs)[last] gt v(vdda)[0]/2
    set bit = "$&high_bit"
  end
  if $bit eq 1
    set high = "$&trial"
  end
  if $bit eq 0
    set low = "$&trial"
  end
  if $bit eq 2
    set offset_ok = 0
  end
  destroy all
  let step = step + 1
end
let offset_mv = ($low + $high)/2*1e3
set offset_mv = "$&offset_mv"

* The pattern is centred on that threshold, so a mismatch sample tests resolution and not offset.
let centre = offset_mv*1e-3
alter vofs dc = $&centre
tran 2n 1010u 0 20n

* expected bit for each strobe, sampled 2 us after it
let expect = vector(8)
compose expect values 1 0 1 0 1 0 1 0
* A failed meas keeps its old value, so each one starts from a mark and is checked.
set failed = 0
let errors = 0
let lv_errors = 0
let k = 0
let vhalf = v(vdda)[0]/2
let lvhalf = v(vddd)[0]/2
while k lt 8
  let tstrobe = 20u + k*125u
  let tsample = tstrobe + 2u
  let m_bs = 1e30
  let m_lv = 1e30
  meas tran m_bs find v(bs) at=$&tsample
  meas tran m_lv find v(bs_lv) at=$&tsample
  if m_bs eq 1e30 or m_lv eq 1e30
    set failed = 1
  end
  let bit = m_bs gt vhalf
  let lvbit = m_lv gt lvhalf
  if bit ne expect[k]
    let errors = errors + 1
  end
  if lvbit ne bit
    let lv_errors = lv_errors + 1
  end
  let k = k + 1
end

* decision time on the 1 mV strobes where BS changes
* Each edge is counted from its own strobe, because the SR latch starts from an arbitrary state.
let m_d1 = 1e30
let m_d2 = 1e30
let m_d3 = 1e30
meas tran m_d1 trig v(strobe) val=$&vhalf rise=2 targ v(bs) val=$&vhalf fall=1 td=145u
meas tran m_d2 trig v(strobe) val=$&vhalf rise=5 targ v(bs) val=$&vhalf rise=1 td=520u
meas tran m_d3 trig v(strobe) val=$&vhalf rise=8 targ v(bs) val=$&vhalf fall=1 td=895u
if m_d1 eq 1e30 or m_d2 eq 1e30 or m_d3 eq 1e30
  set failed = 1
end
let delays = vector(3)
let delays[0] = m_d1
let delays[1] = m_d2
let delays[2] = m_d3
let decision_ns = vecmax(delays)*1e9

* kickback: input disturbance beyond the source, differential and common mode
let kdiff = abs((v(inp)-v(inn)) - (v(inp_s)-v(inn_s)))
let kcm = abs((v(inp)+v(inn))/2 - (v(inp_s)+v(inn_s))/2)
let kickback_mv = vecmax(kdiff)*1e3
let kickback_cm_mv = vecmax(kcm)*1e3

if $offset_ok eq 0
  set failed = 1
end
echo "measure_failed = $failed"
if $failed eq 0
  echo "offset_mv = $offset_mv"
  echo "resolution_errors = $&errors"
  echo "bs_lv_errors = $&lv_errors"
  echo "decision_ns = $&decision_ns"
  echo "kickback_mv = $&kickback_mv"
  echo "kickback_cm_mv = $&kickback_cm_mv"
end
.endc
.end
