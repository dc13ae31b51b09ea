* icomp testbench

* trtol and abstol are tightened so that the power-down edge runs through
.options method=gear reltol=1e-4 trtol=1 abstol=1e-14
.param vhalf={vdd/2}
.csparam vhalf={vdd/2}

* supply, the comparator on its own meter
vdd vdd 0 pwl(0 0 10u {vdd})
vmeas vdd vddc 0

* control from kit buffers
* The buffers get 2 ns edges at their inputs: with 20 ns ones ngspice stopped in half of the mismatch runs.
ven ena 0 pwl(0 0 20u 0 20.002u {vdd} 585u {vdd} 585.002u 0)
vaz aza 0 pulse(0 {vdd} 220u 2n 2n 25u 50u 7)
xben en ena vdd 0 sg13g2_buf_1
xbaz az aza vdd 0 sg13g2_buf_1

* tester on the test pin, Iforce measured by vforce
iforce 0 tp pwl(0 0 5u 0 6u 100n)
rforce tp 0 10g
cforce tp 0 20p
vforce tp itest 0

* trim current: 100 nA plus the bit's difference (nA) and the search's running value, steered away at power-down
vdelta delta 0 pwl(0 0 220u 0 220.2u 30 270u 30 270.2u -0.25 320u -0.25 320.2u 0.25 370u 0.25 370.2u 0)
von on 0 pwl(0 0 20u 0 21u 1 585u 1 586u 0)
btrim 0 tr i = v(on) * (100 + v(delta) + v(acc)) * 1n
rtrim tr 0 10g
vtrim tr itrim 0

* channel load carrying the same current
bload 0 ld i = v(on) * (100 + v(delta) + v(acc)) * 1n
xload ld ld 0 0 sg13_lv_nmos w=2u l=4u

* offset search: after each search bit, step the difference against the decision (0.8, 0.4, 0.2, 0.1 nA)
vwin win 0 pwl(0 0 420u 0 420.01u 0.8 420.19u 0.8 420.2u 0 470u 0 470.01u 0.4 470.19u 0.4 470.2u 0 520u 0 520.01u 0.2 520.19u 0.2 520.2u 0 570u 0 570.01u 0.1 570.19u 0.1 570.2u 0)
bacc 0 acc i = v(win) * (v(cmp) > vhalf ? -1 : 1) * 1n / 190n
cacc acc 0 1n
racc acc 0 1e15

xdut vddc 0 itest itrim en az cmp icomp
xbcmp cmpo cmp vdd 0 sg13g2_buf_1  ; the load cmp drives in the macro

.save v(cmp) v(az) v(itrim) v(ld) v(acc) i(vmeas) i(vforce) i(vtrim)
.control

* power-up, 200 us wait, bits A, B and C from 220 us, the search, power-down at 585 us
tran 1u 700u
meas tran azf2 when v(az)=$&vhalf fall=2
meas tran azf3 when v(az)=$&vhalf fall=3
meas tran tdb when v(cmp)=$&vhalf fall=last from=295u to=320u
meas tran tdc when v(cmp)=$&vhalf rise=last from=345u to=370u
let decide_us = max(tdb - azf2, tdc - azf3) * 1e6

* cmp at the end of each bit: A and C high, B low
meas tran bita find v(cmp) at=269.5u
meas tran bitb find v(cmp) at=319.5u
meas tran bitc find v(cmp) at=369.5u
let wrong_bits = (bita lt vhalf) + (bitb gt vhalf) + (bitc lt vhalf)

meas tran ion avg i(vmeas) from=220u to=370u
let on_ua = ion * 1e6

* trim node against the channel load at the end of the bit C auto-zero
meas tran vnode avg v(itrim) from=340u to=345u
meas tran vload avg v(ld) from=340u to=345u
let node_mv = (vnode - vload) * 1e3

* threshold left by the search, from the two measured currents
meas tran itr avg i(vtrim) from=571u to=579u
meas tran ifc avg i(vforce) from=571u to=579u
let offset_pct = (itr - ifc) / 100n * 100

echo "decide_us = $&decide_us"
echo "wrong_bits = $&wrong_bits"
echo "on_ua = $&on_ua"
echo "node_mv = $&node_mv"
echo "offset_pct = $&offset_pct"

* forced-pin settling in bits B and C
* The spread of the 1 us time means of the pin current over the second half of each bit. The
* means come from the running charge, because the simulator may take no point inside a window.
let pinq = integ(i(vforce))
let pin_worst = 0
let bit = 0
while bit < 2
  let t0 = 295e-6 + bit * 50e-6
  let k = 0
  let lo = 1
  let hi = -1
  while k < 25
    let ta = t0 + k * 1e-6
    let tb = ta + 1e-6
    meas tran qa find pinq at=$&ta
    meas tran qb find pinq at=$&tb
    let pinwin = (qb - qa) / 1e-6
    if pinwin < lo
      let lo = pinwin
    end
    if pinwin > hi
      let hi = pinwin
    end
    let k = k + 1
  end
  if hi - lo > pin_worst
    let pin_worst = hi - lo
  end
  let bit = bit + 1
end
let pin_settle_pct = pin_worst / 100n * 100
echo "pin_settle_pct = $&pin_settle_pct"

* power-down
meas tran ioff avg i(vmeas) from=660u to=700u
meas tran cmpoff max v(cmp) from=590u to=700u
let off_na = ioff * 1e9
let cmp_off_mv = cmpoff * 1e3
echo "off_na = $&off_na"
echo "cmp_off_mv = $&cmp_off_mv"
rusage time tranpoints rejected traniter
.endc
.end
