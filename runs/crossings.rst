Corner crossings
================

Collected 2026-12-24 20:46 UTC from the runs of ``make crossings`` on commit 3321a8c. The target runs ``signoff sim signoff/crossings/iref.toml BENCH --corner CORNER --samples 0`` once for each bench and crossing, two at a time.

The status and the netlist of each figure are those that signoff sim printed. It labels every row 'on the schematic', also where stcell and bmul are simulated from their extraction (signoff/pending, signoff_sim_label), so each bench also names the cells that signoff sim listed as schematics. The bench's other cells are extracted. A stopped run gave no value, and its ngspice message stands in the last column.

The rows comparator_off, power hold only at the corners that signoff/iref.toml names for them, but signoff sim judges them at any corner that it is given, so a miss of theirs at a crossing is printed and is not a failure of the block.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ss_0C_1v08
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - ff_70C_1v08
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - sf_27C_1v20
     - sf
     - 1.2 V
     - 27 C
     - typical
   * - fs_27C_1v20
     - fs
     - 1.2 V
     - 27 C
     - typical
   * - ff_70C_1v32_rcwcs
     - ff
     - 1.32 V
     - 70 C
     - wcs
   * - ss_0C_1v08_rcbcs
     - ss
     - 1.08 V
     - 0 C
     - bcs

tc
--

Simulated as schematics: startup, trimdac.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Figure
     - Limit
     - Status
     - Netlist
     - Point
   * - ss_0C_1v08
     - tc_untrimmed
     - no value
     - at most 1000 ppm/C
     - stopped
     -
     - at ss_0C_1v08, ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.36714e-06, timestep = 6.25e-19: trouble with node "iout", tran simulation(s) aborted
   * - ss_0C_1v08
     - tc_untrimmed_stretch
     - no value
     - at most 500 ppm/C
     - stopped
     -
     - at ss_0C_1v08, ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.36714e-06, timestep = 6.25e-19: trouble with node "iout", tran simulation(s) aborted
   * - ff_70C_1v08
     - tc_untrimmed
     - 163.371 ppm/C
     - at most 1000 ppm/C
     - met
     - schematic
     - ff_70C_1v08
   * - ff_70C_1v08
     - tc_untrimmed_stretch
     - 163.371 ppm/C
     - at most 500 ppm/C
     - met
     - schematic
     - ff_70C_1v08
   * - sf_27C_1v20
     - tc_untrimmed
     - 193.597 ppm/C
     - at most 1000 ppm/C
     - met
     - schematic
     - sf_27C_1v20
   * - sf_27C_1v20
     - tc_untrimmed_stretch
     - 193.597 ppm/C
     - at most 500 ppm/C
     - met
     - schematic
     - sf_27C_1v20
   * - fs_27C_1v20
     - tc_untrimmed
     - 165.516 ppm/C
     - at most 1000 ppm/C
     - met
     - schematic
     - fs_27C_1v20
   * - fs_27C_1v20
     - tc_untrimmed_stretch
     - 165.516 ppm/C
     - at most 500 ppm/C
     - met
     - schematic
     - fs_27C_1v20
   * - ff_70C_1v32_rcwcs
     - tc_untrimmed
     - 170.151 ppm/C
     - at most 1000 ppm/C
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ff_70C_1v32_rcwcs
     - tc_untrimmed_stretch
     - 170.151 ppm/C
     - at most 500 ppm/C
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ss_0C_1v08_rcbcs
     - tc_untrimmed
     - no value
     - at most 1000 ppm/C
     - stopped
     -
     - at ss_0C_1v08_rcbcs, ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.36714e-06, timestep = 6.25e-19: trouble with node "iout", tran simulation(s) aborted
   * - ss_0C_1v08_rcbcs
     - tc_untrimmed_stretch
     - no value
     - at most 500 ppm/C
     - stopped
     -
     - at ss_0C_1v08_rcbcs, ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.36714e-06, timestep = 6.25e-19: trouble with node "iout", tran simulation(s) aborted

line
----

Simulated as schematics: startup, trimdac.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Figure
     - Limit
     - Status
     - Netlist
     - Point
   * - ss_0C_1v08
     - line_regulation
     - 1.77014 %/V
     - at most 3 %/V
     - met
     - schematic
     - ss_0C_1v08 temp=27
   * - ff_70C_1v08
     - line_regulation
     - 2.17916 %/V
     - at most 3 %/V
     - met
     - schematic
     - ff_70C_1v08 temp=27
   * - sf_27C_1v20
     - line_regulation
     - 1.98023 %/V
     - at most 3 %/V
     - met
     - schematic
     - sf_27C_1v20 temp=27
   * - fs_27C_1v20
     - line_regulation
     - 1.65396 %/V
     - at most 3 %/V
     - met
     - schematic
     - fs_27C_1v20 temp=27
   * - ff_70C_1v32_rcwcs
     - line_regulation
     - 2.17916 %/V
     - at most 3 %/V
     - met
     - schematic
     - ff_70C_1v32_rcwcs temp=27
   * - ss_0C_1v08_rcbcs
     - line_regulation
     - 1.77014 %/V
     - at most 3 %/V
     - met
     - schematic
     - ss_0C_1v08_rcbcs temp=27

stability
---------

Simulated as schematics: trimdac, startup.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Figure
     - Limit
     - Status
     - Netlist
     - Point
   * - ss_0C_1v08
     - loop_stability
     - -1.63362 dB
     - at most 0 dB
     - met
     - schematic
     - ss_0C_1v08
   * - ff_70C_1v08
     - loop_stability
     - -1.81516 dB
     - at most 0 dB
     - met
     - schematic
     - ff_70C_1v08
   * - sf_27C_1v20
     - loop_stability
     - -1.67676 dB
     - at most 0 dB
     - met
     - schematic
     - sf_27C_1v20
   * - fs_27C_1v20
     - loop_stability
     - -1.69922 dB
     - at most 0 dB
     - met
     - schematic
     - fs_27C_1v20
   * - ff_70C_1v32_rcwcs
     - loop_stability
     - -1.81666 dB
     - at most 0 dB
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ss_0C_1v08_rcbcs
     - loop_stability
     - -1.63362 dB
     - at most 0 dB
     - met
     - schematic
     - ss_0C_1v08_rcbcs

startup
-------

Simulated as schematics: startup, trimdac.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Figure
     - Limit
     - Status
     - Netlist
     - Point
   * - ss_0C_1v08
     - startup_time
     - 8.82217 us
     - at most 50 us
     - met
     - schematic
     - ss_0C_1v08 temp=0; 2 values from 8.6969 to 8.8222
   * - ss_0C_1v08
     - startup_no_zero_state
     - 104.124 nA
     - at least 50 nA
     - met
     - schematic
     - ss_0C_1v08 temp=0; 2 values from 104.12 to 106.73
   * - ss_0C_1v08
     - startup_settle
     - 91.7969 us
     - at most 50 us
     - missed
     - schematic
     - ss_0C_1v08 temp=70; 2 values from 79.131 to 91.797, 2 outside
   * - ss_0C_1v08
     - startup_peak
     - 23.5904
     - at most 1.5
     - missed
     - schematic
     - ss_0C_1v08 temp=0; 2 values from 3.9409 to 23.59, 2 outside
   * - ff_70C_1v08
     - startup_time
     - 138.129 us
     - at most 50 us
     - missed
     - schematic
     - ff_70C_1v08 temp=70; 2 values from 6.848 to 138.13, 1 outside
   * - ff_70C_1v08
     - startup_no_zero_state
     - 99.2646 nA
     - at least 50 nA
     - met
     - schematic
     - ff_70C_1v08 temp=0; 2 values from 99.265 to 99.571
   * - ff_70C_1v08
     - startup_settle
     - 138.129 us
     - at most 50 us
     - missed
     - schematic
     - ff_70C_1v08 temp=70; 2 values from 84.34 to 138.13, 2 outside
   * - ff_70C_1v08
     - startup_peak
     - 10.8033
     - at most 1.5
     - missed
     - schematic
     - ff_70C_1v08 temp=0; 2 values from 1 to 10.803, 1 outside
   * - sf_27C_1v20
     - startup_time
     - 7.32409 us
     - at most 50 us
     - met
     - schematic
     - sf_27C_1v20 temp=0; 2 values from 6.826 to 7.3241
   * - sf_27C_1v20
     - startup_no_zero_state
     - 102.492 nA
     - at least 50 nA
     - met
     - schematic
     - sf_27C_1v20 temp=0; 2 values from 102.49 to 103.89
   * - sf_27C_1v20
     - startup_settle
     - 79.3366 us
     - at most 50 us
     - missed
     - schematic
     - sf_27C_1v20 temp=70; 2 values from 66.056 to 79.337, 2 outside
   * - sf_27C_1v20
     - startup_peak
     - 13.2938
     - at most 1.5
     - missed
     - schematic
     - sf_27C_1v20 temp=0; 2 values from 3.5912 to 13.294, 2 outside
   * - fs_27C_1v20
     - startup_time
     - 7.97052 us
     - at most 50 us
     - met
     - schematic
     - fs_27C_1v20 temp=70; 2 values from 7.0269 to 7.9705
   * - fs_27C_1v20
     - startup_no_zero_state
     - 103.819 nA
     - at least 50 nA
     - met
     - schematic
     - fs_27C_1v20 temp=0; 2 values from 103.82 to 105.03
   * - fs_27C_1v20
     - startup_settle
     - 99.4019 us
     - at most 50 us
     - missed
     - schematic
     - fs_27C_1v20 temp=70; 2 values from 76.796 to 99.402, 2 outside
   * - fs_27C_1v20
     - startup_peak
     - 25.2784
     - at most 1.5
     - missed
     - schematic
     - fs_27C_1v20 temp=0; 2 values from 1.8758 to 25.278, 2 outside
   * - ff_70C_1v32_rcwcs
     - startup_time
     - 106.192 us
     - at most 50 us
     - missed
     - schematic
     - ff_70C_1v32_rcwcs temp=70; 2 values from 5.7943 to 106.19, 1 outside
   * - ff_70C_1v32_rcwcs
     - startup_no_zero_state
     - 99.7616 nA
     - at least 50 nA
     - met
     - schematic
     - ff_70C_1v32_rcwcs temp=0; 2 values from 99.762 to 100.16
   * - ff_70C_1v32_rcwcs
     - startup_settle
     - 106.192 us
     - at most 50 us
     - missed
     - schematic
     - ff_70C_1v32_rcwcs temp=70; 2 values from 68.853 to 106.19, 2 outside
   * - ff_70C_1v32_rcwcs
     - startup_peak
     - 15.4395
     - at most 1.5
     - missed
     - schematic
     - ff_70C_1v32_rcwcs temp=0; 2 values from 1 to 15.44, 1 outside
   * - ss_0C_1v08_rcbcs
     - startup_time
     - 8.82217 us
     - at most 50 us
     - met
     - schematic
     - ss_0C_1v08_rcbcs temp=0; 2 values from 8.6969 to 8.8222
   * - ss_0C_1v08_rcbcs
     - startup_no_zero_state
     - 104.124 nA
     - at least 50 nA
     - met
     - schematic
     - ss_0C_1v08_rcbcs temp=0; 2 values from 104.12 to 106.73
   * - ss_0C_1v08_rcbcs
     - startup_settle
     - 91.7969 us
     - at most 50 us
     - missed
     - schematic
     - ss_0C_1v08_rcbcs temp=70; 2 values from 79.131 to 91.797, 2 outside
   * - ss_0C_1v08_rcbcs
     - startup_peak
     - 23.5904
     - at most 1.5
     - missed
     - schematic
     - ss_0C_1v08_rcbcs temp=0; 2 values from 3.9409 to 23.59, 2 outside

trimdac
-------

Simulated as schematics: sg13g2_buf_1, trimdac.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Figure
     - Limit
     - Status
     - Netlist
     - Point
   * - ss_0C_1v08
     - trim_range_down
     - 30.7309 %
     - at least 30 %
     - met
     - schematic
     - ss_0C_1v08
   * - ss_0C_1v08
     - trim_range_up
     - 30.7309 %
     - at least 30 %
     - met
     - schematic
     - ss_0C_1v08
   * - ss_0C_1v08
     - trim_step
     - 0.975591 %
     - at most 1 %
     - met
     - schematic
     - ss_0C_1v08
   * - ss_0C_1v08
     - trim_leak
     - 0.0365181 pA
     - at most 15 pA
     - met
     - schematic
     - ss_0C_1v08
   * - ff_70C_1v08
     - trim_range_down
     - 30.6821 %
     - at least 30 %
     - met
     - schematic
     - ff_70C_1v08
   * - ff_70C_1v08
     - trim_range_up
     - 30.6821 %
     - at least 30 %
     - met
     - schematic
     - ff_70C_1v08
   * - ff_70C_1v08
     - trim_step
     - 0.976213 %
     - at most 1 %
     - met
     - schematic
     - ff_70C_1v08
   * - ff_70C_1v08
     - trim_leak
     - 1.34242 pA
     - at most 15 pA
     - met
     - schematic
     - ff_70C_1v08
   * - sf_27C_1v20
     - trim_range_down
     - 30.7208 %
     - at least 30 %
     - met
     - schematic
     - sf_27C_1v20
   * - sf_27C_1v20
     - trim_range_up
     - 30.7208 %
     - at least 30 %
     - met
     - schematic
     - sf_27C_1v20
   * - sf_27C_1v20
     - trim_step
     - 0.975287 %
     - at most 1 %
     - met
     - schematic
     - sf_27C_1v20
   * - sf_27C_1v20
     - trim_leak
     - 0.409614 pA
     - at most 15 pA
     - met
     - schematic
     - sf_27C_1v20
   * - fs_27C_1v20
     - trim_range_down
     - 30.7283 %
     - at least 30 %
     - met
     - schematic
     - fs_27C_1v20
   * - fs_27C_1v20
     - trim_range_up
     - 30.7283 %
     - at least 30 %
     - met
     - schematic
     - fs_27C_1v20
   * - fs_27C_1v20
     - trim_step
     - 0.975514 %
     - at most 1 %
     - met
     - schematic
     - fs_27C_1v20
   * - fs_27C_1v20
     - trim_leak
     - 0.135039 pA
     - at most 15 pA
     - met
     - schematic
     - fs_27C_1v20
   * - ff_70C_1v32_rcwcs
     - trim_range_down
     - 30.6624 %
     - at least 30 %
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ff_70C_1v32_rcwcs
     - trim_range_up
     - 30.6624 %
     - at least 30 %
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ff_70C_1v32_rcwcs
     - trim_step
     - 0.974705 %
     - at most 1 %
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ff_70C_1v32_rcwcs
     - trim_leak
     - 2.26245 pA
     - at most 15 pA
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ss_0C_1v08_rcbcs
     - trim_range_down
     - 30.7309 %
     - at least 30 %
     - met
     - schematic
     - ss_0C_1v08_rcbcs
   * - ss_0C_1v08_rcbcs
     - trim_range_up
     - 30.7309 %
     - at least 30 %
     - met
     - schematic
     - ss_0C_1v08_rcbcs
   * - ss_0C_1v08_rcbcs
     - trim_step
     - 0.975591 %
     - at most 1 %
     - met
     - schematic
     - ss_0C_1v08_rcbcs
   * - ss_0C_1v08_rcbcs
     - trim_leak
     - 0.0365181 pA
     - at most 15 pA
     - met
     - schematic
     - ss_0C_1v08_rcbcs

icomp
-----

Simulated as schematics: sg13g2_buf_1, icomp.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Figure
     - Limit
     - Status
     - Netlist
     - Point
   * - ss_0C_1v08
     - comparator_decision
     - 7.4365 us
     - at most 25 us
     - met
     - schematic
     - ss_0C_1v08
   * - ss_0C_1v08
     - comparator_bits
     - 0
     - at most 0
     - met
     - schematic
     - ss_0C_1v08
   * - ss_0C_1v08
     - comparator_on
     - 2.90581 uA
     - at most 5 uA
     - met
     - schematic
     - ss_0C_1v08
   * - ss_0C_1v08
     - comparator_off
     - 0.0203576 nA
     - at most 1 nA
     - met
     - schematic
     - ss_0C_1v08
   * - ss_0C_1v08
     - comparator_off_corners
     - 0.0203576 nA
     - at most 5 nA
     - met
     - schematic
     - ss_0C_1v08
   * - ss_0C_1v08
     - comparator_pin_settle
     - 0.05 %
     - at most 0.2 %
     - met
     - schematic
     - ss_0C_1v08
   * - ss_0C_1v08
     - comparator_offset
     - -0.10287 %
     - at least -0.4, at most 0.4 %
     - met
     - schematic
     - ss_0C_1v08
   * - ff_70C_1v08
     - comparator_decision
     - 0.7314 us
     - at most 25 us
     - met
     - schematic
     - ff_70C_1v08
   * - ff_70C_1v08
     - comparator_bits
     - 0
     - at most 0
     - met
     - schematic
     - ff_70C_1v08
   * - ff_70C_1v08
     - comparator_on
     - 2.4091 uA
     - at most 5 uA
     - met
     - schematic
     - ff_70C_1v08
   * - ff_70C_1v08
     - comparator_off
     - 1.71089 nA
     - at most 1 nA
     - missed
     - schematic
     - ff_70C_1v08
   * - ff_70C_1v08
     - comparator_off_corners
     - 1.71089 nA
     - at most 5 nA
     - met
     - schematic
     - ff_70C_1v08
   * - ff_70C_1v08
     - comparator_pin_settle
     - 0.01 %
     - at most 0.2 %
     - met
     - schematic
     - ff_70C_1v08
   * - ff_70C_1v08
     - comparator_offset
     - 0.10193 %
     - at least -0.4, at most 0.4 %
     - met
     - schematic
     - ff_70C_1v08
   * - sf_27C_1v20
     - comparator_decision
     - 1.2574 us
     - at most 25 us
     - met
     - schematic
     - sf_27C_1v20
   * - sf_27C_1v20
     - comparator_bits
     - 0
     - at most 0
     - met
     - schematic
     - sf_27C_1v20
   * - sf_27C_1v20
     - comparator_on
     - 3.4616 uA
     - at most 5 uA
     - met
     - schematic
     - sf_27C_1v20
   * - sf_27C_1v20
     - comparator_off
     - 0.173092 nA
     - at most 1 nA
     - met
     - schematic
     - sf_27C_1v20
   * - sf_27C_1v20
     - comparator_off_corners
     - 0.173092 nA
     - at most 5 nA
     - met
     - schematic
     - sf_27C_1v20
   * - sf_27C_1v20
     - comparator_pin_settle
     - 0.09 %
     - at most 0.2 %
     - met
     - schematic
     - sf_27C_1v20
   * - sf_27C_1v20
     - comparator_offset
     - -0.1007 %
     - at least -0.4, at most 0.4 %
     - met
     - schematic
     - sf_27C_1v20
   * - fs_27C_1v20
     - comparator_decision
     - 0.8734 us
     - at most 25 us
     - met
     - schematic
     - fs_27C_1v20
   * - fs_27C_1v20
     - comparator_bits
     - 0
     - at most 0
     - met
     - schematic
     - fs_27C_1v20
   * - fs_27C_1v20
     - comparator_on
     - 3.38091 uA
     - at most 5 uA
     - met
     - schematic
     - fs_27C_1v20
   * - fs_27C_1v20
     - comparator_off
     - 0.180754 nA
     - at most 1 nA
     - met
     - schematic
     - fs_27C_1v20
   * - fs_27C_1v20
     - comparator_off_corners
     - 0.180754 nA
     - at most 5 nA
     - met
     - schematic
     - fs_27C_1v20
   * - fs_27C_1v20
     - comparator_pin_settle
     - 0.08 %
     - at most 0.2 %
     - met
     - schematic
     - fs_27C_1v20
   * - fs_27C_1v20
     - comparator_offset
     - -0.10115 %
     - at least -0.4, at most 0.4 %
     - met
     - schematic
     - fs_27C_1v20
   * - ff_70C_1v32_rcwcs
     - comparator_decision
     - 0.6341 us
     - at most 25 us
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ff_70C_1v32_rcwcs
     - comparator_bits
     - 0
     - at most 0
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ff_70C_1v32_rcwcs
     - comparator_on
     - 3.30665 uA
     - at most 5 uA
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ff_70C_1v32_rcwcs
     - comparator_off
     - 2.14935 nA
     - at most 1 nA
     - missed
     - schematic
     - ff_70C_1v32_rcwcs
   * - ff_70C_1v32_rcwcs
     - comparator_off_corners
     - 2.14935 nA
     - at most 5 nA
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ff_70C_1v32_rcwcs
     - comparator_pin_settle
     - 0.03 %
     - at most 0.2 %
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ff_70C_1v32_rcwcs
     - comparator_offset
     - 0.10214 %
     - at least -0.4, at most 0.4 %
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ss_0C_1v08_rcbcs
     - comparator_decision
     - 10.1769 us
     - at most 25 us
     - met
     - schematic
     - ss_0C_1v08_rcbcs
   * - ss_0C_1v08_rcbcs
     - comparator_bits
     - 0
     - at most 0
     - met
     - schematic
     - ss_0C_1v08_rcbcs
   * - ss_0C_1v08_rcbcs
     - comparator_on
     - 2.91543 uA
     - at most 5 uA
     - met
     - schematic
     - ss_0C_1v08_rcbcs
   * - ss_0C_1v08_rcbcs
     - comparator_off
     - 0.0203642 nA
     - at most 1 nA
     - met
     - schematic
     - ss_0C_1v08_rcbcs
   * - ss_0C_1v08_rcbcs
     - comparator_off_corners
     - 0.0203642 nA
     - at most 5 nA
     - met
     - schematic
     - ss_0C_1v08_rcbcs
   * - ss_0C_1v08_rcbcs
     - comparator_pin_settle
     - 0.09 %
     - at most 0.2 %
     - met
     - schematic
     - ss_0C_1v08_rcbcs
   * - ss_0C_1v08_rcbcs
     - comparator_offset
     - -0.10303 %
     - at least -0.4, at most 0.4 %
     - met
     - schematic
     - ss_0C_1v08_rcbcs

power
-----

Simulated as schematics: sg13g2_buf_1, icomp, startup, trimdac.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Figure
     - Limit
     - Status
     - Netlist
     - Point
   * - ss_0C_1v08
     - power
     - 0.396383 uW
     - at most 1.5 uW
     - met
     - schematic
     - ss_0C_1v08
   * - ff_70C_1v08
     - power
     - 0.507366 uW
     - at most 1.5 uW
     - met
     - schematic
     - ff_70C_1v08
   * - sf_27C_1v20
     - power
     - 0.468159 uW
     - at most 1.5 uW
     - met
     - schematic
     - sf_27C_1v20
   * - fs_27C_1v20
     - power
     - 0.484544 uW
     - at most 1.5 uW
     - met
     - schematic
     - fs_27C_1v20
   * - ff_70C_1v32_rcwcs
     - power
     - 0.741253 uW
     - at most 1.5 uW
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ss_0C_1v08_rcbcs
     - power
     - 0.396381 uW
     - at most 1.5 uW
     - met
     - schematic
     - ss_0C_1v08_rcbcs
