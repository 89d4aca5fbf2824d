Phase generator sequence, gap margins and time points
.include ../circuits/phase_gen.spice
.include ../circuits/comparator.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* level-shifted clock
* The source sits behind the output resistance of the level shifter that drives it on chip.
vclk clk_s 0 pulse(0 {vdd} 10u 2n 2n 62.5u 125u)
rclk clk_s clk 2k

* comparator input, an OTA2 stand-in
* The difference moves 40 us after a rising clock edge, far from any strobe, and gives the bits
* 1, 0, 0, 1, 1 at the rising edges from 10 us on. That covers SWAP rising after a 0, rising
* again after a second 0, and staying flat after a 1 that follows a 0.
vdiff diff 0 pwl(0 20m 50u 20m 50.01u -20m 300u -20m 300.01u 20m)
ep inp_s 0 vol='1.2 + v(diff)/2'
en inn_s 0 vol='1.2 - v(diff)/2'
rinp inp_s inp 20k
rinn inn_s inn 20k
xcinp inp 0 cap_cmim w=14u l=14u
xcinn inn 0 cap_cmim w=14u l=14u

xcomp vdda vddd 0 inp inn strobe bs bs_lv comparator
xdut vdda vddd 0 clk bs p1 p1b p1e p1eb p2 p2b p2e p2eb strobe latch_lv swap swapb bsq bsqb phase_gen

* phase lines: 10 to 20 switch gates and about 100 fF of wire each
cp1 p1 0 200f  ; gate and wire load
cp1b p1b 0 200f  ; gate and wire load
cp1e p1e 0 200f  ; gate and wire load
cp1eb p1eb 0 200f  ; gate and wire load
cp2 p2 0 200f  ; gate and wire load
cp2b p2b 0 200f  ; gate and wire load
cp2e p2e 0 200f  ; gate and wire load
cp2eb p2eb 0 200f  ; gate and wire load

* route to the comparator, whose tail and reset gates load STROBE
cstrobe strobe 0 30f  ; wire load
cbs bs 0 10f  ; wire load

* one logic input and its route
clatch latch_lv 0 20f  ; gate and wire load

* crossbar gates, bit select switches of both integrators
cswap swap 0 70f  ; gate and wire load
cswapb swapb 0 70f  ; gate and wire load
cbsq bsq 0 70f  ; gate and wire load
cbsqb bsqb 0 70f  ; gate and wire load

.control
set num_threads=1
save vdda vddd i(vdda) i(vddd) clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe latch_lv swap swapb bsq bsqb xdut.middle
tran 1n 575u 0 1u uic

let vh = v(vdda)[0]/2
let npts = length(time)
let nlast = npts - 1
let tnext = time[1,nlast]

* every line on the VDDA scale, LATCH_LV scaled up from VDDD
foreach sig clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe swap swapb bsq bsqb
  let s_$sig = v($sig)
end
let s_latch_lv = v(latch_lv) * v(vdda)[0] / v(vddd)[0]
let s_middle = v(xdut.middle)

* crossing marks of every line, one entry a time step, with the crossing time interpolated
let step = tnext - time[0,nlast-1]
foreach sig clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe latch_lv swap swapb bsq bsqb middle
  let line = s_$sig
  let high = line gt vh
  let x_$sig = abs(high[1,nlast] - high[0,nlast-1])
  let before = line[0,nlast-1]
  let rise_by = line[1,nlast] - before + (1 - x_$sig) * 10 * vh
  let t_$sig = time[0,nlast-1] + (vh - before) * step / rise_by
end

* gaps in order: rising 1, falling 1, and so on to falling 4
compose gap_start values 135u 197.5u 260u 322.5u 385u 447.5u 510u 572.5u
compose is_rise values 1 0 1 0 1 0 1 0
compose want_swap values 0 1 1 1 1 0 0 0
compose want_bsq values 1 0 0 0 1 0 0 0
compose after_swap values 0 1 0 1 0 0 0 0
compose after_bsq values 0 0 0 0 1 1 1 1

let errors = 0
let missing = 0
let margin = vector(8)
let lead = vector(8)
let pulse = vector(4)
let slot1 = vector(8)
let slot2 = vector(8)
let four = vector(4)
let six = vector(6)
let g = 0
while g lt 8
  let rise = is_rise[g]
  let win = (tnext ge gap_start[g] - 50n) * (tnext lt gap_start[g] + 1.5u)
  let later = (time ge gap_start[g] + 2u) * (time lt gap_start[g] + 3u)

  * crossings of each line inside the gap, and its level after it
  foreach sig clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe latch_lv swap swapb bsq bsqb middle
    let hits = x_$sig * win
    let n_$sig = floor(mean(hits) * length(hits) + 0.5)
    let first_$sig = vecmin(t_$sig * hits + (1 - hits))
    let last_$sig = vecmax(t_$sig * hits)
    let level_$sig = mean((s_$sig gt vh) * later) / mean(later)
  end

  * sequence
  foreach sig clk p1 p1b p1e p1eb p2 p2b p2e p2eb latch_lv middle
    if n_$sig ne 1
      let errors = errors + 1
      let missing = 1
    end
  end
  if abs(level_p1 - rise) + abs(level_p1e - rise) + abs(level_p2 + rise - 1) + abs(level_p2e + rise - 1) gt 0.04
    let errors = errors + 1
  end
  if abs(level_p1b + rise - 1) + abs(level_p1eb + rise - 1) + abs(level_p2b - rise) + abs(level_p2eb - rise) gt 0.04
    let errors = errors + 1
  end

  if abs(level_latch_lv - rise) gt 0.01
    let errors = errors + 1
  end

  * strobe pulse in the rising gap only
  if n_strobe ne 2 * rise
    let errors = errors + 1
    let missing = 1
  end
  if level_strobe gt 0.01
    let errors = errors + 1
  end
  if n_swap ne want_swap[g] or n_swapb ne want_swap[g]
    let errors = errors + 1
  end
  if n_bsq ne want_bsq[g] or n_bsqb ne want_bsq[g]
    let errors = errors + 1
  end
  if abs(level_swap - after_swap[g]) + abs(level_swapb + after_swap[g] - 1) gt 0.02
    let errors = errors + 1
  end
  if abs(level_bsq - after_bsq[g]) + abs(level_bsqb + after_bsq[g] - 1) gt 0.02
    let errors = errors + 1
  end

  * after a 1 bit SWAP must not even start to rise
  if want_swap[g] eq 0 and after_swap[g] eq 0
    let swap_peak = vecmax(v(swap)[1,nlast] * win)
    if swap_peak gt vh/2
      let errors = errors + 1
    end
  end

  * ending phase fully open, next phase not yet closing
  let four[0] = last_p2e
  let four[1] = last_p2eb
  let four[2] = last_p2
  let four[3] = last_p2b
  let open2 = vecmax(four)
  let four[0] = first_p1e
  let four[1] = first_p1eb
  let four[2] = first_p1
  let four[3] = first_p1b
  let close1 = vecmin(four)
  let four[0] = last_p1e
  let four[1] = last_p1eb
  let four[2] = last_p1
  let four[3] = last_p1b
  let open1 = vecmax(four)
  let four[0] = first_p2e
  let four[1] = first_p2eb
  let four[2] = first_p2
  let four[3] = first_p2b
  let close2 = vecmin(four)
  let opened = rise * open2 + (1 - rise) * open1
  let closing = rise * close1 + (1 - rise) * close2

  * early pair of each phase ahead of its late pair, at both edges
  let lead_p1 = (first_p1 lt first_p1b) * first_p1 + (first_p1 ge first_p1b) * first_p1b - ((last_p1e gt last_p1eb) * last_p1e + (last_p1e le last_p1eb) * last_p1eb)
  let lead_p2 = (first_p2 lt first_p2b) * first_p2 + (first_p2 ge first_p2b) * first_p2b - ((last_p2e gt last_p2eb) * last_p2e + (last_p2e le last_p2eb) * last_p2eb)
  let lead[g] = (lead_p1 lt lead_p2) * lead_p1 + (lead_p1 ge lead_p2) * lead_p2

  * control edges: a line that stays put in this gap stands in with the first slot's edge
  foreach sig strobe swap swapb bsq bsqb
    let moved = n_$sig gt 0
    let first_$sig = moved * first_$sig + (1 - moved) * first_middle
    let last_$sig = moved * last_$sig + (1 - moved) * last_middle
  end
  let six[0] = first_strobe
  let six[1] = first_latch_lv
  let six[2] = first_swap
  let six[3] = first_swapb
  let six[4] = first_bsq
  let six[5] = first_bsqb
  let control_first = vecmin(six)
  let six[0] = last_strobe
  let six[1] = last_latch_lv
  let six[2] = last_swap
  let six[3] = last_swapb
  let six[4] = last_bsq
  let six[5] = last_bsqb
  let control_last = vecmax(six)
  let after_open = control_first - opened
  let before_close = closing - control_last
  let margin[g] = (after_open lt before_close) * after_open + (after_open ge before_close) * before_close
  let slot1[g] = first_middle - first_clk
  let slot2[g] = closing - first_middle
  if rise eq 1
    let pulse[g/2] = last_strobe - first_strobe
  end
  let g = g + 1
end

let min_gap_ns = vecmin(margin) * 1e9
if missing eq 1
  let min_gap_ns = -1
end
let early_lead_ns = vecmin(lead) * 1e9
if early_lead_ns le 0
  let errors = errors + 1
end
let rise_slots = vector(4)
let fall_slots = vector(4)
let rise_slots2 = vector(4)
let fall_slots2 = vector(4)
let k = 0
while k lt 4
  let rise_slots[k] = slot1[2*k]
  let fall_slots[k] = slot1[2*k + 1]
  let rise_slots2[k] = slot2[2*k]
  let fall_slots2[k] = slot2[2*k + 1]
  let k = k + 1
end
let t_rise_ns = vecmin(rise_slots) * 1e9
let t_fall_ns = vecmin(fall_slots) * 1e9
let t2_rise_ns = vecmin(rise_slots2) * 1e9
let t2_fall_ns = vecmin(fall_slots2) * 1e9
let strobe_ns = vecmin(pulse) * 1e9
let strobe_max_ns = vecmax(pulse) * 1e9
if strobe_ns lt 2 or strobe_max_ns gt 30
  let errors = errors + 1
end

* one steady cycle, counted from the time vector
let cycle = (time ge 260u) * (time lt 385u)
let points_per_cycle = floor(mean(cycle) * length(cycle) + 0.5)

* supply current, trapezoids over three whole cycles
let span = (tnext gt 135u) * (tnext le 510u)
let supply = i(vdda)
let charge = (supply[1,nlast] + supply[0,nlast-1]) / 2 * step * span
let supply_ua = -mean(charge) * length(charge) / 375u * 1e6
let supply = i(vddd)
let charge = (supply[1,nlast] + supply[0,nlast-1]) / 2 * step * span
let vddd_supply_ua = -mean(charge) * length(charge) / 375u * 1e6

echo "min_gap_ns = $&min_gap_ns"
echo "early_lead_ns = $&early_lead_ns"
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "t2_rise_ns = $&t2_rise_ns"
echo "t2_fall_ns = $&t2_fall_ns"
echo "strobe_ns = $&strobe_ns"
echo "strobe_max_ns = $&strobe_max_ns"
echo "sequence_errors = $&errors"
echo "supply_ua = $&supply_ua"
echo "vddd_supply_ua = $&vddd_supply_ua"
echo "points_per_cycle = $&points_per_cycle"
.endc
.end
