IREF100N datasheet
==================

IREF100N sources a trimmed 100 nA bias current for low-power sensor channels. It is built from
sg13_lv MOS on IHP SG13G2, runs from 1.08 to 1.32 V over 0 to 70 C and uses no resistor. A
beta-multiplier with a MOS triode resistor sets a bias VB, a subthreshold cell turns VB into a
current whose mobility and threshold terms cancel near room temperature (Ueno, Asai, Amemiya,
Hirose, "A Current Reference Circuit Consisting of Subthreshold MOSFETs", Sections 3.1 and 3.2),
and a 6-bit pMOS mirror scales it to the output. The code comes from a SAR during production test
and from fuses in use.

All figures here are from the schematic with estimated wire loads. No block is drawn yet.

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
     - active-low reset of the trim logic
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

The tester forces 100 nA into ITEST, raises TRIM_EN and clocks CLK at 20 kHz. TRIM_EN passes
a two-stage synchroniser, and at the third rising CLK edge the comparator turns on and the trim
output is steered to it. The SAR waits four more clocks
(200 us) while the 20 pF of the test pin settles, then decides one bit a clock from the MSB. The
comparator is auto-zeroed while CLK is high and sampled at the next rising edge. During the search
half a unit is added to the test side, so the search lands on the nearest code. After the sixth
bit DONE rises, the comparator turns off and the SAR code drives IOUT, where the tester can check
the current. The tester then blows FUSE = CODE xor 100000 and lowers TRIM_EN. A whole trim takes
13 clocks (650 us) from TRIM_EN. RST_N low at any time returns the SAR to its start with the
comparator off.

The output is I5 (71 + code) / 100, where I5 is the core current of about 97 nA. One step is
1/102.5 of the centre current (0.98%), and codes 0 and 63 sit 30.7% below and above the centre.

Characteristics
---------------

The figures below come from the schematic with estimated wire loads, in the signoff run of
RUN_STAMP (``signoff run signoff/iref.toml``, build/signoff/iref/spec/table.md). Each
corner runs at its own supply and temperature (tt 1.2 V and 27 C, ss 1.08 V and 0 C, ff 1.32 V
and 70 C) unless the condition says otherwise. Figures marked with an asterisk miss their limit
and are listed in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - ss
     - ff
     - Limit
CHAR_ROWS

.. figure:: iout_untrimmed.png

   Untrimmed IOUT at the reset code over temperature (tc bench, schematic).

.. figure:: trim_transfer.png

   IOUT against the trim code, relative to the centre of the range (trimdac bench, schematic).

.. figure:: macro_trim_tt.png

   Whole-macro trim at tt, 27 C, 1.2 V: IOUT and the current into ITEST. The comparator turns
   on at 150 us, the bits are decided from 350 us and IOUT is delivered after DONE at 650 us
   (macro bench, schematic).

Not characterised yet: output noise and the yield projection (the model is not built), the
1 ms supply ramp, and any extracted layout.
