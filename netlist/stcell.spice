* stcell (generated)
.subckt stcell vdd vss vb pg fb
xm5c pg vb d5 vss sg13_lv_nmos w=10u l=1u
xm50 d5 vb m5_1 vss sg13_lv_nmos w=2u l=10u ng=1
xm51 m5_1 vb m5_2 vss sg13_lv_nmos w=2u l=10u ng=1
xm52 m5_2 vb m5_3 vss sg13_lv_nmos w=2u l=10u ng=1
xm53 m5_3 vb m5_4 vss sg13_lv_nmos w=2u l=10u ng=1
xm54 m5_4 vb vp vss sg13_lv_nmos w=2u l=10u ng=1
xm6 fb fb vp vss sg13_lv_nmos w=0.3u l=1u ng=1 m=6
xm70 vp fb m7_1 vss sg13_lv_nmos w=1u l=1u ng=1
xm71 m7_1 fb m7_2 vss sg13_lv_nmos w=1u l=1u ng=1
xm72 m7_2 fb m7_3 vss sg13_lv_nmos w=1u l=1u ng=1
xm73 m7_3 fb m7_4 vss sg13_lv_nmos w=1u l=1u ng=1
xm74 m7_4 fb m7_5 vss sg13_lv_nmos w=1u l=1u ng=1
xm75 m7_5 fb m7_6 vss sg13_lv_nmos w=1u l=1u ng=1
xm76 m7_6 fb m7_7 vss sg13_lv_nmos w=1u l=1u ng=1
xm77 m7_7 fb m7_8 vss sg13_lv_nmos w=1u l=1u ng=1
xm78 m7_8 fb m7_9 vss sg13_lv_nmos w=1u l=1u ng=1
xm79 m7_9 fb m7_10 vss sg13_lv_nmos w=1u l=1u ng=1
xm710 m7_10 fb m7_11 vss sg13_lv_nmos w=1u l=1u ng=1
xm711 m7_11 fb m7_12 vss sg13_lv_nmos w=1u l=1u ng=1
xm712 m7_12 fb m7_13 vss sg13_lv_nmos w=1u l=1u ng=1
xm713 m7_13 fb m7_14 vss sg13_lv_nmos w=1u l=1u ng=1
xm714 m7_14 fb m7_15 vss sg13_lv_nmos w=1u l=1u ng=1
xm715 m7_15 fb m7_16 vss sg13_lv_nmos w=1u l=1u ng=1
xm716 m7_16 fb m7_17 vss sg13_lv_nmos w=1u l=1u ng=1
xm717 m7_17 fb m7_18 vss sg13_lv_nmos w=1u l=1u ng=1
xm718 m7_18 fb m7_19 vss sg13_lv_nmos w=1u l=1u ng=1
xm719 m7_19 fb m7_20 vss sg13_lv_nmos w=1u l=1u ng=1
xm720 m7_20 fb m7_21 vss sg13_lv_nmos w=1u l=1u ng=1
xm721 m7_21 fb m7_22 vss sg13_lv_nmos w=1u l=1u ng=1
xm722 m7_22 fb m7_23 vss sg13_lv_nmos w=1u l=1u ng=1
xm723 m7_23 fb vss vss sg13_lv_nmos w=1u l=1u ng=1
cw1 vp vss 10f
cw2 fb vss 10f
.ends stcell
