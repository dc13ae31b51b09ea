* IREF100N core: untrimmed IOUT against supply, 1.08 to 1.32 V
.include $ROOT/netlist/iref_core.spice

vsup vdd 0 pwl(0 0 10u {supply})
vss vss 0 0
vmeas iout load 0
xcore vdd vss vss vss vss vss vss vdd vss vss iout itrim ihalf iref_core
xload load load vss vss sg13_lv_nmos w=2u l=4u

.param supply=1.2
.options method=gear reltol=1e-4
.save i(vmeas)

.control
let iout = vector(5)
let supply_at = vector(5)
let index = 0
foreach volts 1.08 1.14 1.2 1.26 1.32
  alterparam supply = $volts
  reset
  tran 0.5u 300u
  meas tran early avg i(vmeas) from=280u to=290u
  meas tran late avg i(vmeas) from=290u to=300u

  * a core still moving or stuck near zero gives no figure
  if abs(late - early) > 3e-3 * abs(late) or abs(late) < 5e-9
    echo "line: IOUT not settled or not started at $volts V"
    let invalid = unsettled_run
  end

  let const.iout[const.index] = abs(late)
  let const.supply_at[const.index] = $volts
  let const.index = const.index + 1
  destroy all
end

* regulation figure from bench/post.py, which reads line.dat
setplot const
setscale supply_at
wrdata line.dat iout
let iout_1v2_na = iout[2] * 1e9
echo "iout_1v2_na = $&iout_1v2_na"
.endc
.end
