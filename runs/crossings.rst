Corner crossings
================

Collected 2026-12-25 07:08 UTC from the runs of ``make crossings`` on commit 93f241f. The target runs ``signoff sim signoff/crossings/iref.toml BENCH --corner CORNER --samples 0`` once for each bench and crossing, two at a time.

The status and the netlist of each figure are those that signoff sim printed. It labels every row 'on the schematic', which holds while the start-up and comparator in each netlist are schematics, so each bench also names the cells that signoff sim listed as schematics. The bench's other cells are extracted. A stopped run gave no value, and its ngspice message stands in the last column.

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
     - 334.997 ppm/C
     - at most 1000 ppm/C
     - met
     - schematic
     - ss_0C_1v08
   * - ss_0C_1v08
     - tc_untrimmed_stretch
     - 334.997 ppm/C
     - at most 500 ppm/C
     - met
     - schematic
     - ss_0C_1v08
   * - ff_70C_1v08
     - tc_untrimmed
     - 344.409 ppm/C
     - at most 1000 ppm/C
     - met
     - schematic
     - ff_70C_1v08
   * - ff_70C_1v08
     - tc_untrimmed_stretch
     - 344.409 ppm/C
     - at most 500 ppm/C
     - met
     - schematic
     - ff_70C_1v08
   * - sf_27C_1v20
     - tc_untrimmed
     - 151.04 ppm/C
     - at most 1000 ppm/C
     - met
     - schematic
     - sf_27C_1v20
   * - sf_27C_1v20
     - tc_untrimmed_stretch
     - 151.04 ppm/C
     - at most 500 ppm/C
     - met
     - schematic
     - sf_27C_1v20
   * - fs_27C_1v20
     - tc_untrimmed
     - 97.4739 ppm/C
     - at most 1000 ppm/C
     - met
     - schematic
     - fs_27C_1v20
   * - fs_27C_1v20
     - tc_untrimmed_stretch
     - 97.4739 ppm/C
     - at most 500 ppm/C
     - met
     - schematic
     - fs_27C_1v20
   * - ff_70C_1v32_rcwcs
     - tc_untrimmed
     - 327.542 ppm/C
     - at most 1000 ppm/C
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ff_70C_1v32_rcwcs
     - tc_untrimmed_stretch
     - 327.542 ppm/C
     - at most 500 ppm/C
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ss_0C_1v08_rcbcs
     - tc_untrimmed
     - 335.011 ppm/C
     - at most 1000 ppm/C
     - met
     - schematic
     - ss_0C_1v08_rcbcs
   * - ss_0C_1v08_rcbcs
     - tc_untrimmed_stretch
     - 335.011 ppm/C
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
     - 1.83491 %/V
     - at most 3 %/V
     - met
     - schematic
     - ss_0C_1v08 temp=27
   * - ff_70C_1v08
     - line_regulation
     - 1.70503 %/V
     - at most 3 %/V
     - met
     - schematic
     - ff_70C_1v08 temp=27
   * - sf_27C_1v20
     - line_regulation
     - 1.68746 %/V
     - at most 3 %/V
     - met
     - schematic
     - sf_27C_1v20 temp=27
   * - fs_27C_1v20
     - line_regulation
     - 1.71319 %/V
     - at most 3 %/V
     - met
     - schematic
     - fs_27C_1v20 temp=27
   * - ff_70C_1v32_rcwcs
     - line_regulation
     - 1.70434 %/V
     - at most 3 %/V
     - met
     - schematic
     - ff_70C_1v32_rcwcs temp=27
   * - ss_0C_1v08_rcbcs
     - line_regulation
     - 1.83531 %/V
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
     - -1.63375 dB
     - at most 0 dB
     - met
     - schematic
     - ss_0C_1v08
   * - ff_70C_1v08
     - loop_stability
     - -1.80692 dB
     - at most 0 dB
     - met
     - schematic
     - ff_70C_1v08
   * - sf_27C_1v20
     - loop_stability
     - -1.67618 dB
     - at most 0 dB
     - met
     - schematic
     - sf_27C_1v20
   * - fs_27C_1v20
     - loop_stability
     - -1.69632 dB
     - at most 0 dB
     - met
     - schematic
     - fs_27C_1v20
   * - ff_70C_1v32_rcwcs
     - loop_stability
     - -1.80842 dB
     - at most 0 dB
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ss_0C_1v08_rcbcs
     - loop_stability
     - -1.63375 dB
     - at most 0 dB
     - met
     - schematic
     - ss_0C_1v08_rcbcs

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
     - 11.0942 us
     - at most 50 us
     - met
     - schematic
     - ss_0C_1v08 temp=70; 2 values from 9.9568 to 11.094
   * - ss_0C_1v08
     - startup_no_zero_state
     - 101.743 nA
     - at least 50 nA
     - met
     - schematic
     - ss_0C_1v08 temp=0; 2 values from 101.74 to 104.16
   * - ss_0C_1v08
     - startup_settle
     - 61.2935 us
     - at most 50 us
     - missed
     - schematic
     - ss_0C_1v08 temp=0; 2 values from 26.904 to 61.294, 1 outside
   * - ss_0C_1v08
     - startup_peak
     - 16.6254
     - at most 1.5
     - missed
     - schematic
     - ss_0C_1v08 temp=0; 2 values from 2.1627 to 16.625, 2 outside
   * - ff_70C_1v08
     - startup_time
     - 7.8634 us
     - at most 50 us
     - met
     - schematic
     - ff_70C_1v08 temp=0; 2 values from 6.4703 to 7.8634
   * - ff_70C_1v08
     - startup_no_zero_state
     - 95.4307 nA
     - at least 50 nA
     - met
     - schematic
     - ff_70C_1v08 temp=70; 2 values from 95.431 to 97.741
   * - ff_70C_1v08
     - startup_settle
     - 46.4998 us
     - at most 50 us
     - met
     - schematic
     - ff_70C_1v08 temp=70; 2 values from 25.052 to 46.5
   * - ff_70C_1v08
     - startup_peak
     - 11.0765
     - at most 1.5
     - missed
     - schematic
     - ff_70C_1v08 temp=0; 2 values from 1.8714 to 11.076, 2 outside
   * - sf_27C_1v20
     - startup_time
     - 8.73362 us
     - at most 50 us
     - met
     - schematic
     - sf_27C_1v20 temp=0; 2 values from 6.9288 to 8.7336
   * - sf_27C_1v20
     - startup_no_zero_state
     - 99.8126 nA
     - at least 50 nA
     - met
     - schematic
     - sf_27C_1v20 temp=0; 2 values from 99.813 to 100.71
   * - sf_27C_1v20
     - startup_settle
     - 64.4368 us
     - at most 50 us
     - missed
     - schematic
     - sf_27C_1v20 temp=0; 2 values from 48.285 to 64.437, 1 outside
   * - sf_27C_1v20
     - startup_peak
     - 8.94049
     - at most 1.5
     - missed
     - schematic
     - sf_27C_1v20 temp=0; 2 values from 2.228 to 8.9405, 2 outside
   * - fs_27C_1v20
     - startup_time
     - 8.0814 us
     - at most 50 us
     - met
     - schematic
     - fs_27C_1v20 temp=70; 2 values from 7.882 to 8.0814
   * - fs_27C_1v20
     - startup_no_zero_state
     - 102.2 nA
     - at least 50 nA
     - met
     - schematic
     - fs_27C_1v20 temp=0; 2 values from 102.2 to 102.54
   * - fs_27C_1v20
     - startup_settle
     - 43.9384 us
     - at most 50 us
     - met
     - schematic
     - fs_27C_1v20 temp=0; 2 values from 17.21 to 43.938
   * - fs_27C_1v20
     - startup_peak
     - 18.7444
     - at most 1.5
     - missed
     - schematic
     - fs_27C_1v20 temp=0; 2 values from 4.0547 to 18.744, 2 outside
   * - ff_70C_1v32_rcwcs
     - startup_time
     - 6.75285 us
     - at most 50 us
     - met
     - schematic
     - ff_70C_1v32_rcwcs temp=0; 2 values from 5.4734 to 6.7528
   * - ff_70C_1v32_rcwcs
     - startup_no_zero_state
     - 95.8767 nA
     - at least 50 nA
     - met
     - schematic
     - ff_70C_1v32_rcwcs temp=70; 2 values from 95.877 to 98.101
   * - ff_70C_1v32_rcwcs
     - startup_settle
     - 51.9005 us
     - at most 50 us
     - missed
     - schematic
     - ff_70C_1v32_rcwcs temp=0; 2 values from 19.905 to 51.901, 1 outside
   * - ff_70C_1v32_rcwcs
     - startup_peak
     - 13.8432
     - at most 1.5
     - missed
     - schematic
     - ff_70C_1v32_rcwcs temp=0; 2 values from 2.6438 to 13.843, 2 outside
   * - ss_0C_1v08_rcbcs
     - startup_time
     - 11.0945 us
     - at most 50 us
     - met
     - schematic
     - ss_0C_1v08_rcbcs temp=70; 2 values from 9.9568 to 11.095
   * - ss_0C_1v08_rcbcs
     - startup_no_zero_state
     - 101.739 nA
     - at least 50 nA
     - met
     - schematic
     - ss_0C_1v08_rcbcs temp=0; 2 values from 101.74 to 104.16
   * - ss_0C_1v08_rcbcs
     - startup_settle
     - 61.2766 us
     - at most 50 us
     - missed
     - schematic
     - ss_0C_1v08_rcbcs temp=0; 2 values from 23.1 to 61.277, 1 outside
   * - ss_0C_1v08_rcbcs
     - startup_peak
     - 16.6239
     - at most 1.5
     - missed
     - schematic
     - ss_0C_1v08_rcbcs temp=0; 2 values from 2.162 to 16.624, 2 outside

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
     - 0.568322 uW
     - at most 1.5 uW
     - met
     - schematic
     - ss_0C_1v08
   * - ff_70C_1v08
     - power
     - 0.667389 uW
     - at most 1.5 uW
     - met
     - schematic
     - ff_70C_1v08
   * - sf_27C_1v20
     - power
     - 0.650445 uW
     - at most 1.5 uW
     - met
     - schematic
     - sf_27C_1v20
   * - fs_27C_1v20
     - power
     - 0.683147 uW
     - at most 1.5 uW
     - met
     - schematic
     - fs_27C_1v20
   * - ff_70C_1v32_rcwcs
     - power
     - 0.936613 uW
     - at most 1.5 uW
     - met
     - schematic
     - ff_70C_1v32_rcwcs
   * - ss_0C_1v08_rcbcs
     - power
     - 0.568318 uW
     - at most 1.5 uW
     - met
     - schematic
     - ss_0C_1v08_rcbcs
