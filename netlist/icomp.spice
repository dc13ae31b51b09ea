* IREF100N trim comparator
.subckt icomp vdd vss itest itrim en az cmp

* enable and clock inverters
* Long pMOS soften the internal enable edges: with 0.13u ones the power-down edge stopped ngspice
* with 'timestep too small'. The enable gates of the blocks below hang on enx, not on the pin.
* The nMOS are pairs of short devices instead. In this kit a long nMOS leaks more, through its
* channel and, with its gate at VDD, through its gate: 0.15u x 1u drew 3.7 and 1.1 nA at ff, 70 C,
* 1.32 V. A single 0.13u nMOS stopped ngspice at ff.
xenbn1 enb en enbs vss sg13_lv_nmos w=0.15u l=0.13u
xenbn2 enbs en vss vss sg13_lv_nmos w=0.15u l=0.13u
xenbp enb en vdd vdd sg13_lv_pmos w=0.3u l=1u
xenxn1 enx enb enxs vss sg13_lv_nmos w=0.15u l=0.13u
xenxn2 enxs enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xenxp enx enb vdd vdd sg13_lv_pmos w=0.6u l=1u
xazbn azb az vss vss sg13_lv_nmos w=0.15u l=0.13u
xazbp azb az vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* azs lags azb by a few ns so that the latch holds before xaz closes. xazen keeps its long
* channel for that delay, and a short foot opens it while off, where it drew 3 nA at ff, 70 C.
* With short nMOS in this chain ngspice stopped at az edges in two of five mismatch samples.
xazdn azd azb vss vss sg13_lv_nmos w=0.15u l=0.13u  ; short: its gate sits at VDD while off
xazdp azd azb vdd vdd sg13_lv_pmos w=0.3u l=2u
xazen azs azd azes vss sg13_lv_nmos w=0.15u l=2u
xazef azes enx vss vss sg13_lv_nmos w=0.3u l=0.13u
xazep azs azd vdd vdd sg13_lv_pmos w=0.15u l=2u

* test pair, one sink on each pin
* Each sink is 8 segments in series. The models draw a width error of 4 nm per device, whatever
* its area, and the segments average it: 0.05% of current a sink instead of 0.14% for one device.
xst1 itest gs st1 vss sg13_lv_nmos w=2.8u l=35u  ; 2.8/280 in all, gm/ID 5.1 at 177 nA (operating point, tt), triode edge at VDS 0.23 V
xst2 st1 gs st2 vss sg13_lv_nmos w=2.8u l=35u
xst3 st2 gs st3 vss sg13_lv_nmos w=2.8u l=35u
xst4 st3 gs st4 vss sg13_lv_nmos w=2.8u l=35u
xst5 st4 gs st5 vss sg13_lv_nmos w=2.8u l=35u
xst6 st5 gs st6 vss sg13_lv_nmos w=2.8u l=35u
xst7 st6 gs st7 vss sg13_lv_nmos w=2.8u l=35u
xst8 st7 gs vss vss sg13_lv_nmos w=2.8u l=35u
xsr1 itrim gs sr1 vss sg13_lv_nmos w=2.8u l=35u  ; copy of xst
xsr2 sr1 gs sr2 vss sg13_lv_nmos w=2.8u l=35u
xsr3 sr2 gs sr3 vss sg13_lv_nmos w=2.8u l=35u
xsr4 sr3 gs sr4 vss sg13_lv_nmos w=2.8u l=35u
xsr5 sr4 gs sr5 vss sg13_lv_nmos w=2.8u l=35u
xsr6 sr5 gs sr6 vss sg13_lv_nmos w=2.8u l=35u
xsr7 sr6 gs sr7 vss sg13_lv_nmos w=2.8u l=35u
xsr8 sr7 gs vss vss sg13_lv_nmos w=2.8u l=35u

* common-gate inputs, both held at the replica voltage
xct ctd vb itest vss sg13_lv_nmos w=16u l=100u  ; gm/ID 23 at 77 nA (L 20u table, tt): weak inversion, VDsat near 0.1 V
xcr crd vb itrim vss sg13_lv_nmos w=16u l=100u  ; copy of xct

* xcrc copies the diode xctc, so xct and xcr see the same drain voltage at every corner
* Both are small because a trim step moves crd by about 18 mV and the gate of xcrc carries that
* charge into gd, the pin loop's node: at 4u x 20u it moved the pin current by 0.3% of 100 nA late in a bit.
xctc gd gd ctd vss sg13_lv_nmos w=1u l=5u  ; gm/ID 24 at 77 nA (L 5u table, tt), sigma(VTH) 1.7 mV
xcrc x gd crd vss sg13_lv_nmos w=1u l=5u  ; copy of xctc

* channel load replica and vb
xpb vbx pf vdd vdd sg13_lv_pmos w=0.67u l=20u
xfd vbx vbx vbm vss sg13_lv_nmos w=1.3u l=4u  ; a third of xvf at a third of its current
xcb vbm vbm rep vss sg13_lv_nmos w=16u l=100u  ; copy of xct
xrep rep rep vss vss sg13_lv_nmos w=2u l=4u  ; the channel load, fed about 115 nA by xcb and xpr
xpr rep pf vdd vdd sg13_lv_pmos w=0.33u l=20u

* vb follower: an itrim step kicks vb through the 4 pF gate of xcr, and an unbuffered vb moves the pin.
* At 200 nA the kick of the 30 nA step still moved the pin current by 0.36% late in the next bit, so it
* runs at 400 nA. A second follower for xcr alone settled the pin, but its VGS mismatch puts the two
* pins mV apart, and the sinks near their triode edge turned that into 0.5% offset in mismatch.
xvfen vfd enb vdd vdd sg13_lv_pmos w=0.3u l=1u  ; off pMOS leak least when long: 0.97 nA for 0.3u x 0.13u at ff, 70 C, 42 pA at 1u
xvf vfd vbx vb vss sg13_lv_nmos w=8u l=4u  ; gm/ID 27 at 400 nA (L 5u table, tt), L 4u keeps DIBL off vb
xvs vb rep vss vss sg13_lv_nmos w=8u l=4u  ; 4 replica loads

* mirror bias, about 77 nA
xrb rbt enx vss vss sg13_lv_nmos w=0.15u l=240u  ; triode MOS resistor, gate on en so that its gate leakage stops in power-down
xrben pf enx rbt vss sg13_lv_nmos w=0.3u l=0.13u
xpf pf pf vdd vdd sg13_lv_pmos w=0.67u l=20u  ; gm/ID 8 at 77 nA (tables, tt)

* pin loop
xpt1 pt1 pf vdd vdd sg13_lv_pmos w=3u l=15u  ; 3/90 in all, gm/ID 8 at 77 nA (L 20u table, tt), 6 segments against the width error
xpt2 pt2 pf pt1 vdd sg13_lv_pmos w=3u l=15u
xpt3 pt3 pf pt2 vdd sg13_lv_pmos w=3u l=15u
xpt4 pt4 pf pt3 vdd sg13_lv_pmos w=3u l=15u
xpt5 pt5 pf pt4 vdd sg13_lv_pmos w=3u l=15u
xpt6 gd pf pt5 vdd sg13_lv_pmos w=3u l=15u
xfolen fd enb vdd vdd sg13_lv_pmos w=0.3u l=1u  ; opens the follower while off: with its drain on VDD it leaked 7 nA into the forced pin at ff, 70 C
xfol fd gd gs vss sg13_lv_nmos w=3u l=1u  ; gm/ID 30 at 200 nA (tables, tt)
xfs gs rep vss vss sg13_lv_nmos w=4u l=4u  ; 2 replica loads

* pin loop zero
* The zero capacitor is split into a half to ground and a half to VDD with the same time constant
* as the old 1.7 MOhm with 9.6 pF (2.5 MOhm rang at ss, 1.2 MOhm was slow at ff), so the loop sees
* the same zero. Both halves are grounded while off, and at en the VDD half lifts gd by about 0.4 V
* towards its operating point. With the whole capacitor to ground, gd started 0.5 V low, climbed
* on the 60 nA of xpt, and at ss, 27 C the pin was still swinging at the first bit. Note that the
* VDD half couples supply steps into gd.
xrz zc enx vss vss sg13_lv_nmos w=0.15u l=120u  ; 2.9 MOhm at ss, 27 C
xcz gd zc cap_cmim w=61u l=61u  ; 5.6 pF
xrzp zp enb vdd vdd sg13_lv_pmos w=0.15u l=46u  ; 4.4 MOhm at ss, 27 C, near the time constant of xrz with xcz
xczp gd zp cap_cmim w=52u l=52u  ; 4.1 pF

* xst and xsr leak a few nA through their gates. The follower supplies it, so xpt feeds xct alone.

* power-down
xoff pf enx vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xoffr rep enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xoffb vbx enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xzoff zc enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xzpoff zp enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xoffg gd enb gs vss sg13_lv_nmos w=0.15u l=0.13u  ; gd rests at the diode voltage of xst, 0.45 V below its operating point
xclamp itest enb gs vss sg13_lv_nmos w=0.15u l=0.13u  ; xst becomes a diode for the forced current
xclampr itrim enb gs vss sg13_lv_nmos w=0.15u l=0.13u  ; twin of xclamp: the two leak alike while on
xtop itrim vdd vdd vdd sg13_lv_pmos w=0.15u l=10u  ; keeps itrim within VDD + 0.4 V until the sinks start, as the trim mirror would

* decision node x: xpx in, xcr out
xpx1 px1 pf vdd vdd sg13_lv_pmos w=3u l=15u  ; copy of xpt
xpx2 px2 pf px1 vdd sg13_lv_pmos w=3u l=15u
xpx3 px3 pf px2 vdd sg13_lv_pmos w=3u l=15u
xpx4 px4 pf px3 vdd sg13_lv_pmos w=3u l=15u
xpx5 px5 pf px4 vdd sg13_lv_pmos w=3u l=15u
xpx6 x pf px5 vdd sg13_lv_pmos w=3u l=15u

* first inverter, auto-zeroed. The input is a pMOS: an nMOS input leaks about 70 pA/um2 from x through its gate.
xpa1 s1 x vdd vdd sg13_lv_pmos w=1u l=0.5u  ; gm/ID 21 at 300 nA (tables, tt)
xna1 s1 nb1 n1 vss sg13_lv_nmos w=6u l=4u  ; 3 times xnb1, gm/ID 27 (L 5u table, tt)
xn1en n1 enx vss vss sg13_lv_nmos w=0.3u l=0.13u  ; short channel: off, it leaks pA where xna1 leaks 2 nA
xaz x azs s1 vdd sg13_lv_pmos w=0.15u l=0.13u  ; minimum size, 0.2 fC into x
xs1off s1 enx vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* x clamp
* Anti-parallel diodes across the first inverter hold x within about 15 mV of its trip point.
* Left free, x swung 0.3 to 0.6 V, which drove xpx and xcrc out of saturation and kicked pf and gd.
* At balance x equals s1, so the diodes carry no current and add no offset.
xdh s1 s1 x vdd sg13_lv_pmos w=0.15u l=3u  ; l 2u and l 4u each stopped ngspice at one corner
xdl x x s1 vdd sg13_lv_pmos w=0.15u l=3u

* inverter bias
* Each inverter load has a bias diode of its own. On rep, the inverter edges kicked vb and gs, and
* with one diode for both, the second inverter's edge moved the first one's trip point.
xpn1 nb1 pf vdd vdd sg13_lv_pmos w=1u l=20u  ; 1.5 times xpf, about 115 nA
xnb1 nb1 nb1 vss vss sg13_lv_nmos w=2u l=4u  ; as xrep
xoffn1 nb1 enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xpn2 nb2 pf vdd vdd sg13_lv_pmos w=1u l=20u
xnb2 nb2 nb2 vss vss sg13_lv_nmos w=2u l=4u
xoffn2 nb2 enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* second inverter
xpa2 s2 s1 vdd vdd sg13_lv_pmos w=1u l=0.5u
xna2 s2 nb2 n2 vss sg13_lv_nmos w=6u l=4u
xn2en n2 enx vss vss sg13_lv_nmos w=0.3u l=0.13u
xhold s2 enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* latch, transparent while az is low
xlp1 l1 s2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlp2 qb az l1 vdd sg13_lv_pmos w=0.3u l=0.13u
xln2 qb azb l2 vss sg13_lv_nmos w=0.15u l=0.13u
xln1 l2 s2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xfp1 f1 cmp vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xfp2 qb azb f1 vdd sg13_lv_pmos w=0.3u l=0.13u
xfn2 qb az f2 vss sg13_lv_nmos w=0.15u l=0.13u
xfn1 f2 cmp vss vss sg13_lv_nmos w=0.15u l=0.13u

* output, low while disabled
xop1 o1 qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xop2 cmp enb o1 vdd sg13_lv_pmos w=0.6u l=0.5u
xon1 cmp qb vss vss sg13_lv_nmos w=0.3u l=0.13u
xon2 cmp enb vss vss sg13_lv_nmos w=0.3u l=0.13u

cw1 x vss 10f  ; wire estimate
cw2 gs vss 20f  ; wire estimate
cw3 vb vss 20f  ; wire estimate
cw4 pf vss 20f  ; wire estimate
cw5 s1 vss 5f  ; wire estimate
cw6 s2 vss 5f  ; wire estimate
cw7 qb vss 2f  ; wire estimate
cw8 cmp vss 5f  ; wire estimate
cw9 en vss 5f  ; wire estimate
cw10 enb vss 5f  ; wire estimate

.ends icomp
