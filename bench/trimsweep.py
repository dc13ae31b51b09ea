#!/usr/bin/env python3
"""Trim search at 27 C and 1.08 V on IOUT, then the temperature and supply grid at that code."""
import math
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
START_US = 400
STEP_US = 200
EDGE_US = 2
SETTLED = 3e-3
RAMP_US = 10

DECK = """* trimsweep code={code} temp={temp} vdd={vdds}
{header}
.temp {temp}
.include {netlist}
.include {root}/netlist/iref_core.spice
.include {root}/netlist/iref_macro.spice
* A tighter truncation error than the default 7: the start-up's turn-on and release stopped
* runs with 'Timestep too small'. At reltol 1e-4 two of 40 samples at ss and 0 C still stopped
* there near 9.4 us.
.options method=gear reltol=1e-5 trtol=3

* The core starts at the first supply, then the supply steps to the others.
vdd vdd 0 pwl({supply})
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
{measures}
.endc
.end
"""


def header_text():
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    return "\n".join(line for line in text.split("\n") if not re.match(r"\.(temp|param vdd)\b", line))


def segment_ends(count):
    return [START_US + index * STEP_US for index in range(count)]


def supply_pwl(levels):
    """PWL points: a ramp to the first level, then an edge to each further level at a segment end."""
    points = [(0, 0), (RAMP_US, levels[0])]
    for end, level in zip(segment_ends(len(levels)), levels[1:]):
        points += [(end, points[-1][1]), (end + EDGE_US, level)]
    return " ".join(f"{time}u {level:g}" for time, level in points)


def run_point(folder, header, code, temp, vdds=VDDS):
    """IOUT at each supply of vdds, in one run at one code and temperature."""
    name = f"point_c{code}_t{temp}"
    codes = "\n".join(f"vcode{bit} code{bit} 0 pwl({supply_pwl([vdd if code >> bit & 1 else 0 for vdd in vdds])})"
                      for bit in range(6))
    ends = segment_ends(len(vdds))
    measures = "\n".join(f"meas tran early{index} avg i(vout) from={end - 120}u to={end - 110}u\n"
                         f"meas tran iout{index} avg i(vout) from={end - 10}u to={end}u\n"
                         f"echo \"point_early{index} = $&early{index}\"\n"
                         f"echo \"point_iout{index} = $&iout{index}\""
                         for index, end in enumerate(ends))
    deck = DECK.format(code=code, temp=temp, vdds=" ".join(f"{vdd:g}" for vdd in vdds), header=header,
                       netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, supply=supply_pwl(list(vdds)),
                       codes=codes, stop=ends[-1], measures=measures)
    log = run_deck(folder, name, deck, "trimsweep")
    return {vdd: point_current(log, name, index) for index, vdd in enumerate(vdds)}


def point_current(log, name, index):
    found = re.search(rf"^point_iout{index} = (\S+)", log, re.M)
    early = re.search(rf"^point_early{index} = (\S+)", log, re.M)
    if not found or not early:
        raise MeasureError(f"trimsweep: no point_iout{index} or point_early{index} in {name}.log")
    try:
        current, before = float(found[1]), float(early[1])
    except ValueError:
        raise MeasureError(f"trimsweep: unreadable current in {name}.log")
    if not (math.isfinite(current) and math.isfinite(before)) or current <= 0:
        raise MeasureError(f"trimsweep: IOUT of {current} in segment {index} of {name}.log")
    if abs(before - current) > SETTLED * abs(current):
        raise MeasureError(f"trimsweep: IOUT has not settled in segment {index} of {name}.log")
    return current


def main():
    folder, _, _ = signoff_paths("trimsweep")
    header = header_text()
    # The mismatch samples skip the neighbouring codes, whose figure only the nominal run reports.
    shifts = (0,) if os.environ.get("SIGNOFF_SEED") else (-1, 0, 1)
    try:
        runs = {}

        def currents(code, temp):
            if (code, temp) not in runs:
                runs[(code, temp)] = run_point(folder, header, code, temp)
            return runs[(code, temp)]

        code, trimmed, tried = search_code(lambda c: currents(c, TRIM_TEMP)[TRIM_VDD])
        grid = {}
        for neighbour in sorted({min(max(code + shift, 0), 63) for shift in shifts}):
            for temp in TEMPS:
                for vdd, current in currents(neighbour, temp).items():
                    grid[(neighbour, temp, vdd)] = current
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
    print(f"runs = {len(runs)}")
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
