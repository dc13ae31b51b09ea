* IREF100N core: response of the cell's gate node g to a 1 nA step out of fb
* The blocks are wired as in iref_core, so that fb and g can be reached. The step disturbs the
* local loop of M6, the follower and g, and the overshoot of g shows how well it is damped.
* The whole core then settles at a slightly lower current.
vsup vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
xbmul vdd vss vb pb pb bmul
xcell vdd vss vb pg fb g stcell
xstart vdd vss pb vb pg g startup
xdac vdd vss pg fb vss vss vss vss vss vdd vss vss iout itrim ihalf trimdac
vmeas iout load 0
xload load load vss vss sg13_lv_nmos w=2u l=4u
istep fb vss pwl(0 0 150u 0 150.05u 1n)

.options method=gear reltol=1e-5 trtol=3 rshunt=1e15
.save i(vmeas) v(g) v(fb)

.control
tran 0.1u 200u 0 0.2u
meas tran before avg i(vmeas) from=130u to=140u
meas tran settled avg i(vmeas) from=140u to=150u

* a core still moving before the step, or stuck near zero, gives no figure
if abs(settled - before) > 3e-3 * abs(settled) or abs(settled) < 5e-9
  echo "cellstep: IOUT not settled or not started before the step"
  let invalid = unsettled_run
end
wrdata cellstep.dat v(g) i(vmeas)
rusage time tranpoints rejected traniter
.endc
.end
