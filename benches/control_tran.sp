Integrators, comparator and phase generator from the level-shifted clock, time points a cycle
.include ../circuits/level_shifter.spice
.include ../circuits/phase_gen.spice
.include ../circuits/comparator.spice
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice

* supplies, bias and common-mode reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xrib1 vdda ib1 0 rppd w=0.5u l=48u b=49
xrib2 vdda ib2 0 rppd w=0.5u l=48u b=49
vcmsrc vcmsrc 0 1.2
rcm vcmsrc vcm 20k
xcvcm1 vcm 0 cap_cmim w=58u l=58u
xcvcm2 vcm 0 cap_cmim w=58u l=58u

* 8 kHz logic clock from a 200 Ohm driver with 5 ns edges, falling at 30 us + k*125 us
vclk clk_s 0 pulse({vddd} 0 30u 5n 5n {62.5u - 5n} 125u)
rclk clk_s clk 200
xlsclk vdda vddd 0 clk clk_hv clk_hvb level_shifter
cwclk clk_hv 0 20f  ; wire estimate

xphase vdda vddd 0 clk_hv bs p1 p1b p1e p1eb p2 p2b p2e p2eb strobe latch_lv swap swapb bsq bsqb phase_gen
xcomp vdda vddd 0 w2p w2n strobe bs bs_lv comparator

* front end stand-in: the pair swaps with SWAP behind 10 kOhm
bvl vls 0 v = 0.7 + 0.045 * v(swap) / {vdd}
bvr vrs 0 v = 0.745 - 0.045 * v(swap) / {vdd}
vel els 0 0
rvl vls vl 10k
rvr vrs vr 10k
rel els el 30

* integrator reset for the first cycle, released in its rising gap as the logic would
virst irsts 0 pwl(0 {vdd} 92.66u {vdd} 92.67u 0)
virstb irstbs 0 pwl(0 0 92.66u 0 92.67u {vdd})
rirst irsts irst 1k
rirstb irstbs irstb 1k

xint1 vdda 0 vl vr el vcm ib1 w1p w1n p1 p1b p1e p1eb p2 p2b p2e p2eb bsq bsqb irst irstb integrator1
xint2 vdda 0 vl vr el vcm ib2 w1p w1n w2p w2n p1 p1b p1e p1eb p2 p2b p2e p2eb bsq bsqb irst irstb integrator2

* routes between the blocks, as in the macro
cwvl vl 0 50f
cwvr vr 0 50f
cww1p w1p 0 20f
cww1n w1n 0 20f
cww2p w2p 0 20f
cww2n w2n 0 20f
cwp1 p1 0 100f
cwp1b p1b 0 100f
cwp1e p1e 0 100f
cwp1eb p1eb 0 100f
cwp2 p2 0 100f
cwp2b p2b 0 100f
cwp2e p2e 0 100f
cwp2eb p2eb 0 100f
cwstrobe strobe 0 30f
cwswap swap 0 60f  ; with the crossbar gates
cwswapb swapb 0 60f
cwbsq bsq 0 50f
cwbsqb bsqb 0 50f
cwbs bs 0 10f
cwlatch latch_lv 0 20f  ; with one logic input
cwbslv bs_lv 0 10f

* The CMFB nodes have no DC path, so the run starts from their settled levels.
.ic v(xint1.xota.vctl)=0.9 v(xint2.xota.vctl)=0.8 v(w1p)=1.2 v(w1n)=1.2 v(w2p)=1.2 v(w2n)=1.2

* the conversion's settings: no XSPICE device here, so trtol is set to the conversion's 1
.control
set num_threads=1
option reltol=2e-4 trtol=1 klu
save clk bs_lv w2p w2n
tran 20n 1000u 0 5u
rusage trantime traniter tranpoints

* five cycles from the rising clock edge at 342.5 us
let cycles = (time gt 342.5u) * (time le 967.5u)
let points_per_cycle = mean(cycles) * length(cycles) / 5
echo "points_per_cycle = $&points_per_cycle"
set wr_singlescale
set wr_vecnames
wrdata control.dat clk bs_lv
.endc
.end
