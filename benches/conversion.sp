Tobel-Therm conversion: whole circuit and control logic, the first 128 counted cycles
.include ../circuits/tobel_therm.spice

.param vdd=3.3 vddd=1.2
* The counted cycles start at the third rising edge after the release, so the run ends 75 us
* after the edge that closes the 128th.
.param period=125u release=200u cycles=131

* reltol 2e-4 gave the same bits as 1e-4, and w1 and w2 within microvolts, over 19 counted
* cycles at tt (make tolerance_check, which runs the deck at both values)
.param reltol_tran=2e-4
.csparam reltol_tran={reltol_tran}

* supplies through their source impedance, with the SoC's decoupling
vdda vdda_in 0 {vdd}
rdda vdda_in vdda 2
cdda vdda 0 1n
vddd vddd_in 0 {vddd}
rddd vddd_in vddd 2
cddd vddd 0 1n

* 8 kHz clock and reset from the SoC, 200 Ohm drivers with 5 ns edges
vclk clk_in 0 pulse(0 {vddd} 0 5n 5n {period/2 - 5n} {period})
rclk clk_in clk 200
vrst rst_in 0 pwl(0 0 {release} 0 {release + 5n} {vddd})
rrst rst_in rst_n 200

* control logic in Icarus; vectors are written most significant bit first
aadc [latch_lv bs_lv rst_n clk] [d_latch d_bs d_rst d_clk] to_logic
acos [d_latch d_bs d_rst d_clk] [d_frame d_bs_out d_int_rst d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0] null control
adac [d_frame d_bs_out d_int_rst d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0] [frame bs_out int_rst_d p6_d p5_d p4_d p3_d p2_d p1_d p0_d] from_logic
.model to_logic adc_bridge(in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p)
.model from_logic dac_bridge(out_low=0 out_high={vddd} t_rise=200p t_fall=200p)
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/tobel_therm_cosim.vvp"]

* The logic's output cells drive the level shifters through their own output resistance.
rint_rst int_rst_d int_rst 2k
rp0 p0_d p0 2k
rp1 p1_d p1 2k
rp2 p2_d p2 2k
rp3 p3_d p3 2k
rp4 p4_d p4 2k
rp5 p5_d p5 2k
rp6 p6_d p6 2k

xdut vdda 0 vddd 0 clk int_rst p0 p1 p2 p3 p4 p5 p6 bs_lv latch_lv tobel_therm

* the SoC's inputs on the macro's outputs
cbs bs_lv 0 10f
clatch latch_lv 0 10f
cframe frame 0 10f
cbsout bs_out 0 10f

* Every node starts at 0 V with the supplies already at their corner values, a state that holds
* at every corner, so the bias and the common-mode loops start up inside the run.
* bias_startup covers the supply ramps and the zero-current state.
.ic v(vdda)={vdd} v(vddd)={vddd}
* Between the clock edges only slow settling remains, so a 5 us tmax costs no accuracy there and
* saves about 90 time points a cycle against 1 us.
.tran 20n {release + cycles*period} 0 5u uic

.control
set num_threads=1
set reltol_tran = "$&reltol_tran"
option reltol=$reltol_tran klu
save clk frame bs_out vdda#branch xdut.vcm xdut.vl xdut.vr xdut.el xdut.p1 xdut.p1e xdut.p2 xdut.p2e xdut.strobe xdut.swap xdut.bsq xdut.irst xdut.s0 xdut.s1 xdut.s2 xdut.s3 xdut.s4 xdut.s5 xdut.s6 xdut.sb0 xdut.sb1 xdut.sb2 xdut.sb3 xdut.sb4 xdut.sb5 xdut.sb6 xdut.irstb xdut.w1p xdut.w1n xdut.w2p xdut.w2n
run
rusage trantime traniter tranpoints
let idd = vdda#branch
let vl = v(xdut.vl)
let vr = v(xdut.vr)
let el = v(xdut.el)
let p1 = v(xdut.p1)
let p1e = v(xdut.p1e)
let p2 = v(xdut.p2)
let p2e = v(xdut.p2e)
let strobe = v(xdut.strobe)
let swap = v(xdut.swap)
let bsq = v(xdut.bsq)
let irst = v(xdut.irst)
let s0 = v(xdut.s0)
let s1 = v(xdut.s1)
let s2 = v(xdut.s2)
let s3 = v(xdut.s3)
let s4 = v(xdut.s4)
let s5 = v(xdut.s5)
let s6 = v(xdut.s6)
let sb0 = v(xdut.sb0)
let sb1 = v(xdut.sb1)
let sb2 = v(xdut.sb2)
let sb3 = v(xdut.sb3)
let sb4 = v(xdut.sb4)
let sb5 = v(xdut.sb5)
let sb6 = v(xdut.sb6)
let irstb = v(xdut.irstb)
let vcm = v(xdut.vcm)
let w1p = v(xdut.w1p)
let w1n = v(xdut.w1n)
let w2p = v(xdut.w2p)
let w2n = v(xdut.w2n)
set wr_vecnames
set wr_singlescale
wrdata conversion.dat clk frame bs_out vl vr el idd p1 p1e p2 p2e strobe swap bsq irst irstb s0 s1 s2 s3 s4 s5 s6 sb0 sb1 sb2 sb3 sb4 sb5 sb6 w1p w1n w2p w2n vcm
.endc
.end
