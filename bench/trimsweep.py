#!/usr/bin/env python3
"""Trim search at 27 C and 1.08 V on IOUT, then the temperature and supply grid at that code."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, TARGET_A, search_code, window_pct  # noqa: E402
from spice_run import run_deck, signoff_paths  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TRIM_TEMP = 27
TRIM_VDD = 1.08
TEMPS = (0, 27, 70)
VDDS = (1.08, 1.2, 1.32)
WINDOW_PCT = 8.0
STOP_US = 400
SETTLED = 3e-3
RAMP_US = 10

DECK = """* trimsweep point code={code} temp={temp} vdd={vdd}
{header}
.temp {temp}
.param vdd={vdd}
.include {netlist}
.include {root}/netlist/iref_core.spice
.include {root}/netlist/iref_macro.spice
* A tighter truncation error than the default 7: the start-up's turn-on and release stopped
* runs with 'Timestep too small'.
.options method=gear reltol=1e-5 trtol=3

vdd vdd 0 pwl(0 0 {ramp}u {vdd})
{codes}
vlow low 0 0
* ITEST is tied to VSS in use
vtest itest 0 0
vout iout load 0
xload load load 0 0 sg13_lv_nmos w=2u l=4u
xmacro vdd 0 iout itest code0 code1 code2 code3 code4 code5 low low low cmp iref_macro

.control
save i(vout)
tran 2u {stop}u
meas tran iout_early avg i(vout) from={early}u to={early_end}u
meas tran iout_a avg i(vout) from={average}u to={stop}u
echo "point_early = $&iout_early"
echo "point_iout = $&iout_a"
.endc
.end
"""


def header_text():
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    return "\n".join(line for line in text.split("\n") if not re.match(r"\.(temp|param vdd)\b", line))


def run_point(folder, header, code, temp, vdd):
    name = f"point_c{code}_t{temp}_v{vdd:.2f}"
    codes = "\n".join(f"vcode{bit} code{bit} 0 pwl(0 0 {RAMP_US}u {vdd if code >> bit & 1 else 0})" for bit in range(6))
    deck = DECK.format(code=code, temp=temp, vdd=vdd, header=header, netlist=os.environ["SIGNOFF_NETLIST"],
                       root=ROOT, ramp=RAMP_US, codes=codes, stop=STOP_US, average=STOP_US - 10, early=STOP_US - 120, early_end=STOP_US - 110)
    log = run_deck(folder, name, deck, "trimsweep")
    found = re.search(r"^point_iout = (\S+)", log, re.M)
    early = re.search(r"^point_early = (\S+)", log, re.M)
    if not found:
        raise MeasureError(f"trimsweep: no point_iout in {name}.log")
    current = float(found[1])
    if not early or abs(float(early[1]) - current) > SETTLED * abs(current):
        raise MeasureError(f"trimsweep: IOUT has not settled in {path}")
    return current


def main():
    folder, _, _ = signoff_paths("trimsweep")
    header = header_text()
    # The mismatch samples skip the neighbouring codes, whose figure only the nominal run reports.
    shifts = (0,) if os.environ.get("SIGNOFF_SEED") else (-1, 0, 1)
    try:
        points = {}

        def trim_point(c):
            points[(c, TRIM_TEMP, TRIM_VDD)] = run_point(folder, header, c, TRIM_TEMP, TRIM_VDD)
            return points[(c, TRIM_TEMP, TRIM_VDD)]

        code, trimmed, tried = search_code(trim_point)
        grid = {}
        for neighbour in sorted({min(max(code + shift, 0), 63) for shift in shifts}):
            for temp in TEMPS:
                for vdd in VDDS:
                    key = (neighbour, temp, vdd)
                    grid[key] = points[key] if key in points else run_point(folder, header, neighbour, temp, vdd)
    except MeasureError as error:
        sys.exit(str(error))

    own = [current for (c, _, _), current in grid.items() if c == code]
    window = window_pct(own)
    sar_window = max(window_pct([i for (c, _, _), i in grid.items() if c == neighbour])
                     for neighbour in {c for (c, _, _) in grid})
    worst = max(((temp, vdd) for (c, temp, vdd) in grid if c == code),
                key=lambda point: abs(grid[(code, *point)] / TARGET_A - 1))
    print(f"code = {code}")
    print(f"search_runs = {len(tried)}")
    print(f"trimmed_na = {trimmed * 1e9:.4f}")
    for temp in TEMPS:
        for vdd in VDDS:
            print(f"i_{temp}c_{int(round(vdd * 100))}_na = {grid[(code, temp, vdd)] * 1e9:.4f}")
    print(f"worst_temp = {worst[0]}")
    print(f"worst_vdd = {worst[1]}")
    print(f"window_pct = {window:.4f}")
    if len(shifts) > 1:
        print(f"window_sar_pct = {sar_window:.4f}")
    print(f"pass = {1 if window <= WINDOW_PCT else 0}")


if __name__ == "__main__":
    main()
