* IREF100N bias: beta-multiplier with a triode MOS resistor, VB out
.subckt bmul vdd vss vb pb pd

* pMOS mirror, 4 x (1u x 10u) in series, gm/ID 7 at 72 nA (tables, tt)
xp1_1 n1 pb p1_1 vdd sg13_lv_pmos w=1u l=10u
xp1_2 p1_1 pb p1_2 vdd sg13_lv_pmos w=1u l=10u
xp1_3 p1_2 pb p1_3 vdd sg13_lv_pmos w=1u l=10u
xp1_4 p1_3 pb vdd vdd sg13_lv_pmos w=1u l=10u
xp2_1 pb pb p2_1 vdd sg13_lv_pmos w=1u l=10u
xp2_2 p2_1 pb p2_2 vdd sg13_lv_pmos w=1u l=10u
xp2_3 p2_2 pb p2_3 vdd sg13_lv_pmos w=1u l=10u
xp2_4 p2_3 pb vdd vdd sg13_lv_pmos w=1u l=10u
xp4_1 vb pb p4_1 vdd sg13_lv_pmos w=1u l=10u
xp4_2 p4_1 pb p4_2 vdd sg13_lv_pmos w=1u l=10u
xp4_3 p4_2 pb p4_3 vdd sg13_lv_pmos w=1u l=10u
xp4_4 p4_3 pb vdd vdd sg13_lv_pmos w=1u l=10u

* M1 diode and M2 (K2/K1 = 12), 4 x (4u x 10u) in series, gm/ID 20 and 30 (tables, tt)
* The stack keeps VGS1 above 4 VT at ff and 70 C, so M1 stays saturated as a diode.
xm1_1 n1 n1 m1_1 vss sg13_lv_nmos w=4u l=10u
xm1_2 m1_1 n1 m1_2 vss sg13_lv_nmos w=4u l=10u
xm1_3 m1_2 n1 m1_3 vss sg13_lv_nmos w=4u l=10u
xm1_4 m1_3 n1 vss vss sg13_lv_nmos w=4u l=10u
xm2_1 n2 n1 m2_1 vss sg13_lv_nmos w=4u l=10u m=12
xm2_2 m2_1 n1 m2_2 vss sg13_lv_nmos w=4u l=10u m=12
xm2_3 m2_2 n1 m2_3 vss sg13_lv_nmos w=4u l=10u m=12
xm2_4 m2_3 n1 n3 vss sg13_lv_nmos w=4u l=10u m=12

* cascode holds VDS2 against the supply, gm/ID 32 (tables, tt)
xm2c pd vb n2 vss sg13_lv_nmos w=10u l=1u

* M3 triode resistor and M4 diode: one unit geometry (1u x 10u), G = 2 K3/K4 = 4
* M3 is 12 units in series, M4 is 24, so both see the same threshold per unit.
* M4 runs at gm/ID 6 (tables, tt).
xm3_1 n3 vb m3_1 vss sg13_lv_nmos w=1u l=10u
xm3_2 m3_1 vb m3_2 vss sg13_lv_nmos w=1u l=10u
xm3_3 m3_2 vb m3_3 vss sg13_lv_nmos w=1u l=10u
xm3_4 m3_3 vb m3_4 vss sg13_lv_nmos w=1u l=10u
xm3_5 m3_4 vb m3_5 vss sg13_lv_nmos w=1u l=10u
xm3_6 m3_5 vb m3_6 vss sg13_lv_nmos w=1u l=10u
xm3_7 m3_6 vb m3_7 vss sg13_lv_nmos w=1u l=10u
xm3_8 m3_7 vb m3_8 vss sg13_lv_nmos w=1u l=10u
xm3_9 m3_8 vb m3_9 vss sg13_lv_nmos w=1u l=10u
xm3_10 m3_9 vb m3_10 vss sg13_lv_nmos w=1u l=10u
xm3_11 m3_10 vb m3_11 vss sg13_lv_nmos w=1u l=10u
xm3_12 m3_11 vb vss vss sg13_lv_nmos w=1u l=10u
xm4_1 vb vb m4_1 vss sg13_lv_nmos w=1u l=10u
xm4_2 m4_1 vb m4_2 vss sg13_lv_nmos w=1u l=10u
xm4_3 m4_2 vb m4_3 vss sg13_lv_nmos w=1u l=10u
xm4_4 m4_3 vb m4_4 vss sg13_lv_nmos w=1u l=10u
xm4_5 m4_4 vb m4_5 vss sg13_lv_nmos w=1u l=10u
xm4_6 m4_5 vb m4_6 vss sg13_lv_nmos w=1u l=10u
xm4_7 m4_6 vb m4_7 vss sg13_lv_nmos w=1u l=10u
xm4_8 m4_7 vb m4_8 vss sg13_lv_nmos w=1u l=10u
xm4_9 m4_8 vb m4_9 vss sg13_lv_nmos w=1u l=10u
xm4_10 m4_9 vb m4_10 vss sg13_lv_nmos w=1u l=10u
xm4_11 m4_10 vb m4_11 vss sg13_lv_nmos w=1u l=10u
xm4_12 m4_11 vb m4_12 vss sg13_lv_nmos w=1u l=10u
xm4_13 m4_12 vb m4_13 vss sg13_lv_nmos w=1u l=10u
xm4_14 m4_13 vb m4_14 vss sg13_lv_nmos w=1u l=10u
xm4_15 m4_14 vb m4_15 vss sg13_lv_nmos w=1u l=10u
xm4_16 m4_15 vb m4_16 vss sg13_lv_nmos w=1u l=10u
xm4_17 m4_16 vb m4_17 vss sg13_lv_nmos w=1u l=10u
xm4_18 m4_17 vb m4_18 vss sg13_lv_nmos w=1u l=10u
xm4_19 m4_18 vb m4_19 vss sg13_lv_nmos w=1u l=10u
xm4_20 m4_19 vb m4_20 vss sg13_lv_nmos w=1u l=10u
xm4_21 m4_20 vb m4_21 vss sg13_lv_nmos w=1u l=10u
xm4_22 m4_21 vb m4_22 vss sg13_lv_nmos w=1u l=10u
xm4_23 m4_22 vb m4_23 vss sg13_lv_nmos w=1u l=10u
xm4_24 m4_23 vb vss vss sg13_lv_nmos w=1u l=10u

cw1 vb vss 20f  ; wire estimate
cw2 pb vss 20f  ; wire estimate
cw3 n1 vss 20f  ; wire estimate
cw4 n3 vss 10f  ; wire estimate
.ends bmul
