IREF100N supply power with the comparator off, delivered output current excluded
.include $ROOT/netlist/iref_core.spice
.include $ROOT/netlist/iref_macro.spice
* A tighter truncation error than the default 7: the start-up's turn-on near VDD = 0.45 V
* stopped runs with 'Timestep too small' at ss and 0 C.
.options method=gear reltol=1e-4 trtol=3

vdd vdd 0 pwl(0 0 10u {vdd})

* static logic levels at the reset code 32; the trim logic itself is not in this bench
vhigh high 0 pwl(0 0 10u {vdd})
vlow low 0 0

* ITEST is tied to VSS in use
vtester itest 0 0
vout iout load 0
xload load load 0 0 sg13_lv_nmos w=2u l=4u

xmacro vdd 0 iout itest low low low low low high low low low cmp iref_macro

.control
save i(vdd) i(vout) vdd
tran 0.5u 300u 0 4u uic
meas tran supply avg i(vdd) from=250u to=300u
meas tran delivered avg i(vout) from=250u to=300u
meas tran supply_v avg v(vdd) from=250u to=300u
let uw = supply_v * (-supply - delivered) * 1e6
let na = (-supply - delivered) * 1e9
echo "uw = $&uw"
echo "core_na = $&na"
rusage time tranpoints rejected traniter
.endc
.end
