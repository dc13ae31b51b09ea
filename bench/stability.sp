* IREF100N core: return ratio of the bias loop and of the cell loop, each broken at its operating point
.include $ROOT/netlist/iref_core.spice

vsup vdd 0 {vdd}
vss vss 0 0
vcode c5 0 {vdd}
vmeas iout load 0
xload load load vss vss sg13_lv_nmos w=2u l=4u

* The blocks of iref_core, placed here so that each loop can be opened between two of its nets.
* The bias loop opens between the M2 cascode drain (pd) and the mirror diode (pb), the cell loop
* between the trim mirror's fb output and the M6 diode. Each driver sees an AC ground through the
* large capacitor and its returned current is read in series with it. The start-up block is left
* out: at the operating point its kick gates rest at VSS, and without it the DC solver can be
* steered to the running state by the nodesets below.
xbmul vdd vss vb pb pd bmul
xcell vdd vss vb pg fb stcell
xdac vdd vss pg fbdrive vss vss vss vss vss c5 vss vss iout itrim ihalf trimdac

lbias pd pb 1g
cbias pd retbias 1
vbias retbias 0 0
ibias vss pb dc 0 ac 1

lcell fbdrive fb 1g
ccell fbdrive retcell 1
vcell retcell 0 0
icell vss fb dc 0 ac 0

.options method=gear reltol=1e-4 itl1=1000 itl6=1000 gminsteps=100 srcsteps=100

* The self-biased core has more than one DC solution: start the operating point near the running state.
.nodeset v(vb)=0.45 v(pb)=0.8 v(pd)=0.8 v(pg)=1.07 v(fb)=0.29 v(fbdrive)=0.29
.nodeset v(xbmul.n1)=0.21 v(xbmul.n3)=0.077 v(xbmul.n2)=0.34 v(xcell.vp)=0.18 v(xcell.d5)=0.36

.control
let bias_db = 0
let cell_db = 0
op
let iout_na = i(vmeas) * 1e9
echo "iout_op_na = $&iout_na"
* an operating point away from the running state gives no figure
if iout_na < 30 or iout_na > 300
  echo "stability: operating point is not the running state "
  let invalid = zero_current_state
end

ac dec 20 1 1g
let bias_ratio = db(i(vbias))
let const.bias_db = vecmax(bias_ratio)

destroy all

alter ibias ac = 0
alter icell ac = 1
ac dec 20 1 1g
let cell_ratio = db(i(vcell))
let const.cell_db = vecmax(cell_ratio)

setplot const
let loop_db = bias_db
if cell_db > bias_db
  let loop_db = cell_db
end
echo "bias_db = $&bias_db"
echo "cell_db = $&cell_db"
echo "loop_db = $&loop_db"
.endc
.end
