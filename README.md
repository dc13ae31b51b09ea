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

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make` | builds everything from source: the trim logic for d_cosim (build/rtl) and the gm/ID tables (build/gmid) |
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

## Layout rules

The core's layout is not drawn yet. When it is, the layout script builds LU.b (every N+ area
outside a well within 20 um of a substrate tie) and the kit's wide-metal spacing in by
construction, and no script of the project measures them: signoff's DRC runs the kit's deck,
which holds both rules.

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
- Not built yet: the layouts of bmul, stcell and trimdac, the Python model of errors and noise,
  the self-checking logic bench and reset test, the OpenROAD flow on trim_ctrl, and the planted
  faults that come with those parts. The power row carries no logic leakage until the flow
  exists.
- The 1 ms supply ramp has no bench yet. A scratch run of the second core cut did not start on
  it at ss and 0 C.

doc/design_review.rst holds the review table, doc/design_notes.rst each design failure with its
cause and fix, and doc/datasheet.rst the pins, trim procedure and characteristics.
