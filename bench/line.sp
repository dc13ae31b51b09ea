* IREF100N core: untrimmed IOUT against supply, 1.08 to 1.32 V
.include $ROOT/netlist/iref_core.spice

* One run climbs a supply staircase. Each 60 mV step moves IOUT by well under 1%, so it settles
* much faster than a start from zero, and only the first plateau waits for the full start-up.
vsup vdd 0 pwl(0 0 10u 1.08 400u 1.08 401u 1.14 550u 1.14 551u 1.2 700u 1.2 701u 1.26 850u 1.26 851u 1.32 1000u 1.32)
vss vss 0 0
vmeas iout load 0
xcore vdd vss vss vss vss vss vss vdd vss vss iout itrim ihalf iref_core
xload load load vss vss sg13_lv_nmos w=2u l=4u

* A tighter truncation error than the default 7: the start-up's turn-on near VDD = 0.45 V
* stopped runs with 'Timestep too small' at ss and 0 C.
.options method=gear reltol=1e-4 trtol=3 rshunt=1e15
.save i(vmeas)

.control
tran 0.5u 1000u 0 4u uic
let iout = vector(5)
let supply_at = vector(5)

meas tran early0 avg i(vmeas) from=380u to=390u
meas tran late0 avg i(vmeas) from=390u to=400u
let iout[0] = abs(late0)
let supply_at[0] = 1.08
if abs(late0 - early0) > 1e-3 * abs(late0) or abs(late0) < 5e-9
  echo "line: IOUT not settled or not started at 1.08 V"
  let invalid = unsettled_run
end

meas tran early1 avg i(vmeas) from=530u to=540u
meas tran late1 avg i(vmeas) from=540u to=550u
let iout[1] = abs(late1)
let supply_at[1] = 1.14
if abs(late1 - early1) > 1e-3 * abs(late1) or abs(late1) < 5e-9
  echo "line: IOUT not settled or not started at 1.14 V"
  let invalid = unsettled_run
end

meas tran early2 avg i(vmeas) from=680u to=690u
meas tran late2 avg i(vmeas) from=690u to=700u
let iout[2] = abs(late2)
let supply_at[2] = 1.2
if abs(late2 - early2) > 1e-3 * abs(late2) or abs(late2) < 5e-9
  echo "line: IOUT not settled or not started at 1.2 V"
  let invalid = unsettled_run
end

meas tran early3 avg i(vmeas) from=830u to=840u
meas tran late3 avg i(vmeas) from=840u to=850u
let iout[3] = abs(late3)
let supply_at[3] = 1.26
if abs(late3 - early3) > 1e-3 * abs(late3) or abs(late3) < 5e-9
  echo "line: IOUT not settled or not started at 1.26 V"
  let invalid = unsettled_run
end

meas tran early4 avg i(vmeas) from=980u to=990u
meas tran late4 avg i(vmeas) from=990u to=1000u
let iout[4] = abs(late4)
let supply_at[4] = 1.32
if abs(late4 - early4) > 1e-3 * abs(late4) or abs(late4) < 5e-9
  echo "line: IOUT not settled or not started at 1.32 V"
  let invalid = unsettled_run
end

* regulation figure from bench/post.py, which reads line.dat
setscale supply_at
wrdata line.dat iout
let iout_1v2_na = iout[2] * 1e9
echo "iout_1v2_na = $&iout_1v2_na"
rusage time tranpoints rejected traniter
.endc
.end
