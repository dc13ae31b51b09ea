* IREF100N start-up: pulls pb and pg low while VB or fb sits below its trip point
.subckt startup vdd vss pb vb pg fb

* shared pull-up head, 10 x (0.15u x 10u) pMOS diode in series
* Each sense pull-up runs through it, so it carries little current once the core runs.
xhead_1 head_1 u1 vdd vdd sg13_lv_pmos w=0.15u l=10u
xhead_2 head_2 u1 head_1 vdd sg13_lv_pmos w=0.15u l=10u
xhead_3 head_3 u1 head_2 vdd sg13_lv_pmos w=0.15u l=10u
xhead_4 head_4 u1 head_3 vdd sg13_lv_pmos w=0.15u l=10u
xhead_5 head_5 u1 head_4 vdd sg13_lv_pmos w=0.15u l=10u
xhead_6 head_6 u1 head_5 vdd sg13_lv_pmos w=0.15u l=10u
xhead_7 head_7 u1 head_6 vdd sg13_lv_pmos w=0.15u l=10u
xhead_8 head_8 u1 head_7 vdd sg13_lv_pmos w=0.15u l=10u
xhead_9 head_9 u1 head_8 vdd sg13_lv_pmos w=0.15u l=10u
xhead_10 u1 u1 head_9 vdd sg13_lv_pmos w=0.15u l=10u

* bias loop sense: ka is high while VB is low
xpua_1 ka vb pua_1 vdd sg13_lv_pmos w=0.15u l=10u
xpua_2 pua_1 vb pua_2 vdd sg13_lv_pmos w=0.15u l=10u
xpua_3 pua_2 vb pua_3 vdd sg13_lv_pmos w=0.15u l=10u
xpua_4 pua_3 vb pua_4 vdd sg13_lv_pmos w=0.15u l=10u
xpua_5 pua_4 vb pua_5 vdd sg13_lv_pmos w=0.15u l=10u
xpua_6 pua_5 vb pua_6 vdd sg13_lv_pmos w=0.15u l=10u
xpua_7 pua_6 vb pua_7 vdd sg13_lv_pmos w=0.15u l=10u
xpua_8 pua_7 vb pua_8 vdd sg13_lv_pmos w=0.15u l=10u
xpua_9 pua_8 vb pua_9 vdd sg13_lv_pmos w=0.15u l=10u
xpua_10 pua_9 vb u1 vdd sg13_lv_pmos w=0.15u l=10u
xpda_1 ka vb pda_1 vss sg13_lv_nmos w=0.15u l=10u
xpda_2 pda_1 vb pda_2 vss sg13_lv_nmos w=0.15u l=10u
xpda_3 pda_2 vb pda_3 vss sg13_lv_nmos w=0.15u l=10u
xpda_4 pda_3 vb pda_4 vss sg13_lv_nmos w=0.15u l=10u
xpda_5 pda_4 vb pda_5 vss sg13_lv_nmos w=0.15u l=10u
xpda_6 pda_5 vb pda_6 vss sg13_lv_nmos w=0.15u l=10u
xpda_7 pda_6 vb pda_7 vss sg13_lv_nmos w=0.15u l=10u
xpda_8 pda_7 vb pda_8 vss sg13_lv_nmos w=0.15u l=10u
xpda_9 pda_8 vb pda_9 vss sg13_lv_nmos w=0.15u l=10u
xpda_10 pda_9 vb pda_10 vss sg13_lv_nmos w=0.15u l=10u
xpda_11 pda_10 vb pda_11 vss sg13_lv_nmos w=0.15u l=10u
xpda_12 pda_11 vb vss vss sg13_lv_nmos w=0.15u l=10u

* cell loop sense: kb is high while fb is low, because the cell loop has a zero-current state of its own
* The pull-down is 1u wide so that kb rests near VSS even with fb at 0.25 V (ff, 70 C), where a
* half-on kick leaked a supply-dependent current into pg.
xpub_1 kb fb pub_1 vdd sg13_lv_pmos w=0.15u l=10u
xpub_2 pub_1 fb pub_2 vdd sg13_lv_pmos w=0.15u l=10u
xpub_3 pub_2 fb pub_3 vdd sg13_lv_pmos w=0.15u l=10u
xpub_4 pub_3 fb pub_4 vdd sg13_lv_pmos w=0.15u l=10u
xpub_5 pub_4 fb pub_5 vdd sg13_lv_pmos w=0.15u l=10u
xpub_6 pub_5 fb pub_6 vdd sg13_lv_pmos w=0.15u l=10u
xpub_7 pub_6 fb pub_7 vdd sg13_lv_pmos w=0.15u l=10u
xpub_8 pub_7 fb pub_8 vdd sg13_lv_pmos w=0.15u l=10u
xpub_9 pub_8 fb pub_9 vdd sg13_lv_pmos w=0.15u l=10u
xpub_10 pub_9 fb u1 vdd sg13_lv_pmos w=0.15u l=10u
xpdb_1 kb fb pdb_1 vss sg13_lv_nmos w=1u l=10u
xpdb_2 pdb_1 fb pdb_2 vss sg13_lv_nmos w=1u l=10u
xpdb_3 pdb_2 fb pdb_3 vss sg13_lv_nmos w=1u l=10u
xpdb_4 pdb_3 fb pdb_4 vss sg13_lv_nmos w=1u l=10u
xpdb_5 pdb_4 fb pdb_5 vss sg13_lv_nmos w=1u l=10u
xpdb_6 pdb_5 fb pdb_6 vss sg13_lv_nmos w=1u l=10u
xpdb_7 pdb_6 fb pdb_7 vss sg13_lv_nmos w=1u l=10u
xpdb_8 pdb_7 fb pdb_8 vss sg13_lv_nmos w=1u l=10u
xpdb_9 pdb_8 fb pdb_9 vss sg13_lv_nmos w=1u l=10u
xpdb_10 pdb_9 fb pdb_10 vss sg13_lv_nmos w=1u l=10u
xpdb_11 pdb_10 fb pdb_11 vss sg13_lv_nmos w=1u l=10u
xpdb_12 pdb_11 fb vss vss sg13_lv_nmos w=1u l=10u

* kick paths
* Two minimum-length devices in each path block leakage when ka or kb rests a few tens of mV above VSS.
* The 0.5u x 1u tail lets a kick carry tens of nA at ss and 0 C, so a slow supply ramp starts as well.
xka1_1 pb ka ka1_1 vss sg13_lv_nmos w=0.5u l=0.13u
xka1_2 ka1_1 ka ka1_2 vss sg13_lv_nmos w=0.5u l=0.13u
xka1_3 ka1_2 ka vss vss sg13_lv_nmos w=0.5u l=1u
xka2_1 pg ka ka2_1 vss sg13_lv_nmos w=0.5u l=0.13u
xka2_2 ka2_1 ka ka2_2 vss sg13_lv_nmos w=0.5u l=0.13u
xka2_3 ka2_2 ka vss vss sg13_lv_nmos w=0.5u l=1u
xkb2_1 pg kb kb2_1 vss sg13_lv_nmos w=0.5u l=0.13u
xkb2_2 kb2_1 kb kb2_2 vss sg13_lv_nmos w=0.5u l=0.13u
xkb2_3 kb2_2 kb vss vss sg13_lv_nmos w=0.5u l=1u

cw1 ka vss 5f  ; wire estimate
cw2 kb vss 5f  ; wire estimate
.ends startup
