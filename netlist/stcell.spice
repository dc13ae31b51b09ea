* IREF100N subthreshold cell: M5 at VB over VP = VGS7 - VGS6
.subckt stcell vdd vss vb pg fb

* cascode holds VDS5 against the supply, gm/ID 32 (tables, tt)
xm5c pg vb d5 vss sg13_lv_nmos w=10u l=1u

* M5 output, 5 x (2u x 10u) in series, gm/ID 14 (tables, tt)
* M5 sits in moderate inversion: that bias, not weak inversion, cancels the temperature terms here.
xm5_1 d5 vb m5_1 vss sg13_lv_nmos w=2u l=10u
xm5_2 m5_1 vb m5_2 vss sg13_lv_nmos w=2u l=10u
xm5_3 m5_2 vb m5_3 vss sg13_lv_nmos w=2u l=10u
xm5_4 m5_3 vb m5_4 vss sg13_lv_nmos w=2u l=10u
xm5_5 m5_4 vb vp vss sg13_lv_nmos w=2u l=10u

* M6 diode fed by fb (I6 = I5/4): 10 x (9u x 2u, 60 fingers of 0.15u) in series, gm/ID 30 (tables, tt)
* The narrow fingers lift VTH6 and with it VGS6 (0.17 V at tt), which keeps the diode saturated.
xm6_1 fb fb m6_1 vss sg13_lv_nmos w=9u l=2u ng=60
xm6_2 m6_1 fb m6_2 vss sg13_lv_nmos w=9u l=2u ng=60
xm6_3 m6_2 fb m6_3 vss sg13_lv_nmos w=9u l=2u ng=60
xm6_4 m6_3 fb m6_4 vss sg13_lv_nmos w=9u l=2u ng=60
xm6_5 m6_4 fb m6_5 vss sg13_lv_nmos w=9u l=2u ng=60
xm6_6 m6_5 fb m6_6 vss sg13_lv_nmos w=9u l=2u ng=60
xm6_7 m6_6 fb m6_7 vss sg13_lv_nmos w=9u l=2u ng=60
xm6_8 m6_7 fb m6_8 vss sg13_lv_nmos w=9u l=2u ng=60
xm6_9 m6_8 fb m6_9 vss sg13_lv_nmos w=9u l=2u ng=60
xm6_10 m6_9 fb vp vss sg13_lv_nmos w=9u l=2u ng=60

* M7 carries I5 + I6: 64 x (4u x 1u, 4 fingers) in series, gm/ID 15 (tables, tt)
* Short units raise VTH7 against VTH6, which sets most of VP and of dVTH.
xm7_1 vp fb m7_1 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_2 m7_1 fb m7_2 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_3 m7_2 fb m7_3 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_4 m7_3 fb m7_4 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_5 m7_4 fb m7_5 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_6 m7_5 fb m7_6 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_7 m7_6 fb m7_7 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_8 m7_7 fb m7_8 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_9 m7_8 fb m7_9 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_10 m7_9 fb m7_10 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_11 m7_10 fb m7_11 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_12 m7_11 fb m7_12 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_13 m7_12 fb m7_13 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_14 m7_13 fb m7_14 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_15 m7_14 fb m7_15 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_16 m7_15 fb m7_16 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_17 m7_16 fb m7_17 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_18 m7_17 fb m7_18 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_19 m7_18 fb m7_19 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_20 m7_19 fb m7_20 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_21 m7_20 fb m7_21 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_22 m7_21 fb m7_22 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_23 m7_22 fb m7_23 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_24 m7_23 fb m7_24 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_25 m7_24 fb m7_25 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_26 m7_25 fb m7_26 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_27 m7_26 fb m7_27 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_28 m7_27 fb m7_28 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_29 m7_28 fb m7_29 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_30 m7_29 fb m7_30 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_31 m7_30 fb m7_31 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_32 m7_31 fb m7_32 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_33 m7_32 fb m7_33 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_34 m7_33 fb m7_34 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_35 m7_34 fb m7_35 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_36 m7_35 fb m7_36 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_37 m7_36 fb m7_37 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_38 m7_37 fb m7_38 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_39 m7_38 fb m7_39 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_40 m7_39 fb m7_40 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_41 m7_40 fb m7_41 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_42 m7_41 fb m7_42 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_43 m7_42 fb m7_43 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_44 m7_43 fb m7_44 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_45 m7_44 fb m7_45 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_46 m7_45 fb m7_46 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_47 m7_46 fb m7_47 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_48 m7_47 fb m7_48 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_49 m7_48 fb m7_49 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_50 m7_49 fb m7_50 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_51 m7_50 fb m7_51 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_52 m7_51 fb m7_52 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_53 m7_52 fb m7_53 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_54 m7_53 fb m7_54 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_55 m7_54 fb m7_55 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_56 m7_55 fb m7_56 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_57 m7_56 fb m7_57 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_58 m7_57 fb m7_58 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_59 m7_58 fb m7_59 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_60 m7_59 fb m7_60 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_61 m7_60 fb m7_61 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_62 m7_61 fb m7_62 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_63 m7_62 fb m7_63 vss sg13_lv_nmos w=4u l=1u ng=4
xm7_64 m7_63 fb vss vss sg13_lv_nmos w=4u l=1u ng=4

cw1 vp vss 10f  ; wire estimate
cw2 fb vss 10f  ; wire estimate
cw3 d5 vss 5f  ; wire estimate
.ends stcell
