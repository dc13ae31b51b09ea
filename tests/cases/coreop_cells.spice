* coreop parser case: a schematic-style bmul and an extracted-style stcell
.subckt bmul vdd vss vb pb pd
xm4a_1 vb vb m4a_1 vss sg13_lv_nmos w=0.5u l=5u
xm4a_2 m4a_1 vb vss vss sg13_lv_nmos w=0.5u l=5u
xm4b_1 vb vb m4b_1 vss sg13_lv_nmos w=0.5u l=5u
xm4b_2 m4b_1 vb vss vss sg13_lv_nmos w=0.5u l=5u
xmp4_1 c4 pb vdd vdd sg13_lv_pmos w=1u l=10u m=2
.ends bmul
.subckt stcell vdd vss vb pg fb g
X0 fb g m6_1 vss sg13_lv_nmos ad=1.36p pd=8.68u
+ as=1.36p ps=8.68u w=4u l=1u
X1 m6_1 g vp vss sg13_lv_nmos w=4u l=1u
X2 m5_1 vb d5 vss sg13_lv_nmos w=0.5u l=10u
X3 m5_1 vb vp vss sg13_lv_nmos w=0.5u l=10u
X4 pg vb d5 vss sg13_lv_nmos w=10u l=1u
X5 vdd fb g vss sg13_lv_nmos w=0.5u l=10u
X6 g g ms_1 vss sg13_lv_nmos w=2u l=2u
C0 fb vss 1f
.ends stcell
