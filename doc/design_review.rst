Design review
=============

The plan was reviewed before design work by reading it against the specification and working
concrete cases through it by hand. Nothing was simulated in the review itself. Findings R1 to R12
were folded into the plan before the first circuit. S1 and S2 came from a second reading of the
plan and were checked against the first-cut circuit. The last column says which run covers each
case and whether that run exists yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 100 Mohm tester resistance beside the forced 100 nA leaks 1.5 to 5 nA at the pin's
       0.15 to 0.5 V, so the SAR lands 1.5 to 5% low.
     - serious
     - The tester is modelled as 100 nA with 10 Gohm and 20 pF beside it, and Iforce is the
       current metered into the ITEST pin.
     - bench/macro.sp (function_tt, function, sar_trim). Exists.
   * - R2
     - Deciding the MSB at the first clock after TRIM_EN, while the 20 pF pin is still charging,
       clears the MSB and lands 9% off.
     - serious
     - trim_ctrl powers the comparator and waits 4 clocks (200 us) before the MSB, after
       TRIM_EN rises or RST_N is released.
     - bench/macro.sp exists. The self-checking logic bench is not built yet.
   * - R3
     - Turned-off trim units let the node behind an off switch rise to VDD, so short switches
       leak 0.09 to 0.9 nA at ff and 70 C.
     - serious
     - Unused units are steered to a dump node near the output voltage, every switch is
       long-channel, and an off path leaks at most 15 pA at ff, 70 C, 1.32 V.
     - bench/trimdac.sp (leak_pa at ff_70C_1v32). Exists.
   * - R4
     - The mismatch budget left out M1 to M3, whose offsets reach VB with gain G.
     - serious
     - sigma_eff over every device with its gain, at most 1.5 mV. See S1 for the corrected gains.
     - bench/trimsweep.py (mismatch_yield, 40 samples at ss). Exists.
   * - R5
     - No state put the SAR code on IOUT, so the tester could not check the trimmed current.
     - serious
     - After DONE with TRIM_EN high, the comparator is off and the SAR code drives IOUT.
     - bench/macro.sp measures IOUT after DONE. Exists.
   * - R6
     - The comparator node recovers too slowly after a decision with a large difference, and
       deciding at the inverter trip point moves the trim node away from the IOUT voltage.
     - serious
     - Auto-zero in the first half of each bit, common-gate input biased from a load replica,
       comparator sampled by the SAR register at the end of each bit.
     - bench/icomp.sp (decide_us, wrong_bits, node_mv). Exists.
   * - R7
     - Eq. (11) of Ueno et al. carries the opposite sign on VTH7 - VTH6 for this topology.
     - serious
     - Sizes follow dVTH = VTH4 + VTH6 - VTH5 - VTH7, and the tc bench decides.
     - bench/tc.sp exists. The model is not built yet.
   * - R8
     - The 8% window booked the temperature term too low and left 0.8% for mismatch.
     - serious
     - 70 C times the box figure is budgeted (400 ppm/C at tt, 700 ppm/C elsewhere), rounding
       at most 0.70%.
     - bench/trimsweep.py and bench/tc.sp at every corner. Exist.
   * - R9
     - An undecided comparator level becomes x in the SAR register.
     - minor
     - One bridge threshold at VDD / 2, a reset on every register, the sampling flip-flop of R6.
     - Reset test in Icarus: not built yet.
   * - R10
     - The logic's leakage is missing from the power row.
     - minor
     - The power bench will carry the synthesised logic as standard-cell transistors once the
       flow exists.
     - bench/power.sp exists without the logic; listed as pending.
   * - R11
     - The model bench reruns its own sweeps and takes about 100 s.
     - minor
     - Budget 100 s for it.
     - Model not built yet.
   * - R12
     - A dVTH built from channel length alone moves by about 6 mV between ss and ff.
     - risk
     - dVTH comes from device pairs whose geometry terms track across corners.
     - bench/tc.sp at three corners, bench/trimsweep.py. Exist.
   * - S1
     - With M3 in triode and M4 saturated at one VB, equal currents need G = 2 K3 / K4 above 2.
       At G = 2 the pair sits at the edge of saturation and offsets reach VB without bound, so
       the plan's G of at most 2 leaves no working point.
     - serious
     - G = 4 (12 against 24 identical units in series, so it holds at every corner).
       VB - VTH = 3.41 VDS3 comes from the full triode equation, and the mismatch weights follow
       from it (3.41 for M1 and M2, 1.41 for M3, 2.41 for M4): sigma_eff 1.46 mV by the formula.
     - Analysis in doc/design_notes.rst and bench/trimsweep.py (mismatch_yield). Exist.
   * - S2
     - The window row takes the code from an ideal search, so the SAR's own error (comparator
       and mirror offset, node difference, settling, about 1.2%) is never combined with the
       temperature and supply sweep.
     - serious
     - The project row trimmed_window_sar sweeps the grid at the searched code and one step to
       either side, the code a SAR with that error can deliver.
     - bench/trimsweep.py (window_sar_pct). Exists.
   * - V5
     - comparator_off was judged at tt only. At ff, 70 C, 1.32 V the powered-down comparator
       drew 20.2 nA, 7.3 nA of it through the follower into ITEST.
     - serious
     - A pMOS switch opens the follower's drain while off, the enable inverters use short
       nMOS pairs and the auto-zero delay has a foot on enx. comparator_off (1 nA) stays at tt,
       and comparator_off_corners holds 5 nA at every corner (2.3 nA at ff, schematic).
     - bench/icomp.sp (off_na) at every corner. Exists.
   * - W4
     - 1 nA off cannot hold at ff, since gate leakage of gates at VDD rises at least 2.4 times
       from tt.
     - moderate
     - 1 nA at tt, 5 nA at every corner, no channel current while off, and no gate held at VDD
       larger than a short switch.
     - bench/icomp.sp (off_na) at every corner. Exists.
   * - V11
     - At ff the forced current still moved between 104.6 and 95.4 nA within the last bit.
     - minor
     - The icomp bench measures the pin settling in bits B and C (pin_settle_pct) at every
       corner against 0.2%. A clamp on the decision node, own bias diodes for the inverter
       loads, a smaller pin-side cascode pair and a stiffer vb follower keep the comparator's
       edges out of the pin loop.
     - bench/icomp.sp (pin_settle_pct): 0.09, 0.05 and 0.03% at tt, ss and ff, 0.07 to 0.09%
       in five mismatch samples at tt (signoff sim, schematic, 2026-12-24). Met. The macro bench
       at ff was not rerun.
   * - W5
     - A pin settling of 0.5% a bit overruns the SAR's 2% in mismatch.
     - minor
     - 0.2% a bit, as comparator_pin_settle.
     - bench/icomp.sp (pin_settle_pct), same signoff sim runs as V11. Met at every corner.
   * - V1
     - startup_time passes on the first crossing of 90%, but IOUT overshoots to 24 uA at ff and
       0 C (final 52 nA) and stays outside +-10% of its final value until 143 to 238 us.
     - serious
     - startup_time stays the locked first crossing. The project rows startup_settle (at most
       50 us) and startup_peak (at most 1.5) judge the settling and the peak, with the
       approach time constant printed beside them (startup.tau_us).
     - bench/startup.sp at every corner, 0 and 70 C, and a measurement test with an
       overshooting record (tests/cases/startup_overshoot.dat). Exist. With the longer VB sense,
       the limited pg kicks and the supply-dip memory, the signoff sim runs of 2026-12-25,
       00:15 to 00:19 UTC on commit 3c3f9d9 (stcell, bmul and trimdac extracted, start-up
       schematic) read settling 19.5 to 57.6 us (missed at tt and ss, 70 C) and a peak of 1.74
       to 14.9 (met nowhere), against 72 to 137 us and 11.6 to 53.9 before the longer sense.
       Both rows stay pending. bench/brownout.sp in the same runs reads 1.4 to 36.1 us after
       the supply returns (met everywhere).
   * - V4
     - The start-up's 0.15u x 10u sense gates on VB leak 1.1 nA at ff and 70 C, part of the
       7.7% lost on VB.
     - serious
     - One 0.45u x 9u sense device on VB and one 0.3u x 20u on fb (on g since the level
       shift), both long for the start-up's timing. The start-up's share is 139.7 pA on VB and
       42.1 pA on fb at ff_70C_1v32, 182 pA against the 0.2 nA budget. The rest of V4 belongs
       to bmul. The gate current drawn from VB and fb in all is read by the coreop bench (rows
       core_vb_leakage and core_fb_leakage). VB read 2.60% at ff_70C_1v32 and 70 C until the
       VB branch carried twice the M3 current, and 1.97% since (W3).
     - bench/coreop.py at every corner and both temperature ends. A copy of bench/startup.sp
       with 0 V meters in the start-up, at ff_70C_1v32 and
       ss_0C_1v08, averaged over 390 to 400 us (scratch runs of 2026-12-24 near 20:35 UTC,
       stcell and bmul extracted; not a committed bench).
   * - V6
     - With the kicks off at ff and 70 C the kick devices leak 0.11 nA from pb and 0.28 nA
       from pg, and the leak follows the supply.
     - serious
     - Each kick path is four 0.15u x 0.13u devices, which have the kit's highest threshold,
       and the pg paths have a 0.15u x 2u limiter below them. The brownout capacitors' floating
       plates sit behind stacks of eight (pb) and sixteen (pg) short switches. Off, the paths
       leak 54.1 pA from pb (kick 36.8, capacitor 17.3) and 88.8 pA from pg (kicks 79.6,
       capacitor 9.2) at ff_70C_1v32, 0.07% and 0.09% of the branch currents, and the start-up
       draws 9.29 nA there.
     - The same metered copy at ff_70C_1v32 with commit 3c3f9d9 (scratch run of 2026-12-25
       near 00:20 UTC). The line bench has not been rerun.
   * - W1
     - Released at half the current, the loop closes the rest with a time constant of 50 to
       80 us, so startup_time holds only through the overshoot.
     - serious
     - Release on the loop's own imbalance. Not built. The slow return came from n1, the M1
       diode node, which the kick left uncharged. A longer VB sense now holds the bias kick
       until n1 is near its working point, and limiters on the pg kicks cut the peak. The peak
       left is VB's overshoot and pg's lag while the supply still rises, see
       doc/design_notes.rst, "Where the start-up peak comes from now".
     - bench/startup.sp prints tau_us, 16.9 to 53.1 us and settling 19.5 to 57.6 us in the
       signoff sim runs of 2026-12-25, 00:15 to 00:19 UTC on commit 3c3f9d9. Listed as pending.
   * - V2
     - cmp_en, az and rnd came from the state register alone, which powers up in any state
       while the clock is stopped in use, so IOUT could sit near zero until a reset and a
       clock.
     - serious
     - TRIM_EN gates cmp_en, az, rnd and DONE as it arrives, ahead of the synchroniser
       (rtl/trim_ctrl.sv).
     - bench/usemode.sp (rows use_current and use_code): TRIM_EN low from power-up, RST_N
       never pulsed, CLK stopped, fuse word 010110, with an unknown logic level bridged as
       the comparator's on state. Exists. The Icarus reset test is not built yet.
   * - V3
     - The cascode bias sink of bmul runs on gate tunnelling of thin gates held at VDD.
     - serious
     - pc now comes from an nMOS follower on pb into two long diodes (netlist/core_gen.py), so
       no thin gate sits at VDD and pc tracks pb. The follower and diodes draw tens of nA:
       core 397 nA at tt (power bench). The line figure at ff fell from 4.33 to 2.19 %/V.
       The trim mirror's follower-driven vcas then took it to 5.52 %/V (signoff run started
       20:51 UTC on commit e0e9e8c) until its cascode bias sink was fixed. It now reads 1.60,
       1.59 and 1.77 %/V at ff, tt and ss (signoff sim, stcell, bmul and trimdac extracted,
       2026-12-25 near 00:15 UTC).
     - bench/line.sp and bench/power.sp at ff_70C_1v32.
   * - V7
     - M6 left saturation at ff and 70 C (fb - vp of 40 mV).
     - serious
     - Fixed by a level shift (L1 to L10 below). M6's gate moved to g, one follower VGS below
       its drain on fb. As a diode its VDS had been its VGS, 64 mV at ff_70C_1v32 and 70 C
       against PSP's VDSsat of 123 mV, and the coreop bench read -92.4 mV there. It now reads
       103.6 to 443.1 mV at the three corners and both ends (row core_m6_margin, signoff sim
       of coreop, extracted, 2026-12-25 near 05:45 UTC).
     - bench/coreop.py at every corner and both temperature ends; bench/tc.sp.
   * - V8
     - M5 sat at the edge of saturation at ss, 0 C, 1.08 V.
     - minor
     - Not fixed. The coreop bench reads PSP's VDS - VDSsat of M5's drain-end element: -2.9 mV
       at ss_0C_1v08 and 0 C (row core_m5_margin). A cascode of 12 parallel 10u x 1u units in
       deep weak inversion raised it to 57.1 to 84.9 mV, but its 120 um2 of gate on VB slowed
       the start at ff_70C_1v32 and 70 C to 76.4 us against the locked 50 us (signoff run
       started 2026-12-25 01:01 UTC on commit 211b99d), so it was taken out again
       (doc/design_notes.rst, "M5 cascode in deeper weak inversion").
     - bench/coreop.py at every corner and both temperature ends (row core_m5_margin). Listed
       as pending.
   * - V9
     - The untrimmed current spread 2.45 to 1 over the corners, beyond the trim's 1.89 to 1.
     - serious
     - The bias's M3 and M4 have a quarter of the gate area, and M5, M6 and M7 were resized
       so that the loop repeats VB's own corner shift (doc/design_notes.rst, "Tracking from
       the bias outwards"). The searched codes at 27 C and 1.08 V are now 31, 27 and 42 at
       tt, ss and ff (scratch runs of the full core, schematic).
     - bench/trimsweep.py at every corner and in 40 samples at ss (mismatch_yield), and the
       row trim_code_margin (searched code 8 to 55 at every corner).
   * - V10
     - The macro bench's operating point converged only through the transient fallback.
     - minor
     - The macro and in-use benches start with uic from every node at 0 V, as their supply
       ramps from 0 V imply, so no operating point is solved at t = 0.
     - bench/macro.sp: signoff sim at tt_27C_1v20 on 2026-12-24 near 20:25 UTC printed no
       fallback note (function 0.29%, sar_trim 0.045%).
   * - V12
     - The settle checks of tc and trimsweep pass up to 1.5% of remaining error.
     - minor
     - Both benches now compare the last 10 us with the 10 us that end 100 us earlier, at the
       same 0.3% (tc) and 0.3% (trimsweep) bound. The trim sweep steps the supply from 1.08
       to 1.2 and 1.32 V within one run, and checks each 200 us step the same way.
     - bench/tc.sp and bench/trimsweep.py: tc met at tt_27C_1v20 (196 ppm/C) and
       ff_70C_1v32 (170 ppm/C) with the new check (signoff sim, 2026-12-24 near 20:20 UTC).
   * - V13
     - At the fs crossing the tc bench stopped with 'timestep too small'.
     - serious
     - None needed on the current core. At fs_27C_1v20 the tc bench runs through at every
       temperature (103.8, 104.5 and 105.0 nA at 0, 27 and 70 C, 165.5 ppm/C) and the
       startup bench reads t90 of 7.0 and 8.0 us at 0 and 70 C (make crossings, signoff sim,
       stcell and bmul extracted, 2026-12-24 near 20:05 UTC). A scratch copy of the tc deck at
       27 C shows IOUT at 1.33 uA at 8 us, 58.5 nA at its lowest after 20 us and 104.5 nA from
       200 us on, which is the start-up overshoot of startup_peak and no solver stop. sf reads
       193.6 ppm/C and 103.6 nA at 27 C.
     - make crossings (runs/crossings.rst, fs_27C_1v20 and sf_27C_1v20). Exists.
   * - W2
     - Redefining startup.t90_us as a settle time would change a locked row.
     - serious
     - startup_time keeps the first crossing; settle and peak are rows of the project's own.
     - bench/startup.sp.
   * - W3
     - Leakage on VB at 1% of its branch, sigma_eff at 1.5 mV and bmul at 500 nA cannot all
       hold with equal branch currents.
     - serious
     - Partly. M3 and M4 have a quarter of their former gate area, which halves the VB slope
       difference between ss and ff. With M6 saturated by the level shift, the VB branch
       carries twice the M3 branch and M4 is two parallel strings, so the leakage share on VB
       is 1.97% at ff and 70 C and at most 1.13% elsewhere (coreop, extracted, 2026-12-25 near
       05:45 UTC), and the tc bench reads 150, 335 and 327 ppm/C. sigma_eff as built is
       1.94 mV (M1 1.05, M2 0.30, M3 1.00, M4 0.86, M5 0.58, M6 0.56, M7 0.42 mV), over the
       1.5 mV budget. The macro's power at tt rose from 0.512 to 0.667 uW with the follower and
       the larger VB branch.
     - bench/coreop.py (row core_vb_leakage) and trimsweep mismatch_yield (40 samples at ss).
       sigma_eff is listed as pending.

Review of the level shift for M6
--------------------------------

The change puts a follower between fb and a new node g that carries the gates of M6 and M7, so
that M6's drain sits 0.22 to 0.37 V above its gate, and lets the VB branch carry twice the M3
branch (doc/design_notes.rst, "M6 drain level shift"). A reviewer who read only the
specification, the plan and the proposal judged it by hand, without simulation, on 2026-12-25.
The verdict was to build it with changes: a capacitor between fb and g, the start-up sense on g,
and M4's gate area kept. It is built with all three. The figures below come from the signoff run signoff/iref.toml started 2026-12-25 05:11 UTC, extracted
stcell, bmul and trim mirror, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - fb becomes M6's saturated drain, a high-impedance node, and g holds 0.5 to 1 pF driven by
       about 100 nS at ss and 0 C. fb, the follower, g and M6 then form a local loop with two
       slow poles and a gain of 50 to 100, about 15 to 20 degrees of margin by hand. The
       stability bench breaks the loop at the fb port and cannot open this one.
     - blocking
     - Confirmed: a 1 nA step out of fb rang at 1 MHz and overshot by 60% at ff and 70 C
       without a capacitor (scratch), and the probe in M6's drain lead reads 7.0 degrees at
       725 kHz there (schematic, signoff sim 2026-12-25 near 07:40 UTC). 0.59 pF of MIM
       (20u x 20u) between fb and g. The probe then reads 62.7 to 70.3 degrees at 172 to
       219 kHz at the three corners and both ends on the extracted cell (row
       cell_loop_margin, at least 45; signoff sim near 07:40 UTC), and the cellstep bench a
       rebound of at most 3.3% (row cell_step_ringing, at most 20%).
     - bench/cellloop.py, which copies the extracted stcell with M6's drain-end elements on a
       port of their own, and bench/cellstep.sp, at every corner and both temperature ends.
   * - L2
     - The start-up senses fb, which sits higher by the shift, so kb lets go at a cell current
       about a hundred times lower, and fb can rise ahead of g during the ramp.
     - serious
     - xsb senses g. The locked startup_time reads 5.5 to 11.1 us. Starts with the supply up at
       once and g at VDD/2 with fb at 0, or fb at VDD with g at 0, reach the running current
       at every corner and end (row start_state_final), in 67 to 87 us (printed).
     - bench/startup.sp, startup_slow.sp, brownout.sp and startstate.sp at every corner and
       both temperature ends. startup_settle, startup_peak and the 1 ms ramp at ss still miss
       as before the change (signoff/pending).
   * - L3
     - Only the sink discharges g (2 to 4 mV/us at ss and 0 C), so after a kick, a dip or a trim
       edge the core overshoots and settles slowly.
     - serious
     - Confirmed in the brownout bench: with a sink of 44 double-fingered units g held its
       charge through the dip and the return took 51.5 us at ss and 0 C (scratch). The sink is
       22 single 1u x 2u fingers of M7's own finger, a quarter of the gate, with the MIM of L1.
       brownout_settle reads 1.1 to 36.6 us.
     - brownout, startup and cellstep benches; sar_trim and sar_trim_mismatch (0.695% worst of
       10 samples) in the macro bench.
   * - L4
     - Halving M4 raises sigma_eff from 2.12 to about 2.45 mV.
     - serious
     - M4 is two parallel strings of the 24 units, so its gate area doubles with its current.
       sigma_eff as built is 1.94 mV, still over the 1.5 mV budget (signoff/pending). The VB
       leakage reads 1.97% at ff and 70 C.
     - coreop (core_vb_leakage) and trimsweep mismatch_yield (40 of 40 samples at ss).
   * - L5
     - The proposal's tc figures are two-point slopes, and every corner now rises with
       temperature, which suggests dVTH about 3 mV off.
     - minor
     - Not needed as built: tt and ss rise and ff falls with temperature, and the box figures
       are 150, 335 and 327 ppm/C at tt, ss and ff. The searched codes are 30, 29 and 35.
     - tc and trimsweep at every corner.
   * - L6
     - The trim mirror's fb leg keeps 0.38 V of VSD at ss, 0 C and 1.08 V, and no figure
       shows that it is enough.
     - minor
     - fb sits at 0.78 V at ss, 0 C and 1.08 V. The fb leg's cascodes keep 67.8 mV over VSDsat
       there (row core_fb_leg_margin, at least 50 mV). The mirror units under them keep
       38.7 mV, as in every other leg, since vcas sets their VSD (printed as
       fb_unit_margin_mv; signoff sim of coreop, 2026-12-25 near 05:50 UTC).
     - coreop at every corner and both temperature ends. Not run in mismatch.
   * - L7
     - A minimum-width follower gives the smallest shift at ff and 70 C, where M6 needs the
       most, and its two-diode sink runs at 2 to 21 nA.
     - minor
     - A 0.5u x 10u follower on a sink of M7's finger geometry, which carries I7 / 2: 58 to 64
       nA at every corner and end (scratch coreop runs, schematic). M6 keeps 103.6 mV over
       VDSsat at ff and 70 C.
     - coreop (core_m6_margin) at every corner. At ff, 70 C and 1.08 V M6 keeps 105.6 mV
       (signoff sim of coreop on signoff/crossings/iref.toml, 2026-12-25 near 06:30 UTC).
   * - L8
     - Twice the VB branch moves bmul's poles, and VB moves about 4.5 mV for 1% of kG; G stays
       4 only with M4's units in series, and m= only on kit devices.
     - minor
     - mp4 and mp4c carry m=2 (kit devices), M4's strings are series units. VB at tt reads
       523.7 and 541.5 mV at 0 and 70 C against 523.7 and 541.1 mV before (scratch coreop,
       schematic).
     - bmul row bmul_vb (signoff/bmul.toml) and loop_stability (-1.81 to -1.63 dB).
   * - L9
     - The gate current of M6 and M7 comes from the follower, not from I6.
     - minor
     - None needed. The leakage on fb is now the follower's gate alone, at most 0.013%.
     - coreop leakage rows.
   * - L10
     - coreop finds M6 by its gate on fb; the model's fit and noise change.
     - minor
     - coreop finds M6 by its gate on g and drain on fb, and M4 by its gate and drain on VB,
       since LVS leaves the inner nets of M4's two alike strings unnamed.
     - tests/test_coreop.py. The model bench is not built yet.

Review of the drawn core and the CPU plan
-----------------------------------------

A review of the drawn core read every netlist and bench and the run folders of the clean-clone
CI of commit ecff410, and a fresh reader checked the plan's CPU paragraph by hand. The cases on
CI time and the figure labels are answered here. The start-up cases of the same reviews belong
to the start-up work and are not listed yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y4
     - CI took 17,950 CPU seconds, about 150 minutes on a two-core machine against CI's two
       hours. The trim sweeps took 8,170 s and the whole-macro runs 6,150 s.
     - serious
     - A CPU budget by bench (doc/design_notes.rst, "CPU time"). The trim sweeps now take 1,951 s and the macro runs 2,689 s of ngspice analysis. ``make sim`` builds
       the layouts and runs the whole macro once at tt without the mismatch samples.
     - The clean-clone ``.ci/run`` of commit 56c4160 (2026-12-25, 14:21 to 14:38 UTC, 8 cores): 7,261 CPU s user + sys, 17.1 minutes. doc/design_notes.rst,
       "CPU time", holds its table by bench.
   * - Y5
     - The pending row signoff_sim_label claimed that signoff labels extracted rows 'layout'. Both
       signoff run and signoff sim label them 'schematic', which is right while the start-up and
       comparator are schematics.
     - minor
     - The row is gone. The README's results table and the datasheet's characteristics name the
       blocks that each figure simulates as extracted layouts (stcell, bmul and trimdac) and as
       schematics (startup, icomp and the code buffers).
     - README.md and doc/datasheet.rst, typed out by tools/results_table.py from the signoff run of
       signoff/iref.toml in the clean-clone ``.ci/run`` of commit 56c4160 (2026-12-25, 14:21 to 14:38 UTC, 8 cores).
   * - Z5
     - The levers first named (a shorter start-up, a three-run search, tolerances) left CI at
       13,200 to 16,300 CPU seconds, with about 8,700 s in other benches and no lever for them.
     - blocking
     - The trim search computes its code from the centre code and confirms it, every grid run
       steps the supply from a saved state, the macro's points were profiled (device load is
       90% of the time, the comparator's auto-zero edges set the step) before any tolerance
       moved, and the short benches take long steps once the core has settled. The sample
       counts stay at 40 and 10.
     - The signoff run in the clean-clone ``.ci/run`` of commit 56c4160 (2026-12-25, 14:21 to 14:38 UTC, 8 cores): trim sweeps 36 to
       95 s, macro runs 144 to 196 s, 6,133 s of analysis in all, every sample count kept.
