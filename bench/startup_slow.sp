* IREF100N core: start-up from all nodes at 0 V on a 1 ms supply ramp
.include $ROOT/netlist/iref_core.spice

vsup vdd 0 pwl(0 0 1m {vdd})
vss vss 0 0
vmeas iout load 0
xcore vdd vss vss vss vss vss vss vdd vss vss iout itrim ihalf iref_core
xload load load vss vss sg13_lv_nmos w=2u l=4u

.options method=gear reltol=1e-4 rshunt=1e15
.save i(vmeas) vdd

.control
tran 0.1u 1.3m 0 3u uic
meas tran early avg i(vmeas) from=1.28m to=1.29m
meas tran final avg i(vmeas) from=1.29m to=1.3m
if abs(final - early) > 3e-3 * abs(final) or abs(final) < 5e-9
  echo "startup_slow: IOUT still moving at the end of the run"
  let invalid = unsettled_run
end
wrdata startup_slow.dat abs(i(vmeas)) v(vdd)
rusage time tranpoints rejected traniter
.endc
.end
