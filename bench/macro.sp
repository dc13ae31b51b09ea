IREF100N whole macro: power-up, SAR trim against the forced test current, delivery into the load
.include $ROOT/netlist/iref_core.spice
.include $ROOT/netlist/iref_macro.spice
* reltol 1e-5: at 1e-4 some mismatch samples stop with 'timestep too small' on the test pin
* about 10 us after the comparator turns on, and no abstol, trtol or gmin setting cured that.
* The nominal run at tt stops so at 188.8 us, in the pin swing after turn-on.
* trtol 3 as in the core benches, where the start-up's turn-on near VDD = 0.45 V stopped runs
* at ss and 0 C with the default of 7. ngspice lowers trtol to 1 in a deck with XSPICE devices
* unless xtrtol is set, so this deck ran at 1 until xtrtol=3 came in. KLU instead of Sparse for
* the 4,070 equations.
.options method=gear reltol=1e-5 trtol=3 xtrtol=3 klu

* supply and tester pins
vdd vdd 0 pwl(0 0 10u {vdd})
* CLK stays a pin source: its edge breakpoints keep the steps short where the logic advances.
* Icarus cannot step back, and with a clock from a d_osc a rejected step at the edge at 150 us
* stopped the run with 'time reversal' at ss and ff.
vclk clk_src 0 pulse(0 {vdd} 0 20n 20n 24.98u 50u)
vrst rst_src 0 pwl(0 0 15u 0 15.02u {vdd})
vten ten_src 0 pwl(0 0 20u 0 20.02u {vdd})
rclk clk_src clk 50
rrst rst_src rst 50
rten ten_src ten 50
vfuse fuse 0 0

* tester current: 100 nA with 10 Gohm and 20 pF beside it, metered into the pin
iforce 0 tester 100n
rtester tester 0 10g
ctester tester 0 20p
vforce tester itest 0

* channel load
vout iout load 0
xload load load 0 0 sg13_lv_nmos w=2u l=4u

xmacro vdd 0 iout itest code0 code1 code2 code3 code4 code5 cmp_en az rnd cmp iref_macro

* trim logic, co-simulated; bridges switch at VDD / 2 with a standard cell's edges
ain [cmp fuse fuse fuse fuse fuse fuse ten rst clk] [d_cmp d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_ten d_rst d_clk] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
alogic [d_cmp d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_ten d_rst d_clk] [d_done d_rnd d_az d_en d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] trim_ctrl
.model trim_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_ctrl_cosim.vvp"]
aout [d_done d_rnd d_az d_en d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [done rnd az cmp_en code5 code4 code3 code2 code1 code0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=0.2n t_fall=0.2n

.control
save i(vout) i(vforce) done code0 code1 code2 code3 code4 code5
* Started with uic from every node at 0 V, which the ramp from 0 V implies; an operating
* point at t = 0 converged only through the transient fallback. Steps are held to 1 us: with
* 5 us the run at ff, 27 C and 1.08 V stopped at 212 us while the pin settled after turn-on.
tran 1u 900u uic
wrdata macro.dat i(vout) i(vforce) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
rusage time tranpoints rejected traniter
.endc
.end
