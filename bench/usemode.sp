IREF100N in use: TRIM_EN low from power-up, no reset pulse, clock stopped, code from the fuse pins
.include $ROOT/netlist/iref_core.spice
.include $ROOT/netlist/iref_macro.spice
* trtol 3 as in the core benches, where the start-up's turn-on near VDD = 0.45 V stopped runs
* with 'Timestep too small' at ss and 0 C with the default of 7. xtrtol keeps it at 3, where
* ngspice would lower it to 1 for the XSPICE devices.
.options method=gear reltol=1e-5 trtol=3 xtrtol=3 klu

* supply; RST_N follows the supply and is never pulsed, TRIM_EN and CLK stay low
* The ramps carry an extra corner at 5 us, on the same straight line, where the pins cross the
* bridges' VDD / 2. Its breakpoint keeps the steps short there: a step rejected after the logic
* has advanced stops the run with 'time reversal', since Icarus cannot step back, and at ss the
* run stopped so with KLU and trtol 3 together.
vdd vdd 0 pwl(0 0 5u {vdd/2} 10u {vdd})
rrst vdd rst 50
vlow low_src 0 0
rten low_src ten 50
rclk low_src clk 50

* fuse word 010110, so the code in use is 110110 (54)
vf5 f5 0 0
vf4 f4 0 pwl(0 0 5u {vdd/2} 10u {vdd})
vf3 f3 0 0
vf2 f2 0 pwl(0 0 5u {vdd/2} 10u {vdd})
vf1 f1 0 pwl(0 0 5u {vdd/2} 10u {vdd})
vf0 f0 0 0

* ITEST is tied to VSS in use
vtest itest 0 0

* macro with the trim logic co-simulated
vout iout load 0
xload load load 0 0 sg13_lv_nmos w=2u l=4u
xmacro vdd 0 iout itest code0 code1 code2 code3 code4 code5 cmp_en az rnd cmp iref_macro

* An unknown logic level reaches the macro as the comparator's on state (high on cmp_en, az, rnd)
* and as a set code bit, so any x left by power-up shows in IOUT.
ain [cmp f5 f4 f3 f2 f1 f0 ten rst clk] [d_cmp d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_ten d_rst d_clk] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
alogic [d_cmp d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_ten d_rst d_clk] [d_done d_rnd d_az d_en d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] trim_ctrl
.model trim_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_ctrl_cosim.vvp"]
aout [d_done d_rnd d_az d_en d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [done rnd az cmp_en code5 code4 code3 code2 code1 code0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=0.2n t_fall=0.2n

* the same macro with code 54 driven directly and the comparator held off
vdirect direct 0 pwl(0 0 5u {vdd/2} 10u {vdd})
vdout dout dload 0
xdload dload dload 0 0 sg13_lv_nmos w=2u l=4u
xdirect vdd 0 dout itest low_src direct direct low_src direct direct low_src low_src low_src dcmp iref_macro

.control
save v(vdd) i(vout) i(vdout) cmp_en code0 code1 code2 code3 code4 code5
* started with uic from every node at 0 V, as in the macro bench, with steps of up to 5 us once
* the core has settled
tran 1u 700u 0 5u uic
meas tran iuse avg i(vout) from=650u to=700u
meas tran idirect avg i(vdout) from=650u to=700u
meas tran iuse_early avg i(vout) from=550u to=600u
if abs(iuse - iuse_early) > 3e-3 * abs(iuse) or abs(iuse) < 5e-9
  echo "usemode: IOUT not settled or not started"
  let invalid = unsettled_run
end
let err_pct = abs(iuse - idirect) / abs(idirect) * 100
let iout_na = abs(iuse) * 1e9

* code on the pins at the end, and the comparator enable over the whole run
meas tran supply find v(vdd) at=699u
let half = supply / 2
let code = 0
let weight = 1
foreach bit code0 code1 code2 code3 code4 code5
  meas tran level find v($bit) at=699u
  if level > half
    let code = code + weight
  end
  let weight = weight * 2
end
let code_err = abs(code - 54)
meas tran en_max max v(cmp_en) from=1u to=700u
let cmp_en_mv = en_max * 1e3
echo "iout_na = $&iout_na"
echo "err_pct = $&err_pct"
echo "code = $&code"
echo "code_err = $&code_err"
echo "cmp_en_mv = $&cmp_en_mv"
rusage time tranpoints rejected traniter
.endc
.end
