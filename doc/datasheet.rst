IREF100N datasheet
==================

IREF100N sources a trimmed 100 nA bias current for low-power sensor channels. It is built from
sg13_lv MOS on IHP SG13G2, runs from 1.08 to 1.32 V over 0 to 70 C and uses no resistor. A
beta-multiplier with a MOS triode resistor sets a bias VB, a subthreshold cell turns VB into a
current whose mobility and threshold terms cancel near room temperature (Ueno, Asai, Amemiya,
Hirose, "A Current Reference Circuit Consisting of Subthreshold MOSFETs", Sections 3.1 and 3.2),
and a 6-bit pMOS mirror scales it to the output. The code comes from a SAR during production test
and from fuses in use.

The characteristics below come from one signoff run, with stcell, bmul and the trim mirror
simulated as their extracted layouts and the start-up and comparator as schematics.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, ground
   * - IOUT
     - current out
     - 100 nA sourced into the channel's nMOS mirror input, pin between 0.2 V and VDD - 0.4 V
   * - ITEST
     - current in
     - the tester's forced current (100 nA into the pin) during trim; tied to VSS in use
   * - TRIM_EN
     - in
     - high for production trim, low in use
   * - CLK
     - in
     - trim clock from the tester (20 kHz, one bit a clock)
   * - RST_N
     - in
     - active-low reset of the trim logic, pulsed low before each trim
   * - FUSE[5:0]
     - in
     - trim code while TRIM_EN is low; the code in use is FUSE xor 100000, so blank fuses give 32
   * - CODE[5:0]
     - out
     - code in use, read by the tester after DONE
   * - DONE
     - out
     - the SAR has finished and the comparator is off

Trim
----

The tester pulses RST_N low, forces 100 nA into ITEST, raises TRIM_EN and clocks CLK at
20 kHz. The trim logic powers up in any state, and without the RST_N pulse DONE can rise with a
wrong code. TRIM_EN passes a two-stage synchroniser, and at the third rising CLK edge the
comparator turns on and the trim output is steered to it. The SAR waits four more clocks
(200 us) while the 20 pF of the test pin settles, then decides one bit a clock from the MSB. The
comparator is auto-zeroed while CLK is high and sampled at the next rising edge. During the search
half a unit is added to the test side, so the search lands on the nearest code. After the sixth
bit DONE rises, the comparator turns off and the SAR code drives IOUT, where the tester can check
the current. The tester then blows FUSE = CODE xor 100000 and lowers TRIM_EN. A whole trim takes
13 clocks (650 us) from TRIM_EN. RST_N low at any time returns the SAR to its start with the
comparator off.

The output is I5 (71 + code) / 100, where I5 is the core current of about 101 nA. One step is
1/102.5 of the centre current (0.98%), and codes 0 and 63 sit 30.7% below and above the centre.

Characteristics
---------------

The figures below come from ``signoff run signoff/iref.toml`` in the clean-clone CI run of
commit a277fea (started 2026-12-25 14:48 UTC, finished 15:07 UTC). tools/results_table.py types
the rows out of that run, and the last column names the blocks that each row simulates as
extracted layouts and as schematics.
Each corner runs at its own supply and temperature (tt 1.2 V and 27 C, ss 1.08 V and 0 C, ff
1.32 V and 70 C) unless the condition says otherwise; rows with two temperatures show the worse
of 0 and 70 C. Figures marked with an asterisk miss their limit and are listed in
signoff/pending. Rows of parts not built yet (the model, the logic bench and the flow) are left
out.

.. tools/results_table.py, run finished 2026-12-25 15:07 UTC

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - ss
     - ff
     - Limit
     - Simulated as
   * - function_tt
     - Whole macro at the corner's supply and temperature: power-up, start-up, SAR trim against 100 nA forced on the test pin, comparator powered down, then \|IOUT - Iforce\| / Iforce with IOUT delivered into its load
     - 0.0761
     -
     -
     - ≤ 2 %
     - bmul, stcell, trimdac extracted; icomp, startup schematic
   * - function
     - The same whole-macro run at every corner's own supply and temperature
     - 0.0761
     - 0.207
     - 0.536
     - ≤ 2 %
     - bmul, stcell, trimdac extracted; icomp, startup schematic
   * - sar_trim
     - SAR trim lands within 2% of the forced current at 27 C and 1.08 V, at every process corner (whole macro, transistors)
     - 0.138
     - 0.374
     - 0.124
     - ≤ 2 %
     - bmul, stcell, trimdac extracted; icomp, startup schematic
   * - sar_trim_mismatch
     - The SAR trim row in a short fixed-seed mismatch run at the typical corner: comparator offset and the test-current mirror
     - 0.696 (worst of 10 samples)
     -
     -
     - ≤ 2 %
     - bmul, stcell, trimdac extracted; icomp, startup schematic
   * - trimmed_window
     - Code chosen at 27 C and 1.08 V by a code search on IOUT, then max \|IOUT/100 nA - 1\| over 0, 27, 70 C (and any points between) and 1.08, 1.2, 1.32 V
     - 1.09
     - 1.65
     - 1.82
     - ≤ 8 %
     - bmul, stcell, trimdac extracted; icomp, startup schematic
   * - mismatch_yield
     - Share of 40 fixed-seed mismatch samples at the slow corner that meet the 8% window after their own trim at 27 C (at least 38 of 40); worst point 1.08 V, 0 C
     -
     - 1 (mean of 40 samples)
     -
     - ≥ 0.95
     - bmul, stcell, trimdac extracted; icomp, startup schematic
   * - tc_untrimmed
     - Untrimmed IOUT at the reset code over 0 to 70 C by the box method: (Imax - Imin) / (Imean * 70 C)
     - 149
     - 335
     - 328
     - ≤ 1000 ppm/C
     - bmul, stcell, trimdac extracted; startup schematic
   * - line_regulation
     - (max - min of IOUT over 1.08 to 1.32 V) / IOUT(1.2 V) / 0.24 V, at 27 C
     - 1.65
     - 1.84
     - 1.66
     - ≤ 3 %/V
     - bmul, stcell, trimdac extracted; startup schematic
   * - startup_time
     - From the start of a 10 us supply ramp (0 V to the corner's supply, all nodes at 0 V) until IOUT first reaches 90% of its final value
     - 8.25
     - 11.1
     - 6.75
     - ≤ 50 us
     - bmul, stcell, trimdac extracted; startup schematic
   * - startup_no_zero_state
     - IOUT at the end of the same run: the core leaves the zero-current state
     - 101
     - 102
     - 95.9
     - ≥ 50 nA
     - bmul, stcell, trimdac extracted; startup schematic
   * - loop_stability
     - Largest magnitude over frequency of the return ratio of each self-biasing loop of the core, broken at its operating point: below 0 dB the positive-feedback loop can neither oscillate nor latch
     - -1.68
     - -1.63
     - -1.81
     - ≤ 0 dB
     - bmul, stcell, trimdac extracted; startup schematic
   * - power
     - Supply power at 1.2 V, 27 C, typical, comparator off, from a settled transient: VDD * (I(VDD) - IOUT), the output current delivered into its load excluded
     - 0.667
     -
     -
     - ≤ 1.5 uW
     - bmul, stcell, trimdac extracted; icomp, startup schematic
   * - trim_range_down
     - (Ic - I(code 0)) / Ic, with Ic = (I(0) + I(63)) / 2 the centre of the trim range
     - 30.7
     - 30.7
     - 30.7
     - ≥ 30 %
     - trimdac extracted
   * - trim_range_up
     - (I(code 63) - Ic) / Ic
     - 30.7
     - 30.7
     - 30.7
     - ≥ 30 %
     - trimdac extracted
   * - trim_step
     - Largest step between neighbouring codes, (I(k+1) - I(k)) / Ic, over all 63 steps
     - 0.975
     - 0.976
     - 0.974
     - ≤ 1 %
     - trimdac extracted
   * - trimmed_window_sar
     - The trimmed window at the searched code and one step to either side, the code that a SAR with its own comparator, mirror and settling error can deliver
     - 2.07
     - 2.66
     - 2.74
     - ≤ 8 %
     - bmul, stcell, trimdac extracted; icomp, startup schematic
   * - trim_code_margin
     - Code found by the search at 27 C and 1.08 V, at least 8 codes from either end, so that mismatch and the untrimmed spread stay inside the trim range
     - 30
     - 29
     - 35
     - ≥ 8, ≤ 55
     - bmul, stcell, trimdac extracted; icomp, startup schematic
   * - trim_select_settle
     - Trim mirror alone at code 63 with tsel toggled: time until IOUT (tsel falling) and the comparator path (tsel rising) stay within 0.1% of their final values, and vcas within 0.1%, the worst of the three
     - 4.32
     - 4.34
     - 4.53
     - ≤ 5 us
     - trimdac extracted
   * - trim_leak
     - Leakage of one off trim path, the worst of the output, comparator and half-unit switches at code 63
     - 0.19
     - 0.0302
     - 1.97
     - ≤ 15 pA
     - trimdac extracted
   * - comparator_decision
     - Time from the end of auto-zero until the comparator resolves a quarter step (0.25 nA), right after a bit decided with a 30 nA difference
     - 1.06
     - 7.44
     - 0.572
     - ≤ 25 us
     - icomp schematic
   * - comparator_bits
     - Wrong decisions over the three bits of the comparator bench (+30 nA, -0.25 nA, +0.25 nA)
     - 0
     - 0
     - 0
     - ≤ 0
     - icomp schematic
   * - comparator_on
     - Comparator supply current while on (trim only)
     - 3.46
     - 2.91
     - 3.31
     - ≤ 5 uA
     - icomp schematic
   * - comparator_off
     - Comparator supply current with en low
     - 0.145
     -
     -
     - ≤ 1 nA
     - icomp schematic
   * - comparator_off_corners
     - Comparator supply current with en low, at every corner; the follower's drain is open while off
     - 0.145
     - 0.0204
     - 2.15
     - ≤ 5 nA
     - icomp schematic
   * - comparator_pin_settle
     - Spread of the 1 us time means of the current into ITEST over the second half of bits B and C (-0.25 and +0.25 nA), the worse bit, in % of 100 nA
     - 0.09
     - 0.05
     - 0.03
     - ≤ 0.2 %
     - icomp schematic
   * - comparator_offset
     - Input-referred offset of the comparator and test mirror, in % of 100 nA
     - -0.101
     - -0.103
     - 0.102
     - ≥ -0.4, ≤ 0.4 %
     - icomp schematic
   * - use_current
     - In use (TRIM_EN low from power-up, RST_N never pulsed, CLK stopped, fuse word 010110), IOUT against the same macro with code 54 driven directly and the comparator held off
     - 0.00202
     - 0.000891
     - 0.00112
     - ≤ 0.5 %
     - bmul, stcell, trimdac extracted; icomp, startup schematic
   * - use_code
     - In use, \|CODE - (FUSE xor 100000)\| on the code pins, with an unknown logic level bridged as a set bit
     - 0
     - 0
     - 0
     - ≤ 0
     - bmul, stcell, trimdac extracted; icomp, startup schematic
   * - startup_settle
     - From the start of the 10 us supply ramp until IOUT stays within +-10% of its final value
     - 56.1*
     - 61.3*
     - 51.9*
     - ≤ 50 us
     - bmul, stcell, trimdac extracted; startup schematic
   * - startup_peak
     - Peak of IOUT over its final value in the same run
     - 15.6*
     - 16.6*
     - 13.8*
     - ≤ 1.5
     - bmul, stcell, trimdac extracted; startup schematic
   * - startup_slow_settle
     - From the end of a 1 ms supply ramp (all nodes at 0 V) until IOUT stays within +-10% of its final value
     - no value
     -
     -
     - ≤ 50 us
     - bmul, stcell, trimdac extracted; startup schematic
   * - startup_slow_final
     - IOUT at the end of the 1 ms ramp run: the core leaves the zero-current state
     - no value
     -
     -
     - ≥ 50 nA
     - bmul, stcell, trimdac extracted; startup schematic
   * - brownout_settle
     - From the return of VDD after 20 us at 0.4 V until IOUT stays within +-10% of its final value
     - 14.6
     - 36.6
     - 24.2
     - ≤ 50 us
     - bmul, stcell, trimdac extracted; startup schematic
   * - brownout_final
     - IOUT at the end of the brownout run
     - 101
     - 102
     - 95.8
     - ≥ 50 nA
     - bmul, stcell, trimdac extracted; startup schematic
   * - core_m5_margin
     - VDS over VDSsat of M5's drain-end element in the settled core
     - 2.5*
     - -2.88*
     - 4.68*
     - ≥ 50 mV
     - bmul, stcell, trimdac extracted; startup schematic
   * - core_m6_margin
     - VDS over VDSsat of M6's drain-end element (drain fb, gate g) in the settled core
     - 202
     - 302
     - 104
     - ≥ 50 mV
     - bmul, stcell, trimdac extracted; startup schematic
   * - core_fb_leg_margin
     - VSD over VSDsat of the trim mirror's cascodes onto fb in the settled core, fb sitting one follower VGS above g
     - 278
     - 67.8
     - 483
     - ≥ 50 mV
     - bmul, stcell, trimdac extracted; startup schematic
   * - start_state_final
     - IOUT 300 us after the supply comes up at once with the cell's g and fb in odd states (g at VDD/2 and fb at 0, or fb at VDD and g at 0), the lower of the two: the start-up leaves both
     - 101
     - 102
     - 95.9
     - ≥ 50 nA
     - bmul, stcell, trimdac extracted; startup schematic
   * - start_state_settle
     - Time after which IOUT stays within 10% of its final value in the same run, the longer of the two (printed: a supply that steps up in no time is outside the ramps that the start-up is sized for)
     - 84.3
     - 74.4
     - 86.6
     - printed
     - bmul, stcell, trimdac extracted; startup schematic
   * - cell_loop_margin
     - Phase margin of the loop of M6, the follower and g, broken in M6's drain lead in the settled core: the angle between the return ratio and -1 where its magnitude falls through 1
     - 66.3
     - 69.7
     - 62.7
     - ≥ 45 deg
     - bmul, stcell, trimdac extracted; startup schematic
   * - cell_step_ringing
     - Rebound of g after its first extreme over the excursion to it, after a 1 nA step out of fb in the settled core: the overshoot of the loop of M6, the follower and g, at most 20% for about 50 degrees of phase margin
     - 0.854
     - 0
     - 2.61
     - ≤ 20 %
     - bmul, stcell, trimdac extracted; startup schematic
   * - core_vb_leakage
     - Gate current drawn from VB over what the mirror delivers to the M4 branch
     - 0.763
     - 0.281
     - 1.97
     - ≤ 2 %
     - bmul, stcell, trimdac extracted; startup schematic
   * - core_fb_leakage
     - Gate current drawn from fb over what the trim mirror feeds the M6 branch
     - 0.006
     - 0.003
     - 0.013
     - ≤ 2 %
     - bmul, stcell, trimdac extracted; startup schematic

On a 1 ms supply ramp the core starts late. 300 us after the ramp IOUT is still near zero at ss
(0.86 and 0.57 nA at 0 and 70 C, stcell, bmul and trimdac extracted, start-up schematic, signoff
run in the clean-clone CI of commit e552f40) and at tt and 27 C, so the bias must not be relied
on that soon after a slow ramp.

.. figure:: iout_untrimmed.png

   Untrimmed IOUT at the reset code over temperature (tc bench, stcell, bmul and trim mirror
   extracted).

.. figure:: trim_transfer.png

   IOUT against the trim code, relative to the centre of the range (trimdac bench, extracted
   trim mirror).

.. figure:: macro_trim_tt.png

   Whole-macro trim at tt, 27 C, 1.2 V: IOUT and the current into ITEST. The comparator turns
   on at 150 us, the bits are decided from 350 us and IOUT is delivered after DONE at 650 us
   (macro bench, stcell, bmul and trim mirror extracted).

Not characterised yet: output noise and the yield projection (the model is not built). The plots
are redrawn from the same run by doc/plots.py.
