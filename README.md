# IREF100N

IREF100N is a hard macro for low-power sensor chips on IHP SG13G2: a resistorless 100 nA current
reference built from sg13_lv MOS only, running from 1.08 to 1.32 V over 0 to 70 C, with a 6-bit
production trim. A beta-multiplier whose resistor is a MOS in strong-inversion triode sets a bias
VB. A subthreshold output device has its gate at VB and its source lifted by the difference of two
subthreshold gate-source voltages (Ueno, Asai, Amemiya, Hirose, "A Current Reference Circuit
Consisting of Subthreshold MOSFETs", Sections 3.1 and 3.2). The output device runs in moderate
inversion from narrow fingers, whose width term repeats the bias's own shift between process
corners, so the untrimmed current stays within 92 to 105 nA at the three corners and its
temperature coefficient within 560 ppm/C. A binary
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

Figures from `signoff run signoff/iref.toml` started 2026-12-24 16:20 UTC (finished 16:52 UTC) on
commit 7042a1f, the run of `.ci/run` on a clean clone, verdict SIGNOFF FAIL (not signed off).
tools/results_table.py types the table out of that run's build/signoff/iref. stcell and bmul are
simulated as their extracted layouts (Magic, capacitance only). In that run trimdac was simulated
as its schematic, because the macro run failed on its extraction. Since then vcas is driven by a
replica follower and every bench of signoff/iref.toml simulates the extracted trim mirror too
(figures below the layout table). Since that run the in-use bench lasts 700 us instead of
400 us, because its ff run had not settled (use_current and use_code then read 0.0014% and 0 at
ff, signoff sim at 17:03 UTC). startup and icomp are
schematics with estimated wire loads. A row shown as 'not built' below is built, but a
simulation of that run stopped ('Timestep too small' at ss and 0 C, or an unsettled run), so
signoff printed no figure for it; signoff/pending gives each one with its cause. Each corner runs at its own supply and
temperature (tt 1.2 V and 27 C, ss 1.08 V and 0 C, ff 1.32 V and 70 C), except sar_trim at 27 C
and 1.08 V, line_regulation at 27 C, and the start-up rows, which show the worse of 0 and 70 C.
The rows and their wording are in signoff/iref.limits.toml, and from trimmed_window_sar on in the
project's signoff/iref.toml. An asterisk marks a miss; every miss and every part not built is on
signoff/pending.

<!-- tools/results_table.py, run finished 2026-12-24 16:52 UTC -->
| Row | Limit | tt | ss | ff | From |
|---|---|---|---|---|---|
| function_tt | ≤ 2 % | 0.473 |  |  | schematic |
| function | ≤ 2 % | 0.473 | 0.0642 | 0.116 | schematic |
| sar_trim | ≤ 2 % | 0.084 | 0.351 | 0.147 | schematic |
| sar_trim_mismatch | ≤ 2 % | 0.482 (worst of 10 samples) |  |  | schematic |
| trimmed_window | ≤ 8 % | not built |  |  |  |
| mismatch_yield | ≥ 0.95 |  | 1 (mean of 40 samples) |  | schematic |
| tc_untrimmed | ≤ 1000 ppm/C | not built |  |  |  |
| line_regulation | ≤ 3 %/V | not built |  |  |  |
| startup_time | ≤ 50 us | 7.21 | 8.84 | 6.1 | schematic |
| startup_no_zero_state | ≥ 50 nA | 103 | 104 | 98.7 | schematic |
| loop_stability | ≤ 0 dB | not built |  |  |  |
| power | ≤ 1.5 uW | 0.517 |  |  | schematic |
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
| trimmed_window_sar | ≤ 8 % | not built |  |  |  |
| trim_code_margin | ≥ 8, ≤ 55 | not built |  |  |  |
| trim_leak | ≤ 15 pA | 0.233 | 0.0365 | 2.26 | schematic |
| comparator_decision | ≤ 25 us | 0.116 | 0.0437 | 15.2 | schematic |
| comparator_bits | ≤ 0 | 0 | 0 | 0 | schematic |
| comparator_on | ≤ 5 uA | 2.43 | 1.98 | 2.58 | schematic |
| comparator_off | ≤ 1 nA | 0.152 |  |  | schematic |
| comparator_off_corners | ≤ 5 nA | 0.152 | 0.0231 | 2.35 | schematic |
| comparator_pin_settle | ≤ 0.2 % | 6.13* | 5.93* | 4.17* | schematic |
| comparator_offset | ≥ -0.4, ≤ 0.4 % | 0.123 | -0.113 | 0.107 | schematic |
| use_current | ≤ 0.5 % | not built |  |  |  |
| use_code | ≤ 0 | not built |  |  |  |
| startup_settle | ≤ 50 us | 122* | 118* | 138* | schematic |
| startup_peak | ≤ 1.5 | 49.4* | 43.4* | 53.2* | schematic |
| startup_slow_settle | ≤ 50 us | not built |  |  |  |
| startup_slow_final | ≥ 50 nA | not built |  |  |  |
| brownout_settle | ≤ 50 us | 89.6* | 93.2* | 88.4* | schematic |
| brownout_final | ≥ 50 nA | 103 | 104 | 98.6 | schematic |

## Use

| Command | What it does |
|---|---|
| `make` | builds everything from source: the trim logic for d_cosim (build/rtl), the gm/ID tables (build/gmid) and the drawn layouts (build/gds) |
| `make layout` | draws the core's leaf blocks (trimdac, stcell, bmul) from the kit's PCells with layout/draw_core.py into build/gds/BLOCK.gds, regenerating a netlist first when its generator changed |
| `make layout-png` | redraws doc/BLOCK_layout.png from the GDS with layout/snapshot.py; not used by CI |
| `make sim` | runs the whole macro at tt, 27 C, 1.2 V with the SAR co-simulated and prints the code and IOUT |
| `make test` | what CI runs: the project's own tests, then `signoff run` on each configuration in signoff/ |
| `make plots` | redraws the datasheet plots from the last signoff run (needs matplotlib) |
| `make crossings` | runs the tc, line, stability, startup, trimdac, icomp and power benches once at six further corner crossings (signoff/crossings/iref.toml) and writes runs/crossings.rst; not used by CI, and it fails while a run stops |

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
| trimdac | 142.8 x 111.8 um, 0.0160 mm2 | 2501 fF | `make layout`, `signoff run signoff/trimdac.toml` |
| stcell | 101.9 x 28.9 um, 0.0029 mm2 | 161 fF | `make layout`, `signoff run signoff/stcell.toml` |
| bmul | 119.0 x 136.0 um, 0.0162 mm2 | 2145 fF | `make layout`, `signoff run signoff/bmul.toml` |

The drawn core takes 0.0351 mm2 against 0.02 mm2 in the budget.

With all three blocks extracted and the earlier start-up, the untrimmed core gave 101.2, 104.8
and 91.7 nA at 27 C and 92, 265 and 556 ppm/C at tt, ss and ff (`signoff sim signoff/iref.toml
tc --corner NAME`, 2026-12-24 near 16:00 UTC), against 101, 105 and 92 nA and 92, 263 and
556 ppm/C with every core block as a schematic.
startup_time is 14.0, 26.4 and 11.6 us and loop_stability -1.66, -1.63 and -1.79 dB on the
extracted blocks (startup and stability benches, `signoff sim`, one corner each). The results
table above predates the drawn stcell and bmul.

| Figure | trimdac | From |
|---|---|---|
| trim_range_down, trim_range_up | 30.7, 30.7, 30.6 % (tt, ss, ff) | extracted layout, `signoff sim signoff/iref.toml trimdac --corner NAME` |
| trim_step | 0.975, 0.976, 0.972 % | the same runs |
| trim_leak | 0.198, 0.030, 2.97 pA | the same runs |
| trim_select_settle | 5.85, 3.22, 9.71 us | extracted layout, `signoff sim signoff/iref.toml trimdac_settle --corner NAME` |
| function, sar_trim | 0.116, 0.484 % (tt); 0.064, 0.255 % (ss) | whole macro with trimdac, stcell and bmul extracted, `signoff sim signoff/iref.toml macro --corner NAME --samples 0` |
| IOUT within 0.1% after DONE | 14.5 us (tt), 12.4 us (ss) | the same runs (macro.out_settle_us) |
| power | 0.548 uW (tt) | extracted blocks, `signoff sim signoff/iref.toml power --corner tt_27C_1v20` |

These are runs of 2026-12-24 between 19:50 and 20:20 UTC. The other benches of signoff/iref.toml
were not rerun with the extracted trim mirror.

## Not done yet

Everything that is not built or not met stands in signoff/pending, which CI prints after each
run. In short:

- Several benches stop with 'Timestep too small' on IOUT early in the supply ramp: tc, line
  and stability at ss and 0 C, and one trimsweep point at tt and 0 C. The same benches ran at
  every corner with every core block as a schematic before the drawn blocks' dummies and
  extraction came in (tc 92, 263 and 556 ppm/C, line 1.88 and 1.78 %/V at tt and ss, loop
  stability below -1.6 dB, signoff sim runs of 2026-12-24 near 15:05 UTC). The cause is not
  isolated yet.
- Line regulation at ff is 4.3 %/V against 3 %/V (signoff sim, schematic).
- The start-up still releases its kick on a fixed VB level: IOUT overshoots 43 to 53 times and
  settles in 118 to 138 us (rows of the project's own), the 1 ms ramp does not start at three of
  six points, and the brownout recovers in about 90 us.
- The comparator's forced pin moved 4 to 6% within a bit in that run. With the comparator change
  since, it moves 0.09, 0.05 and 0.03% at tt, ss and ff against 0.2% (signoff sim of the icomp
  bench, schematic, 2026-12-24 near 19:50 UTC).
- After a tsel change the extracted trim mirror's IOUT and comparator path take up to 9.7 us at ff
  to come within 0.1%, against 5 us, although vcas settles in 3 us. The drawn core takes
  0.0277 mm2 against 0.02 mm2, the trim mirror 0.0160 mm2 against about 0.008 mm2.
- Core targets not yet shown by a bench: M6 saturation at ff, M5's margin, gate leakage on VB
  and fb, sigma_eff (2.1 mV as built against 1.5 mV, although 40 of 40 mismatch samples at ss
  trim into the window), and bmul's cascode bias without thin gates at VDD.
- Not built: the Python model of errors and noise, the self-checking logic bench and reset
  test, the OpenROAD flow on trim_ctrl, and the faults that come with them.
- At the corner crossings (runs/crossings.rst) the tc bench stops at ss and 0 C exactly as at
  ss_0C_1v08, and the start-up misses the same rows as at the three corners. Every other row of
  the seven benches is met.

doc/design_review.rst holds the review table, doc/design_notes.rst each design failure with its
cause and fix, and doc/datasheet.rst the pins, trim procedure and characteristics.
