Phase generator sequence and non-overlap gaps
.include ../circuits/phase_gen.spice

vdda vdda 0 {vdd}

* level-shifted clock and reset, and a comparator bit that changes in the rising gap
vclk clk_s 0 pulse(0 {vdd} 10u 5n 5n 62.5u 125u)
rclk clk_s clk 2k
vrst rst_s 0 pwl(0 {vdd} 72.5u {vdd} 72.505u 0 197.5u 0 197.505u {vdd} 322.5u {vdd} 322.505u 0)
rrst rst_s rst 2k
vbs bs_s 0 pwl(0 0 11u 0 11.005u {vdd} 136u {vdd} 136.005u 0 386u 0 386.005u {vdd})
rbs bs_s bs 2k

xdut vdda 0 clk rst bs p1 p1b p1e p1eb p2 p2b p2e p2eb strobe latch swap bsq bsqb irst irstb phase_gen

* switch gate loads: integrator banks on the phases, comparator on STROBE, seven steering cells on LATCH and SWAP
xcp1 p1 0 cap_cmim w=26u l=26u  ; 1 pF
xcp1b p1b 0 cap_cmim w=26u l=26u
xcp2 p2 0 cap_cmim w=26u l=26u
xcp2b p2b 0 cap_cmim w=26u l=26u
xcp1e p1e 0 cap_cmim w=18u l=18u  ; 0.5 pF
xcp1eb p1eb 0 cap_cmim w=18u l=18u
xcp2e p2e 0 cap_cmim w=18u l=18u
xcp2eb p2eb 0 cap_cmim w=18u l=18u
xcstb strobe 0 cap_cmim w=12u l=12u  ; 0.2 pF
xclat latch 0 cap_cmim w=14u l=14u  ; 0.3 pF
xcswap swap 0 cap_cmim w=14u l=14u
xcbsq bsq 0 cap_cmim w=12u l=12u
xcbsqb bsqb 0 cap_cmim w=12u l=12u
xcirst irst 0 cap_cmim w=12u l=12u
xcirstb irstb 0 cap_cmim w=12u l=12u

.control
set num_threads=1
save vdda i(vdda) p1 p1b p1e p1eb p2 p2b p2e p2eb strobe latch swap bsq bsqb irst irstb xdut.bqe
tran 5n 460u 0 20n
let vh = v(vdda)[0]/2
let gaps = vector(30)
let n = 0
let errors = 0

* rising gaps of cycles 1 to 3
foreach tr 135u 260u 385u
  let t0 = $tr - 20n
  meas tran m_a1 when v(p2e)=vh fall=1 td=$&t0
  meas tran m_a2 when v(p2eb)=vh rise=1 td=$&t0
  meas tran m_b1 when v(p2)=vh fall=1 td=$&t0
  meas tran m_b2 when v(p2b)=vh rise=1 td=$&t0
  meas tran m_c1 when v(strobe)=vh rise=1 td=$&t0
  meas tran m_c2 when v(latch)=vh rise=1 td=$&t0
  meas tran m_c3 when v(latch)=vh fall=1 td=$&t0
  meas tran m_c4 when v(irst)=vh cross=1 td=$&t0
  meas tran m_c5 when v(irstb)=vh cross=1 td=$&t0
  meas tran m_d1 when v(p1e)=vh rise=1 td=$&t0
  meas tran m_d2 when v(p1eb)=vh fall=1 td=$&t0
  meas tran m_e1 when v(p1)=vh rise=1 td=$&t0
  meas tran m_e2 when v(p1b)=vh fall=1 td=$&t0
  let open_early = (m_a1+m_a2+abs(m_a1-m_a2))/2
  let first = vector(4)
  let last = vector(4)
  let first[0] = m_c1
  let first[1] = m_c2
  let first[2] = (m_c4+m_c5-abs(m_c4-m_c5))/2
  let first[3] = m_c2
  let last[0] = m_c3
  let last[1] = (m_c4+m_c5+abs(m_c4-m_c5))/2
  let last[2] = m_c3
  let last[3] = m_c3
  if $tr gt 200u
    meas tran m_c6 when v(swap)=vh fall=1 td=$&t0
    let first[3] = m_c6
    let last[3] = m_c6
  end
  let open_main = (m_b1+m_b2+abs(m_b1-m_b2))/2
  let close_early = (m_d1+m_d2-abs(m_d1-m_d2))/2
  let close_main = (m_e1+m_e2-abs(m_e1-m_e2))/2
  let gaps[n] = open_main - open_early
  let gaps[n+1] = vecmin(first) - open_main
  let gaps[n+2] = close_early - vecmax(last)
  let gaps[n+3] = close_main - close_early
  let n = n + 4
end

* falling gaps of cycles 1 to 3
foreach tf 197.5u 322.5u 447.5u
  let t0 = $tf - 20n
  meas tran m_a1 when v(p1e)=vh fall=1 td=$&t0
  meas tran m_a2 when v(p1eb)=vh rise=1 td=$&t0
  meas tran m_b1 when v(p1)=vh fall=1 td=$&t0
  meas tran m_b2 when v(p1b)=vh rise=1 td=$&t0
  meas tran m_c1 when v(xdut.bqe)=vh rise=1 td=$&t0
  meas tran m_c2 when v(xdut.bqe)=vh fall=1 td=$&t0
  meas tran m_d1 when v(p2e)=vh rise=1 td=$&t0
  meas tran m_d2 when v(p2eb)=vh fall=1 td=$&t0
  meas tran m_e1 when v(p2)=vh rise=1 td=$&t0
  meas tran m_e2 when v(p2b)=vh fall=1 td=$&t0
  let last = m_c2
  let tend = $tf + 5u
  if $tf lt 400u
    meas tran m_s1 when v(swap)=vh rise=1 td=$&t0
    let last = (m_c2+m_s1+abs(m_c2-m_s1))/2
    if $tf lt 300u
      meas tran m_q1 when v(bsq)=vh fall=1 td=$&t0
      meas tran m_q2 when v(bsqb)=vh rise=1 td=$&t0
      let bsq_margin_ns = (m_s1 - (m_q1+m_q2+abs(m_q1-m_q2))/2)*1e9
      if bsq_margin_ns le 0
        let errors = errors + 1
      end
    end
  else
    meas tran m_s2 max v(swap) from=$&t0 to=$&tend
    if m_s2 gt vh
      let errors = errors + 1
    end
  end
  let open_early = (m_a1+m_a2+abs(m_a1-m_a2))/2
  let open_main = (m_b1+m_b2+abs(m_b1-m_b2))/2
  let close_early = (m_d1+m_d2-abs(m_d1-m_d2))/2
  let close_main = (m_e1+m_e2-abs(m_e1-m_e2))/2
  let gaps[n] = open_main - open_early
  let gaps[n+1] = m_c1 - open_main
  let gaps[n+2] = close_early - last
  let gaps[n+3] = close_main - close_early
  let n = n + 4
end

let used = gaps[0,n-1]
let min_gap_ns = vecmin(used)*1e9
echo "min_gap_ns = $&min_gap_ns"
echo "swap_bsq_margin_ns = $&bsq_margin_ns"
echo "swap_after_bsq_errors = $&errors"

meas tran m_supply avg i(vdda) from=135u to=385u
let supply_ua = -m_supply*1e6
echo "supply_ua = $&supply_ua"
.endc
.end
