# IREF100N

IREF100N is a hard macro for low-power sensor chips on IHP SG13G2: a resistorless 100 nA current
reference built from sg13_lv MOS only, running from 1.08 to 1.32 V over 0 to 70 C, with a 6-bit
production trim. A beta-multiplier whose resistor is a MOS in strong-inversion triode sets a bias
VB. A subthreshold output device has its gate at VB and its source lifted by the difference of two
subthreshold gate-source voltages, and the threshold difference that the device geometries make
cancels the mobility term of its current near room temperature (Ueno, Asai, Amemiya, Hirose, "A
Current Reference Circuit Consisting of Subthreshold MOSFETs", Sections 3.1 and 3.2). A binary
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
              +-- VB ---->+ VGS6               |
                          +--------------------+
  ITEST pin --> icomp (test mirror, common-gate input at ITRIM, auto-zeroed inverter) --> cmp
  CLK, RST_N, TRIM_EN, FUSE[5:0] --> trim_ctrl (SAR, fuse mux) --> code[5:0], cmp_en, az, DONE
```

## Results

Figures of the schematic with estimated wire loads (no block was drawn yet), from `signoff run
signoff/iref.toml` started 2026-12-24 07:19 UTC (finished 07:45 UTC) on commit 3c1add2, verdict
SIGNOFF OPEN (not signed off). tools/results_table.py types the table out of that run's
build/signoff/iref. Each corner runs at its own supply and temperature (tt 1.2 V and 27 C, ss 1.08
V and 0 C, ff 1.32 V and 70 C), except sar_trim at 27 C and 1.08 V, line_regulation at 27 C, and
the start-up rows, which show the worse of 0 and 70 C. The rows and their wording are in
signoff/iref.limits.toml, and from trimmed_window_sar on in the project's signoff/iref.toml. An
asterisk marks a miss; every miss and every part not built is on signoff/pending.

<!-- tools/results_table.py, run finished 2026-12-24 07:45 UTC -->
| Row | Limit | tt | ss | ff | From |
|---|---|---|---|---|---|
| function_tt | ≤ 2 % | 0.157 |  |  | schematic |
| function | ≤ 2 % | 0.157 | 0.251 | 23.2* | schematic |
| sar_trim | ≤ 2 % | 0.164 | 0.181 | 29.5* | schematic |
| sar_trim_mismatch | ≤ 2 % | 0.903 (worst of 10 samples) |  |  | schematic |
| trimmed_window | ≤ 8 % | 1.5 | 0.782 | 32.8* | schematic |
| mismatch_yield | ≥ 0.95 |  | 1 (mean of 40 samples) |  | schematic |
| tc_untrimmed | ≤ 1000 ppm/C | 257 | 163 | 1169* | schematic |
| line_regulation | ≤ 3 %/V | 1.58 | 1.62 | 4.66* | schematic |
| startup_time | ≤ 50 us | 13.2 | 20.4 | 10.7 | schematic |
| startup_no_zero_state | ≥ 50 nA | 91.6 | 128 | 52.2 | schematic |
| loop_stability | ≤ 0 dB | -1.68 | -1.63 | -1.87 | schematic |
| power | ≤ 1.5 uW | 0.493 |  |  | schematic |
| trim_range_down | ≥ 30 % | 30.7 | 30.7 | 30.7 | schematic |
| trim_range_up | ≥ 30 % | 30.7 | 30.7 | 30.7 | schematic |
| trim_step | ≤ 1 % | 0.975 | 0.976 | 0.975 | schematic |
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
| trimmed_window_sar | ≤ 8 % | 2.39 | 2.02 | 33.3* | schematic |
| trim_leak | ≤ 15 pA | 0.233 | 0.0365 | 2.26 | schematic |
| comparator_decision | ≤ 25 us | 0.116 | 0.0494 | 15.3 | schematic |
| comparator_bits | ≤ 0 | 0 | 0 | 0 | schematic |
| comparator_on | ≤ 5 uA | 2.47 | 2.03 | 2.62 | schematic |
| comparator_off | ≤ 1 nA | 0.9 |  |  | schematic |
| comparator_offset | ≥ -0.4, ≤ 0.4 % | 0.123 | -0.113 | 0.108 | schematic |

## Use

| Command | What it does |
|---|---|
| `make` | builds everything from source: the trim logic for d_cosim (build/rtl), the gm/ID tables (build/gmid) and the drawn layouts (build/gds) |
| `make layout` | draws the core's leaf blocks (trimdac, stcell, bmul) from the kit's PCells with layout/draw_core.py into build/gds/BLOCK.gds, regenerating a netlist first when its generator changed |
| `make layout-png` | redraws doc/BLOCK_layout.png from the GDS with layout/snapshot.py; not used by CI |
| `make sim` | runs the whole macro at tt, 27 C, 1.2 V with the SAR co-simulated and prints the code and IOUT |
| `make test` | what CI runs: the project's own tests, then `signoff run` on each configuration in signoff/ |
| `make plots` | redraws the datasheet plots from the last signoff run (needs matplotlib) |

`bash .ci/run` installs what CI needs (pytest) and calls `make test`.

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
below it. stcell and bmul are rows of stacks only, one item for each series element. stcell
holds M6 and M7 in one mirror-symmetric row with a dummy at each end, and bmul interleaves its
pMOS mirror branches, M1 among M2's stacks, and M3 with M4. Rows are wired through Metal3
channels. signoff/trimdac.toml, signoff/stcell.toml and signoff/bmul.toml run DRC, LVS and
extraction on their block and one row on its extracted netlist. Every bench of
signoff/iref.toml simulates the three extracted blocks (the [[cell]] entries with
parasitics = "c"), so `make layout` must run first.

The layout script builds LU.a and LU.b (every P+ area in a well and every N+ area outside one
within 20 um of a tie, with a tie at least every 34 um of row) and the kit's wide-metal spacing
in by construction. No line is drawn wider than 0.3 um on Metal1 or 0.39 um above, so the
wide-line spacings never apply. No script of the project measures these rules, since signoff's
DRC runs the kit's deck, which holds them.

| Block | Size | Wiring | From |
|---|---|---|---|
| trimdac | 144.3 x 99.8 um, 0.0144 mm2 | not rerun | `make layout` |
| stcell | 101.9 x 28.9 um, 0.0029 mm2 | 161 fF | `make layout`, `signoff run signoff/stcell.toml` |
| bmul | 119.0 x 136.0 um, 0.0162 mm2 | 2145 fF | `make layout`, `signoff run signoff/bmul.toml` |

The drawn core takes 0.0335 mm2 against 0.02 mm2 in the budget.

With all three blocks extracted, the untrimmed core gives 101.2, 104.8 and 91.7 nA at 27 C and
92, 265 and 556 ppm/C at tt, ss and ff (`signoff sim signoff/iref.toml tc --corner NAME`,
2026-12-24), against 101, 105 and 92 nA and 92, 263 and 556 ppm/C on the schematic.
startup_time is 14.0, 26.4 and 11.6 us and loop_stability -1.66, -1.63 and -1.79 dB on the
extracted blocks (startup and stability benches, `signoff sim`, one corner each). The results
table above predates the drawn stcell and bmul.

| Figure | trimdac | From |
|---|---|---|
| trim_range_down, trim_range_up | 30.7, 30.7, 30.7 % (tt, ss, ff) | extracted layout, `signoff sim signoff/iref.toml trimdac --corner NAME` |
| trim_step | 0.975, 0.976, 0.975 % | the same runs |
| trim_leak | 0.156, 0.025, 1.68 pA | the same runs |

## Not done yet

Everything that is not built or not met stands in signoff/pending, which CI prints after each
run. In short:

- Five locked rows and one of the project's miss at ff. The untrimmed current there is 52 to
  57 nA, which the trim's +30.7% cannot bring to 100 nA, so function, sar_trim, trimmed_window
  and trimmed_window_sar miss at ff.
  The temperature coefficient there is above 1000 ppm/C and the line regulation above 3 %/V.
  The cause is isolated (the narrow fingers of M6 move its threshold 77 mV from tt to ff), and
  four recorded resizings fixed the ff current but broke the temperature coefficient at ss
  (doc/design_notes.rst).
- The drawn core takes 0.0335 mm2 against 0.02 mm2 (trimdac 0.0144, bmul 0.0162, stcell
  0.0029 mm2), and bmul's rows have no dummies yet.
- Not built yet: the Python model of errors and noise,
  the self-checking logic bench and reset test, the OpenROAD flow on trim_ctrl, and the planted
  faults that come with those parts. The power row carries no logic leakage until the flow
  exists.
- The 1 ms supply ramp has no bench yet. A scratch run of the second core cut did not start on
  it at ss and 0 C.

doc/design_review.rst holds the review table, doc/design_notes.rst each design failure with its
cause and fix, and doc/datasheet.rst the pins, trim procedure and characteristics.
