* IREF100N core: start-up with the supply up and the cell's nodes in odd states
* Copy a starts with g at VDD/2 and fb at 0, copy b with fb at VDD and g at 0; every other node
* of both copies starts at 0 V, so the bias loop starts from its zero state as well.
vsup vdd 0 {vdd}
vss vss 0 0

xbmula vdd vss vba pba pba bmul
xcella vdd vss vba pga fba ga stcell
xstarta vdd vss pba vba pga ga startup
xdaca vdd vss pga fba vss vss vss vss vss vdd vss vss ia itrima ihalfa trimdac
vmeasa ia loada 0
xloada loada loada vss vss sg13_lv_nmos w=2u l=4u

xbmulb vdd vss vbb pbb pbb bmul
xcellb vdd vss vbb pgb fbb gb stcell
xstartb vdd vss pbb vbb pgb gb startup
xdacb vdd vss pgb fbb vss vss vss vss vss vdd vss vss ib itrimb ihalfb trimdac
vmeasb ib loadb 0
xloadb loadb loadb vss vss sg13_lv_nmos w=2u l=4u

.ic v(ga)={vdd/2} v(fba)=0 v(fbb)={vdd} v(gb)=0

.options method=gear reltol=1e-4 trtol=3 rshunt=1e15
.save i(vmeasa) i(vmeasb)

.control
tran 0.05u 300u 0 2u uic
meas tran early_a avg i(vmeasa) from=280u to=290u
meas tran final_a avg i(vmeasa) from=290u to=300u
meas tran early_b avg i(vmeasb) from=280u to=290u
meas tran final_b avg i(vmeasb) from=290u to=300u
if abs(final_a - early_a) > 3e-3 * abs(final_a) or abs(final_b - early_b) > 3e-3 * abs(final_b)
  echo "startstate: IOUT still moving at the end of the run"
  let invalid = unsettled_run
end
wrdata startstate.dat abs(i(vmeasa)) abs(i(vmeasb))
rusage time tranpoints rejected traniter
.endc
.end
