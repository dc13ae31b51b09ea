trimdac_settle: IOUT, the comparator path and vcas after tsel changes over, trim mirror alone at code 63
.options method=gear reltol=1e-4 gmin=1e-14
.nodeset v(pg)={vdd-0.3} v(xdac.vcas)={vdd-0.42}

vdd vdd 0 {vdd}

* M5 stand-in: its current with a drain's impedance beside it
ii5 pg 0 97.6n
r5 pg 0 10g
c5 pg 0 0.2p

* M6 stand-in on fb; the channel load on IOUT and copies of it on the comparator
* input and the test pin, which sit at about the same voltage
vfb fb m6 0
xm6 m6 m6 0 0 sg13_lv_nmos w=10u l=1u
vout iout load 0
xload load load 0 0 sg13_lv_nmos w=2u l=4u
vtrim itrim ltrim 0
xltrim ltrim ltrim 0 0 sg13_lv_nmos w=2u l=4u
xlhalf ihalf ihalf 0 0 sg13_lv_nmos w=2u l=4u

* code 63 switches every unit; tsel high as during the trim, low from 20 us as after
* DONE, high again from 60 us
vhigh high 0 {vdd}
vlow low 0 0
vtsel tsel_src 0 pwl(0 {vdd} 20u {vdd} 20.002u 0 60u 0 60.002u {vdd})
rtsel tsel_src tsel_in 50
xb0 c0 high vdd 0 sg13g2_buf_1
xb1 c1 high vdd 0 sg13g2_buf_1
xb2 c2 high vdd 0 sg13g2_buf_1
xb3 c3 high vdd 0 sg13g2_buf_1
xb4 c4 high vdd 0 sg13g2_buf_1
xb5 c5 high vdd 0 sg13g2_buf_1
xbt tsel tsel_in vdd 0 sg13g2_buf_1
xbr rnd low vdd 0 sg13g2_buf_1

xdac vdd 0 pg fb c0 c1 c2 c3 c4 c5 tsel rnd iout itrim ihalf trimdac

.control
save i(vout) i(vtrim) xdac.vcas
tran 0.1u 100u
wrdata trimdac_settle.dat i(vout) i(vtrim) v(xdac.vcas)
rusage time tranpoints rejected traniter
.endc
.end
