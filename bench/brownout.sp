* IREF100N core: brownout, VDD from its value down to 0.4 V for 20 us and back, 1 us edges
.include $ROOT/netlist/iref_core.spice

vsup vdd 0 pwl(0 0 10u {vdd} 200u {vdd} 201u 0.4 221u 0.4 222u {vdd})
vss vss 0 0
vmeas iout load 0
xcore vdd vss vss vss vss vss vss vdd vss vss iout itrim ihalf iref_core
xload load load vss vss sg13_lv_nmos w=2u l=4u

.options method=gear reltol=1e-4 rshunt=1e15
.save i(vmeas) vdd

.control
tran 0.05u 500u 0 0.3u uic
meas tran early avg i(vmeas) from=480u to=490u
meas tran final avg i(vmeas) from=490u to=500u
if abs(final - early) > 3e-3 * abs(final) or abs(final) < 5e-9
  echo "brownout: IOUT still moving at the end of the run"
  let invalid = unsettled_run
end
wrdata brownout.dat abs(i(vmeas)) v(vdd)
.endc
.end
