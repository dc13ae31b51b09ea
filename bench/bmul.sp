bmul: VB after a supply ramp, with a start-up kick on pb and the subthreshold cell's gates as load

* The kick stands in for the start-up block: 50 nA out of pb for 20 us after the ramp.
vsup vdd 0 pwl(0 0 10u {vdd})
ikick pb 0 pwl(0 0 10u 0 11u 50n 30u 50n 31u 0)
xbmul vdd 0 vb pb pb bmul

* M5 (3 x 1.5u x 10u) and M5c (10u x 1u) gates on VB
xl5 0 vb 0 0 sg13_lv_nmos w=1.5u l=30u ng=3
xl5c 0 vb 0 0 sg13_lv_nmos w=10u l=1u

.options method=gear reltol=1e-4 rshunt=1e15
.save v(vb) v(pb) i(vsup)

.control
tran 0.5u 400u
meas tran vb_early avg v(vb) from=360u to=380u
meas tran vb_v avg v(vb) from=380u to=400u
meas tran idd avg i(vsup) from=380u to=400u
if abs(vb_v - vb_early) > 1e-3 or vb_v < 0.1
  echo "bmul: VB not settled or not started"
  let invalid = unsettled_run
end
let idd_na = -idd * 1e9
echo "vb_v = $&vb_v"
echo "idd_na = $&idd_na"
rusage time tranpoints rejected traniter
.endc
.end
