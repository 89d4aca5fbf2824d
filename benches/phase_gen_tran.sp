Phase generator sequence, gap margins and time points
.include ../circuits/phase_gen.spice

vdda vdda 0 {vdd}

* level-shifted clock and reset, comparator bit
* Each source sits behind the output resistance of the inverter that drives it on chip.
* BS moves 150 ns after a rising clock edge and RST_HV moves once inside a falling gap, where IRST must ignore it.
vclk clk_s 0 pulse(0 {vdd} 10u 2n 2n 62.5u 125u)
rclk clk_s clk 2k
vrst rst_s 0 pwl(0 {vdd} 135.005u {vdd} 135.007u 0 322.6u 0 322.602u {vdd} 510.005u {vdd} 510.007u 0)
rrst rst_s rst 2k
vbs bs_s 0 pwl(0 0 10.15u 0 10.152u {vdd} 135.15u {vdd} 135.152u 0 385.15u 0 385.152u {vdd})
rbs bs_s bs 2k

xdut vdda 0 clk rst bs p1 p1b p1e p1eb p2 p2b p2e p2eb strobe latch swap swapb bsq bsqb irst irstb phase_gen

* phase lines: 10 to 20 switch gates and about 100 fF of wire each
cp1 p1 0 200f  ; gate and wire load
cp1b p1b 0 200f  ; gate and wire load
cp1e p1e 0 200f  ; gate and wire load
cp1eb p1eb 0 200f  ; gate and wire load
cp2 p2 0 200f  ; gate and wire load
cp2b p2b 0 200f  ; gate and wire load
cp2e p2e 0 200f  ; gate and wire load
cp2eb p2eb 0 200f  ; gate and wire load

* comparator tail and reset devices, seven steering latches, crossbar gates
cstrobe strobe 0 100f  ; gate and wire load
clatch latch 0 80f  ; gate and wire load
cswap swap 0 70f  ; gate and wire load
cswapb swapb 0 70f  ; gate and wire load

* bit select and reset switches of both integrators
cbsq bsq 0 70f  ; gate and wire load
cbsqb bsqb 0 70f  ; gate and wire load
cirst irst 0 60f  ; gate and wire load
cirstb irstb 0 60f  ; gate and wire load

.control
set num_threads=1
save vdda i(vdda) clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe latch swap swapb bsq bsqb irst irstb
tran 1n 575u 0 1u uic

let vh = v(vdda)[0]/2
let npts = length(time)
let nlast = npts - 1
let tnext = time[1,nlast]

* crossing marks of every line, one entry a time step, with the crossing time interpolated
let step = tnext - time[0,nlast-1]
foreach sig clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe latch swap swapb bsq bsqb irst irstb
  let high = v($sig) gt vh
  let x_$sig = abs(high[1,nlast] - high[0,nlast-1])
  let before = v($sig)[0,nlast-1]
  let rise_by = v($sig)[1,nlast] - before + (1 - x_$sig) * 10 * vh
  let t_$sig = time[0,nlast-1] + (vh - before) * step / rise_by
end

* gaps in order: rising 1, falling 1, and so on to falling 4
compose gap_start values 135u 197.5u 260u 322.5u 385u 447.5u 510u 572.5u
compose is_rise values 1 0 1 0 1 0 1 0
compose want_latch values 2 0 2 0 2 0 2 0
compose want_swap values 0 1 1 1 1 0 0 0
compose want_bsq values 0 1 0 0 0 1 0 0
compose want_irst values 1 0 0 0 1 0 1 0
compose after_swap values 0 1 0 1 0 0 0 0
compose after_bsq values 1 0 0 0 0 1 1 1
compose after_irst values 0 0 0 0 1 1 0 0

let errors = 0
let missing = 0
let margin = vector(8)
let lead = vector(8)
let slot1 = vector(8)
let slot2 = vector(8)
let pulse = vector(4)
let four = vector(4)
let eight = vector(8)
let g = 0
while g lt 8
  let rise = is_rise[g]
  let win = (tnext ge gap_start[g] - 50n) * (tnext lt gap_start[g] + 1.5u)
  let later = (time ge gap_start[g] + 2u) * (time lt gap_start[g] + 3u)

  * crossings of each line inside the gap, and its level after it
  foreach sig clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe latch swap swapb bsq bsqb irst irstb
    let hits = x_$sig * win
    let n_$sig = floor(mean(hits) * length(hits) + 0.5)
    let first_$sig = vecmin(t_$sig * hits + (1 - hits))
    let last_$sig = vecmax(t_$sig * hits)
    let level_$sig = mean((v($sig) gt vh) * later) / mean(later)
  end

  * sequence
  foreach sig clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe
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
  if abs(level_strobe - rise) gt 0.01
    let errors = errors + 1
  end
  if n_latch ne want_latch[g]
    let errors = errors + 1
  end
  if n_swap ne want_swap[g] or n_swapb ne want_swap[g]
    let errors = errors + 1
  end
  if n_bsq ne want_bsq[g] or n_bsqb ne want_bsq[g]
    let errors = errors + 1
  end
  if n_irst ne want_irst[g] or n_irstb ne want_irst[g]
    let errors = errors + 1
  end
  if abs(level_swap - after_swap[g]) + abs(level_swapb + after_swap[g] - 1) gt 0.02
    let errors = errors + 1
  end
  if abs(level_bsq - after_bsq[g]) + abs(level_bsqb + after_bsq[g] - 1) gt 0.02
    let errors = errors + 1
  end
  if abs(level_irst - after_irst[g]) + abs(level_irstb + after_irst[g] - 1) gt 0.02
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

  * control edges: a line that stays put in this gap stands in with the strobe edge
  foreach sig strobe latch swap swapb bsq bsqb irst irstb
    let moved = n_$sig gt 0
    let first_$sig = moved * first_$sig + (1 - moved) * first_strobe
    let last_$sig = moved * last_$sig + (1 - moved) * last_strobe
  end
  let eight[0] = first_strobe
  let eight[1] = first_latch
  let eight[2] = first_swap
  let eight[3] = first_swapb
  let eight[4] = first_bsq
  let eight[5] = first_bsqb
  let eight[6] = first_irst
  let eight[7] = first_irstb
  let control_first = vecmin(eight)
  let eight[0] = last_strobe
  let eight[1] = last_latch
  let eight[2] = last_swap
  let eight[3] = last_swapb
  let eight[4] = last_bsq
  let eight[5] = last_bsqb
  let eight[6] = last_irst
  let eight[7] = last_irstb
  let control_last = vecmax(eight)
  let after_open = control_first - opened
  let before_close = closing - control_last
  let margin[g] = (after_open lt before_close) * after_open + (after_open ge before_close) * before_close
  let slot1[g] = first_strobe - first_clk
  let slot2[g] = closing - first_strobe
  if rise eq 1
    let pulse[g/2] = last_latch - first_latch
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
let latch_ns = vecmin(pulse) * 1e9
let latch_max_ns = vecmax(pulse) * 1e9
if latch_ns lt 5 or latch_max_ns gt 30
  let errors = errors + 1
end

* one steady cycle, counted from the time vector
let cycle = (time ge 260u) * (time lt 385u)
let points_per_cycle = floor(mean(cycle) * length(cycle) + 0.5)

* supply current, trapezoids over three whole cycles
let supply = i(vdda)
let span = (tnext gt 135u) * (tnext le 510u)
let charge = (supply[1,nlast] + supply[0,nlast-1]) / 2 * step * span
let supply_ua = -mean(charge) * length(charge) / 375u * 1e6

echo "min_gap_ns = $&min_gap_ns"
echo "early_lead_ns = $&early_lead_ns"
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "t2_rise_ns = $&t2_rise_ns"
echo "t2_fall_ns = $&t2_fall_ns"
echo "latch_ns = $&latch_ns"
echo "latch_max_ns = $&latch_max_ns"
echo "sequence_errors = $&errors"
echo "supply_ua = $&supply_ua"
echo "points_per_cycle = $&points_per_cycle"
.endc
.end
