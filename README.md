# IREF100N

IREF100N is a hard macro for low-power sensor chips on IHP SG13G2: a resistorless 100 nA current
reference built from sg13_lv MOS only, running from 1.08 to 1.32 V over 0 to 70 C, with a 6-bit
production trim. A beta-multiplier whose resistor is a MOS in strong-inversion triode sets a bias
VB. A subthreshold output device has its gate at VB and its source lifted by the difference of two
subthreshold gate-source voltages (Ueno, Asai, Amemiya, Hirose, "A Current Reference Circuit
Consisting of Subthreshold MOSFETs", Sections 3.1 and 3.2). The output device runs in moderate
inversion from narrow fingers, whose width term repeats the bias's own shift between process
corners, so the untrimmed current stays between 95 and 105 nA at the three corners and its
temperature coefficient within 340 ppm/C (tc bench, run below). A binary
pMOS mirror scales the core current to the output. In production test a current comparator weighs
the output against a current forced on the ITEST pin, and a SAR sets the code. In use the code
comes from fuse pins.

```
             VDD
              |
  +-----------+-----------+--------------------+
  | startup   | bmul      | stcell             |   trimdac: 100-unit reference diode on pg,
  | (kick,    | M1..M4,   | M5 gate at VB,     |   25 units into M6 (fb), 71 + code units
  |  then off)| pMOS      | source at VP,      |---> to IOUT, or to ITRIM while the
  +-----------+ mirror    | M6/M7: VP = VGS7 - |     comparator is on; others to a dump
              +-- VB ---->+ VGS6, gates on g,  |
                          | a follower below fb|
                          +--------------------+
  ITEST pin --> icomp (test mirror, common-gate input at ITRIM, auto-zeroed inverter) --> cmp
  CLK, RST_N, TRIM_EN, FUSE[5:0] --> trim_ctrl (SAR, fuse mux) --> code[5:0], cmp_en, az, DONE
```

## Results

Figures from `signoff run signoff/iref.toml` started 2026-12-25 14:48 UTC (finished 15:07 UTC) on
commit a277fea, the run inside the clean-clone `.ci/run` of that commit, verdict SIGNOFF OPEN
(not signed off): every row it failed stands on signoff/pending. tools/results_table.py types the
table out of that run's build/signoff/iref. The last column names the blocks that each row
simulates as extracted layouts (Magic, capacitance only) and as schematics with estimated wire
loads. signoff itself labels every row "schematic" in values.csv, which is right while the
start-up and comparator are schematics. A row shown as 'not
built' has no bench yet, and 'no value' marks a row whose bench voided a run (the 1 ms ramp at ss,
see signoff/pending), which leaves signoff no figure at any corner. Each corner runs at its own supply and
temperature (tt 1.2 V and 27 C, ss 1.08 V and 0 C, ff 1.32 V and 70 C), except sar_trim at 27 C
and 1.08 V, line_regulation at 27 C, and the rows with two temperatures, which show the worse of
0 and 70 C. The rows and their wording are in signoff/iref.limits.toml, and from trimmed_window_sar on in the
project's signoff/iref.toml. An asterisk marks a miss; every miss and every part not built is on
signoff/pending.

<!-- tools/results_table.py, run finished 2026-12-25 15:07 UTC -->
| Row | Limit | tt | ss | ff | Simulated as |
|---|---|---|---|---|---|
| function_tt | ≤ 2 % | 0.0761 |  |  | bmul, stcell, trimdac extracted; icomp, startup schematic |
| function | ≤ 2 % | 0.0761 | 0.207 | 0.536 | bmul, stcell, trimdac extracted; icomp, startup schematic |
| sar_trim | ≤ 2 % | 0.138 | 0.374 | 0.124 | bmul, stcell, trimdac extracted; icomp, startup schematic |
| sar_trim_mismatch | ≤ 2 % | 0.696 (worst of 10 samples) |  |  | bmul, stcell, trimdac extracted; icomp, startup schematic |
| trimmed_window | ≤ 8 % | 1.09 | 1.65 | 1.82 | bmul, stcell, trimdac extracted; icomp, startup schematic |
| mismatch_yield | ≥ 0.95 |  | 1 (mean of 40 samples) |  | bmul, stcell, trimdac extracted; icomp, startup schematic |
| tc_untrimmed | ≤ 1000 ppm/C | 149 | 335 | 328 | bmul, stcell, trimdac extracted; startup schematic |
| line_regulation | ≤ 3 %/V | 1.65 | 1.84 | 1.66 | bmul, stcell, trimdac extracted; startup schematic |
| startup_time | ≤ 50 us | 8.25 | 11.1 | 6.75 | bmul, stcell, trimdac extracted; startup schematic |
| startup_no_zero_state | ≥ 50 nA | 101 | 102 | 95.9 | bmul, stcell, trimdac extracted; startup schematic |
| loop_stability | ≤ 0 dB | -1.68 | -1.63 | -1.81 | bmul, stcell, trimdac extracted; startup schematic |
| power | ≤ 1.5 uW | 0.667 |  |  | bmul, stcell, trimdac extracted; icomp, startup schematic |
| trim_range_down | ≥ 30 % | 30.7 | 30.7 | 30.7 | trimdac extracted |
| trim_range_up | ≥ 30 % | 30.7 | 30.7 | 30.7 | trimdac extracted |
| trim_step | ≤ 1 % | 0.975 | 0.976 | 0.974 | trimdac extracted |
| model_agreement | ≤ 1.5 % | not built |  |  |  |
| model_yield | printed | not built |  |  |  |
| output_noise | printed | not built |  |  |  |
| logic_bench | ≤ 0 | not built |  |  |  |
| logic_checks | ≥ 64 | not built |  |  |  |
| logic_reset | ≤ 0 | not built |  |  |  |
| logic_setup_slack | ≥ 0 ns | not built |  |  |  |
| logic_hold_slack | ≥ 0 ns | not built |  |  |  |
| logic_derate | ≥ 5 % | not built |  |  |  |
| logic_route | ≤ 0 | not built |  |  |  |
| trimmed_window_sar | ≤ 8 % | 2.07 | 2.66 | 2.74 | bmul, stcell, trimdac extracted; icomp, startup schematic |
| trim_code_margin | ≥ 8, ≤ 55 | 30 | 29 | 35 | bmul, stcell, trimdac extracted; icomp, startup schematic |
| trim_select_settle | ≤ 5 us | 4.32 | 4.34 | 4.53 | trimdac extracted |
| trim_leak | ≤ 15 pA | 0.19 | 0.0302 | 1.97 | trimdac extracted |
| comparator_decision | ≤ 25 us | 1.06 | 7.44 | 0.572 | icomp schematic |
| comparator_bits | ≤ 0 | 0 | 0 | 0 | icomp schematic |
| comparator_on | ≤ 5 uA | 3.46 | 2.91 | 3.31 | icomp schematic |
| comparator_off | ≤ 1 nA | 0.145 |  |  | icomp schematic |
| comparator_off_corners | ≤ 5 nA | 0.145 | 0.0204 | 2.15 | icomp schematic |
| comparator_pin_settle | ≤ 0.2 % | 0.09 | 0.05 | 0.03 | icomp schematic |
| comparator_offset | ≥ -0.4, ≤ 0.4 % | -0.101 | -0.103 | 0.102 | icomp schematic |
| use_current | ≤ 0.5 % | 0.00202 | 0.000891 | 0.00112 | bmul, stcell, trimdac extracted; icomp, startup schematic |
| use_code | ≤ 0 | 0 | 0 | 0 | bmul, stcell, trimdac extracted; icomp, startup schematic |
| startup_settle | ≤ 50 us | 56.1* | 61.3* | 51.9* | bmul, stcell, trimdac extracted; startup schematic |
| startup_peak | ≤ 1.5 | 15.6* | 16.6* | 13.8* | bmul, stcell, trimdac extracted; startup schematic |
| startup_slow_settle | ≤ 50 us | no value |  |  | bmul, stcell, trimdac extracted; startup schematic |
| startup_slow_final | ≥ 50 nA | no value |  |  | bmul, stcell, trimdac extracted; startup schematic |
| brownout_settle | ≤ 50 us | 14.6 | 36.6 | 24.2 | bmul, stcell, trimdac extracted; startup schematic |
| brownout_final | ≥ 50 nA | 101 | 102 | 95.8 | bmul, stcell, trimdac extracted; startup schematic |
| core_m5_margin | ≥ 50 mV | 2.5* | -2.88* | 4.68* | bmul, stcell, trimdac extracted; startup schematic |
| core_m6_margin | ≥ 50 mV | 202 | 302 | 104 | bmul, stcell, trimdac extracted; startup schematic |
| core_fb_leg_margin | ≥ 50 mV | 278 | 67.8 | 483 | bmul, stcell, trimdac extracted; startup schematic |
| start_state_final | ≥ 50 nA | 101 | 102 | 95.9 | bmul, stcell, trimdac extracted; startup schematic |
| start_state_settle | printed | 84.3 | 74.4 | 86.6 | bmul, stcell, trimdac extracted; startup schematic |
| cell_loop_margin | ≥ 45 deg | 66.3 | 69.7 | 62.7 | bmul, stcell, trimdac extracted; startup schematic |
| cell_step_ringing | ≤ 20 % | 0.854 | 0 | 2.61 | bmul, stcell, trimdac extracted; startup schematic |
| core_vb_leakage | ≤ 2 % | 0.763 | 0.281 | 1.97 | bmul, stcell, trimdac extracted; startup schematic |
| core_fb_leakage | ≤ 2 % | 0.006 | 0.003 | 0.013 | bmul, stcell, trimdac extracted; startup schematic |

## Use

| Command | What it does |
|---|---|
| `make` | builds everything from source: the trim logic for d_cosim (build/rtl), the gm/ID tables (build/gmid) and the drawn layouts (build/gds) |
| `make layout` | draws the core's leaf blocks (trimdac, stcell, bmul) from the kit's PCells with layout/draw_core.py into build/gds/BLOCK.gds, regenerating a netlist first when its generator changed |
| `make layout-png` | redraws doc/BLOCK_layout.png from the GDS with layout/snapshot.py; not used by CI |
| `make sim` | builds the logic and layouts, then runs the whole macro once at tt, 27 C, 1.2 V with the SAR co-simulated (no mismatch samples) and prints the code and IOUT; about 3 minutes on one core (3 min 1 s, 182 CPU s, on a fresh clone of commit 56c4160, 2026-12-25 14:45 UTC) |
| `make test` | what CI runs: the project's own tests, then `signoff run` on each configuration in signoff/ |
| `make plots` | redraws the datasheet plots from the last signoff run (needs matplotlib) |
| `make crossings` | runs the tc, line, stability, startup, trimdac, icomp and power benches once at six further corner crossings (signoff/crossings/iref.toml) and writes runs/crossings.rst; not used by CI, and it fails while a run stops |

`bash .ci/run` installs what CI needs (pytest) and calls `make test`. On a clean clone of commit
a277fea it took 8,002 CPU s (user + sys) and 18.9 minutes on 8 cores (2026-12-25 14:48 to 15:07
UTC), and on one of commit 56c4160 7,261 CPU s and 17.1 minutes, so about an hour on two cores.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off command: every locked row, corners and mismatch. Only a run whose last line is SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE d_cosim (ivlng) | every bench |
| Icarus Verilog 13 | the trim logic in d_cosim |
| Yosys with read_slang | synthesis check of the trim logic |
| Python 3 with pytest | gm/ID tables, trim search, measurements and their tests |
| IHP SG13G2 PDK under $PDK_ROOT | models and standard cells |
| matplotlib | the datasheet plots (`make plots`); not used by CI |
| KLayout 0.30 with IHP's SG13_dev PCells | layout/draw_core.py and the layout pictures |

## Layout

The three leaf blocks of the core are drawn (doc/trimdac_layout.png, doc/stcell_layout.png and
doc/bmul_layout.png). trimdac's 259 output-mirror units and 16 dummies sit on a common-centroid
grid of 5 columns, and the switches, drivers, inverters and cascode bias sit in rows of stacks
below it. stcell and bmul are rows of stacks, one item for each series element. stcell
holds M6 and M7 in one mirror-symmetric row with a dummy at each end, and the level shift's
follower and 22-unit sink in two rows that run out and back in series order, with the 0.59 pF
MIM capacitor from fb to g drawn over them. bmul interleaves its pMOS mirror branches, M1 among
M2's stacks, and M3 with M4's two strings. Rows are wired through Metal3
channels. signoff/trimdac.toml, signoff/stcell.toml and signoff/bmul.toml run DRC, LVS and
extraction on their block and one row on its extracted netlist. The benches of
signoff/iref.toml simulate extracted stcell and bmul (the [[cell]] entries with
parasitics = "c"), and so do they for the extracted trim mirror, so `make layout` must run first.

The layout script builds LU.a and LU.b (every P+ area in a well and every N+ area outside one
within 20 um of a tie, with a tie at least every 34 um of row) and the kit's wide-metal spacing
in by construction. No line is drawn wider than 0.3 um on Metal1 or 0.39 um above, so the
wide-line spacings never apply. No script of the project measures these rules, since signoff's
DRC runs the kit's deck, which holds them.

| Block | Size | Wiring | From |
|---|---|---|---|
| trimdac | 142.8 x 111.8 um, 0.0160 mm2 | 2519 fF | `make layout`, `signoff run signoff/trimdac.toml` |
| stcell | 99.9 x 36.9 um, 0.0037 mm2 | 231 fF | `make layout`, `signoff run signoff/stcell.toml` |
| bmul | 119.0 x 88.9 um, 0.0106 mm2 | not read | `make layout`, `signoff run signoff/bmul.toml` |

The drawn core takes 0.0302 mm2 against 0.02 mm2 in the budget.

The figures of the trim mirror, the trim select settling and the whole macro on the extracted
blocks are those of the results table above.

## Not done yet

Everything that is not built or not met stands in signoff/pending, which CI prints after each
run. In short:

- The start-up overshoots (peak up to 16.6 times the final current at 0 C), settles in up
  to 61.3 us at 0 C and starts late on a 1 ms ramp: 300 us after the ramp IOUT is still near
  zero at ss (0 and 70 C) and at tt and 27 C (rows of the project's own).
  The locked startup_time and startup_no_zero_state are met, and a supply-dip memory brings the
  core back from a 0.4 V brownout within 36.6 us. Repeated and shallower dips are not covered.
- Core targets of the project's own (coreop bench): M5's margin over VDSsat misses 50 mV
  (-2.9 mV at ss and 0 C), and sigma_eff is 1.94 mV as built against 1.5 mV, although the
  mismatch samples at ss all trim into the window. A wide M5 cascode met the M5 margin but
  slowed the start at ff past the locked 50 us. The level shift for M6 (doc/design_review.rst,
  L1 to L10) saturates M6 at every corner, and gate leakage on VB now stays within 1.97%.
- The drawn core takes 0.0302 mm2 against 0.02 mm2, the trim mirror 0.0160 mm2 against about
  0.008 mm2.
- Every bench drives VDD from an ideal source: 10 ohm of source resistance stopped the icomp
  and brownout benches.
- Eight benches take more than 20 CPU s a run (trimdac, tc, usemode, stability, brownout,
  startstate, cellstep and startup_slow, at most 81 s); doc/design_notes.rst, "CPU time", says why.
- Not built: the Python model of errors and noise, the self-checking logic bench and reset
  test, the OpenROAD flow on trim_ctrl, and the faults that come with them.

`make crossings` runs the short benches at the corner crossings outside CI; runs/crossings.rst
holds its last run (on commit 93f241f, with the level shift). Every bench ran at every crossing,
and only the start-up rows of the project's own miss there, as at the corners (comparator_off
holds at tt only and is printed at the crossings).

doc/design_review.rst holds the review table, doc/design_notes.rst each design failure with its
cause and fix, and doc/datasheet.rst the pins, trim procedure and characteristics.
