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

* The settled core needs no short steps before the step, so the maximum step is 4 us. The
* corners of vgrid are breakpoints 0.2 us apart over the 10 us after the step, where g rings
* (the rebound peaks within 5 us), and ngspice restarts from a fiftieth of a microsecond
* after each one. A 4 us step alone gave 1 to 2% of numerical ringing at ss, and a uniform
* 0.2 us step read 3.3% at ff and 0 C, where 0.05 us everywhere reads 2.5% and this grid 2.6%.
vgrid grid 0 pwl(
+ 150u 0 150.2u 1 150.4u 0 150.6u 1 150.8u 0 151u 1 151.2u 0 151.4u 1 151.6u 0 151.8u 1
+ 152u 0 152.2u 1 152.4u 0 152.6u 1 152.8u 0 153u 1 153.2u 0 153.4u 1 153.6u 0 153.8u 1
+ 154u 0 154.2u 1 154.4u 0 154.6u 1 154.8u 0 155u 1 155.2u 0 155.4u 1 155.6u 0 155.8u 1
+ 156u 0 156.2u 1 156.4u 0 156.6u 1 156.8u 0 157u 1 157.2u 0 157.4u 1 157.6u 0 157.8u 1
+ 158u 0 158.2u 1 158.4u 0 158.6u 1 158.8u 0 159u 1 159.2u 0 159.4u 1 159.6u 0 159.8u 1
+ 160u 0)

.options method=gear reltol=1e-5 trtol=3 rshunt=1e15
.save i(vmeas) v(g) v(fb)

.control
tran 0.1u 200u 0 4u uic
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
