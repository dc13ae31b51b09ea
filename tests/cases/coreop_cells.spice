* coreop parser case: a schematic-style bmul and an extracted-style stcell
.subckt bmul vdd vss vb pb pd
xm4_1 vb vb m4_1 vss sg13_lv_nmos w=0.5u l=5u
xm4_2 m4_1 vb vss vss sg13_lv_nmos w=0.5u l=5u
xmp4_1 c4 pb vdd vdd sg13_lv_pmos w=1u l=10u
.ends bmul
.subckt stcell vdd vss vb pg fb
X0 fb fb m6_1 vss sg13_lv_nmos ad=1.36p pd=8.68u
+ as=1.36p ps=8.68u w=4u l=1u
X1 m6_1 fb vp vss sg13_lv_nmos w=4u l=1u
X2 m5_1 vb d5 vss sg13_lv_nmos w=0.5u l=10u
X3 m5_1 vb vp vss sg13_lv_nmos w=0.5u l=10u
X4 pg vb d5 vss sg13_lv_nmos w=10u l=1u
C0 fb vss 1f
.ends stcell
