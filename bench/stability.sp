* IREF100N core: return ratio of the bias loop and of the cell loop, each broken at its operating point
.include $ROOT/netlist/iref_core.spice

* A closed copy of the core starts up on a supply ramp and settles. Its pb and fb voltages then
* hold the broken copy below at the same operating point, so no DC solve has to find the running
* state of a self-biased circuit (a bare solve lands in the zero-current state or a high one).
vramp vddc 0 pwl(0 0 10u {vdd})
vmeasc ioutc loadc 0
xcore vddc vss vss vss vss vss vss vddc vss vss ioutc itrimc ihalfc iref_core
xloadc loadc loadc vss vss sg13_lv_nmos w=2u l=4u

* broken copy, start-up left out (its kick gates rest at VSS once the core runs)
* The bias loop opens between the mirror diode (pb) and the M2 cascode drain (pd), the cell loop
* between fb (M6's drain and the follower's gate) and the trim mirror's fb output (fbdrive). The
* loop of M6, the follower and g stays inside the cell, so held fb folds it into the load; the
* cellstep bench shows its damping. A source drives each diode
* node and another holds the far side at the same voltage; the return ratio is the current
* returned into the holding source over the current the driving source delivers.
* Every source of the broken copy carries a zero PWL, so that copy sits unpowered through the
* transient (it only slows the run down) and takes its DC value in the operating point.
vsup vdd 0 dc {vdd} pwl(0 0 1 0)
vss vss 0 0
vcode c5 0 dc {vdd} pwl(0 0 1 0)
vmeas iout load 0
xload load load vss vss sg13_lv_nmos w=2u l=4u
xbmul vdd vss vb pb pd bmul
xcell vdd vss vb pg fb g stcell
xdac vdd vss pg fbdrive vss vss vss vss vss c5 vss vss iout itrim ihalf trimdac

.param hold_pb=0.6 hold_fb=0.35 guess_vb=0.5 guess_pg=0.9
vpb pb 0 dc {hold_pb} ac 1 pwl(0 0 1 0)
vpd pd 0 dc {hold_pb} ac 0 pwl(0 0 1 0)
vfb fb 0 dc {hold_fb} ac 0 pwl(0 0 1 0)
vfbd fbdrive 0 dc {hold_fb} ac 0 pwl(0 0 1 0)
.nodeset v(vb)={guess_vb} v(pg)={guess_pg}

* A tighter truncation error than the default 7: the start-up's turn-on near VDD = 0.45 V
* stopped runs with 'Timestep too small' at ss and 0 C.
.options method=gear reltol=1e-4 trtol=3 rshunt=1e12
.save i(vmeasc) v(xcore.pb) v(xcore.fb) v(xcore.vb) v(xcore.pg) i(vmeas) i(vpb) i(vpd) i(vfb) i(vfbd)

.control
let tran_na = 0
let op_na = 0
let bias_db = 0
let cell_db = 0

tran 0.5u 400u 0 4u uic
meas tran settled_pb avg v(xcore.pb) from=390u to=400u
meas tran settled_fb avg v(xcore.fb) from=390u to=400u
meas tran settled_vb avg v(xcore.vb) from=390u to=400u
meas tran settled_pg avg v(xcore.pg) from=390u to=400u
meas tran settled_iout avg i(vmeasc) from=390u to=400u
let const.tran_na = settled_iout * 1e9
alterparam hold_pb = $&settled_pb
alterparam hold_fb = $&settled_fb
alterparam guess_vb = $&settled_vb
alterparam guess_pg = $&settled_pg
* reset starts ngspice's counts again, so the transient's are printed here
rusage time tranpoints rejected traniter
destroy all
reset

* Every ac analysis solves its own operating point, and the load's drain current still holds
* it afterwards, so no separate op is run for IOUT.
ac dec 20 1 1g
let bias_ratio = db(i(vpd) / i(vpb))
let const.bias_db = vecmax(bias_ratio)
let const.op_na = @n.xload.nsg13_lv_nmos[ids] * 1e9
destroy all

alter vpb ac = 0
alter vfb ac = 1
ac dec 20 1 1g
let cell_ratio = db(i(vfbd) / i(vfb))
let const.cell_db = vecmax(cell_ratio)

setplot const
echo "iout_tran_na = $&tran_na"
echo "iout_op_na = $&op_na"

* a broken copy away from the settled state gives no figure
if abs(op_na - tran_na) > 0.02 * abs(tran_na) or abs(tran_na) < 30
  echo "stability: operating point is not the running state"
  let invalid = zero_current_state
end

let loop_db = bias_db
if cell_db > bias_db
  let loop_db = cell_db
end
echo "bias_db = $&bias_db"
echo "cell_db = $&cell_db"
echo "loop_db = $&loop_db"
rusage time tranpoints rejected traniter
.endc
.end
