trimdac: trim range, step, leakage, line and output resistance of the trim mirror
.options gmin=1e-14
.csparam vhigh = {vdd}

* Each code is an operating point of its own. They converge directly only when they
* start near pg and vcas, and with gmin below its default; a smaller gmin also leaves
* the pA-level leakage figures alone. Behavioural sources stall Newton here, so the
* bits come from plain DC sources.
.nodeset v(pg)={vdd-0.3} v(xdac.vcas)={vdd-0.42} v(xdac.nb)=0.15

* supply and the core's M5 current (rows are ratios, so one value serves every corner)
vdd vdd 0 {vdd}
ii5 pg 0 97.6n

* M6 stand-in on fb, channel load on iout
vfb fb m6 0
xm6 m6 m6 0 0 sg13_lv_nmos w=10u l=1u
viout iout load 0
xload load load 0 0 sg13_lv_nmos w=2u l=4u

* comparator input and test pin held near the IOUT pin's voltage
vtrim itrim 0 0.3
vhalf ihalf 0 0.3

* code and control through the kit buffers
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
va4 a4 0 0
va5 a5 0 0
vat at 0 0
var ar 0 0
xb0 c0 a0 vdd 0 sg13g2_buf_1
xb1 c1 a1 vdd 0 sg13g2_buf_1
xb2 c2 a2 vdd 0 sg13g2_buf_1
xb3 c3 a3 vdd 0 sg13g2_buf_1
xb4 c4 a4 vdd 0 sg13g2_buf_1
xb5 c5 a5 vdd 0 sg13g2_buf_1
xbt tsel at vdd 0 sg13g2_buf_1
xbr rnd ar vdd 0 sg13g2_buf_1

xdac vdd 0 pg fb c0 c1 c2 c3 c4 c5 tsel rnd iout itrim ihalf trimdac

.control
* every figure lives in the const plot, so create them before the first analysis
let iout_code = vector(64)
let code = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let bit5 = 0
let leak_trim = 0
let leak_half = 0
let leak_out = 0
let itrim_low = 0
let itrim_high = 0
let iout_low = 0
let iout_high = 0

* All 64 codes into IOUT. Each output is divided by the fb current of the same
* operating point: both come from units on pg, so the ratio drops the solver's
* tolerance on pg, which is larger than a step's share of the current.
let code = 0
while code < 64
  let bit0 = vhigh * (code - 2 * floor(code / 2))
  let bit1 = vhigh * (floor(code / 2) - 2 * floor(code / 4))
  let bit2 = vhigh * (floor(code / 4) - 2 * floor(code / 8))
  let bit3 = vhigh * (floor(code / 8) - 2 * floor(code / 16))
  let bit4 = vhigh * (floor(code / 16) - 2 * floor(code / 32))
  let bit5 = vhigh * floor(code / 32)
  alter va0 dc = $&bit0
  alter va1 dc = $&bit1
  alter va2 dc = $&bit2
  alter va3 dc = $&bit3
  alter va4 dc = $&bit4
  alter va5 dc = $&bit5
  op
  let iout_code[code] = i(viout) / i(vfb) * 25
  let code = code + 1
end

* Off paths at code 63, where every output switch is closed: current into itrim
* through the itrim switches of all 134 output units (tsel = 0), current into IOUT
* through their iout switches (tsel = 1), and current into ihalf (rnd = 0). The
* worst of these sums over off switches is printed, and its share for one unit path.
let leak_trim = abs(i(vtrim))
let leak_half = abs(i(vhalf))
alter vat dc = $&vhigh
op
let leak_out = abs(i(viout))

* The remaining figures are absolute currents, so they need a tight tolerance on pg.
option reltol=1e-5

* output resistance at code 32, tsel = 1: itrim at 0.25 V against 0.35 V
alter va0 dc = 0
alter va1 dc = 0
alter va2 dc = 0
alter va3 dc = 0
alter va4 dc = 0
alter vtrim dc = 0.25
op
let itrim_low = i(vtrim)
alter vtrim dc = 0.35
op
let itrim_high = i(vtrim)

* supply at code 32 into IOUT with I5 fixed, the logic inputs at the nominal supply;
* each sweep leaves from the nominal supply, where the nodesets hold
alter vat dc = 0
alter vtrim dc = 0.3
if vhigh > 1.081
  dc vdd $&vhigh 1.08 -0.04
  let iout_line = i(viout)
  let iout_low = iout_line[length(iout_line) - 1]
else
  op
  let iout_low = i(viout)
end
if vhigh < 1.319
  dc vdd $&vhigh 1.32 0.04
  let iout_line = i(viout)
  let iout_high = iout_line[length(iout_line) - 1]
else
  op
  let iout_high = i(viout)
end

* range and step come from bench/post.py, which reads the 64 codes from trimdac.dat
setplot const
let codes = vector(64)
setscale codes
wrdata trimdac.dat iout_code
let leak_pa = leak_trim
if leak_out > leak_pa
  let leak_pa = leak_out
end
if leak_half > leak_pa
  let leak_pa = leak_half
end
let leak_pa = leak_pa * 1e12
let leak_path_pa = leak_pa / 134
let node_pct = abs(itrim_high - itrim_low) / itrim_low * 100
let line_pct_per_v = abs(iout_high - iout_low) / ((iout_high + iout_low) / 2) / 0.24 * 100

echo "leak_pa = $&leak_pa"
echo "leak_path_pa = $&leak_path_pa"
echo "line_pct_per_v = $&line_pct_per_v"
echo "node_pct = $&node_pct"
rusage time tranpoints rejected traniter
.endc
.end
