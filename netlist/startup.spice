* IREF100N start-up: pulls pb and pg low while VB or g sits below its trip point or VDD returns from a dip
.subckt startup vdd vss pb vb pg g

* pull-up head, 60 x (0.15u x 10u) pMOS diode in series
* The head alone limits the pull-up current of ka and kb, 9 nA in all at ff, 70 C, 1.32 V.
xhead_1 head_1 u1 vdd vdd sg13_lv_pmos w=0.15u l=10u
xhead_2 head_2 u1 head_1 vdd sg13_lv_pmos w=0.15u l=10u
xhead_3 head_3 u1 head_2 vdd sg13_lv_pmos w=0.15u l=10u
xhead_4 head_4 u1 head_3 vdd sg13_lv_pmos w=0.15u l=10u
xhead_5 head_5 u1 head_4 vdd sg13_lv_pmos w=0.15u l=10u
xhead_6 head_6 u1 head_5 vdd sg13_lv_pmos w=0.15u l=10u
xhead_7 head_7 u1 head_6 vdd sg13_lv_pmos w=0.15u l=10u
xhead_8 head_8 u1 head_7 vdd sg13_lv_pmos w=0.15u l=10u
xhead_9 head_9 u1 head_8 vdd sg13_lv_pmos w=0.15u l=10u
xhead_10 head_10 u1 head_9 vdd sg13_lv_pmos w=0.15u l=10u
xhead_11 head_11 u1 head_10 vdd sg13_lv_pmos w=0.15u l=10u
xhead_12 head_12 u1 head_11 vdd sg13_lv_pmos w=0.15u l=10u
xhead_13 head_13 u1 head_12 vdd sg13_lv_pmos w=0.15u l=10u
xhead_14 head_14 u1 head_13 vdd sg13_lv_pmos w=0.15u l=10u
xhead_15 head_15 u1 head_14 vdd sg13_lv_pmos w=0.15u l=10u
xhead_16 head_16 u1 head_15 vdd sg13_lv_pmos w=0.15u l=10u
xhead_17 head_17 u1 head_16 vdd sg13_lv_pmos w=0.15u l=10u
xhead_18 head_18 u1 head_17 vdd sg13_lv_pmos w=0.15u l=10u
xhead_19 head_19 u1 head_18 vdd sg13_lv_pmos w=0.15u l=10u
xhead_20 head_20 u1 head_19 vdd sg13_lv_pmos w=0.15u l=10u
xhead_21 head_21 u1 head_20 vdd sg13_lv_pmos w=0.15u l=10u
xhead_22 head_22 u1 head_21 vdd sg13_lv_pmos w=0.15u l=10u
xhead_23 head_23 u1 head_22 vdd sg13_lv_pmos w=0.15u l=10u
xhead_24 head_24 u1 head_23 vdd sg13_lv_pmos w=0.15u l=10u
xhead_25 head_25 u1 head_24 vdd sg13_lv_pmos w=0.15u l=10u
xhead_26 head_26 u1 head_25 vdd sg13_lv_pmos w=0.15u l=10u
xhead_27 head_27 u1 head_26 vdd sg13_lv_pmos w=0.15u l=10u
xhead_28 head_28 u1 head_27 vdd sg13_lv_pmos w=0.15u l=10u
xhead_29 head_29 u1 head_28 vdd sg13_lv_pmos w=0.15u l=10u
xhead_30 head_30 u1 head_29 vdd sg13_lv_pmos w=0.15u l=10u
xhead_31 head_31 u1 head_30 vdd sg13_lv_pmos w=0.15u l=10u
xhead_32 head_32 u1 head_31 vdd sg13_lv_pmos w=0.15u l=10u
xhead_33 head_33 u1 head_32 vdd sg13_lv_pmos w=0.15u l=10u
xhead_34 head_34 u1 head_33 vdd sg13_lv_pmos w=0.15u l=10u
xhead_35 head_35 u1 head_34 vdd sg13_lv_pmos w=0.15u l=10u
xhead_36 head_36 u1 head_35 vdd sg13_lv_pmos w=0.15u l=10u
xhead_37 head_37 u1 head_36 vdd sg13_lv_pmos w=0.15u l=10u
xhead_38 head_38 u1 head_37 vdd sg13_lv_pmos w=0.15u l=10u
xhead_39 head_39 u1 head_38 vdd sg13_lv_pmos w=0.15u l=10u
xhead_40 head_40 u1 head_39 vdd sg13_lv_pmos w=0.15u l=10u
xhead_41 head_41 u1 head_40 vdd sg13_lv_pmos w=0.15u l=10u
xhead_42 head_42 u1 head_41 vdd sg13_lv_pmos w=0.15u l=10u
xhead_43 head_43 u1 head_42 vdd sg13_lv_pmos w=0.15u l=10u
xhead_44 head_44 u1 head_43 vdd sg13_lv_pmos w=0.15u l=10u
xhead_45 head_45 u1 head_44 vdd sg13_lv_pmos w=0.15u l=10u
xhead_46 head_46 u1 head_45 vdd sg13_lv_pmos w=0.15u l=10u
xhead_47 head_47 u1 head_46 vdd sg13_lv_pmos w=0.15u l=10u
xhead_48 head_48 u1 head_47 vdd sg13_lv_pmos w=0.15u l=10u
xhead_49 head_49 u1 head_48 vdd sg13_lv_pmos w=0.15u l=10u
xhead_50 head_50 u1 head_49 vdd sg13_lv_pmos w=0.15u l=10u
xhead_51 head_51 u1 head_50 vdd sg13_lv_pmos w=0.15u l=10u
xhead_52 head_52 u1 head_51 vdd sg13_lv_pmos w=0.15u l=10u
xhead_53 head_53 u1 head_52 vdd sg13_lv_pmos w=0.15u l=10u
xhead_54 head_54 u1 head_53 vdd sg13_lv_pmos w=0.15u l=10u
xhead_55 head_55 u1 head_54 vdd sg13_lv_pmos w=0.15u l=10u
xhead_56 head_56 u1 head_55 vdd sg13_lv_pmos w=0.15u l=10u
xhead_57 head_57 u1 head_56 vdd sg13_lv_pmos w=0.15u l=10u
xhead_58 head_58 u1 head_57 vdd sg13_lv_pmos w=0.15u l=10u
xhead_59 head_59 u1 head_58 vdd sg13_lv_pmos w=0.15u l=10u
xhead_60 u1 u1 head_59 vdd sg13_lv_pmos w=0.15u l=10u

* pull-ups, gate at VSS
* Kept at 0.02 um2, since a larger thin gate at full VSG tunnels nA from the head.
xupa ka vss u1 vdd sg13_lv_pmos w=0.15u l=0.13u
xupb kb vss u1 vdd sg13_lv_pmos w=0.15u l=0.13u

* senses on VB and g, the cell's gate node
* xsa is long so that ka holds the bias kick until the M1 diode (n1, about 2000 um2 of M1 and
* M2 gates) is charged near its working point. A 1u x 1u sense let go at VB = 0.39 V with n1 at
* 0.06 V against 0.24 V, and the bias then crept back with a 30 us time constant (settling 72 us
* at tt and 0 C). xsb is long and narrow so that kb holds the cell kick on a 1 ms ramp until the
* cell loop carries itself (a 0.5u x 10u sense let go at 0.15 V at ss and 0 C).
* Gate leakage at ff and 70 C: 140 pA on VB and 42 pA on g, within 0.2 nA together.
xsa ka vb vss vss sg13_lv_nmos w=0.45u l=9u
xsb kb g vss vss sg13_lv_nmos w=0.3u l=20u

* kick paths of short narrow devices
* Short 0.15u channels have the highest threshold of the kit (0.54 V), so the off paths leak
* 37 pA from pb and 80 pA from pg at ff and 70 C. Longer channels leak more, having lower thresholds.
xka1_1 pb ka ka1_1 vss sg13_lv_nmos w=0.15u l=0.13u
xka1_2 ka1_1 ka ka1_2 vss sg13_lv_nmos w=0.15u l=0.13u
xka1_3 ka1_2 ka ka1_3 vss sg13_lv_nmos w=0.15u l=0.13u
xka1_4 ka1_3 ka vss vss sg13_lv_nmos w=0.15u l=0.13u
* pg kicks limited by a 0.15u x 2u device under the four short ones
* Unlimited, they copied 2 uA to IOUT (peak 20 times the final value at tt and 0 C).
* At 4u, ss needed 46 to 61 us to reach 90%, so 2u is the longest that keeps the locked t90.
xka2_1 pg ka ka2_1 vss sg13_lv_nmos w=0.15u l=0.13u
xka2_2 ka2_1 ka ka2_2 vss sg13_lv_nmos w=0.15u l=0.13u
xka2_3 ka2_2 ka ka2_3 vss sg13_lv_nmos w=0.15u l=0.13u
xka2_4 ka2_3 ka ka2_4 vss sg13_lv_nmos w=0.15u l=0.13u
xka2_5 ka2_4 ka vss vss sg13_lv_nmos w=0.15u l=2u
xkb2_1 pg kb kb2_1 vss sg13_lv_nmos w=0.15u l=0.13u
xkb2_2 kb2_1 kb kb2_2 vss sg13_lv_nmos w=0.15u l=0.13u
xkb2_3 kb2_2 kb kb2_3 vss sg13_lv_nmos w=0.15u l=0.13u
xkb2_4 kb2_3 kb kb2_4 vss sg13_lv_nmos w=0.15u l=0.13u
xkb2_5 kb2_4 kb vss vss sg13_lv_nmos w=0.15u l=2u

* supply-dip memory
* hold follows VDD through a pMOS diode and keeps its charge when VDD falls. xdip turns on once
* VDD sits about one threshold below hold and lifts dip to hold, and dip then closes the plate
* switches below while VDD comes back. On a first power-up hold never leads VDD, so dip stays
* low and the plates float. Both wells sit on hold, so no junction drains it into VDD.
xhold hold hold vdd hold sg13_lv_pmos w=1u l=2u  ; low-threshold diode, hold within 0.15 V of VDD
xchold hold vss cap_cmim w=10u l=10u  ; 0.15 pF, 0.79 to 1.12 V left after 20 us at 0.4 V
xdip dip vdd hold hold sg13_lv_pmos w=0.5u l=2u  ; long for a low threshold, so 0.4 V trips it at ss and 0 C

* dip's only pull-down is the leakage of xdipoff
* It must outleak xdip, whose gate sits at VDD with hold just below it: with a 0.13u channel
* dip settled at 0.88 V at ss (DC operating point), which closes the switches for good. 0.5u
* holds dip below 20 mV at every corner and still lets hold keep 0.79 V through the dip at
* ff and 70 C. After the return dip falls within 1 us there, and over ms at ss and 0 C.
xdipoff dip vss vss vss sg13_lv_nmos w=0.15u l=0.5u

* capacitors that hold pb and pg down on the returning supply edge
* A return from 0.4 V otherwise lifts pb and pg with VDD through the mirror gates, and the core
* climbs back from a few nA with the bias loop's own time constant. The charge scales with the
* supply step. Larger capacitors overshot at ff (n1 overcharged, 52 us at ff, 0 C with 0.48 pF
* on pb) and smaller ones left ss, 0 C at 52 us (0.29 pF).
xcpb pb zb cap_cmim w=16u l=16u  ; 0.38 pF
xcpg pg zg cap_cmim w=22u l=22u  ; 0.73 pF

* plate switches, stacks of short devices
* Off, a switch leaks into its floating plate, and the capacitor passes that on to pb or pg until
* the plate reaches ground (ms). At ff and 70 C eight in series pass 17 pA and sixteen 9 pA. pg
* gets sixteen to stay within 0.1% of IOUT beside the pg kicks' own 80 pA.
xswb_1 zb dip swb_1 vss sg13_lv_nmos w=0.15u l=0.13u
xswb_2 swb_1 dip swb_2 vss sg13_lv_nmos w=0.15u l=0.13u
xswb_3 swb_2 dip swb_3 vss sg13_lv_nmos w=0.15u l=0.13u
xswb_4 swb_3 dip swb_4 vss sg13_lv_nmos w=0.15u l=0.13u
xswb_5 swb_4 dip swb_5 vss sg13_lv_nmos w=0.15u l=0.13u
xswb_6 swb_5 dip swb_6 vss sg13_lv_nmos w=0.15u l=0.13u
xswb_7 swb_6 dip swb_7 vss sg13_lv_nmos w=0.15u l=0.13u
xswb_8 swb_7 dip vss vss sg13_lv_nmos w=0.15u l=0.13u
xswg_1 zg dip swg_1 vss sg13_lv_nmos w=0.15u l=0.13u
xswg_2 swg_1 dip swg_2 vss sg13_lv_nmos w=0.15u l=0.13u
xswg_3 swg_2 dip swg_3 vss sg13_lv_nmos w=0.15u l=0.13u
xswg_4 swg_3 dip swg_4 vss sg13_lv_nmos w=0.15u l=0.13u
xswg_5 swg_4 dip swg_5 vss sg13_lv_nmos w=0.15u l=0.13u
xswg_6 swg_5 dip swg_6 vss sg13_lv_nmos w=0.15u l=0.13u
xswg_7 swg_6 dip swg_7 vss sg13_lv_nmos w=0.15u l=0.13u
xswg_8 swg_7 dip swg_8 vss sg13_lv_nmos w=0.15u l=0.13u
xswg_9 swg_8 dip swg_9 vss sg13_lv_nmos w=0.15u l=0.13u
xswg_10 swg_9 dip swg_10 vss sg13_lv_nmos w=0.15u l=0.13u
xswg_11 swg_10 dip swg_11 vss sg13_lv_nmos w=0.15u l=0.13u
xswg_12 swg_11 dip swg_12 vss sg13_lv_nmos w=0.15u l=0.13u
xswg_13 swg_12 dip swg_13 vss sg13_lv_nmos w=0.15u l=0.13u
xswg_14 swg_13 dip swg_14 vss sg13_lv_nmos w=0.15u l=0.13u
xswg_15 swg_14 dip swg_15 vss sg13_lv_nmos w=0.15u l=0.13u
xswg_16 swg_15 dip vss vss sg13_lv_nmos w=0.15u l=0.13u

cw1 ka vss 5f  ; wire estimate
cw2 kb vss 5f  ; wire estimate
.ends startup
