* start-up: pulls pb and pg low while the bias loop runs below its own current
.subckt startup vdd vss pb vb pg

* VB low: a long diode-connected stack above the VB-gated stack holds this pull-up to about 1 nA once the core runs
xpd1 d1 u1 vdd vdd sg13_lv_pmos w=0.15u l=10u
xpd2 d2 u1 d1 vdd sg13_lv_pmos w=0.15u l=10u
xpd3 d3 u1 d2 vdd sg13_lv_pmos w=0.15u l=10u
xpd4 d4 u1 d3 vdd sg13_lv_pmos w=0.15u l=10u
xpd5 d5 u1 d4 vdd sg13_lv_pmos w=0.15u l=10u
xpd6 d6 u1 d5 vdd sg13_lv_pmos w=0.15u l=10u
xpd7 d7 u1 d6 vdd sg13_lv_pmos w=0.15u l=10u
xpd8 d8 u1 d7 vdd sg13_lv_pmos w=0.15u l=10u
xpd9 d9 u1 d8 vdd sg13_lv_pmos w=0.15u l=10u
xpd10 u1 u1 d9 vdd sg13_lv_pmos w=0.15u l=10u
xpu1 g1 vb u1 vdd sg13_lv_pmos w=0.15u l=10u
xpu2 g2 vb g1 vdd sg13_lv_pmos w=0.15u l=10u
xpu3 g3 vb g2 vdd sg13_lv_pmos w=0.15u l=10u
xpu4 g4 vb g3 vdd sg13_lv_pmos w=0.15u l=10u
xpu5 g5 vb g4 vdd sg13_lv_pmos w=0.15u l=10u
xpu6 g6 vb g5 vdd sg13_lv_pmos w=0.15u l=10u
xpu7 g7 vb g6 vdd sg13_lv_pmos w=0.15u l=10u
xpu8 g8 vb g7 vdd sg13_lv_pmos w=0.15u l=10u
xpu9 g9 vb g8 vdd sg13_lv_pmos w=0.15u l=10u
xpu10 ka vb g9 vdd sg13_lv_pmos w=0.15u l=10u
xsn1 ka vb a1 vss sg13_lv_nmos w=0.15u l=10u
xsn2 a1 vb a2 vss sg13_lv_nmos w=0.15u l=10u
xsn3 a2 vb a3 vss sg13_lv_nmos w=0.15u l=10u
xsn4 a3 vb a4 vss sg13_lv_nmos w=0.15u l=10u
xsn5 a4 vb a5 vss sg13_lv_nmos w=0.15u l=10u
xsn6 a5 vb a6 vss sg13_lv_nmos w=0.15u l=10u
xsn7 a6 vb a7 vss sg13_lv_nmos w=0.15u l=10u
xsn8 a7 vb a8 vss sg13_lv_nmos w=0.15u l=10u
xsn9 a8 vb a9 vss sg13_lv_nmos w=0.15u l=10u
xsn10 a9 vb a10 vss sg13_lv_nmos w=0.15u l=10u
xsn11 a10 vb a11 vss sg13_lv_nmos w=0.15u l=10u
xsn12 a11 vb a12 vss sg13_lv_nmos w=0.15u l=10u
xsn13 a12 vb a13 vss sg13_lv_nmos w=0.15u l=10u
xsn14 a13 vb a14 vss sg13_lv_nmos w=0.15u l=10u
xsn15 a14 vb a15 vss sg13_lv_nmos w=0.15u l=10u
xsn16 a15 vb a16 vss sg13_lv_nmos w=0.15u l=10u
xsn17 a16 vb a17 vss sg13_lv_nmos w=0.15u l=10u
xsn18 a17 vb a18 vss sg13_lv_nmos w=0.15u l=10u
xsn19 a18 vb a19 vss sg13_lv_nmos w=0.15u l=10u
xsn20 a19 vb a20 vss sg13_lv_nmos w=0.15u l=10u
xsn21 a20 vb a21 vss sg13_lv_nmos w=0.15u l=10u
xsn22 a21 vb vss vss sg13_lv_nmos w=0.15u l=10u


* kick
xk1a pb ka k1 vss sg13_lv_nmos w=0.15u l=0.2u
xk1b k1 ka vss vss sg13_lv_nmos w=0.15u l=5u
xk2a pg ka k2 vss sg13_lv_nmos w=0.15u l=0.2u
xk2b k2 ka vss vss sg13_lv_nmos w=0.15u l=5u

cw1 ka vss 5f  ; wire estimate
.ends startup
