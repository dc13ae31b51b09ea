* IREF100N core: start-up from all nodes at 0 V on a 10 us and a 1 ms supply ramp
.include $ROOT/netlist/iref_core.spice

vsup vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0
vmeas iout load 0
xcore vdd vss vss vss vss vss vss vdd vss vss iout itrim ihalf iref_core
xload load load vss vss sg13_lv_nmos w=2u l=4u

.param ramp=10u
.options method=gear reltol=1e-4
.save i(vmeas)

.control
* fast ramp
tran 0.05u 100u uic
meas tran early avg i(vmeas) from=80u to=90u
meas tran final avg i(vmeas) from=90u to=100u
if abs(final - early) > 2e-3 * abs(final)
  echo "startup: IOUT still moving at the end of the fast-ramp run"
  let invalid = unsettled_run
end
let target = 0.9 * final
meas tran t90 when i(vmeas)=target rise=1
let t90_us = t90 * 1e6
let final_na = final * 1e9
echo "t90_us = $&t90_us"
echo "final_na = $&final_na"
destroy all

* slow ramp
alterparam ramp=1m
reset
tran 0.5u 1.1m uic
meas tran slow_early avg i(vmeas) from=1.08m to=1.09m
meas tran slow_final avg i(vmeas) from=1.09m to=1.1m
if abs(slow_final - slow_early) > 2e-3 * abs(slow_final)
  echo "startup: IOUT still moving at the end of the slow-ramp run"
  let invalid = unsettled_run
end
let slow_target = 0.9 * slow_final
meas tran t90_slow when i(vmeas)=slow_target rise=1
let t90_slow_us = t90_slow * 1e6
echo "t90_slow_us = $&t90_slow_us"
.endc
.end
