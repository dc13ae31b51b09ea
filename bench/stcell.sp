stcell: M5 output current with VB forced, on the trim mirror's diode and feedback units
.param vbias = 0.55

* VB stands in for bmul, which has its own row; pg and fb see the trim mirror's
* pMOS units (0.5u x 20u), four on the diode and one into fb
vsup vdd 0 {vdd}
vbias vb 0 {vbias}
xcell vdd 0 vb pg fb g stcell
vmeas pgd pg 0
xpd pgd pgd vdd vdd sg13_lv_pmos w=0.5u l=20u m=4
xpf fb pgd vdd vdd sg13_lv_pmos w=0.5u l=20u

.options method=gear reltol=1e-4 rshunt=1e15
.nodeset v(pgd)={vdd-0.45} v(fb)=0.65 v(g)=0.37
.save i(vmeas) v(fb) v(g) v(xcell.vp)

.control
op
let iout_na = i(vmeas) * 1e9
print iout_na v(fb) v(g) v(xcell.vp)
if iout_na < 1
  echo "stcell: no output current"
  let invalid = no_current
end
echo "iout_na = $&iout_na"
rusage time tranpoints rejected traniter
.endc
.end
