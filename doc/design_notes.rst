Design notes
============

Each failure we met while designing, with its cause and the fix that went in. Every figure names
the bench and corner that gave it; figures after the drawn blocks came in say whether their
netlists were extracted.

Core (bmul, stcell, startup)
----------------------------

Triode resistor with no working point
   With M3 in triode and M4 saturated at one VB and equal currents, K3 (x V - V^2 / 2) =
   (K4 / 2) x^2 gives x^2 - G V x + G V^2 / 2 = 0 with G = 2 K3 / K4 (x = VB - VTH, V = VDS3).
   It has real roots only for G of 2 or more, and at G = 2 the pair sits at the edge of
   saturation, where offsets reach VB without bound. We use G = 4 (12 against 24 identical
   units). The triode root is x = r V with r = (G + sqrt(G (G - 2))) / 2 = 3.41, so an offset of
   M1 or M2 reaches VB with weight r, one of M3 with sqrt(G / (G - 2)) = 1.41 and one of M4 with
   2.41, and M5 to M7 count once. With sM = 3.9 mV um / sqrt(W L) that gives sigma_eff = 1.46 mV.
   G of 3 or less made the bias loop settle too slowly.

Threshold difference from geometry alone
   The first cut ran every device in weak inversion and moved by 236% over 0 to 70 C. The kit's
   constant-current VGS falls about 0.91 mV/K for every length and width we tried, so geometry
   gave only offsets that do not depend on temperature, and zeroing the coefficient needed about
   130 mV more dVTH0 than geometry gives. M5 now runs in moderate inversion (gm/ID 14) and M7 is
   built from short units, which cancels the coefficient at tt and ss (tc bench).

M6 and M1 out of saturation
   The M6 diode sat at 13 to 40 mV of VGS and the M1 diode at 68 mV at ff and 70 C, so both
   left saturation and the current rose at the hot end. M6 is built from narrow fingers, which
   lift its threshold, and M1 and M2 are 4-device stacks.

Slow settling of the bias loop
   The bias loop's return ratio is about 0.77, close to G / (2 r), so it settles slowly, and the
   large VB and gate capacitances added to it. M3 and M4 were cut in area and the start-up is
   allowed to overshoot.

Start-up leakage at ff and 70 C
   Kick gates resting at about 0.04 V injected enough current at ff and 70 C to add 2000 ppm/C.
   Each kick path now has two short devices in series.

Zero-current state of the cell loop
   At ss a start-up that sensed only VB left the M5/M6/M7 loop at 0.4 nA. The start-up now also
   senses fb.

Several operating points
   The core has more than one DC solution, so every bench starts it in a transient from a
   supply ramp.

Line regulation of the bias mirror
   The first cut moved by 6.7 to 9.7 %/V (line bench). Holding one block at a time on a fixed
   supply at tt showed bmul's uncascoded pMOS mirror giving about 3.7 of 4.5 %/V, since a mirror
   ratio that moves with VDD reaches VB and then the exponent of M5. A low-voltage cascode on all
   three mirror branches brought tt and ss to 1.6 %/V. At ff the start-up's kick device, half on
   at 0.11 V, and the trim mirror still add about 2.3 %/V each, and ff reads 4.7 %/V.

Cascode bias that died with the core
   The first cascode bias was mirrored from M1, so in the zero-current state it floated to VDD,
   the cascodes were off and the kick on pb could not reach the loop. The bias now comes from a
   long sink with its gate at VDD, which does not depend on the core current.

Unsettled line points
   The old 300 us runs had not settled to 0.5%, which alone inflated the line figure. The line
   bench now holds 1.08 V to 400 us and steps the supply in 60 mV steps every 150 us, with a
   settle check on each step.

Timestep too small after the ramp
   tc, line and start-up runs at tt and ss stopped just after the supply ramp. A 1e15 ohm shunt
   (rshunt) fixes it. At 1e12 ohm the shunt itself moved the tt line figure from 1.57 to
   2.07 %/V, so the smaller value is kept only in the stability bench.

Loop gain from a bare operating point
   A DC solve of the core could not find the running state, so the stability bench starts a
   closed copy of the core in a transient and holds the broken copy's two break points at the
   settled voltages. The return ratio is the current returned into the holding source over the
   current the driving source delivers, and each loop is measured with the other held at its
   operating point.

Slow supply ramp
   Widening the kick paths made the 1 ms ramp start at most corners. Widening the fb-sense
   pull-down then improved ff (line 5.9 to 4.7 %/V, temperature coefficient 1522 to 1169 ppm/C)
   but stopped the slow start at ss and 0 C. The locked rows won, and the slow ramp is listed as
   open.

Untrimmed current at ff
   At ff the core gives 52 to 57 nA over 0 to 70 C against 93 nA at tt and 129 nA at ss (tc
   bench, schematic), so the trim's +30.7% cannot reach 100 nA there. The cause is M6, not M7.
   The kit's threshold of a single device at 27 C moves from tt to ff by -77 mV for M6's 0.15u
   fingers, against -47 mV for M7's short units and -32 to -35 mV for M4 and M5, so
   VTH4 + VTH6 - VTH5 - VTH7 falls by 33 mV at ff and rises by 33 mV at ss. The core's own
   operating point (ngspice reads vth of each unit at 27 C) agrees, with -55 mV at tt and -88 mV
   at ff, and it also shows M6 left with 39 mV of VGS at ff and 70 C, which lifts the hot end
   (1169 ppm/C at ff). The corner shift of a unit depends on its geometry alone (the same within
   1 mV at 27 and 70 C and at VSB of 0 and 0.19 V), so we size against that table. The four
   attempts below fixed the ff current but not the temperature coefficient at ss. The fifth,
   "Tracking from the bias outwards", is the one in the netlists.

M6 with wider fingers
   Building M6 from 0.5u x 10u fingers (W/L still 0.45) kept VTH6 at tt and made the threshold
   combination track within about 5 mV over the corners. At 27 C the current became 86 nA at tt,
   87 nA at ss and 71 nA at ff, but the box figure rose to 1120 ppm/C at tt and 1965 ppm/C at ss
   (three-temperature runs of the tc bench's deck, schematic), since the narrow fingers had also
   been cancelling a temperature slope that differs between corners.

M6 and M5 from one unit
   With M6 built from M5's 2u x 10u unit, dVTH reduces to VTH4 - VTH7, which moves by +12 mV at
   ff and -14 mV at ss and so offsets the mobility terms. At 27 C the core gave 89, 81 and 82 nA
   at tt, ss and ff, but 1336, 2563 and 392 ppm/C (same runs). Probing 0 and 70 C
   showed VB rising by 17 mV at ss and falling by 7 mV at ff, so the spread is in the bias.

Gate leakage on VB
   A bare M3/M4 pair with VDS3 forced and the M4 current mirrored from M3 repeats the VB slopes,
   and they depend only on the gate area per bias current. With 120 and 240 um2 of 1u x 10u
   units, VB rises by 21 mV at ss and 6 mV at ff from 0 to 70 C, and with 30 and 60 um2 it rises
   by 22 and 16 mV. At ff and 70 C about 4 nA of the 67 nA in M3 (6%) never reaches the top of
   M4, of which the M3 gates alone leak 1.3 nA (10 pA/um2 at VB). Near G = 4 that error moves VB
   by about 1.2 times as much in relative terms. Smaller M3 and M4 need a longer M1 (two strings
   of 8 units) to hold sigma_eff.

Smaller bias area with stronger M5 inversion
   M3 as 12 units of 0.5u x 5u, M4 as two strings of 48 of them, M1 as two strings of 8 units,
   K2/K1 of 16 and M5 of 1u x 10u (sigma_eff 1.47 mV) gave 96, 97 and 82 nA at 27 C and 401 ppm/C
   at tt. The tc bench at ss_0C_1v08 read 1102 ppm/C (93 to 101 nA), and at ff_70C_1v32 it
   stopped with "timestep too small" during the ramp at 0 C (schematic). A stronger M5 lowers
   the coefficient at tt and ss but pushes ff negative, so the remaining lever is the leakage on
   VB itself.

Tracking from the bias outwards
   The loop reads VGS5(I5) + VGS7(5 I5 / 4) - VGS6(I5 / 4) = VB, so the current follows
   whatever part of VB's corner shift and temperature slope the left side does not repeat.
   VB itself moved by +44 and -58 mV from tt to ss and ff (full core at 27 C), against
   -33 mV for the threshold of its 1u x 10u units, and its slope over 0 to 70 C was
   +0.26 mV/K at ss and -0.07 mV/K at ff. Part of that spread was gate leakage on VB. M3 and
   M4 are now 0.5u x 5u units with the same W/L, a quarter of the gate area, which brought
   the ff slope to +0.08 mV/K without moving the tt operating point.

   With VB taken as given, we then sized the cell alone: a stcell deck with VB forced to the
   bias's measured VB(T) at each corner and an ideal quarter mirror into fb solves in about a
   second, so about 1,600 random geometries of M5, M6 and M7 were ranked (the sizing aid is
   tools/stcell_search.py), penalised for M5 above IC 5, M6 and M7 above IC 3 and VP under
   0.12 V. The best family was then scaled by hand to 100 nA by finger and unit counts, which
   keeps each unit's geometry. The one kept builds M5
   from 0.5u fingers, whose width term adds to M5's shift what VB gains over a long device,
   M6 from wide 4u x 1u units in deep weak inversion and M7 from 2u x 2u units near IC 4. The
   full core then gave 101, 105 and 92 nA at 27 C and 92, 263 and 556 ppm/C at tt, ss and ff
   (tc bench, schematic, sim runs of 2026-12-24 near 15:05 UTC), with the searched codes at
   31, 27 and 42. The ff line regulation stayed high (4.9 %/V), see the start-up notes.
Start-up overshoot and slow settling
   The first crossing of 90% hides how the core really starts. With the start-up as committed
   and stcell and bmul extracted, the startup bench reads t90 of 5.8 to 8.8 us at every corner
   and at 0 and 70 C, but IOUT peaks at 11.6 to 53.9 times its final value and stays outside
   +-10% until 92 to 137 us. The approach to the final value has a time constant of 20 to
   103 us (signoff sim of bench/startup.sp at the three corners, 0 and 70 C, 2026-12-24 near
   19:47 UTC). At tt and 0 C the waveform shows why. Both kicks turn on at 5 us, pb goes to
   ground and pg falls 0.53 V below VDD, and IOUT reaches 5 uA at 8 us through the trim
   mirror. kb lets go as fb rises, but ka holds pb at ground and pc sits within 0.15 V of VDD,
   so the mirror cascodes are off and VB stays below 0.15 V until about 40 us. Then ka lets
   go, IOUT falls to 18 nA at 50 us, overshoots to 155 nA at 80 us and settles after 122 us.
   The cascode bias now follows pb, and the notes from "Bias kick released before n1 was
   charged" on describe the start-up as it is now.

Start-up leakage on VB, pb and pg
   The 0.15u-wide sense chains put 1.1 nA on VB at ff and 70 C, and the 0.5u x 0.13u kick
   devices leaked 0.11 nA from pb and 0.29 nA from pg with ka and kb at 7 and 19 mV. One 1u x 1u
   sense on VB and one 0.5u x 10u on fb replace the chains. Every kick path is four
   0.15u x 0.13u devices, the geometry with the highest threshold. A kick stack with a 1u top
   device leaked more (130 pA from pb), since longer channels have lower thresholds here. The
   head grew from 10 to 60 diodes, which holds the start-up's supply current to a few nA
   against 33 nA with 10 diodes.

   The figures below come from a copy of the startup deck with 0 V meters in the start-up
   (gate of each sense, top of each kick stack, supply of the head and pull-ups), averaged over
   390 to 400 us, with stcell and bmul extracted and the start-up schematic (scratch runs,
   2026-12-24 near 19:35 UTC).

   ======================  ===========  ==========
   Current                 ff_70C_1v32  ss_0C_1v08
   ======================  ===========  ==========
   VB sense gate           27.9 pA      2.1 pA
   fb sense gate           24.4 pA      3.0 pA
   pb kick, off            36.0 pA      0.04 pA
   pg kicks, off           76.6 pA      0.1 pA
   start-up supply         9.27 nA      0.78 nA
   IOUT                    98.7 nA      104.1 nA
   ======================  ===========  ==========

   At ff and 70 C the senses leak 52 pA from VB and fb together, within the 0.2 nA budget. The
   off kicks take 0.08% of the pg current (about 96 nA) and 0.05% of the pb branch (about
   80 nA), within 0.1%, and the start-up draws 9.3 nA against its 10 nA budget. ka and kb rest
   at 0.05 and 2.0 mV there.

Line regulation at ff after the leakage fix (open)
   With the start-up's leakage cut, the line bench at ff_70C_1v32 (27 C) reads 5.69 %/V against
   4.66 %/V with the earlier start-up in the same sim, while IOUT at 1.2 V rises from 52.5 to
   57.3 nA (schematic, 2026-12-24). tt and ss moved the same way, from 1.58 to 2.39 %/V and
   from 1.62 to 2.55 %/V, and still meet the limit. Putting back only the old VB sense chains
   gave 2.22 %/V at tt, and only the old kick paths 2.31 %/V, so neither part alone explains
   it. The head, the pull-ups and the fb sense have not been tried yet.

Current-limited kicks that slewed too slowly
   Kicks of six 0.15u x 10u devices in series (tens of nA) removed the overshoot at ss and 0 C
   (peak 1.0), but pb (about 2 pF of mirror gates) and VB (about 7 pF) then took 50 us to charge
   and IOUT settled after 249 us (scratch run of the startup deck, schematic). The kick has to
   be strong at first and let go on the loop's state.

Kick on pg from ka removed
   Leaving pg to the kb kick alone raised the peak at ff and 0 C to 297 times, since kb then
   held pg down until fb rose (scratch run, schematic). ka still kicks pg.

Kick on the cascode bias
   The wait for VB comes from pc. Its sink in bmul runs on gate leakage, so the mirror cascodes
   stay off for tens of us even with pb at 0 V. A third ka kick on pc (pc brought out of bmul as a
   port) lifted VB to 0.35 V by 8 us at tt and 0 C and cut the peak to 1.2 to 24 times, but xsa
   then let go at 70% of the final VB and the loop needed 190 to 224 us to settle, and the 1 ms
   ramp failed at 5 of the 6 points (startup benches at the three corners, schematic). It was
   taken out again. It becomes useful once the release follows the loop's imbalance.

1 ms supply ramp (open)
   On the slow ramp nothing couples ka and kb up, so they reach only what the head supplies
   against the senses' subthreshold current. At ss and 70 C ka stayed below 0.04 V until
   0.8 ms, because the 1u x 1u sense on VB at 30 to 70 mV sinks more than the head, and the bias
   loop never left the zero state (0.4 nA at 1.3 ms). At tt and 0 C the bias started but a
   1u x 2u fb sense had let the cell kick go by fb = 0.14 V, and the cell loop stayed at 1 nA.
   The 0.5u x 10u fb sense fixed tt and 0 C. A 0.5u x 10u sense on VB as well did not start
   tt or ss at 70 C (startup_slow bench, schematic). With stcell and bmul extracted the slow
   ramp settles at once at ss and 0 C and at ff and 70 C, takes 230 us at tt and 0 C, and stays
   below 2 nA at ff and 0 C, ss and 70 C and tt and 70 C (signoff sim of 2026-12-24 near
   19:50 UTC).

Start-up bench run time
   The 400 us start-up run with a 0.05 us step took 62 CPU s, and a 0.25 us maximum step
   18 to 25 CPU s. A 0.5 us step stopped with "timestep too small" at 4.5 us at ss and 0 C.
   The step only has to be short while the supply moves, so the ramp (and the brownout's two
   edges) are now written as 0.25 us pieces of the same straight line. ngspice cuts its step at
   every breakpoint, and between them a 2 us maximum step is allowed. The startup bench then
   takes 12 to 13 CPU s and the brownout bench 12 to 16 CPU s (ss and 0 C, tt and 0 C,
   ff at both ends), against 23 to 24 s before. Against the old step at the three corners and
   at 0 and 70 C, t90 moved by at most 0.01 us, the settling time by at most 0.5 us and the time
   constant by at most 3%. The peak ratio, a sharp feature in the ramp, moved by up to 9% (10.6
   against 11.6 at ff and 70 C), which does not matter at 10 to 54 times the final value. The
   brownout settling time moved by 0.2 us at tt and at ss, 0 C (signoff sim and scratch runs of
   2026-12-24 near 19:47 UTC). The 1 ms ramp keeps its 3 us step.

Line regulation at ff
   With the resized core the line bench read 1.88, 1.78 and 4.33 %/V at tt, ss and ff
   (schematic). Scratch runs of the core at ff and 27 C with each block on a supply of its own
   put about 3.1 %/V in bmul and 1.2 %/V in the trim mirror, and none in stcell or the
   start-up. In bmul the operating points showed the diode-side cascode (xmp2c) in triode at
   1.32 V: its source c2 sat 18 mV above its drain pb. The cascode bias followed VDD (a pMOS
   diode on a sink gated by VDD), so the mirror's VSD grew with the supply while pb, set by
   the mirror's own VSG, moved with VDD alone. A fixed pc of VDD - 0.6 V gave 1.4 %/V for bmul,
   and a diode divider 1.8 to 3.1 %/V, since that pc too moved apart from pb. pc now comes
   from an nMOS follower on pb into two long diodes, so it tracks pb and leaves the mirror
   about 0.3 V and xmp2c 0.19 to 0.31 V at both supply ends (ss 0 C, ff 27 C): bmul's share
   fell to about 1.1 %/V and the line bench reads 1.87, 1.77 and 2.19 %/V at tt, ss and ff
   (signoff sim, bmul extracted, 2026-12-24 near 19:20 UTC). The follower has no thin gate at
   VDD (review V3), pulling pb low turns the cascodes on at start-up, and the 100 elements of
   the former bias took bmul from 0.0162 to 0.0088 mm2.

Release on the loop's imbalance (open)
   Every attempt below is a scratch run of the startup deck at tt and 0 C (then at the other
   points where named), with stcell and bmul extracted, the start-up schematic and pc brought
   out of bmul as a port in the scratch copy only (2026-12-24, 19:00 to 19:30 UTC). None of
   them is in the netlists.

   The cell needs a strong kick on pg. pg carries the gates of 279 trim-mirror units
   (0.5u x 20u, about 2800 um2), and by our estimate (about 14 pF below threshold) M5's own
   100 nA needs about 45 us to pull it to its working point. With ka pulling pc to ground and kb lifting fb through a follower instead of
   pulling pg, the bias came up by 8 us but IOUT stayed below 1 nA until 250 us (t90 319 us).

   A pg kick limited by a 0.15u x 4u device under kb's switch, with the pc kick and a
   0.5u x 10u VB sense, brought the peak down to 1.0 at ss, at tt and 70 C, 1.16 at ff and 70 C,
   1.59 at tt and 0 C and 1.92 at ff and 0 C. The bias still let go at a fixed VB, 0.48 V at tt
   and 0 C against 0.52 V final. The mirror then lost the kick's share of its current, VB sagged
   to 0.39 V and came back with the loop's own time constant, so t90 grew to 118 and 144 us at
   ss (70 and 0 C) and missed the locked startup_time. It was not kept. Limiting only the two
   pg kicks (0.15u x 4u under each switch) with the bias kick as committed halved the peak
   (30.7 at ss and 29.1 at ff, both at 0 C) but left the settling at 96 and 137 us, so it was
   not kept either.

   The release on the imbalance at VB was built as a copy of the bias mirror (the mp stack,
   gate pb) against a 23-unit replica of M4 on VB, driving ka. ka kicked VB through a follower
   and pc to ground, and the copy was cut through an inverter once ka fell, so that the replica
   alone held ka low. Without a pb kick the mirror loop never started, the comparator let go at
   once and IOUT stayed at 0.7 nA. With a weak pb kick (0.15u x 10u) the kick and the comparator
   settled as a regulator with ka at 0.57 V and IOUT at 933 nA. It was not kept.

   The reason is that with a kick on pb the mirror carries the M2 current plus the kick, so the
   difference between the two branches is the kick itself, and in any settled state a pb kick
   holds the bias above its working point. A kick on VB leaves the mirror against M4 as a true
   measure, but then the mirror loop must start on its own. Near the working point the bias
   loop's return ratio is about 0.77, so an error of 1% in the comparison moves the release by
   about 4% of the bias current and 10% of IOUT, which moves 2.3 times as much as the bias.
   After release the approach time constant is 20 to 103 us (startup bench), so at ff and
   70 C a release 20% off leaves IOUT outside +-10% for about 70 us more. There the release
   must land within about +-10% of IOUT, or the loop's own time constant must come down.

   A release on the ratio of the cell's current to the bias's does not track either. IOUT
   over a copy of the bias branch (the mp stack on pb, drain at 0.3 V) is 1.40 and 1.21 at ff (0 and 70 C),
   1.54 and 1.51 at ss and 1.47 and 1.44 at tt, a spread of +-12% before any dynamic error.

Slow tail at 70 C from the cascode bias
   The approach time constant of 60 to 103 us at 70 C is not the start-up's. At ff_70C_1v32
   with the committed start-up, pc sits at 1.22 V (0.1 V below VDD) at 10 us and falls only
   through bmul's cascode-bias sink, which runs on gate leakage: 1.10 V at 50 us, 0.96 V at
   100 us and 0.90 V at 300 us. pb follows it from 0.38 to 0.78 V, and IOUT rises through
   104 nA at 150 us before it creeps down to 98.7 nA (scratch run of the startup deck with the
   new step, 2026-12-24 near 19:55 UTC). Any release of the start-up is followed by this tail
   until pc has a sink whose current follows the core (review V3).
   With pc now taken from a follower on pb, pc settles with pb within 10 us at tt and 0 C and
   at ss and 70 C (scratch runs of the startup deck, 2026-12-24 near 20:15 UTC), and the
   remaining tail follows n1 instead (see "Bias kick released before n1 was charged").

Timestep too small at ss after the drawn blocks came in (open)
   In the clean-clone run started 16:20 UTC the tc, line and stability benches at ss_0C_1v08
   and one trimsweep point at tt and 0 C stopped with "Timestep too small" on IOUT. A dump of
   every node up to the stop (tc deck at ss and 0 C) shows the cause: ka and kb rise through
   0.33 to 0.36 V at VDD near 0.45 V and the 0.15u x 0.13u kick stacks turn on within one
   step, their inner nodes falling from 0.11 to 0.03 V. The trouble node named in the message
   (IOUT, c1, a mirror node) moves with each change of the circuit, and a load resistor
   instead of the diode load, a pin capacitor, gmin, itl4 or maxord did not help. A tighter
   truncation error (trtol 3 instead of 7, about 20% more run time) carried the line,
   stability and trimsweep runs through (signoff sim, 2026-12-24 near 19:40 UTC), so the
   core benches use it; the tc and coreop decks at ss and 0 C still stop there. A start-up
   whose kicks turn on gradually is the fix.

   With the supply-dip memory, the new trim mirror and the old cascode together, the signoff
   run started 2026-12-25 01:40 UTC on commit a8c628c stopped the startup and brownout benches
   at ss_0C_1v08 and 0 C at 9.38 us, and two of the 40 trimsweep samples at 9.47 us, each on
   IOUT near the end of the ramp. A scratch copy of the startup deck ran through at trtol 3 or
   at reltol 1e-5, and the trimsweep sample at reltol 1e-5. The startup and brownout benches
   now use trtol 3 like the other core benches, and the trim sweep went back from reltol 1e-4
   to 1e-5, which costs it about a third more run time. In the clean-clone CI run on commit
   b9be3c1 the brownout bench at trtol 3 then stopped at ff_70C_1v32 and 70 C at the dip's
   falling edge (200.3 us). Scratch copies at reltol 1e-5 and trtol 3 ran through at all six
   points, so the brownout bench uses both. The kicks still turn on within a step.

   With the core as it stands since the trim mirror's follower-driven vcas came in, the stop
   no longer appears. The tc bench at ss_0C_1v08 ran through with the committed start-up
   (340 ppm/C, signoff sim started 2026-12-24 23:42 UTC) and with the supply-dip memory
   (340.0 ppm/C, 104.18, 105.85 and 106.70 nA at 0, 27 and 70 C, signoff sim of 2026-12-25
   near 00:20 UTC on commit 3c3f9d9), and the coreop bench at ss_0C_1v08 and 0 C ran through
   as well (M5 margin -2.9 mV). The kicks still turn on within a step, so the stop may come
   back with the next change of the core, and the stacks were not made gradual.

Bias kick released before n1 was charged
   With the cascode bias on a follower from pb, the committed start-up released ka by 8 us at
   tt and 0 C, but the M1 diode node n1 (about 2000 um2 of M1 and M2 gates) was then at 0.06 V
   against its final 0.24 V. The mirror lost the kick, VB fell from 0.57 to 0.48 V and came
   back with n1, which only the M1 branch charges, over a 30 us time constant (settling 72 us,
   peak 19.9, scratch run of the startup deck, stcell and bmul extracted, 2026-12-24 near
   20:05 UTC). A longer VB sense (now 0.45u x 9u) holds ka until n1 is near 0.2 V, which
   brought the settling at tt and 0 C to 19.7 us. Limiting the pb kick instead (0.15u x 2u or
   x 8u at the foot) did not help, and neither did a 1u x 4u sense (66.6 us).

A weaker VB sense that held the kick longer
   A 0.3u x 15u VB sense held ka until n1 was closer still and met the 50 us settling at every
   corner and both ends (23.5 to 44.3 us), but the peak rose to 2.0 to 9.6 and the 1 ms ramp
   at ss and 70 C still did not start (scratch runs, 2026-12-24 near 20:45 UTC). Its narrow
   gate leaked 195 pA on VB at ff and 70 C, 237 pA with the fb sense against the 0.2 nA
   budget, so it was not kept. Narrow gates leak more for their area here, so a lower W/L at
   the same leakage is not available from one device.

A 0.4u x 10u VB sense
   Between the two, a 0.4u x 10u sense (146 pA on VB at ff and 70 C, 188 pA with the fb sense)
   met the 50 us settling at five points (14.3 to 48.7 us, peak 1.29 to 7.28, signoff sim of
   the startup bench, 2026-12-24 near 20:45 UTC). At tt and 0 C the post step voided the run,
   because IOUT came within 1% of its final value so soon after its last 20% error that the
   time-constant fit had fewer than 5 samples. A run without a figure cannot stand for the
   locked rows, so the 0.45u x 9u sense was kept. The fit in bench/measure.py (tau_us) needs a
   rule for an approach that is too fast to fit before this sense can be used.

Unlimited pg kicks
   Both pg kicks pulled pg to 0.5 V below VDD within the ramp and copied 2 uA to IOUT at tt and
   0 C. A 0.15u x 2u device under each pair of short kick devices cut the peak from 19.9 to
   5.6 there. Longer limiters trade the peak for the locked t90 at ss. At 4u the peak was 1.7
   at tt and 0 C but t90 was 46 and 61 us at ss (0 and 70 C), and at 10u the peak was 1.0
   everywhere but ss and 0 C took 174 us. Keeping only one of the two pg kicks gave a peak of
   1.45 to 2.2 at 0 C and t90 of 67 to 79 us at ss. Without any pg kick the cell never
   started, and a pg kick through a 24-unit copy of M4 on VB took 250 us (scratch runs,
   schematic start-up, 2026-12-24 near 20:10 UTC).

pg kick gated by VB
   Gating the foot of the kb kick with VB, so that the cell is kicked only once the bias runs,
   left pg to a kick that is almost off. After the ramp kb rests at about 0.45 V, where the
   four 0.15u x 0.13u devices (threshold 0.54 V) pass tens of nA, and the cell took 124 to
   219 us at tt and ss (scratch runs). The kicks are strong only while ka and kb ride up with
   the supply.

Where the start-up peak comes from now
   The remaining peak (2.2 to 6.7 at tt and ff, 0 C) is not a kick that is still on. ka and kb
   both let go by 9 us at tt and 0 C, but VB overshoots to 0.60 V while the supply is still
   rising, and pg, with about 14 pF of trim-mirror gates, lags the ramp, so IOUT reaches 545 nA
   at 9 to 10 us and falls back to 100 nA by 20 us. A kick that is released on the loop's own
   state would still leave this, since it comes from the ramp. Holding the cell's kick until
   the ramp is over, or a pull-up on pg while VB overshoots, has not been tried.

Brownout without a kick
   During the 20 us at 0.4 V, VB stays at 0.31 V and fb at 0.23 V at tt and 0 C, so neither
   sense lets ka or kb rise when the supply returns. The core then climbs back from 6 nA with
   the bias loop's own time constant (n1 from 0.17 to 0.24 V) and settles after 75 to 93 us
   (brownout bench at every corner, 0 and 70 C). A kick that fires on the supply edge, not on
   VB and fb, is needed. The supply-dip memory below is that kick.

1 ms ramp at ss
   With the new bmul the committed start-up also left ss and 0 C at 5 nA at the end of the
   slow ramp (scratch run). A 0.5u x 10u fb sense lets kb go at fb = 0.15 V, before the cell
   carries itself, and the loop then grows for hundreds of us. The 0.3u x 20u sense holds kb
   longer and starts tt and 0 C (settling 212 us), but ss stays unsettled at the end of the run
   at 0 and 70 C, and at 70 C ka stays low on the slow ramp (see "1 ms supply ramp").

Start-up figures as built
   The start-up in the netlist has the 0.45u x 9u VB sense, the 0.3u x 20u fb sense and the
   limited pg kicks above. The figures come from signoff sim of the startup, brownout and
   startup_slow benches at the three corners, 0 and 70 C, with stcell and bmul extracted and
   the start-up schematic (2026-12-24, 20:31 to 20:34 UTC).

   ======================  ========  ========  ========  ========  ========  ========
   Figure                  tt 0 C    tt 70 C   ss 0 C    ss 70 C   ff 0 C    ff 70 C
   ======================  ========  ========  ========  ========  ========  ========
   t90 (us)                7.99      7.50      10.0      9.92      6.30      5.70
   settling (us)           19.7      50.7      40.5      57.8      19.2      41.5
   peak / final            5.63      2.19      2.72      1.13      6.75      2.19
   brownout settling (us)  85.0      86.1      89.5      92.6      77.9      74.5
   1 ms ramp settling      211.6     0         void      void      145.8     0
   ======================  ========  ========  ========  ========  ========  ========

   "void" is a run that had not settled at 1.3 ms. Before this change the startup bench read
   72.3 us and 19.9 at tt and 0 C, and 79.1 us and 23.6 at ss and 0 C (signoff sim near
   20:01 UTC).

   The leakage figures of the same metered copy of the startup deck as before (scratch runs,
   averaged over 390 to 400 us) are below. At ff and 70 C the senses leak 182 pA from VB and
   fb together, the off pg kicks 0.080% of IOUT and the off pb kick 0.05% of the pb branch, and
   the start-up draws 9.26 nA.

   ======================  ===========  ==========
   Current                 ff_70C_1v32  ss_0C_1v08
   ======================  ===========  ==========
   VB sense gate           139.7 pA     10.4 pA
   fb sense gate           42.1 pA      5.0 pA
   pb kick, off            36.7 pA      0.04 pA
   pg kicks, off           79.6 pA      0.09 pA
   start-up supply         9.26 nA      0.78 nA
   IOUT                    99.4 nA      104.1 nA
   ======================  ===========  ==========

   The tc bench at ss_0C_1v08 still stops with "Timestep too small" on IOUT, at 4.5 us into
   the ramp (signoff sim, 20:35 UTC). With 0.5u x 10u senses on both it stopped at 9.2 us. The
   limiters do not slow the kick's first edge, which comes from ka and kb riding up with the
   supply, so the stop is not removed.

Brownout kick from a supply-dip memory
   A returning supply lifts pb and pg with it through the mirror gates, so after a dip the
   core restarts from a few nA with VB held up at 0.3 V by its own gate charge. The start-up
   now remembers that VDD was high and grounds two capacitors, 0.38 pF on pb and 0.73 pF on
   pg, while VDD comes back. pb and pg then lag the supply edge and the mirrors deliver a burst
   that scales with the step. Between dips the capacitors float and do nothing.

   The memory is hold, a 0.15 pF node charged through a pMOS diode to within 0.15 V of VDD.
   When VDD falls about one threshold below hold, xdip turns on and lifts dip to hold, and dip
   closes the plate switches. On a first power-up hold never leads VDD, so the ramp start-up
   is unchanged. dip has no pull-down but the leakage of a 0.15u x 0.5u device, which must
   outleak xdip (gate at VDD, source at hold just below it). With a 0.13u device the DC
   operating point of dip sat at 0.88 V at ss, which would close the switches for good. After
   the return dip falls below the switch threshold within 1 us at ff and 70 C and over ms at
   ss and 0 C. In that time the plates sit at ground and the capacitors load pb and pg as
   fixed capacitors, which does no harm.

   A plate that floats follows pb or pg up at power-up and then leaks down through its
   switch, and the capacitor passes that leakage on to pb or pg. The switches are therefore
   stacks of short devices, eight on pb and sixteen on pg.

   The figures come from signoff sim of the three benches at the three corners, 0 and 70 C
   (2026-12-25, 00:15 to 00:19 UTC, commit 3c3f9d9, stcell, bmul and trimdac extracted, start-up
   schematic).

   ======================  ========  ========  ========  ========  ========  ========
   Figure                  tt 0 C    tt 70 C   ss 0 C    ss 70 C   ff 0 C    ff 70 C
   ======================  ========  ========  ========  ========  ========  ========
   brownout settling (us)  11.1      11.3      30.5      36.1      32.0      1.41
   brownout final (nA)     102.6     104.1     104.2     106.7     94.2      98.3
   t90 (us)                8.35      6.92      9.88      10.9      7.26      5.55
   settling (us)           19.5      52.3      37.7      57.6      19.5      44.7
   peak / final            12.0      1.74      14.9      2.43      7.06      2.33
   1 ms ramp settling      176.8     0         void      void      105.5     0
   ======================  ========  ========  ========  ========  ========  ========

   The startup and startup_slow figures match the former start-up to within 0.1 us and 0.01.
   For the startup bench that is against the signoff run started 20:51 UTC on commit e0e9e8c,
   and for the slow ramp against scratch runs of the former start-up (176.8 us at tt and 0 C,
   105.5 us at ff and 0 C, 2026-12-25 near 00:22 UTC). The 211.6 and 145.8 us in "Start-up
   figures as built" came from the core of 20:31 UTC. The brownout deck took 15.5 to 20.8 CPU s
   at the four points timed (first version of the memory, shared machine), and the memory and
   the former start-up run side by side took 15.1 and 15.2 s at tt and 0 C.

   The metered copy of the startup deck (as in "Start-up leakage on VB, pb and pg", averaged
   over 390 to 400 us, scratch runs of 2026-12-25 near 00:20 UTC) reads at ff_70C_1v32 17.3 pA
   through the pb capacitor and 9.2 pA through the pg capacitor. Beside the kicks that makes
   54.1 pA off pb (0.07% of the pb branch) and 88.8 pA off pg (0.09% of IOUT). hold draws
   24.6 pA and xdip's gate 2.5 pA, so the start-up draws 9.29 nA. The senses are unchanged
   (140.0 pA on VB, 42.1 pA on fb). At ss_0C_1v08 every new path is below 0.03 pA and hold
   draws 10 pA.

   xdip conducts once VDD sits about a long pMOS threshold below hold, so by estimate the
   memory fires for dips below about 0.5 V at ss and 0 C and below about 0.9 V at ff and 70 C,
   and a shallower dip gets no kick. A power-up within a few ms of a dip at ss and cold finds
   dip still high and starts with the capacitors in place. Only the 0.4 V dip of the brownout
   bench was simulated. A second dip 128 us after the first return, with dip still high and the
   plates already grounded, took longer: 62.8 us at ss and 0 C and 46.1 us at tt and 70 C
   against 30.2 and 9.9 us for the first (scratch copy of the brownout deck with two dips,
   24 and 20 CPU s). Back-to-back dips are not a row, and this is not fixed. A reset of dip
   from VB (two or four short devices gated by VB) let the plates go during the dip at ff and
   70 C, where VB still sits at 0.28 V (74.7 us), and the two-dip deck stopped with "Timestep
   too small" at ss and 0 C, so it was not kept.

Brownout attempts
   Every figure below is the brownout settling time of a scratch copy of the brownout deck
   (startup deck where named), with stcell, bmul and trimdac extracted as signoff extracts
   them and the start-up schematic, at 10 to 24 CPU s a run (2026-12-24 23:35 to 2026-12-25
   00:15 UTC). The former start-up read 89.3 us at ss and 0 C and 74.9 us at ff and 70 C in
   the same copies.

   - A 0.1 pF capacitor from VDD to ka and to kb (89.1 and 74.8 us). The VB sense sinks about
     0.1 uA at VB = 0.35 V and kept ka at 0.06 V. With 1 pF on ka, ka reached 0.58 V, but the
     short kick stacks barely conduct there at ss (77.1 us), and the startup peak at tt and
     0 C rose to 39.8. Not kept.
   - A fixed 1 pF capacitor from pb to ground. VB was back within 3 us (39.7 and 30.9 us), and with
     1.5 pF on pg as well 8.5 and 32.6 us. The same capacitor acts on the 10 us ramp and overcharged
     n1 (0.281 V against 0.241 V at tt and 0 C), and the startup settling rose to 100 us at tt and
     at ss, 0 C. 0.22 pF and 0.38 pF on pb (with the pg capacitor) gave startup settling of 48.8 and
     68.6 us at tt and 0 C and brownout settling of 76.9 and 63.8 us at ss and 0 C. 0.5 and 0.7 pF
     with a weaker pb kick (a 0.15u x 10u foot) gave 24.2 to 72.6 us on the startup bench. A
     capacitor from pb to VB (1 pF) gave 23.5 us with the pg capacitor but 156 us on the startup
     bench. None kept: a fixed capacitor cannot tell a ramp from a return.
   - The pg capacitor alone (1.5 pF): 91.2 and 76.0 us, since the bias is the slow part, and
     a startup peak of 18.8. Not kept.
   - A dip memory that turned on a kick of its own on pb, or lifted ka and kb through an
     inverter, overcharged n1 in the 1 us of the edge (0.30 V against 0.27 V at ss and 0 C,
     60.1 us). Not kept.
   - The switched capacitors behind a two-inverter buffer (1 pF and 1.5 pF): 12.9 us at ss and
     0 C, but overshoot at ff. 0.48 and 0.73 pF gave 15.8 to 52.0 us (ff and 0 C missed),
     0.29 and 0.48 pF 51.9 us at ss and 0 C. At 0.38 and 0.73 pF all six points met (1.6 to
     36.1 us), but while dip decayed over ms the first inverter passed its crowbar current,
     and the supply read 1.77 uA against 0.55 uA at tt and 70 C at the end of the run. Not
     kept. The switches now take dip directly.
   - A single 0.5u x 0.13u switch under each plate: the floating plates leaked down and pulled
     IOUT at ff and 70 C to 101.5 nA against 98.1 nA at the end of the startup run. A stack of
     four leaked 48 pA into pb, eight 21 to 23 pA, twelve 18 pA, sixteen 11 pA.
   - pb capacitor only, stacks of eight: 0.40 to 0.44 pF gave 40.7 to 42.5 us at ss and 0 C
     and 43.0 to 51.5 us at ff and 0 C. Too little margin, so pg keeps its capacitor.
   - A 74 fF capacitor on dip shared hold's charge, and dip reached only 0.50 V at ss and 0 C,
     where the switches barely close (35.2 us). It was taken out. A 1u x 1u leakage device on
     dip drained hold to 0.52 V during the dip at ff and 70 C and the kick was lost (73.9 us).

1 ms ramp with a raised VB trip (open)
   On the slow ramp at ss and 70 C, VB sits at 0.12 to 0.14 V in the zero state on leakage,
   and the 0.45u x 9u sense sinks more there than the head supplies (1.0 nA), so ka stays
   below 0.06 V and the core ends at 0.76 nA. At ss and 0 C the bias starts, but kb lets go
   while the cell still grows and IOUT ends at 3.2 nA (scratch runs of the startup_slow deck,
   20.7 and 32.2 CPU s). The dip memory changes neither. Scratch runs, stcell, bmul and
   trimdac extracted, start-up schematic (2026-12-25 near 00:00 UTC):

   - A 0.15u x 0.13u device in series with the VB sense, on VB too, which has a threshold of
     about 0.5 V. The slow ramp then settled at once at ss and 0 C (104.2 nA, 15 CPU s) and
     after 31 us at ss and 70 C. On the 10 us ramp ka let go 0.5 us later (8.5 against 8.0 us
     at tt and 0 C), VB overshot to 0.69 V and n1 to 0.259 V, and the startup bench read
     settling 65.6 us and peak 37.4 at tt and 0 C, 66.7 us at ss and 70 C. Not kept.
   - The same device in series with the fb sense as well: the same startup figures. On fb
     alone the slow ramp still failed (5.4 nA at ss and 70 C, 170 us at ss and 0 C).
   - A 1u x 0.13u series device on VB, which limits less once VB is up: 30.8 and 56.7 us at tt
     and 0 C on the startup bench, 205 us at ss and 70 C on the slow ramp, and ss and 0 C
     stayed at 1.5 nA. Not kept.

   - A 1u x 0.13u VB sense in place of the 0.45u x 9u one, with about the same pull-down near
     VB = 0.4 V at tt and 0 C, a tenth of the current at VB = 0.13 V at ss and 70 C and a
     thirtieth of the gate area. On the slow ramp at ss and 70 C ka then rose, but only to
     0.27 V, the kicks stayed weak and IOUT reached 104.9 nA just at the end of the run (still
     moving, 41 CPU s). The startup bench read settling 26.7, 35.6 and 40.6 us and a peak of
     20.0, 24.5 and 2.29 at tt 0 C, ss 0 C and ff 70 C, and IOUT at ff and 70 C came out 1%
     higher with the smaller gate leakage on VB. Not kept.

   The ramp start-up's release is timed to within 0.5 us by the VB sense, and every sense that
   holds ka on the slow ramp also holds it longer on the fast one. On the slow ramp ka rises
   only as far as the head lets it (0.2 to 0.3 V at ss), where the short kick stacks barely
   conduct, so even a sense that lets go needs a stage that drives ka to VDD once it trips. A
   trigger for the slow ramp needs a state that the 10 us ramp never shows, and none was found.

Corner crossings
   make crossings runs the core's benches at ss and 0 C, ff and 70 C at 1.08 V, sf and fs at
   27 C, and the passive corners crossed against ff and ss (runs/crossings.rst, 2026-12-24 near
   20:30 UTC). The tc bench at ss and 0 C stops with "Timestep too small" at 4.367 us whatever
   the passive corner, exactly as at ss_0C_1v08. At that time VDD is 0.47 V and the core is
   still off (fb 9 mV, VB 26 mV, IOUT 2.9 nA in a scratch run to 4.36 us), so the stop comes
   with the start-up's kicks. The fs stop of review V13 is gone on the current core. At ff and
   70 C IOUT rises without overshoot but slowly, and t90 reads 106 us at 1.32 V and 138 us at
   1.08 V, which is the cascode-bias tail above. Note that the same 106 us comes out of the
   startup bench at ff_70C_1v32 itself (signoff sim near 20:25 UTC), so startup_time is missed
   there too and not only at the crossing. The fix belongs with the start-up's release.

   With the core of 2026-12-25 (commit 3c3f9d9) the tc bench of the crossings configuration
   runs through at ss_0C_1v08 and at ss_0C_1v08_rcbcs (340.0 and 340.2 ppm/C, 104.18 nA at
   0 C, signoff sim of signoff/crossings/iref.toml near 00:25 UTC). runs/crossings.rst has not
   been regenerated. The startup bench at ff_70C_1v32 itself now reads t90 of 7.26 and 5.55 us
   at 0 and 70 C (signoff sim of 00:15 UTC), so the 106 us above no longer holds there.

   With the level shift every bench of the target runs at every crossing (make crossings on
   commit 93f241f, runs/crossings.rst of 2026-12-25 07:08 UTC), the stability bench at ss with
   bcs passives and the startup bench at ss and 0 C included. Only startup_settle and
   startup_peak miss there, by about as much as at the corners (64.4 us at sf and 27 C, peaks
   up to 18.7 at fs), and comparator_off, which holds at tt only, is printed at the ff
   crossings.

sigma_eff as built against the mismatch samples (open)
   With the sizes as built (M1 160 um2, M2 1920, M3 30, M4 60, M5 45, M6 48 and M7 88 um2 of
   gate) and the weights of the plan at G = 4, sM = 3.9 mV um / sqrt(W L) gives
   sigma_eff = 2.12 mV, against the 1.5 mV budget. The plan's 0.35% per mV at 70 C then
   predicts a spread of 0.74% in IOUT(70 C) / IOUT(27 C) after the 27 C trim, and 0.59% at 0 C.
   The 40 mismatch samples of the trimsweep bench at ss_0C_1v08 (signoff run started 20:51 UTC
   on commit e0e9e8c, extracted core) spread by 0.50% at 70 C and 0.38% at 0 C, which is what
   about 1.4 mV would give; the worst sample's window is 2.77% and all 40 pass. The weights of
   the plan overstate the spread here. With M4 in two strings (the level shift's change to
   bmul) sigma_eff as built is 1.94 mV, and all 40 samples again trim into the window (clean-
   clone CI of commit e552f40). The figure as built stays on signoff/pending.

M5 cascode in deeper weak inversion
   Both gates of M5 and its cascode sit on VB, so VDS5 = VGS5 - VGS(cascode). The former
   10u x 1u cascode ran at 10 nA/um, and M5's drain-end element sat 2.9 mV below PSP's VDSsat
   at ss_0C_1v08 and 0 C (core_m5_margin). A 20u x 0.5u cascode in 4 fingers did not help
   because the short channel raised its threshold. At tt and 0 C its vth read 0.326 V against
   0.275 V for 10u x 1u, which ate the gain of the fourfold W/L, and the margin fell from 2.5
   to -2.2 mV. The gm/ID tables show why a longer channel does not help either: in weak
   inversion the cascode's VGS follows its current per um of width and hardly its length
   between 1u and 5u. So the cascode has to be wide.

   Scratch runs of the full core (schematic, settled at 400 us, 2026-12-24 near 23:40 UTC)
   gave these margins. "stop" is a run that ended with "Timestep too small" at 4.5 us in the
   ramp, as described under "Timestep too small at ss after the drawn blocks came in".

   ==============  ============  ============
   Cascode         ss 0 C (mV)   ff 70 C (mV)
   ==============  ============  ============
   10u x 1u        -2.9          9.0
   40u x 2u        stop          41.8
   80u x 2u        stop          62.8
   80u x 1u        47.3          72.5
   120u x 1u       57.1
   160u x 2u       68.5          83.9
   160u x 1u       64.0          93.6
   ==============  ============  ============

   The cascode is now 12 parallel 10u x 1u units, drawn side by side in the output row, so
   stcell keeps its 0.00294 mm2. We first built 16 units, but the ff line figure rose from 5.52
   to 6.52 %/V (line bench, extracted). The cascode's gate-drain tunnelling feeds VB from pg,
   which follows VDD. At ff and 27 C its gate current went from -16 to -60 pA between 1.08 and
   1.32 V, and IOUT's slope between the two supplies rose from 5.7 %/V with one unit to 6.3,
   6.7 and 7.1 %/V with 8, 12 and 16 units (scratch). 12 units are the compromise. With them
   the line bench reads 2.27, 1.70 and 6.26 %/V at tt, ss and ff, against 2.28, 1.84 and 5.52
   before, so the ff figure, which is the trim mirror's today, carries about 0.7 %/V of ours.

   The figures as built (signoff sim, stcell, bmul and trimdac extracted, start-up schematic,
   2026-12-25 between 00:10 and 00:20 UTC):

   ==========================  =============  =============  =============
   Figure                      tt_27C_1v20    ss_0C_1v08     ff_70C_1v32
   ==========================  =============  =============  =============
   M5 margin, 0 / 70 C (mV)    63.6 / 80.9    57.1 / 72.6    66.4 / 84.9
   M6 margin, 0 / 70 C (mV)    40.2 / -57.2   87.1 / -12.0   -4.7 / -92.4
   VB leakage, 0 / 70 C (%)    0.60 / 1.01    0.23 / 0.37    1.46 / 2.53
   tc_untrimmed (ppm/C)        206            346            618
   line_regulation (%/V)       2.27           1.70           6.26
   ==========================  =============  =============  =============

   Before, the tc bench read 197, 340 and 587 ppm/C. The cascode's overlap current into VB
   also trims the VB leakage share at ff and 70 C from 2.59 to 2.53%. loop_stability at tt
   reads -1.68 dB and power 0.509 uW, as before. The tc bench at 1.08 V gives an untrimmed
   current of 104.1, 106.6 and 94.7 nA at 27 C at tt, ss and ff, and the trimdac bench gives
   103.0 nA out at code 32 per 100 nA of M5 current (scratch copy of its deck at tt), so the
   search lands near codes 28, 26 and 38 (before 29, 26 and 39), well inside 8 to 55. The
   trimsweep bench itself was not run.

   The 12 units were taken out again. With the new trim mirror and start-up beside them, the
   signoff run started 2026-12-25 01:01 UTC on commit 211b99d read startup_time 76.4 us at
   ff_70C_1v32 and 70 C against the locked 50 us (M5 margin 57.1 to 84.9 mV, line 2.29 %/V at ff
   in the same run). IOUT reached 60 nA at 8 us, sagged to 51 nA when the kicks let go and crept
   up with a time constant of 32 us. The same deck with the former stcell in place of the new
   one read t90 5.5 us, and without the bench's supply resistance 76.5 us again (scratch
   copies, 2026-12-25 near 01:30 UTC), so the 120 um2 of cascode gate on VB is what slows the
   start. The cascode is one 10u x 1u unit again, and core_m5_margin stays on
   signoff/pending. A wide cascode needs a start-up that charges VB's larger gate load.

   The 12 units add 120 um2 of thin gate on VB. The startup benches were not run, but the same
   scratch runs of the full core from the 10 us ramp (all blocks schematic, 0.5 us maximum
   step, so peaks are coarse) show t90 unchanged within 0.6 us, while the settling to 10%
   moved from 18.2 to 23.0 us at tt and 0 C, 20.8 to 30.2 us at ss and 0 C, 33.1 to 19.1 us at
   ff and 0 C and stayed at 69 us at ss and 70 C. The peak rose from 16.8 to 22.5 and from 23.5
   to 28.1 times the final current at tt and ss at 0 C and fell at ff and 0 C and at ss and 70 C.
   The start-up rows (startup_settle, startup_peak) are already on signoff/pending and need
   their own benches after this change.

   With the level shift and the VB branch at twice the M3 current, the 12 units were tried once
   more in scratch copies of the startup deck (stcell and bmul schematic, trim mirror
   extracted, 2026-12-25 near 06:35 UTC). The larger VB branch does not charge the extra gate
   fast enough: t90 read 51.4 us at ff_70C_1v32 and 70 C against 6.1 us with the one-unit
   cascode, and the settling at 0 C rose by 8 to 9 us at every corner. The one-unit cascode
   stays.

M6 margin within the former topology
   M6 is a diode, so its VDS is its VGS, 64 mV for the whole stack and 31 mV for the drain-end
   element at ff_70C_1v32 and 70 C, against a VDSsat of 123 mV. Within the topology only VGS6
   can grow, and the loop then moves the current. Scratch runs at ff and 70 C (full core,
   schematic):

   ===========================  ===========  ==========
   M6                           M6 margin    IOUT
   ===========================  ===========  ==========
   4 x (12u x 1u), as built     -92.4 mV     99.3 nA
   1 x (12u x 4u), same W/L     -84.9 mV     82.3 nA
   4 x (3u x 1u), W/L / 4       -42.8 mV     143.2 nA
   4 x (1.2u x 1u), W/L / 10    -1.3 mV      182.4 nA
   ===========================  ===========  ==========

   The single long element has a lower threshold than the 1u units, so its VGS is smaller
   still. Even a tenfold narrower M6 stays short of 50 mV, and the current nearly doubles, so
   M5 and M7 would have to be sized again for the temperature coefficient. To see whether
   any sizing of M5, M6 and M7 would do, a scratch copy of tools/stcell_search.py also read
   PSP's vsat of M6's drain-end element and added a penalty below 50 mV. On the present cell
   it reproduces the full core's margins within a few mV (41 and -57 mV at tt, -3 and -92 mV at
   ff, 0 and 70 C). Of 240 random geometries (seed 5, VB(T) of the full core with the 12-unit
   cascode), none kept M6 50 mV over VDSsat at every corner. The best reached 12 mV, at 4 to 10
   times the target current and with a worse temperature coefficient. The fix is a level shift
   for M6's drain (below).

M6 drain level shift
   Only M6's drain has to sit above its gate. A cascode between fb and M6's drain cannot do
   that, since its source sits below its drain. The gates of M6 and M7 now sit on an internal
   node g, and fb, where the trim mirror's quarter current enters, is M6's drain only. An nMOS
   follower (drain vdd, gate fb, source g) closes the loop with fb = g + VGS(follower), and a
   diode stack from g to vss is its sink. The loop equation keeps its form
   (VP = VGS7(g) - VGS6(g)), so the cell's sizes stay. The start-up senses g, which sits where
   fb sat before.

   The first scratch runs (full core, schematic, 2026-12-24 near 23:45 UTC) tried a minimum
   width follower on two 0.5u x 20u diodes. It reached 31 to 67 mV at ff and 70 C, but its
   current ran from 2 nA at ss and 0 C to 21 nA at ff and 70 C, and a 0.15u x 2u follower put
   fb at 1.02 V at ss and 0 C, where the trim mirror's fb leg ran out of VSD. A sink of M7's
   own unit makes the follower current track I7 instead. Scratch runs of coreop with the
   extracted trim mirror (2026-12-25 near 04:40 UTC):

   ============================  ==========  ==========  ==========  ========  ========
   Follower, sink                M6 margin   fb at ss    Follower    IOUT tt   IOUT ff
                                 ff 70 C     0 C                     0/70 C    0/70 C
   ============================  ==========  ==========  ==========  ========  ========
   0.15u x 10u, 44 x (2u x 2u)   145 mV      0.872 V     58-63 nA    101/101   98/95
   0.5u x 10u, 44 x (2u x 2u)    104 mV      0.782 V     59-64 nA    101/102   98/96
   ============================  ==========  ==========  ==========  ========  ========

   The 0.15u follower again puts fb too high at ss, so the follower is 0.5u x 10u. fb must stay
   below about 0.83 V at ss, 0 C and 1.08 V.

   The loop of M6, the follower and g rings. fb is a high-impedance node (M6's saturated drain
   against the trim mirror's cascoded leg) and g holds several pF of gate, so the loop has two
   slow poles. A 1 nA step out of fb in the settled core (scratch, 2026-12-25 near 04:50 UTC)
   rang at about 1 MHz and overshot by 60% at ff and 70 C with no capacitor between fb and g.
   A MIM capacitor from fb to g makes M6 a diode again above the follower's pole. The rebound
   after the first extreme, which the cellstep bench now reads, was 16% at ff and 70 C with
   0.38 pF, 7% with 0.59 pF and 1% with 0.85 pF, so the cell has 0.59 pF (20u x 20u).

   The cellloop bench breaks the same loop in M6's drain lead. With that lead open the rest of
   the cell loop is positive and high, since fb integrates the trim mirror's current, so the
   return ratio starts near -8 and the margin is read against -1 where its magnitude falls
   through 1. Without the capacitor it reads 7.0 degrees at 725 kHz at ff and 70 C, with it
   66.2 degrees at 191 kHz (schematic, signoff sim 2026-12-25 near 07:40 UTC), which matches
   the ringing of the step. On the extracted cell it reads 62.7 to 70.3 degrees. Its first
   version closed M6's drain lead at DC through an inductor and held pb, fb and g only by nodesets,
   and at ff and 0 C that operating point did not converge, nor did its transient fallback
   end. Sources now hold pb, fb and M6's drain at DC, as in the stability bench, with rshunt at
   1e12.

   With the sink of 44 double-fingered M7 units the brownout bench at ss_0C_1v08 and 0 C read
   51.5 us against 36 us before (scratch copy of the signoff deck, schematic, 2026-12-25 near
   05:20 UTC). During the dip fb falls below g, which keeps its charge on about 310 um2 of
   gate while the sink, near its threshold, hardly discharges it. The start-up's g sense then
   sees a running cell and holds the cell kick back, and fb has to climb one follower VGS over
   g on the trim mirror's few nA before the loop closes again. A second sense on fb in series
   with the one on g made it worse (60.7 us). The sink is now 22 single 1u x 2u fingers, M7's
   own finger, which keeps the follower at I7 / 2 with a quarter of the gate. The same deck
   then reads 32.0 us, and 4.0 to 31.4 us at the other corners and ends. The peak of the 10 us
   ramp is unchanged by either (23.1 at ss and 0 C), so startup_peak stays on signoff/pending.

   The change costs one net in stcell, 60 nA in the follower and more current in bmul, whose
   VB branch now carries twice the M3 current (next note). The macro's power at tt went from
   0.512 to 0.667 uW. On the extracted blocks (signoff run signoff/iref.toml started
   2026-12-25 05:11 UTC, and signoff sim of coreop near 05:45 UTC) M6 keeps 103.6 to 443.1 mV
   over VDSsat, the cellstep rebound is at most 3.3%, and every locked row is met. fb sits
   at 0.78 V at ss, 0 C and 1.08 V, where the trim mirror's cascodes onto fb keep 67.8 mV
   over VSDsat. The mirror units under them keep 38.7 mV, the same as in the output legs,
   since vcas sets their VSD and not fb.

Starts from odd internal states
   The startstate bench brings the supply up at once with g at VDD/2 and fb at 0 in one copy
   of the core and fb at VDD with g at 0 in another, every other node at 0 V. Both reach the
   running current at every corner and end, within 0.01% of each other, but take 67 to 87 us
   to settle within 10% (signoff sim of startstate, extracted, 2026-12-25 near 05:45 UTC).
   The two copies settle within 0.2 us of each other, so the odd states of g and fb do not set
   the time. We have not looked further into the start from a supply that steps up at once.
   The settling time is printed only, since the start-up is sized for the 10 us and 1 ms
   ramps.

Gate leakage on VB at ff and 70 C
   At ff and 70 C the thin gates on VB took 2.53% of the M4 branch (coreop, extracted, before
   the level shift): M3 about 0.70 nA, M4 0.92 nA, M5 0.07 nA and the start-up's VB sense
   0.14 nA, while the cascode's overlap returns about 0.08 nA. Two changes of sizes and counts
   were tried first in scratch runs of the full core (schematic, 2026-12-25 near 00:00 to
   00:25 UTC):

   - The VB branch at twice the M3 branch with M4 as 12 units, which keeps G at 4 and VB in
     place, read 0.83% at ff and 70 C. But IOUT at ff went to 96.5 and 103.2 nA at 0 and
     70 C, about 960 ppm/C against the 700 of the plan.
   - M3 and M4 from 0.35u x 3.5u units (the same W/L, half the area) read 1.37% at ff and
     70 C, but IOUT at ff became 92.6 and 100.1 nA at 0 and 70 C, about 1100 ppm/C.

   The leakage had been lowering VB at the hot ff end, which hid the lift that M6 out of
   saturation gave there. With M6 saturated by the level shift, the VB branch carries twice
   the M3 current (mp4 and mp4c at m=2), and M4 is two parallel strings of the 24 units, so
   VB stays in place and M4's gate area grows with its current. coreop then reads 1.97% at ff
   and 70 C and at most 1.13% elsewhere (scratch, schematic), and the tc bench 148, 336 and
   329 ppm/C at tt, ss and ff (signoff run of the schematic core, 2026-12-25 05:02 UTC). M3
   and M4 from 0.35u x 3.5u units on top of that read 1.23% but move ss to 111 nA and raise
   sigma_eff from 1.94 to 2.36 mV, so the 0.5u x 5u unit stays.

Trim mirror (trimdac)
---------------------

Operating points that never converged
   With behavioural sources on the code bits, every operating point of the trimdac bench failed
   direct Newton and quietly fell back to a transient, which once printed a line regulation of
   831 %/V. Plain DC sources behind the kit buffers, nodesets on pg, vcas and nb only, and
   gmin = 1e-14 fixed it. Nodesets on the unit drains made it worse.

Solver noise on the step
   The solver holds pg only to its tolerance, and at a unit gm/ID of 28 that put about half a
   percent of a step of noise on every code. The bench divides IOUT by the fb current of the same
   operating point, since both come from units on pg, which leaves a flat 0.975% step
   (trimdac bench, every corner).

Line sweep from a cold start
   Operating points at 1.08 V and 1.32 V started too far from the nodesets and failed. The bench
   now sweeps VDD from the nominal supply outwards.

Whole-code transient
   One transient through all 64 codes took 70 to 80 CPU seconds and pg had not settled at the
   sample points, so the bench uses one operating point a code.

Extracted trim mirror in the macro run
   With the drawn trim mirror extracted, the whole-macro run at tt and ss delivered IOUT 50 to
   150 us late after DONE, so the delivered-current window caught the rise and function read
   2.28% at tt and 24.0% at ss (signoff run started 15:40 UTC, stopped after the macro bench).
   At DONE the output and comparator switches change over, and their drivers pull the switch
   gates from VDD down to vcas, whose charge only the 2 nA of the cascode-bias branch restored.
   The two notes below give the fix. With it, the extracted trim mirror, stcell and bmul, the
   macro bench reads function 0.064% at ss_0C_1v08 and 0.116% at tt_27C_1v20, and sar_trim
   0.255% and 0.484% (`signoff sim signoff/iref.toml macro --corner NAME --samples 0`,
   2026-12-24 near 20:00 UTC). IOUT is within 1% about 2 us after DONE and stays within 0.1% of
   its final value from 12.4 us (ss) and 14.5 us (tt) after DONE.

Charge of the switch gates on vcas
   At a tsel change every switch that turns on is pulled from VDD down to vcas, and its gate
   charge went into vcas, which only the 2 nA of the cascode-bias branch pulled back. In the new
   settling bench (tsel toggled at code 63, trimdac_settle) vcas jumped from 0.79 to 1.14 V
   on the schematic and IOUT had not reached its value 40 us later (tt). vcas is now driven by a
   pMOS source follower (fol, 32 units of current from fs) whose gate vl sits one VSG below the
   replica's own node vr, through a matched diode (ls) in the replica branch. The follower's sink
   current grows tenfold per 80 mV, so the charge leaves within about a microsecond. The switches
   went from 0.25u x 2u to 0.3u x 1u, which takes 40% off their gate charge at a similar W/L,
   and the replica branch runs at 8 nA instead of 2 nA, so that vr and vl recover faster.

Logic wiring coupled onto the bias nodes
   With the follower in, the extracted block still took 20 to 30 us (trimdac_settle, tt). vr
   and vl are nodes of a few nA and about 20 fF, and tselb, c5 and a switch-gate net coupled 2 to
   6 fF each onto them, so a tsel edge kicked vr by 185 mV. The layout script now gives vr, vl
   and nb an empty track on either side, and places the cascode bias in a pMOS and an nMOS row of
   its own at the bottom, which face a channel that holds no logic net. The coupling to any
   switching net fell below 0.1 fF, and the settling time to 4.3 us. At ff_70C_1v32 vcas
   settled in 2.9 us, but IOUT and the comparator path kept a tail of about 0.5% for 9.2 and
   9.7 us. The next note gives its cause.

Tail on pg after a tsel change
   The tail came from pg. At a tsel change vcas jumps by about 160 mV, the cascodes let go for
   a moment, and the unit drains (dbase, d5) and dfb rise by 40 to 70 mV. In the extracted
   block pg had 48 fF of wiring to dfb, 27 fF to dbase and 20 fF to vcas, since its Metal2
   track ran beside dfb down every column of the array and took any neighbour in the
   channels. The edge kicked pg by 1.1 mV, the reference diode pulled it back with a time
   constant of a few us, and pg then sat about 0.1 mV low for several us. That looked small
   beside the 0.5 mV we had judged by, but 0.1 mV on pg is 0.25% of a weak-inversion unit's
   current at 70 C. With pg's wiring to every signal net removed from a scratch copy of the
   extracted netlist, the settling times fell from 6.9 and 7.4 us to 3.0 and 3.7 us at ff and
   70 C (after the line fix below). The array now runs vdd beside pg in every column, and pg
   keeps an empty track on either side in the channels, like vr, vl and nb. Its coupling fell
   to 13 fF (dbase), 7 fF (vcas) and 4 fF (dfb), and trim_select_settle reads 4.53, 4.32 and
   4.34 us at ff, tt and ss (signoff sim of the trimdac_settle bench, extracted, 2026-12-25
   near 00:08 UTC). Moving vdd beside pg in the array without the empty tracks in the
   channels read 5.73 us at ff.

   At ss_0C_1v08 the output path is now the worst. There vcas undershoots by 1.3 mV after its
   kick and climbs back through vl, and the unit drains follow it. About 0.9 pF of drain
   capacitance moving at 0.3 mV/us takes 0.2% of IOUT. A smaller level shift (ls and fol at
   1u x 1u instead of 2u x 2u, scratch copy of the extracted netlist) brought ss to 4.00 us but
   took ff to 4.90 us, so it was not kept.

Narrow switches that did not extract
   Switches of 0.15u x 1u failed LVS (409 pMOS in the layout against 118 in the schematic), so
   the PCell does not draw that size as the stack expects. The switches are 0.3u x 1u.

Narrow stacks with floating gates
   The four 0.15u copies of nc (line fix below) first came out as one stack, and LVS found 14
   nMOS in the layout against 11, with three nc gates on nets of their own (signoff run
   signoff/trimdac.toml --only lvs). The gate sheets of 0.15u fingers do not join at the stack
   pitch, which is probably what failed for the narrow switches as well. The script now draws
   any device narrower than 0.3 um one to a stack. Note that signoff sim extracts and
   simulates a layout that fails LVS: a line run on that layout read 3.18 %/V at ff with three
   sinks floating, so LVS has to pass before a figure counts.

Dummies on the pg sheet
   The 16 dummies had their gates on pg, which added 160 um2 of gate and its leakage to the
   mirror's gate node. Their gates are now on vdd. The array keeps its 6 spare places at the
   ends of the columns next to the dummy rows, and each column's dummies sit on gate sheets of
   their own, separated from the units' sheet by a wider row gap below the units and a wider one
   above them, where the pg contact now sits. The gap below the units first failed pSD.b, since the
   implants of the two sheets came within 0.31 um, and a pSD strip now bridges it. Shorted
   dummies are dropped by LVS on both sides.

Line regulation with the follower-driven vcas
   With the stiff vcas and the extracted trim mirror the line bench read 5.52 %/V at
   ff_70C_1v32 and 27 C (signoff run started 20:51 UTC on commit e0e9e8c; tt 2.28, ss 1.84),
   and the trimdac bench 1.66 %/V at ff against 0.19 before the follower. Operating points of
   the trim mirror alone (scratch copy of the trimdac bench with I5 fixed, code 32, at 1.08 and
   1.32 V) showed the units at only 78 to 83 mV of VSD at ff and 27 C. That is inside the
   weak-inversion knee, where a unit's current still follows VSD by about 0.2 %/mV, and VDD -
   vcas grew by 5 mV over the supply range. The cause was the sink nc. It was one 0.6u x 20u
   device meant to carry four times the 2 nA of nb (0.15u x 20u), but the narrow device's
   threshold moves differently over the corners, so nc carried 1.0 times nb at ff and 27 C,
   2.2 times at tt and 4.5 times at ss. At 2 nA the replica stack (ct, cb) and the level shift
   (ls) each sat about 50 mV short of their design drop. nc's drain is vl, which follows VDD,
   and nc also gained 6% of current over the supply range, which accounts for the 5 mV.

   nc is now four copies of nb's own size, 7.8 to 10.3 nA over the corners. The units' VSD
   and the line figure of the trim mirror alone (same scratch operating points, schematic):

   =============  ===================  ===============  ===================  ===============
   Corner         VSD before (mV)      before (%/V)     VSD now (mV)         now (%/V)
   =============  ===================  ===============  ===================  ===============
   ss, 0 C        143 to 149           0.14             135 to 138           0.08
   tt, 27 C       112 to 117           0.72             157 to 159           0.07
   ff, 27 C       78 to 83             3.62             172 to 175           0.16
   ff, 70 C       109 to 113           1.84             206 to 209           0.27
   =============  ===================  ===============  ===================  ===============

   The line bench now reads 1.60, 1.59 and 1.77 %/V at ff, tt and ss, and the trimdac bench
   0.20 %/V at ff (signoff sim, stcell, bmul and trimdac extracted, 2026-12-25 near 00:15
   UTC). IOUT at 1.2 V rose from 94.6 to 98.8 nA at ff and 27 C, since the units no longer
   lose 4% to the knee. On the layout of commit de3a464, which differs only in how fol's
   fingers are stacked, the tc bench read 157 and 175 ppm/C at ff and tt (from 587 and 197),
   the macro bench at tt function 0.250% and sar_trim 0.045% at code 28, and the power bench
   0.512 uW at tt (from 0.507). The trim rows stay met there (range 30.67 to 30.73% each way,
   largest step 0.974 to 0.976%, off path at most 1.97 pA at ff). These runs are signoff sims
   with the three blocks extracted, 2026-12-24 23:37 UTC to 2026-12-25 00:01 UTC. At ff and 70 C the
   units now take 0.21 V, so with the IOUT pin at VDD - 0.4 V an on switch still keeps
   0.19 V, past its knee.

Trim comparator (icomp)
-----------------------

No room for a pMOS common-gate
   The channel load (2/4 um at 100 nA) sits at 0.10 to 0.22 V, so a pMOS common-gate input would
   need its gate below ground. Both pins are now held at a load-replica voltage by nMOS
   common-gates, folded onto the decision node by a pMOS pair.

Self-fed bias
   The comparator's first bias loop had a dead state, ran away at one sizing and settled slowly.
   A fixed bias from a triode MOS resistor replaced it.

Gate leakage on the balance node
   The test sink pair leaks about 3.5 nA through its gates (about 8 pA/um2 at 0.69 V), which
   gave a -3.5% offset while it came from the balance node. A follower now drives those gates.

Ringing pin loop
   The follower made the pin loop ring with a period near 100 us. A MOS resistor and MIM
   capacitor zero damps it, with the resistor on the ground side and its gate on en, because its
   gate leakage from VDD otherwise reached the node.

Trim steps kicking the replica bias
   Each trim-current step moved vb through the 4 pF gate of the trim-side common-gate, so the
   pin moved by millivolts and the 20 pF pin took nanoamps. vb is now buffered by a follower with
   a replica of its VGS.

Drain-voltage sensitivity of the common-gates
   About 1% of offset per 0.1 V at the decision node came from the common-gates' drain
   voltages. A diode on the pin side and its copy on the decision side give both the same drain
   voltage at every corner.

Leaky inverter input
   An nMOS input on the decision node leaked about 0.2 nA at tt. The first inverter has a pMOS
   input.

Latch flipping during auto-zero
   The latch after the inverters flipped while az was high. Wire-estimate capacitors on its
   nodes and an az switch driven by a delayed az, so that the latch closes first, fixed it.

Off current
   Gate leakage and the leakage of large nMOS at VGS = 0 kept the comparator drawing current
   when off. Gates moved to en and series switches were added, for 0.17 nA off at tt (icomp
   bench).

Offset in mismatch
   In a 5-sample mismatch run at tt the first comparator's input offset spread over -0.69 to
   +0.94% (icomp bench), and in the whole-macro run two of ten samples trimmed 2.1 and 3.0% away
   from the forced current. Summing the pairs showed that the kit's width and length errors
   (4 nm and 2 nm a device, which do not shrink with area) dominated, not VTH: on 2 um wide
   devices they are 0.2% of current each, however long the channel. The sinks and the pMOS
   mirror pair are now chains of series segments, each with its own draw, and the sink area is
   doubled. The budget falls from 0.63% to 0.26% sigma, and ten samples at tt gave 0.22% sigma
   over the nine that ran (icomp bench).

Oscillating pin loop with larger sinks
   Four times the sink area made the pin loop oscillate with a 25 us period, so the sinks grew
   only by two.

Ringing at ss after a large bit
   At ss the bit after a 30 nA difference decided after 24.9 us, and wrongly. A shorter zero
   resistor (l 70 um instead of 100 um) fixed it. At l 50 um ss was fine but ff slowed to 21 us.

Latch race at az rising
   The auto-zero switch closed together with the latch, so cmp flipped during auto-zero, and the
   bench's offset search read -0.88% where the offset was -0.10%. Long-channel delay inverters
   on az order the two.

Current after power-down
   The gate follower stayed on while its nodes discharged, so the off current sat at 17 to 37 nA.
   A switch now ties the follower's gate to its source when off. What remained was gate leakage
   of long inverters with their gates at VDD; resizing them gave 0.89 nA off at tt.

Test pin flying at start-up
   Before the sinks turned on, the bench's trim source drove itrim up to 3 V. A small pMOS clamp
   holds it within VDD + 0.4 V.

Timestep too small at slow logic edges
   ngspice stopped with "timestep too small" when a kit buffer's input crossed slowly, or on
   slow comparator transitions. Solver options (klu, itl4, chgtol, vntol, gmin, rshunt, cshunt,
   trap, maxord, xmu) and a latch keeper did not help. The bench drives the buffers with 2 ns
   edges and uses trtol = 1 and abstol = 1e-14. One of ten mismatch samples still stopped at
   351 us. Since the pin-loop change below, all ten ran to the end in the signoff run started
   2026-12-24 07:19 UTC (worst 0.90%, macro bench, schematic); the cause of the earlier stop
   was not isolated, so a sample may stop again after a change to the comparator.

Pin loop still moving at the first bit
   At ss, 27 C and 1.08 V the whole-macro run trimmed to code 32 with 24.1% error, because the
   forced-pin current still swung between 0.5 and 350 nA when the MSB was decided (macro bench,
   schematic). The zero capacitor's ground end floated while off and was pulled to ground at en,
   which dragged gd to about 0 V, and gd then climbed 0.8 V on the 60 nA of the pin-loop mirror.
   Both ends of the zero are now grounded while off, and half of the capacitor returns to VDD
   through its own resistor, so it lifts gd by about 0.4 V at en. The same run now lands code 9
   with 0.16% error, and the icomp bench at the same point makes no wrong bit instead of one.

Off current at ff
   At ff, 70 C, 1.32 V the powered-down comparator drew 20.2 nA (icomp bench, schematic). The
   operating point at the end of the run showed where: 7.3 nA through the follower into the
   forced pin, 4.9 nA in the enable inverters and 5.5 nA in the auto-zero delay inverters. In
   this kit a long nMOS leaks more than a short one, both through its channel and through a gate
   held at VDD. For a 0.3 um wide device at ff, 70 C, 1.32 V the channel leaks 0.30 nA at
   L = 0.13 um and 3.4 nA at 1 um, and the gate 0.05 and 1.7 nA. Off pMOS go the other way, with
   0.97 nA at 0.13 um and 42 pA at 1 um. So the follower got a 0.3u x 1u pMOS switch in its
   drain, the vb follower's switch became 0.3u x 1u, the long nMOS of the enable inverters were
   replaced by stacked pairs of short devices, xazdn became short, xazen got a short foot on
   enx, and the inverters' enable switches were narrowed. The bench now reads 0.15 nA off at tt,
   0.02 nA at ss and 2.3 nA at ff (schematic).

Solver stops after the off-current change
   Several cuts of that change stopped ngspice with 'timestep too small' a few ns after an az
   edge, at ff or in one or two of five mismatch samples at tt: a single 0.13u or 0.5u nMOS in
   the enable inverters, and short nMOS for the delay devices of the az chain. The delay device
   xazen is long again (with its foot), and en and enb carry 5 fF wire estimates like the other
   routed nets. With that every corner and all five samples run to the end.

Forced-pin settling
   The current into ITEST moved by 6.1% of 100 nA over the second half of bit B at tt, 5.9% at
   ss and 4.2% at ff (pin_settle_pct, icomp bench, schematic), against 0.2%. Scratch runs that
   buffered one gate at a time with an ideal source found four paths into the pin loop, each
   worth 0.25 to 4% on its own at tt:

   * x swung 0.3 to 0.6 V in a bit, which drove xpx into triode (kicking pf) and xcrc into
     triode (kicking gd).
   * The inverter edges kicked rep through the gates of xna1 and xna2, and rep biases the vb and
     gs followers.
   * The 30 nA trim step at the start of bit B kicked vb through the gate of xcr.
   * The same step moves crd by about 18 mV, and the 4u x 20u gate of xcrc carried that charge
     into gd.

   The fix takes each path at its source. Anti-parallel 0.15u x 3u pMOS diodes across the first
   inverter hold x within about 15 mV of its trip point, the inverter loads get bias diodes of
   their own, xctc and xcrc shrink to 1u x 5u (the same W/L, still gm/ID 24), and the vb follower
   runs at 400 nA instead of 200 nA. The bench now reads 0.09% at tt, 0.05% at ss and 0.03% at ff,
   and 0.07 to 0.09% in five mismatch samples at tt, with the other comparator rows met (signoff
   sim of the icomp bench, schematic, 2026-12-24 near 19:50 UTC). The on current grows from 2.4 to
   3.5 uA at tt. The offsets of the five samples (-0.10 to +0.30%) match those before the fix
   (-0.13 to +0.27%). Sample 4, at +0.30%, now decides bit C (+0.25 nA) wrongly, as an offset
   beyond the bit's difference must. Before the fix the ringing pin happened to decide it right.

Operating points after the fix
   In a scratch run of the icomp bench at ss_0C_1v08, x sits at 0.60 V and crd at 0.49 V, so
   xcrc works with about 0.1 V across it, near the 4 kT/q edge of weak-inversion saturation. The
   clamp keeps that within 13 mV during a bit. At ff_70C_1v32 the xpx stack has 0.35 V across it
   and xcrc 0.43 V. ctd and crd differ by 6 mV at both corners, worth about 0.06% of offset. In
   power-down x floats above VDD (1.26 V at ss, 1.31 V at ff at the end of the run, up to 1.43 V
   just after the edge), as it did before the change.

Trim-side follower and offset
   A second vb follower for xcr alone settled the pin just as well (0.05% at tt), but in five
   mismatch samples at tt the offset spread over -0.70 to +0.50%, against -0.13 to +0.27% before.
   The sinks sit near their triode edge, so a few mV between the two pins, from the VGS mismatch
   of the two followers, becomes a current error of about 0.5% per mV. Both common-gates are
   back on one vb, whose follower is made stiffer instead.

Shared bias of the two inverters
   With one bias diode for both inverter loads, the edge of the second inverter moved the bias
   of the first and so its trip point. At ff the clamped first stage then hunted through bit B
   and decided it wrongly. Each load now has its own diode.

Clamp diode length
   With 0.15u x 2u diodes the tt run stopped with 'timestep too small' at an az edge at 445 us,
   and with 0.15u x 4u and the stiffer follower the ss run stopped at 153 us, during the wait,
   while s2 crossed the latch threshold slowly. 0.15u x 3u runs at every corner and in all five
   samples. Note that the solver stops seem to follow small changes of the circuit, so a later
   change may bring one back.

Decision time with the clamp
   The charge of xaz at the end of auto-zero lifts x by about 4 mV, so every bit first leans
   towards a high decision. Bit B (-0.25 nA) must first undo that, and with the clamp it takes
   1.06 us at tt, 7.4 us at ss and 0.57 us at ff, and up to 6.6 us over five mismatch samples at
   tt (icomp bench, schematic), against 25 us. Before the fix the same bit read 0.04 to 0.12 us
   only because the ringing pin put about 1 nA instead of 0.25 nA on x.

Benches and measurement
-----------------------

Sample mean of the forced current
   The macro bench's trim error took a plain mean of the simulator's samples of Iforce over the
   last bit. Samples bunch up at the auto-zero edge, where the pin dips for about 20 ns, so the
   dip counted as if it lasted microseconds. At ss_0C_1v08 the error read 0.97% with a sample
   mean of 99.37 nA, where the time mean of the same record is 100.08 nA (macro bench,
   schematic). Both windows now use a trapezoid time mean.

Decision time at the az edge
   icomp.decide_us is the later of two times from the end of auto-zero: the last fall of cmp in
   bit B (-0.25 nA) and its last rise in bit C (+0.25 nA). The bit C time does time the latch
   opening, because the charge of the az switch lifts x and cmp goes high within a few ns of the
   latch turning transparent. The bit B decision runs against both, so the later of the
   two is the resolution of a quarter step, and the figure stays as it is. Its readings of 0.04 to
   0.12 us came from the ringing pin, which put about 1 nA on x (see "Forced-pin settling").

   The pin figure was checked too. The 1 us time means that the bench takes from the running
   charge agree with trapezoid means of the saved record (bench/measure.py, time_mean) within
   0.04% of 100 nA in a scratch run of the same deck (6.17 against 6.13% at tt before the fix).

Supply source resistance
   The benches drive VDD straight from a PWL source. We tried 10 ohm with 100 pF of decoupling
   at the block in every bench. In the icomp bench at ff_70C_1v32 the run stopped with
   "Timestep too small" on node vdd at 580 us, near the last bit of the offset search, and with
   1 nF instead of 100 pF already at 182 us (signoff sim, 2026-12-25 near 01:00 UTC). That bench
   runs at trtol 1 and abstol 1e-14 for its power-down edge. In the signoff run started
   2026-12-25 01:01 UTC on commit 211b99d the brownout bench at ff_70C_1v32 and 0 C stopped the
   same way on node vdd at 200.4 us, the falling edge of the dip. The other benches ran, and
   the start-up deck at ff and 70 C read the same t90 with and without the resistance. The
   change was taken out again, and the ideal source stands on signoff/pending.

Layout
------

The trim mirror is drawn by layout/draw_core.py from the kit's PCells. The 259 output-mirror
units sit on a 5 x 53 grid in point-symmetric pairs with a dummy row above and below every
column (gates on vdd), and the rest of the block sits in rows of parallel stacks below it, wired through
Metal3 channels. Figures below come from the extracted layout unless they say otherwise.

Metal1 area at the gate contacts
   The first DRC run (signoff run signoff/trimdac.toml --only drc) found 128 M1.d errors. The
   Metal1 patch over each stack's gate contact was 0.21 x 0.29 um, below the 0.09 um2 minimum.
   The patch now reaches 0.46 um down over the gate's poly, and the run is clean.

Dummies on the gate sheet
   The first LVS (signoff extract signoff/trimdac.toml trimdac) found one pMOS group more in
   the layout than in the schematic. The array's dummies share the pg gate sheet with the units,
   so with source and drain on vdd they are not shorted devices and are not dropped. The
   generator now writes the 16 dummies into the schematic, and the layout script stops when the
   count it draws differs from the schematic's. The dummies' gates have since moved to vdd (Dummies on the
   pg sheet above).

Centre place of the centroid plan
   The first plan put the 25 fb units on the centre place and split the single bit-0 unit into a
   mirrored pair with the base, which the script's centroid check refused (bit 0 one place off
   the centre). The odd groups are now sorted by size, so the bit-0 unit takes the centre and fb
   and the base share one mirrored pair, which moves their centroids by 1/25 and 1/71 place.

Area over the budget
   The block was 144.3 x 99.8 um, 0.0144 mm2, against about 0.008 mm2 in the plan. With the
   vcas follower, the cascode bias in rows of its own and the dummies on sheets of their own it
   was 142.8 x 111.8 um, 0.0160 mm2 (make layout, 2026-12-24). Four nc copies one to a stack
   and pg's empty tracks in the channels took it to 142.8 x 116.3 um, 0.0166 mm2. The follower
   row was 9.4 um high because of the 4-finger stack of 2 um fol devices. Stacks of the trim
   mirror are now at most 5 um high, so fol's fingers stand in stacks of their own, the row is
   4.9 um high and the block is again 142.8 x 111.8 um, 0.0160 mm2 (0.01597, make layout,
   2026-12-24; signoff run signoff/trimdac.toml passes DRC, LVS, extraction, trim_step and the
   planted layout fault). Stacks of at most 3.6 um, with fs split into two 2u x 5u fingers,
   gave 0.0156 mm2, but the channels' tracks moved with the risers and trim_select_settle read
   5.18 us at tt and 5.03 us at ss (signoff sim, extracted), so that was not kept. The
   settling time at tt and ss is within 15% of its limit and moves by tenths of a
   microsecond with the routing. The first cut
   was 0.0199 mm2 with one channel above every row and every riser at the right edge. Rows now
   face each other in pairs across one channel, risers sit near the middle of their pins, and
   switch stacks hold at most 6 fingers, which gave 0.0144 mm2. The unit array alone takes
   about 0.0063 mm2 (5 columns of 28.1 um for 20.7 um of device), and the four channels hold 21,
   24, 15 and 16 tracks. A smaller block needs the switches and drivers of each bit folded
   beside their units, so most nets stay inside a slice instead of a shared channel.

Schematic fault behind a drawn block
   Once the benches simulate the extracted trim mirror, the planted dump-steering fault in
   netlist/trimdac_gen.py no longer reached the simulation, and with the schematic patched
   alone the extracted netlist kept other net names, so the trimdac bench stopped on its
   nodesets instead of missing a row. The fault now builds with `make layout`, which
   regenerates the netlist and redraws the block from it. The patched layout passes LVS against
   the patched schematic and gives a trim range of 18.2% each way (trimdac bench, tt, extracted).

The subthreshold cell and the beta-multiplier are drawn by the same script as rows of device
stacks only. Every series element of a stack is one item, its fingers stacked on one gate
sheet, and two rows face each other across a shared Metal3 channel. Every row begins and ends
with a tie that runs its full height, with further ties at most 34 um apart, which covers LU.a
and LU.b by construction.

stcell (doc/stcell_layout.png, 101.9 x 28.9 um, 0.0029 mm2) holds M6 and M7 in one row whose
halves mirror each other (dummy, 7777, 6, 777, tie, 7777, 66, 7777, tie, 777, 6, 7777, dummy),
so both devices share their centroid. The output row below holds M5c and the three M5
elements. The two dummies are M7 units shorted to vss and stand in the schematic as xmd7_1
and xmd7_2.

bmul (doc/bmul_layout.png, 119.0 x 73.8 um, 0.0088 mm2) holds, from the top, the pMOS mirror
with its three branches in ABC CBA order and the cascodes in the middle (two rows), M2 as three
stacks of four copies for each series element with M1 at the same two places in both rows
(A A M1 A A M1 A A), M3 and M4 in the order 434 along their series chains (three rows), and the
cascode bias follower with its two diodes (one row). The block
has no dummies yet.

With the three blocks extracted and the wire estimates gone, the core's current and temperature
coefficient stay within 2 ppm/C and 0.2 nA of the schematic (tc bench, 2026-12-24):

========== ============ ============ ==============
Corner     IOUT, 27 C   TC (box)     Schematic
========== ============ ============ ==============
tt_27C     101.2 nA     92 ppm/C     101 nA, 92
ss_0C      104.8 nA     265 ppm/C    105 nA, 263
ff_70C     91.7 nA      556 ppm/C    92 nA, 556
========== ============ ============ ==============

bmul's extracted wiring is 2145 fF, against 85 fF of estimates before. Among the signal nets,
n1 carries 316 fF (estimate 20 fF), pc 206 fF (15), vb 140 fF (20) and pb 61 fF (20), counted
from build/signoff/bmul/netlists/bmul.spice. stcell's wiring is 161 fF.
The start-up time grows with it to 14.0, 26.4 and 11.6 us at tt, ss and ff (startup bench,
extracted, worst of 0 and 70 C), from 13.2, 20.4 and 10.7 us on the schematic, and loop_stability
reads -1.66, -1.63 and -1.79 dB (stability bench, extracted), from -1.68, -1.63 and -1.87 dB.

Unused port
   stcell's vdd port reaches no device, so the first draw stopped with no track for its label.
   A port without a track now gets a short Metal3 stub left of the first channel, which carries
   its pin. LVS matches with the port unconnected on both sides.

Strap on a tie of another length
   The first DRC of bmul found M1.b notches of 0.005 to 0.02 um at the ties of rows shorter or
   taller than the trim mirror's. The PCell draws a tie's Metal1 up to 0.18 um inside its end,
   and the strap started 0.5 um below the head edge, which left it just short of the tie's
   Metal1. In the short second row of the pMOS mirror this left the well floating, which LVS
   saw as four pMOS bodies off vdd. A strap now starts at the middle of any tie that is not the 1 um square one.

Wells of the pMOS rows
   Each pMOS row first had a well of its own, 1.2 um from the next. The well ties carry nBuLay
   0.24 um past their ends, which broke NBL.b (1.5 um), and separate wells of the same vdd broke
   NW.b, NW.b1, NBL.c and NBL.d because the deck treats them as different nets. One n-well now
   covers every pMOS row and the channels between them, and two pMOS rows back to back stand
   2.2 um apart. The script refuses an nMOS row above a pMOS row.

Well ties in pMOS rows
   The first bmul rows placed a well tie only every 60 um, since LU.b names N+ outside a well.
   LU.a holds the P+ areas in a well to the same 20 um, so the pMOS rows now follow the 34 um
   tie spacing of the nMOS rows.

Area over the budget
   The three drawn blocks take 0.0144 (trimdac), 0.0029 (stcell) and 0.0088 mm2 (bmul), 0.0261
   mm2 against 0.02 mm2 for the drawn core (make layout, 2026-12-24). bmul lost its 100 cascode
   bias elements with the follower bias; most of what is left is M2's stacks of four 4u x 10u
   copies (two rows of 17.3 um) and the channels between the rows.


CPU time
--------

CI's machines can have two cores, and CI must finish within two hours, so the whole of
``.ci/run`` must stay under 12,000 CPU seconds (user + sys). The clean-clone CI of commit
ecff410 took 17,950. The table gives its runs by bench, measured from the run folders as the
span from each run's deck to its log (single-thread runs on 8 busy cores).

==================  =====  ==========  ==========
Bench               Runs   CPU s       A run
==================  =====  ==========  ==========
trimsweep           43     8,170       about 190
macro               16     6,150       about 385
tc                  3      580         190
cellloop            6      460         75
usemode             3      360         120
trimdac             3      300         100
stability           3      300         100
startstate          6      270         45
brownout            6      270         45
cellstep            6      260         45
each other bench           under 160
==================  =====  ==========  ==========

A time point costs about 30 ms in the macro and the trim sweep alike, so the levers were fewer
points, not cheaper ones. The trim sweep now computes its code from one run at the centre code
and steps the supply within each run, the macro runs at the trtol that its deck always asked
for, and the short benches take long steps once the core has settled. tools/cpu_table.py types
the tables below out of a signoff run's folders from ngspice's own rusage counts.

The clean-clone ``.ci/run`` of commit 56c4160 (2026-12-25, 14:21 to 14:38 UTC, 8 cores) took
7,261 CPU seconds (7,210 user and 51 sys) and 17.1 minutes. Its signoff run of
signoff/iref.toml gives the table below, in seconds of ngspice analysis a bench (``python3
tools/cpu_table.py build/signoff/iref`` in that clone). The rest of the 7,261 s is signoff's own
netlisting and extraction, the fault runs, the three block configurations' DRC, LVS and
extraction, and ``make all``. stcell, bmul and trimdac are simulated as their extracted
layouts, the start-up, comparator and code buffers as schematics.

==============  ====  =======  =====  =======  ======  ========  ==========
Bench           Runs  Seconds  A run  Largest  Points  Rejected  Iterations
==============  ====  =======  =====  =======  ======  ========  ==========
brownout        6     160      27     31       7542    1095      27705
cellloop        6     66       11     14       1958    423       6867
cellstep        6     104      17     22       4823    805       16841
coreop          6     43       7      9        2109    424       7097
icomp           3     30       10     11       15643   3746      56542
line            3     34       11     14       1702    224       5045
macro           16    2689     168    196      116086  24293     389364
power           1     13       13     13       376     89        1331
stability       3     116      39     40       1171    237       4137
startstate      6     130      22     25       2876    457       9769
startup         6     60       10     13       3196    229       9370
startup_slow    6     89       15     20       2924    66        14189
tc              3     209      70     75       8858    1932      30661
trimdac         3     221      74     81       0       0         0
trimdac_settle  3     41       14     14       3468    89        7797
trimsweep       43    1951     45     95       66170   10849     219634
usemode         3     179      60     65       2830    602       12496
all             123   6133
==============  ====  =======  =====  =======  ======  ========  ==========

A second clean-clone run, of commit a277fea with only documents changed (14:48 to 15:07 UTC),
gave the same figures in 8,002 CPU s (7,948 user and 54 sys) and 18.9 minutes, 6,830 s of them
ngspice analysis, so the CPU time of one commit spreads by about 10% between runs.

The 40 mismatch samples of the trim sweep take 36 to 51 s each and the three nominal sweeps 80
to 95 s, the macro runs 144 to 196 s. Every figure of the run agrees with the clean-clone CI of
commit 5c33ada within its bench's own settle check, except cell_step_ringing, which read high
before by the step size (see "Ringing from the step size" below). Eight benches still take
more than 20 s a run, each for a reason given below: tc (nine start-ups, "tc at 20 s"),
trimdac (64 operating points, "Trim mirror operating points"), stability (the held copy's
operating points), usemode (a whole-macro run, "Whole-macro runs"), brownout (its truncation
error at reltol 1e-5, "Steps that the truncation error sets"), startstate (2 us steps in the
slow tail of its 10% settling), cellstep (the breakpoint grid over its ringing) and
startup_slow (at most 20.3 s, whose 3 us step sets its settling time).

Short benches
~~~~~~~~~~~~~

Most short benches spend their time in transients of the core, at about 7 to 10 ms a Newton
iteration for the roughly 1,000 PSP devices of the extracted blocks, and the rest in operating
points. Two things set the count of time points. During a start-up the truncation error sets
the steps, and at trtol 3 a start-up from a 10 us ramp takes about 300 points, most of them in
the first 20 us. Once the core has settled, the maximum step sets them. The benches had 0.2 to
1 us there, or no maximum step at all, in which case ngspice takes the print step (0.5 us), so
most of their points went into waiting for the last 0.3% of settling. They now allow 4 us there
(2 us in startstate, whose 10% settling time falls in the slow tail). tc now ends at 300 us,
like cellloop, where IOUT is within 0.008% of its value at 400 us at every corner and both
ends of the temperature range; its check compares 180 to 190 us against 290 to 300 us. Where a bench looks at
fine detail late in the run, breakpoints of a dummy PWL source keep the steps short only there
(cellstep). The runs start with uic wherever every source starts at 0 V, since the initial
operating point at VDD = 0 took gmin and source stepping at ff.

cellloop now runs two decks, the closed core's settling transient and the held probe copy's ac
analysis, so neither carries the other copy's devices. The stability deck, which can run only
one netlist, keeps both copies in both analyses. Both take the held copy's IOUT from the drain
current of its load after the ac analysis (``@n.xload.nsg13_lv_nmos[ids]``), which still holds
the ac analysis's own operating point, instead of solving a separate one. Every operating point
of a held copy needs dynamic gmin stepping, about 5 to 12 s.

The table gives CPU seconds a run, before and after, as user + sys of ``signoff sim
signoff/iref.toml BENCH --corner C -j 1`` divided by its runs (two for the benches at 0 and
70 C), so signoff's own work of a few seconds is in it. Before is commit ec4519f, after the
decks of commit cf67809, all run on 2026-12-25 between 12:40 and 13:50 UTC with trimdac,
stcell and bmul extracted and the start-up and comparator as schematics. The runs shared
8 cores with other work, so a time varies by about 20% between runs, and the Newton
iterations of the transients show the change better.

============== ============= ============= ============= =====================================
Bench          tt_27C_1v20   ss_0C_1v08    ff_70C_1v32   Newton iterations a run, tt
============== ============= ============= ============= =====================================
tc             215 / 74      233 / 81      180 / 66      22,783 / 10,194
stability      117 / 56      104 / 61      102 / 56      (transient before not counted)
cellloop       66 / 25       66 / 22       65 / 22       (transient before not counted)
cellstep       33 / 31       35 / 31       35 / 22       4,310 / 2,757
startstate     43 / 41       36 / 30       37 / 41       1,913 / 1,620
line           54 / 21       42 / 24       45 / 20       5,069 / 1,690
coreop         23 / 16       27 / 18       23 / 14       2,523 / 1,172
power          34 / 23                                   2,287 / 1,331
trimdac        88            95            69            (operating points only)
brownout                     43
startup                      17
trimdac_settle 22
startup_slow   29
icomp                        12
============== ============= ============= ============= =====================================

The last six were not changed (see below), and where only one corner is given it is the one
that was timed. These run folders were scratch and are not kept.

Every figure that the decks and bench/post.py print stayed within 0.02% of its value before,
except these, each well inside the settling check of its bench.

- tc.box_ppm moved by at most 1.3 ppm/C (150.16 to 148.84 at tt), and no IOUT by more than
  0.011%. The bench's check allows 0.3% on one temperature's IOUT, which is worth 86 ppm/C.
- line.reg_pct_per_v moved by at most 0.045 %/V (1.705 to 1.660 at ff). No IOUT of the staircase
  moved by more than 0.01%, where the check allows 0.1%, worth 0.42 %/V.
- The startstate settling times moved by at most 0.25 us (80.71 to 80.48 us at ff and 0 C),
  where the steps were 1 us before.
- cellstep.iout_shift_pct moved by at most 0.03 points, where the check allows 0.3% of IOUT.
- cellstep.ringing_pct fell from 3.32 to 2.61% at ff and 0 C, from 2.87 to 2.37% at ff and
  70 C, and from 1.19 to 0.66% and 1.28 to 0.85% at tt. The readings before were high by the
  step size, see "Ringing from the step size" below. At ss it reads 0 as before.

tc at 20 s
   tc runs nine start-ups, one for each temperature, at about 330 time points and 7 to 9 s
   each. 20 s would need the temperatures to share one start-up, which needs an operating point
   that follows the running state from one temperature to the next. We tried two. A DC sweep
   of the temperature (``dc temp 0 70 1``) from the settled voltages at 0 C matched the
   transients within 0.03% at tt, but at ss its second point and at ff its first fell through
   gmin and source stepping into a transient operating point, several seconds a point. Starting
   each temperature's transient from the last one's settled voltages (.ic on pb, vb, pg, fb and g,
   200 us) needed gmin stepping in every initial operating point, at ff after true gmin stepping
   had failed, so a temperature cost about 8 s, no less than a fresh start-up, and at ss and
   10 C IOUT still moved by 0.09% between 80 and 190 us. Both were dropped. A 2 us supply
   ramp instead of 10 us took more points at ss and stopped with 'Timestep too small' at
   2.1 us at ff and 0 C.

Ringing from the step size
   A 4 us maximum step alone let cellstep take steps of 0.5 to 1.5 us after the 1 nA step, and
   ringing_pct read 1.1 and 2.2% at ss, where it reads 0 with short steps. The maximum step
   cannot change within one transient, so breakpoints keep the steps short. A PULSE source
   set no breakpoints after its first period (ngspice 45), so vgrid is a PWL. With breakpoints
   0.5 us apart over 25 us ringing_pct read 2.81% at ff and 0 C, 0.4 us apart 2.72%, 0.2 us apart
   over 10 us 2.61%, and a run at 0.05 us everywhere 2.53%. The uniform 0.2 us step of before read
   3.32%, so the figure before was 0.8 points high, and the grid of 0.2 us is within 0.1 points of
   the fine run. At tt and 0 C the fine run reads 0.70%, the grid 0.66% and the step of before
   1.19%.

Steps that the truncation error sets
   brownout at a 4 us instead of a 2 us maximum step took 85.6 against 86.7 CPU s at ss. At
   reltol 1e-5, which stays because of the stop at the dip's falling edge, the truncation error
   and not the maximum step sets its steps, so the change was withdrawn. The bench takes about
   43 s a run. Getting nearer 20 s needs the reltol of 1e-4 of the other core benches, that
   is, the cause of the stop at ff and 70 C found and mended.

Trim mirror operating points
   trimdac solves 64 operating points, one a code, at about 1 s each. Four codes to a DC sweep
   of the two low bits, so that three of four points start from the point before, saved 20% at
   ss but doubled the time at ff (69 to 134 s), because the sweep's points needed gmin stepping
   more often than the cold starts from the nodesets (25 against 7 at ss). itl2 of 300 made it
   slower still, and so did the KLU solver (114 against 95 s at ss, with gmin stepping in 69
   operating points). The bench is as before, at 70 to 95 s a run.

Operating points of the held copies
   The stability and cellloop operating points each need dynamic gmin stepping, even with
   itl1 at 1000 or with g given a nodeset as well. stability keeps both copies in one deck, so
   its transient carries the unpowered held copy and its ac analyses the unpowered closed copy.
   As a command bench like cellloop it would take about 25 s a run instead of 50 to 61.

Counts after reset
   ngspice's ``reset`` starts the rusage counts again, so the stability deck's last rusage lines
   hold only the ac analyses (17 to 27 s of 50 to 61). The deck now prints the transient's counts
   before the reset as well, and tools/cpu_table.py adds up every block of a log.

Settling times that the samples set
   trimdac_settle at a 0.5 us maximum step instead of 0.1 us (tran 0.1u 100u) took 14 against
   22 CPU s at tt, but trim_settle_us read 3.66 against 2.53 us and settle_us 4.66 against 4.32 us,
   because the 0.1% band is crossed between samples that far apart. startup_slow at 5 us instead
   of 3 us moved settle_us from 165.3 to 159.4 us at tt and 0 C. Breakpoints 0.2 us apart over
   the 8 us after each change of tsel, with 1 us steps elsewhere, halved trimdac_settle's time
   as well, but its settling times still moved by up to 0.21 us (settle_us 4.53 to 4.67 us at
   ff, against the row's 5 us). The band there is 0.1%, and the truncation error allowed at
   reltol 1e-4 over the long steps is a good part of it, so the final values moved. All three
   changes were withdrawn.

Held operating point at the edge
   stability ending at 300 us like cellloop, with the held voltages taken from 290 to 300 us
   instead of 390 to 400 us (they differ by less than 0.01%), failed at ss. The first ac
   analysis's operating point fell through dynamic and true gmin stepping and source stepping
   into a transient operating point in the zero-current state (IOUT 0.02 nA), and the deck's
   check voided the run. The bench stays at 400 us. That so small a change of the held voltages
   decides the solve says the held copy's operating point sits at the edge of convergence at
   ss, with the old deck as well, so a void stability run at ss points there first.


Whole-macro runs
~~~~~~~~~~~~~~~~

A macro run spends its time loading transistors. A scratch copy of the tt run with `rusage
all`, stopped at 480 us, spent 135 of its 150 s of analysis in device load, 6.9 s in KLU's
factoring of the 4,070 equations (29,526 non-zeros, 1,363 of them fill-in) and 1.6 s solving.
Every Newton iteration loads all 1,180 transistors at about 9 ms, so a run costs its
iterations. We compare runs by their iterations as well as by their seconds, because the same
deck at tt took 239 s at 12:39 UTC and 211 s at 13:16 UTC for the same 26,357 iterations.

The comparator sets the step. In the run at tt with the options below (5,996 accepted points
over 900 us) the points fall like this:

=================================================================== ======
Stretch                                                             Points
=================================================================== ======
Supply ramp and start-up, 0 to 25 us                                   521
Comparator turn-on at 150 us and the pin swing until 200 us          1,040
The twelve clock edges of the search, 350 to 650 us                  3,229
Comparator power-down at 650 us                                        444
The 500 us in between, one point a microsecond and 15 at each edge     762
=================================================================== ======

2,209 of the 3,229 search points lie within 100 ns of an edge. At the az fall of 475 us the
step stays between 2 and 10 ps for 45 ns: the rising azb couples through the delay devices,
so azd overshoots to 1.5 V and azs falls to -0.88 V before they switch, and the latch then
resolves with s2 near its threshold (cmp is high for 43 ns before it settles low). These are
the comparator's own edges, which the bench cannot soften. Neither the tester pin with its
20 pF nor the extracted trim mirror's matrix shows in the profile: factoring takes 5% of the
time, and the pin current moves smoothly between the edges.

Options of the whole-macro decks
   ngspice lowers trtol to 1 in a deck with XSPICE devices ("Reducing trtol to 1 for xspice
   'A' devices" in the log) unless xtrtol is set. The macro and usemode decks therefore
   ran at trtol 1, not at the 3 their options ask for, and xtrtol = 3 now gives them 3. KLU
   replaces Sparse, and the macro's maximum step is 1 us instead of the 0.5 us that the old
   print step implied. The usemode deck may step up to 5 us. Together
   they take about a quarter of the iterations off every macro run, with reltol still 1e-5.

   Macro runs of `signoff sim signoff/iref.toml macro --corner C --samples N -j 1` on
   2026-12-25 (schematic start-up and comparator, extracted stcell, bmul and trim mirror).
   Before is the deck of commit 00a83b2 (the same as ecff410) with the rusage line added,
   after is commit dce6c6b. Seconds are ngspice's analysis time on the shared 8 cores, with
   up to two of these runs at a time beside other jobs:

   ============================ ============ ============ ============ ============
   Run                          Before       After        err_pct      err_pct
                                s (iter.)    s (iter.)    before (%)   after (%)
   ============================ ============ ============ ============ ============
   tt, 27 C, 1.2 V              326 (34,412) 211 (26,357) 0.0778       0.0761
   tt, 27 C, 1.08 V                          174 (24,802)              0.1376
   tt, 10 mismatch samples                   159 to 220                0.036 to 0.696
                                             (23.0 to
                                             25.6 k)
   ss, 0 C, 1.08 V              360 (35,965) 252 (27,532) 0.2039       0.2067
   ss, 27 C, 1.08 V             346 (34,448) 245 (27,138) 0.3786       0.3743
   ff, 70 C, 1.32 V             225 (29,434) 223 (22,155) 0.5389       0.5364
   ff, 27 C, 1.08 V             291 (31,672) 164 (23,949) 0.1264       0.1238
   ============================ ============ ============ ============ ============

   Before runs started at 12:39 (tt), 12:46 (ss) and 13:57 UTC (ff), after runs at 13:16 (tt
   with `--samples 10`, ff) and 13:26 UTC (ss). Every corner run lands the same code as before,
   and no err_pct moved by more than 0.005, against the 0.1% band of the bench's own settle
   figure. At ff_70C_1v32, the worst corner, the search still runs 32, 48, 40, 36, 38 and 37,
   the forced current stays within 0.03% of 100 nA over the second half of every bit, and
   IOUT settles to within 0.01 nA of its final 100.52 nA by 700 us.
   The worst of the ten samples (sample 2, 0.696%) matches the 0.695% of the clean-clone CI
   run. In that run the 16 macro runs took 6,150 s, and the 16 above took 3,190 s. The
   macro deck has changed only in its comments since dce6c6b.

   The usemode runs (`signoff sim signoff/iref.toml usemode --corner C -j 1`), before on
   the deck of commit 00a83b2, after on commit 734ca2c:

   ================ ============ ============ ============ ============
   Run              Before       After        err_pct      err_pct
                    s (iter.)    s (iter.)    before (%)   after (%)
   ================ ============ ============ ============ ============
   tt_27C_1v20      88 (5,212)   70 (3,871)   0.0006       0.0020
   ss_0C_1v08       139 (6,438)  67 (4,805)   0.0002       0.0009
   ff_70C_1v32      88 (4,240)   59 (3,820)   0.0031       0.0011
   ================ ============ ============ ============ ============

   Before runs started at 12:59 (tt), 14:02 (ss) and 14:04 UTC (ff), after runs at 13:57 to
   13:59 UTC. The code is 54 and IOUT moved by at most 0.01 nA in every run, against the 0.3%
   settle check of the bench.

Clock from the logic side (failed)
   A d_osc generating CLK as a digital source saved the 15 points of every quiet clock edge
   (a further 6% of iterations at tt), but at ss and ff the run stopped at the edge that turns
   the comparator on (150.011 us) with "time reversal (0.000150011->0.0001483517456) in Icarus
   Shim VPI". The co-simulated logic had been advanced to the edge inside a long step that
   ngspice then rejected, and Icarus cannot step back. The pin source's edge breakpoints keep
   the steps short where the logic advances, so CLK stays a pin source.

5 us steps in the macro run (failed)
   A 5 us maximum step took 4% of the iterations off at tt and passed at ss, but the run at ff,
   27 C and 1.08 V stopped at 212.49 us with "Timestep too small, trouble with node tester"
   after a 1.5 us step, while the pin current climbed back to 98 nA after the turn-on swing.
   The same deck with a 1 us maximum step runs there, so the macro keeps 1 us.

Time reversal at the in-use power-up
   With KLU and trtol 3 together, the usemode run at ss stopped with "time reversal
   (5.004698e-06->5.003865179e-06)": the fuse pins and RST_N follow the supply and cross the
   bridges' VDD / 2 at 5 us, where the steps were long enough to be rejected after the logic
   had taken the crossing. KLU alone or trtol 3 alone ran, which only shows how closely the
   stop follows the steps. The ramps now carry an extra corner at 5 us on the same straight
   line, so a breakpoint shortens the steps where the pins cross, and the run passes at every
   corner with both options and 5 us steps.

reltol 1e-4 (not taken)
   At reltol 1e-4 the tt run stopped at 188.8 us with "Timestep too small, trouble with node
   tester", while the pin current fell to 5 nA in the swing after turn-on and x climbed towards
   the clamp diodes' knee. Without the 20 pF it stopped at 186.1 us instead, so the pin
   capacitor is not the cause, which we did not isolate. Up to the stop the run took 1,113
   points and 11,014 iterations in 40 s, against 2,040 points and 7,721 iterations in 61 s for
   the same 188.8 us at 1e-5 (scratch runs at 12:55 and 14:00 UTC). The looser tolerance could
   thus save about a third of a run, but only once that stop is mended, so reltol stays 1e-5.


Trim sweep
~~~~~~~~~~

The trim sweep (bench/trimsweep.py) starts the core once, on a 10 us supply ramp at code 32,
27 C and 1.08 V, and saves every node voltage at 300 us with wrnodev. The mirror gives
IOUT = I5 (71 + code) / 100, so the current at code 32 gives I5, and from it the code nearest
100 nA. That code is confirmed at 1.08 V against its neighbour towards the target. A computed
code outside 0 to 63, or a step between the two codes that points more than one code away,
fails the sample and is never clamped. Every run after the first starts from the saved state
with .ic, so only the first goes through the start-up, and it always does so at 27 C. The grid
then runs at the chosen code (and at both neighbours in the nominal run), stepping the supply
from 1.08 to 1.2 and 1.32 V within each run. 0 and 70 C of one code share a deck, with
``option temp`` between the two transients, because every deck costs 3 to 4 CPU s outside its
analyses.

===================  =======  ==================================================================
Segment              Length   Settling at tt, ss and ff
===================  =======  ==================================================================
Start-up             300 us   0.1% off its end value at 150 us, within 0.03% from 180 us on
First, 27 C, 1.08 V  150 us   only the code changes, within 0.01% after 5 us
Other first segment  300 us   16% low at 0 C, 40% high at 70 C, 9 times high at 1.2 V, tau 25 us
Each supply step     200 us   overshoots by 0.8 to 0.9%, time constant 23 to 30 us
===================  =======  ==================================================================

Each segment's IOUT is the time mean of its last 10 us in the saved record, and the mean of the
10 us that end 110 us earlier must agree with it within 0.3% (review V12). After a supply step
that earlier mean still reads 0.07 to 0.11% high at every corner, so the check passes with a
margin of three, and a time constant above about 75 us would fail it. The error left at the
end of a segment is about 0.002%.

Every current of the grid agrees with the sweep of commit 7252636 within 0.02 nA, and every
window within 0.006 points, against the 0.3% settle bound. Both sweeps simulate the extracted
bmul, stcell and trimdac with the start-up, comparator and code buffers as schematics (signoff
sim, -j 1, commit 7252636 from 12:44 UTC and commit 625031b from 13:33 UTC on 2026-12-25).

============  =====  ===================  =======================
Corner        Code   Window before/after  SAR window before/after
============  =====  ===================  =======================
tt_27C_1v20   30     1.094 / 1.089%       2.075 / 2.073%
ss_0C_1v08    29     1.647 / 1.647%       2.665 / 2.664%
ff_70C_1v32   35     1.814 / 1.818%       2.740 / 2.742%
============  =====  ===================  =======================

The worst points stay where they were (0 C and 1.08 V at tt, 70 C and 1.32 V at ss, 70 C and
1.08 V at ff). The first three mismatch samples at ss_0C_1v08 keep their codes (28, 31 and 30)
and worst points, and read windows of 2.205, 2.202 and 1.890% against 2.210, 2.202 and 1.888%
before. With the release fixed (see below) the first 12 of the 40 samples all pass, with codes
24 to 33 and windows of 1.21 to 2.40% (signoff sim with --samples 12 on commit 8c64e39,
started 13:58 UTC), and samples 4 to 6 again keep the codes, worst points and windows of
7252636 within 0.005 points (its run with --samples 6 from 14:03 UTC). These samples took 41 to
73 s each, by the same measure as below.

Window means with longer steps
   Raising the largest time step from 5 to 20 us made ngspice's ``meas avg`` fail on the 10 us
   windows of a settled segment, which then held no time point (scratch deck of a tt sample at
   0 C). Putting the window edges into the supply's PWL fixed it but cost about 40 time points
   a run (252 against 211). The bench now takes both means from the record that each run
   writes anyway (measure.time_mean, trapezoid rule). They agree with ngspice's avg within
   1e-5 on every run at tt, ff and ss.

Settle check at 1.2 V after the saved state
   Sample 5 at ss_0C_1v08 computed code 32, whose 1.08 V point the start-up deck had already
   measured, so its 27 C deck began at 1.2 V. With the 150 us release of a code change, IOUT
   started at 900 nA and still read 100.59 nA at 150 us against about 100.55 nA settled, and
   the sweep stopped on its settle check (signoff sim with --samples 12 on commit 625031b,
   started 13:50 UTC). Only a deck at 27 C that starts at 1.08 V now gets the short release.

Operating point from the saved state
   We tried to start the runs from a solved operating point, with the saved state as
   .nodeset, so that no segment would need a release. The operating point failed gmin and
   source stepping, fell back to the transient operating point and took 56 s, against 10 s
   with .ic (scratch deck of a tt sample at 0 C). Holding only the core's nodes with .ic failed
   the same way (127 s at tt and 27 C), and releasing just the trim mirror, the code buffers
   and the output needed gmin stepping (38 s against 13 s). The bench keeps every saved node in
   .ic.

CPU time of the trim sweep
   Both commits ran the same command, signoff sim of trimsweep at ss_0C_1v08 with --samples 3
   and -j 1, side by side from 13:41:50 UTC on 2026-12-25 (7252636 and 625031b). The seconds
   are the span from each deck to its log, summed over the decks of a sweep, as in the CI
   figures. The whole command took 795 and 268 CPU s (user + sys) including signoff's own
   extraction.

   ==========  =============  ===========  ============  ===========
   Sweep       Before, decks  Before, s    After, decks  After, s
   ==========  =============  ===========  ============  ===========
   Nominal     10             390          7             109
   Sample 1    4              139          4             56
   Sample 2    4              140          3             45
   Sample 3    4              120          4             53
   ==========  =============  ===========  ============  ===========

   The nominal sweeps at tt and ff then took 113 and 105 s (13:46 and 13:48 UTC), against 397
   and 330 s for 7252636 at 12:44 and 12:54 UTC. An 800 us point of the old sweep took 30 to
   45 s. Now the start-up deck takes 21 to 28 s (500 to 740 time points, a quarter of them
   rejected, nearly all in the 25 us after the ramp), a deck at 27 C 8 to 13 s (about 200
   points), a confirmation deck 6 s (about 105 points) and a deck with 0 and 70 C 14 to 20 s
   (about 440 points). Each deck also spends 3 to 4 s outside ngspice's analysis time, about
   2 s of it reading the netlist and models. With 40 samples at about 50 s and three
   nominal sweeps at about 110 s, the 43 sweeps of a CI run come to about 2,400 s on this
   machine. The start-up deck is now about half of a sample's time, so it is the next lever.
