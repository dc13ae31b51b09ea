* IREF100N core: brownout, VDD from its value down to 0.4 V for 20 us and back, 1 us edges
.include $ROOT/netlist/iref_core.spice

* The ramp and both edges are cut into 0.25 us pieces, whose breakpoints keep the step short
* while the supply moves and let it grow to 2 us elsewhere.
vsup vdd 0 pwl(
+ 0u 0 0.25u {0.025*vdd} 0.5u {0.05*vdd} 0.75u {0.075*vdd} 1u {0.1*vdd} 1.25u {0.125*vdd}
+ 1.5u {0.15*vdd} 1.75u {0.175*vdd} 2u {0.2*vdd} 2.25u {0.225*vdd} 2.5u {0.25*vdd} 2.75u {0.275*vdd}
+ 3u {0.3*vdd} 3.25u {0.325*vdd} 3.5u {0.35*vdd} 3.75u {0.375*vdd} 4u {0.4*vdd} 4.25u {0.425*vdd}
+ 4.5u {0.45*vdd} 4.75u {0.475*vdd} 5u {0.5*vdd} 5.25u {0.525*vdd} 5.5u {0.55*vdd} 5.75u {0.575*vdd}
+ 6u {0.6*vdd} 6.25u {0.625*vdd} 6.5u {0.65*vdd} 6.75u {0.675*vdd} 7u {0.7*vdd} 7.25u {0.725*vdd}
+ 7.5u {0.75*vdd} 7.75u {0.775*vdd} 8u {0.8*vdd} 8.25u {0.825*vdd} 8.5u {0.85*vdd} 8.75u {0.875*vdd}
+ 9u {0.9*vdd} 9.25u {0.925*vdd} 9.5u {0.95*vdd} 9.75u {0.975*vdd} 10u {vdd}
+ 200u {vdd} 200.25u {vdd - 0.25*(vdd - 0.4)} 200.5u {vdd - 0.5*(vdd - 0.4)} 200.75u {vdd - 0.75*(vdd - 0.4)} 201u 0.4
+ 221u 0.4 221.25u {0.4 + 0.25*(vdd - 0.4)} 221.5u {0.4 + 0.5*(vdd - 0.4)} 221.75u {0.4 + 0.75*(vdd - 0.4)} 222u {vdd})
vss vss 0 0
vmeas iout load 0
xcore vdd vss vss vss vss vss vss vdd vss vss iout itrim ihalf iref_core
xload load load vss vss sg13_lv_nmos w=2u l=4u

* 'Timestep too small' stopped the run near 9.4 us in the ramp at ss and 0 C with reltol 1e-4 and
* the default trtol, and at the dip's falling edge at ff and 70 C with reltol 1e-4 and trtol 3
.options method=gear reltol=1e-5 trtol=3 rshunt=1e15
.save i(vmeas) vdd

.control
tran 0.05u 500u 0 2u uic
meas tran early avg i(vmeas) from=480u to=490u
meas tran final avg i(vmeas) from=490u to=500u
if abs(final - early) > 3e-3 * abs(final) or abs(final) < 5e-9
  echo "brownout: IOUT still moving at the end of the run"
  let invalid = unsettled_run
end
wrdata brownout.dat abs(i(vmeas)) v(vdd)
rusage time tranpoints rejected traniter
.endc
.end
