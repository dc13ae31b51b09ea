* IREF100N core: untrimmed IOUT over 0 to 70 C at the reset code
.include $ROOT/netlist/iref_core.spice

vsup vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vmeas iout load 0
xcore vdd vss vss vss vss vss vss vdd vss vss iout itrim ihalf iref_core
xload load load vss vss sg13_lv_nmos w=2u l=4u

* A tighter truncation error than the default 7: the start-up's turn-on near VDD = 0.45 V
* stopped runs with 'Timestep too small' at ss and 0 C.
.options method=gear reltol=1e-4 trtol=3 rshunt=1e15
.save i(vmeas)

.control
let iout = vector(9)
let celsius_at = vector(9)
let index = 0
* The truncation error sets the steps of the start-up. Once the core has settled, a 4 us
* maximum step still leaves points in every 10 us window of the meas lines. With uic the run
* starts from 0 V everywhere, the state at VDD = 0 that the initial operating point found
* after gmin and source stepping at ff.
foreach celsius 0 10 20 27 30 40 50 60 70
  option temp = $celsius
  tran 0.5u 300u 0 4u uic
  meas tran early avg i(vmeas) from=180u to=190u
  meas tran late avg i(vmeas) from=290u to=300u

  * a core still moving over the last 100 us or stuck near zero gives no figure
  if abs(late - early) > 3e-3 * abs(late) or abs(late) < 5e-9
    echo "tc: IOUT not settled or not started at $celsius C"
    let invalid = unsettled_run
  end

  let const.iout[const.index] = abs(late)
  let const.celsius_at[const.index] = $celsius
  let const.index = const.index + 1
  destroy all
end

* box figure from bench/post.py, which reads tc.dat
setplot const
setscale celsius_at
wrdata tc.dat iout
let iout_0c_na = iout[0] * 1e9
let iout_27c_na = iout[3] * 1e9
let iout_70c_na = iout[8] * 1e9
echo "iout_0c_na = $&iout_0c_na"
echo "iout_27c_na = $&iout_27c_na"
echo "iout_70c_na = $&iout_70c_na"
rusage time tranpoints rejected traniter
.endc
.end
