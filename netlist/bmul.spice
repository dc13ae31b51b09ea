* bmul (generated)
.subckt bmul vdd vss vb pb pd
xp10 n1 pb p1_1 vdd sg13_lv_pmos w=1u l=10u ng=1
xp11 p1_1 pb p1_2 vdd sg13_lv_pmos w=1u l=10u ng=1
xp12 p1_2 pb p1_3 vdd sg13_lv_pmos w=1u l=10u ng=1
xp13 p1_3 pb vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xp20 pb pb p2_1 vdd sg13_lv_pmos w=1u l=10u ng=1
xp21 p2_1 pb p2_2 vdd sg13_lv_pmos w=1u l=10u ng=1
xp22 p2_2 pb p2_3 vdd sg13_lv_pmos w=1u l=10u ng=1
xp23 p2_3 pb vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xp40 vb pb p4_1 vdd sg13_lv_pmos w=1u l=10u ng=1
xp41 p4_1 pb p4_2 vdd sg13_lv_pmos w=1u l=10u ng=1
xp42 p4_2 pb p4_3 vdd sg13_lv_pmos w=1u l=10u ng=1
xp43 p4_3 pb vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xm10 n1 n1 m1_1 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
xm11 m1_1 n1 m1_2 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
xm12 m1_2 n1 m1_3 vss sg13_lv_nmos w=4u l=10u ng=1 m=1
xm13 m1_3 n1 vss vss sg13_lv_nmos w=4u l=10u ng=1 m=1
xm20 n2 n1 m2_1 vss sg13_lv_nmos w=4u l=10u ng=1 m=12
xm21 m2_1 n1 m2_2 vss sg13_lv_nmos w=4u l=10u ng=1 m=12
xm22 m2_2 n1 m2_3 vss sg13_lv_nmos w=4u l=10u ng=1 m=12
xm23 m2_3 n1 n3 vss sg13_lv_nmos w=4u l=10u ng=1 m=12
xm2c pd vb n2 vss sg13_lv_nmos w=10u l=1u
xm30 n3 vb m3_1 vss sg13_lv_nmos w=1u l=10u ng=1
xm31 m3_1 vb m3_2 vss sg13_lv_nmos w=1u l=10u ng=1
xm32 m3_2 vb m3_3 vss sg13_lv_nmos w=1u l=10u ng=1
xm33 m3_3 vb m3_4 vss sg13_lv_nmos w=1u l=10u ng=1
xm34 m3_4 vb m3_5 vss sg13_lv_nmos w=1u l=10u ng=1
xm35 m3_5 vb m3_6 vss sg13_lv_nmos w=1u l=10u ng=1
xm36 m3_6 vb m3_7 vss sg13_lv_nmos w=1u l=10u ng=1
xm37 m3_7 vb m3_8 vss sg13_lv_nmos w=1u l=10u ng=1
xm38 m3_8 vb m3_9 vss sg13_lv_nmos w=1u l=10u ng=1
xm39 m3_9 vb m3_10 vss sg13_lv_nmos w=1u l=10u ng=1
xm310 m3_10 vb m3_11 vss sg13_lv_nmos w=1u l=10u ng=1
xm311 m3_11 vb vss vss sg13_lv_nmos w=1u l=10u ng=1
xm40 vb vb m4_1 vss sg13_lv_nmos w=1u l=10u ng=1
xm41 m4_1 vb m4_2 vss sg13_lv_nmos w=1u l=10u ng=1
xm42 m4_2 vb m4_3 vss sg13_lv_nmos w=1u l=10u ng=1
xm43 m4_3 vb m4_4 vss sg13_lv_nmos w=1u l=10u ng=1
xm44 m4_4 vb m4_5 vss sg13_lv_nmos w=1u l=10u ng=1
xm45 m4_5 vb m4_6 vss sg13_lv_nmos w=1u l=10u ng=1
xm46 m4_6 vb m4_7 vss sg13_lv_nmos w=1u l=10u ng=1
xm47 m4_7 vb m4_8 vss sg13_lv_nmos w=1u l=10u ng=1
xm48 m4_8 vb m4_9 vss sg13_lv_nmos w=1u l=10u ng=1
xm49 m4_9 vb m4_10 vss sg13_lv_nmos w=1u l=10u ng=1
xm410 m4_10 vb m4_11 vss sg13_lv_nmos w=1u l=10u ng=1
xm411 m4_11 vb m4_12 vss sg13_lv_nmos w=1u l=10u ng=1
xm412 m4_12 vb m4_13 vss sg13_lv_nmos w=1u l=10u ng=1
xm413 m4_13 vb m4_14 vss sg13_lv_nmos w=1u l=10u ng=1
xm414 m4_14 vb m4_15 vss sg13_lv_nmos w=1u l=10u ng=1
xm415 m4_15 vb m4_16 vss sg13_lv_nmos w=1u l=10u ng=1
xm416 m4_16 vb m4_17 vss sg13_lv_nmos w=1u l=10u ng=1
xm417 m4_17 vb m4_18 vss sg13_lv_nmos w=1u l=10u ng=1
xm418 m4_18 vb m4_19 vss sg13_lv_nmos w=1u l=10u ng=1
xm419 m4_19 vb m4_20 vss sg13_lv_nmos w=1u l=10u ng=1
xm420 m4_20 vb m4_21 vss sg13_lv_nmos w=1u l=10u ng=1
xm421 m4_21 vb m4_22 vss sg13_lv_nmos w=1u l=10u ng=1
xm422 m4_22 vb m4_23 vss sg13_lv_nmos w=1u l=10u ng=1
xm423 m4_23 vb vss vss sg13_lv_nmos w=1u l=10u ng=1
cw1 vb vss 20f
cw2 pb vss 20f
cw3 n1 vss 20f
.ends bmul
