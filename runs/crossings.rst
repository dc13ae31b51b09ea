Corner crossings
================

Collected 2026-12-25 02:13 UTC from the runs of ``make crossings`` on commit a8c628c. The target runs ``signoff sim signoff/crossings/iref.toml BENCH --corner CORNER --samples 0`` once for each bench and crossing, two at a time.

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

Simulated as schematics: startup.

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
     - 347.576 ppm/C
     - at most 1000 ppm/C
     - met
     - schematic
     - ss_0C_1v08
   * - ss_0C_1v08
     - tc_untrimmed_stretch
     - 347.576 ppm/C
     - at most 500 ppm/C
     - met
     - schematic
     - ss_0C_1v08
   * - ff_70C_1v08
     - tc_untrimmed
     - 163.911 ppm/C
     - at most 1000 ppm/C
     - met
     - schematic
     - ff_70C_1v08
   * - ff_70C_1v08
     - tc_untrimmed_stretch
     - 163.911 ppm/C
     - at most 500 ppm/C
     - met
     - schematic
     - ff_70C_1v08
   * - sf_27C_1v20
     - tc_untrimmed
     - 180.531 ppm/C
     - at most 1000 ppm/C
     - met
     - schematic
     - sf_27C_1v20
   * - sf_27C_1v20
     - tc_untrimmed_stretch
     - 180.531 ppm/C
     - at most 500 ppm/C
     - met
     - schematic
     - sf_27C_1v20
   * - fs_27C_1v20
     - tc_untrimmed
     - 144.661 ppm/C
     - at most 1000 ppm/C
     - met
     - schematic
     - fs_27C_1v20
   * - fs_27C_1v20
     - tc_untrimmed_stretch
     - 144.661 ppm/C
     - at most 500 ppm/C
     - met
     - schematic
     - fs_27C_1v20
   * - ff_70C_1v32_rcwcs
     - tc_untrimmed
     - 170.249 ppm/C
     - at most 1000 ppm/C
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ff_70C_1v32_rcwcs
     - tc_untrimmed_stretch
     - 170.249 ppm/C
     - at most 500 ppm/C
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ss_0C_1v08_rcbcs
     - tc_untrimmed
     - 347.575 ppm/C
     - at most 1000 ppm/C
     - met
     - schematic
     - ss_0C_1v08_rcbcs
   * - ss_0C_1v08_rcbcs
     - tc_untrimmed_stretch
     - 347.575 ppm/C
     - at most 500 ppm/C
     - met
     - schematic
     - ss_0C_1v08_rcbcs

line
----

Simulated as schematics: startup.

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
     - 1.77412 %/V
     - at most 3 %/V
     - met
     - schematic
     - ss_0C_1v08 temp=27
   * - ff_70C_1v08
     - line_regulation
     - 1.58735 %/V
     - at most 3 %/V
     - met
     - schematic
     - ff_70C_1v08 temp=27
   * - sf_27C_1v20
     - line_regulation
     - 1.58137 %/V
     - at most 3 %/V
     - met
     - schematic
     - sf_27C_1v20 temp=27
   * - fs_27C_1v20
     - line_regulation
     - 1.59702 %/V
     - at most 3 %/V
     - met
     - schematic
     - fs_27C_1v20 temp=27
   * - ff_70C_1v32_rcwcs
     - line_regulation
     - 1.60336 %/V
     - at most 3 %/V
     - met
     - schematic
     - ff_70C_1v32_rcwcs temp=27
   * - ss_0C_1v08_rcbcs
     - line_regulation
     - 1.77729 %/V
     - at most 3 %/V
     - met
     - schematic
     - ss_0C_1v08_rcbcs temp=27

stability
---------

Simulated as schematics: startup.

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
     - -1.63319 dB
     - at most 0 dB
     - met
     - schematic
     - ss_0C_1v08
   * - ff_70C_1v08
     - loop_stability
     - -1.81021 dB
     - at most 0 dB
     - met
     - schematic
     - ff_70C_1v08
   * - sf_27C_1v20
     - loop_stability
     - -1.67578 dB
     - at most 0 dB
     - met
     - schematic
     - sf_27C_1v20
   * - fs_27C_1v20
     - loop_stability
     - -1.69631 dB
     - at most 0 dB
     - met
     - schematic
     - fs_27C_1v20
   * - ff_70C_1v32_rcwcs
     - loop_stability
     - -1.81186 dB
     - at most 0 dB
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ss_0C_1v08_rcbcs
     - loop_stability
     - no value
     - at most 0 dB
     - stopped
     -
     - at ss_0C_1v08_rcbcs, ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.57297e-06, timestep = 6.25e-19: trouble with node "ioutc", tran simulation(s) aborted

startup
-------

Simulated as schematics: startup.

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
     - no value
     - at most 50 us
     - stopped
     -
     - at ss_0C_1v08 temp=0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 9.38464e-06, timestep = 2.5e-18: trouble with node "iout", tran simulation(s) aborted and 1 more
   * - ss_0C_1v08
     - startup_no_zero_state
     - no value
     - at least 50 nA
     - stopped
     -
     - at ss_0C_1v08 temp=0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 9.38464e-06, timestep = 2.5e-18: trouble with node "iout", tran simulation(s) aborted and 1 more
   * - ss_0C_1v08
     - startup_settle
     - no value
     - at most 50 us
     - stopped
     -
     - at ss_0C_1v08 temp=0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 9.38464e-06, timestep = 2.5e-18: trouble with node "iout", tran simulation(s) aborted and 1 more
   * - ss_0C_1v08
     - startup_peak
     - no value
     - at most 1.5
     - stopped
     -
     - at ss_0C_1v08 temp=0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 9.38464e-06, timestep = 2.5e-18: trouble with node "iout", tran simulation(s) aborted and 1 more
   * - ff_70C_1v08
     - startup_time
     - 7.89096 us
     - at most 50 us
     - met
     - schematic
     - ff_70C_1v08 temp=0; 2 values from 6.5865 to 7.891
   * - ff_70C_1v08
     - startup_no_zero_state
     - 99.2885 nA
     - at least 50 nA
     - met
     - schematic
     - ff_70C_1v08 temp=0; 2 values from 99.288 to 99.357
   * - ff_70C_1v08
     - startup_settle
     - 72.1602 us
     - at most 50 us
     - missed
     - schematic
     - ff_70C_1v08 temp=70; 2 values from 51.247 to 72.16, 2 outside
   * - ff_70C_1v08
     - startup_peak
     - 10.541
     - at most 1.5
     - missed
     - schematic
     - ff_70C_1v08 temp=0; 2 values from 1.5073 to 10.541, 2 outside
   * - sf_27C_1v20
     - startup_time
     - no value
     - at most 50 us
     - stopped
     -
     - at sf_27C_1v20 temp=0, the post of bench startup exited with 1: post startup: tau: fewer than 5 samples on the approach to the final value
   * - sf_27C_1v20
     - startup_no_zero_state
     - no value
     - at least 50 nA
     - stopped
     -
     - at sf_27C_1v20 temp=0, the post of bench startup exited with 1: post startup: tau: fewer than 5 samples on the approach to the final value
   * - sf_27C_1v20
     - startup_settle
     - no value
     - at most 50 us
     - stopped
     -
     - at sf_27C_1v20 temp=0, the post of bench startup exited with 1: post startup: tau: fewer than 5 samples on the approach to the final value
   * - sf_27C_1v20
     - startup_peak
     - no value
     - at most 1.5
     - stopped
     -
     - at sf_27C_1v20 temp=0, the post of bench startup exited with 1: post startup: tau: fewer than 5 samples on the approach to the final value
   * - fs_27C_1v20
     - startup_time
     - 8.12027 us
     - at most 50 us
     - met
     - schematic
     - fs_27C_1v20 temp=70; 2 values from 7.8916 to 8.1203
   * - fs_27C_1v20
     - startup_no_zero_state
     - 103.639 nA
     - at least 50 nA
     - met
     - schematic
     - fs_27C_1v20 temp=0; 2 values from 103.64 to 104.7
   * - fs_27C_1v20
     - startup_settle
     - 63.7705 us
     - at most 50 us
     - missed
     - schematic
     - fs_27C_1v20 temp=70; 2 values from 32.819 to 63.77, 1 outside
   * - fs_27C_1v20
     - startup_peak
     - 18.7142
     - at most 1.5
     - missed
     - schematic
     - fs_27C_1v20 temp=0; 2 values from 3.9616 to 18.714, 2 outside
   * - ff_70C_1v32_rcwcs
     - startup_time
     - 6.77081 us
     - at most 50 us
     - met
     - schematic
     - ff_70C_1v32_rcwcs temp=0; 2 values from 5.5361 to 6.7708
   * - ff_70C_1v32_rcwcs
     - startup_no_zero_state
     - 99.6393 nA
     - at least 50 nA
     - met
     - schematic
     - ff_70C_1v32_rcwcs temp=0; 2 values from 99.639 to 99.793
   * - ff_70C_1v32_rcwcs
     - startup_settle
     - 45.237 us
     - at most 50 us
     - met
     - schematic
     - ff_70C_1v32_rcwcs temp=70; 2 values from 18.814 to 45.237
   * - ff_70C_1v32_rcwcs
     - startup_peak
     - 13.2946
     - at most 1.5
     - missed
     - schematic
     - ff_70C_1v32_rcwcs temp=0; 2 values from 2.4183 to 13.295, 2 outside
   * - ss_0C_1v08_rcbcs
     - startup_time
     - 11.1155 us
     - at most 50 us
     - met
     - schematic
     - ss_0C_1v08_rcbcs temp=70; 2 values from 10.077 to 11.116
   * - ss_0C_1v08_rcbcs
     - startup_no_zero_state
     - 104.114 nA
     - at least 50 nA
     - met
     - schematic
     - ss_0C_1v08_rcbcs temp=0; 2 values from 104.11 to 106.69
   * - ss_0C_1v08_rcbcs
     - startup_settle
     - 57.8263 us
     - at most 50 us
     - missed
     - schematic
     - ss_0C_1v08_rcbcs temp=70; 2 values from 37.944 to 57.826, 1 outside
   * - ss_0C_1v08_rcbcs
     - startup_peak
     - 12.1172
     - at most 1.5
     - missed
     - schematic
     - ss_0C_1v08_rcbcs temp=0; 2 values from 2.1293 to 12.117, 2 outside

trimdac
-------

Simulated as schematics: sg13g2_buf_1.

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
     - 30.731 %
     - at least 30 %
     - met
     - schematic
     - ss_0C_1v08
   * - ss_0C_1v08
     - trim_range_up
     - 30.731 %
     - at least 30 %
     - met
     - schematic
     - ss_0C_1v08
   * - ss_0C_1v08
     - trim_step
     - 0.975587 %
     - at most 1 %
     - met
     - schematic
     - ss_0C_1v08
   * - ss_0C_1v08
     - trim_leak
     - 0.0302104 pA
     - at most 15 pA
     - met
     - schematic
     - ss_0C_1v08
   * - ff_70C_1v08
     - trim_range_down
     - 30.693 %
     - at least 30 %
     - met
     - schematic
     - ff_70C_1v08
   * - ff_70C_1v08
     - trim_range_up
     - 30.693 %
     - at least 30 %
     - met
     - schematic
     - ff_70C_1v08
   * - ff_70C_1v08
     - trim_step
     - 0.974441 %
     - at most 1 %
     - met
     - schematic
     - ff_70C_1v08
   * - ff_70C_1v08
     - trim_leak
     - 1.15207 pA
     - at most 15 pA
     - met
     - schematic
     - ff_70C_1v08
   * - sf_27C_1v20
     - trim_range_down
     - 30.7231 %
     - at least 30 %
     - met
     - schematic
     - sf_27C_1v20
   * - sf_27C_1v20
     - trim_range_up
     - 30.7231 %
     - at least 30 %
     - met
     - schematic
     - sf_27C_1v20
   * - sf_27C_1v20
     - trim_step
     - 0.975341 %
     - at most 1 %
     - met
     - schematic
     - sf_27C_1v20
   * - sf_27C_1v20
     - trim_leak
     - 0.331086 pA
     - at most 15 pA
     - met
     - schematic
     - sf_27C_1v20
   * - fs_27C_1v20
     - trim_range_down
     - 30.7289 %
     - at least 30 %
     - met
     - schematic
     - fs_27C_1v20
   * - fs_27C_1v20
     - trim_range_up
     - 30.7289 %
     - at least 30 %
     - met
     - schematic
     - fs_27C_1v20
   * - fs_27C_1v20
     - trim_step
     - 0.975522 %
     - at most 1 %
     - met
     - schematic
     - fs_27C_1v20
   * - fs_27C_1v20
     - trim_leak
     - 0.111372 pA
     - at most 15 pA
     - met
     - schematic
     - fs_27C_1v20
   * - ff_70C_1v32_rcwcs
     - trim_range_down
     - 30.6727 %
     - at least 30 %
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ff_70C_1v32_rcwcs
     - trim_range_up
     - 30.6727 %
     - at least 30 %
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ff_70C_1v32_rcwcs
     - trim_step
     - 0.973824 %
     - at most 1 %
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ff_70C_1v32_rcwcs
     - trim_leak
     - 1.97068 pA
     - at most 15 pA
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ss_0C_1v08_rcbcs
     - trim_range_down
     - 30.731 %
     - at least 30 %
     - met
     - schematic
     - ss_0C_1v08_rcbcs
   * - ss_0C_1v08_rcbcs
     - trim_range_up
     - 30.731 %
     - at least 30 %
     - met
     - schematic
     - ss_0C_1v08_rcbcs
   * - ss_0C_1v08_rcbcs
     - trim_step
     - 0.975587 %
     - at most 1 %
     - met
     - schematic
     - ss_0C_1v08_rcbcs
   * - ss_0C_1v08_rcbcs
     - trim_leak
     - 0.0302104 pA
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

Simulated as schematics: sg13g2_buf_1, icomp, startup.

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
     - 0.432896 uW
     - at most 1.5 uW
     - met
     - schematic
     - ss_0C_1v08
   * - ff_70C_1v08
     - power
     - 0.53562 uW
     - at most 1.5 uW
     - met
     - schematic
     - ff_70C_1v08
   * - sf_27C_1v20
     - power
     - 0.501447 uW
     - at most 1.5 uW
     - met
     - schematic
     - sf_27C_1v20
   * - fs_27C_1v20
     - power
     - 0.522596 uW
     - at most 1.5 uW
     - met
     - schematic
     - fs_27C_1v20
   * - ff_70C_1v32_rcwcs
     - power
     - 0.775099 uW
     - at most 1.5 uW
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ss_0C_1v08_rcbcs
     - power
     - 0.432894 uW
     - at most 1.5 uW
     - met
     - schematic
     - ss_0C_1v08_rcbcs
