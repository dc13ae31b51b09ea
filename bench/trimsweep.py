#!/usr/bin/env python3
"""Trim search at 27 C and 1.08 V on IOUT, then the temperature and supply grid at that code."""
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (CODES, MeasureError, TARGET_A, computed_code, confirmed_code, read_columns,  # noqa: E402
                     time_mean, window_pct)
from spice_run import run_deck, signoff_paths  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TRIM_TEMP = 27
TRIM_VDD = 1.08
TEMPS = (0, 27, 70)
VDDS = (1.08, 1.2, 1.32)
WINDOW_PCT = 8.0
CENTRE = 32
START_US = 300
# At 27 C and 1.08 V only the code differs from the saved state, and IOUT settles within 5 us.
# At another temperature or supply the core itself moves to its new current (it starts up to
# nine times too high), with a time constant of about 25 us.
CODE_RELEASE_US = 150
RELEASE_US = 300
STEP_US = 200
EDGE_US = 2
MAX_STEP_US = 20
EARLY_US = (120, 110)
LATE_US = 10
SETTLED = 3e-3
RAMP_US = 10
DRIVEN = {"vdd", "low", "itest"} | {f"code{bit}" for bit in range(6)}

DECK = """* trimsweep code={code} temp={temps} vdd={vdds}
{header}
.temp {temp}
.include {netlist}
.include {root}/netlist/iref_core.spice
.include {root}/netlist/iref_macro.spice
* A tighter truncation error than the default 7: the start-up's turn-on and release stopped
* runs with 'Timestep too small'. At reltol 1e-4 two of 40 samples at ss and 0 C still stopped
* there near 9.4 us, and a code step at tt stopped the same way.
.options method=gear reltol=1e-5 trtol=3

{start}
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
{analyses}
rusage time tranpoints rejected traniter
.endc
.end
"""

START_UP = "* The core starts on the supply ramp."
FROM_STATE = """* Every node starts where the start-up run at 27 C left it, then the supply steps.
{state}"""
# One deck runs every temperature of a code, since every deck costs 3 to 4 CPU s outside its
# analyses. The .ic lines and the mismatch hold for each analysis.
ANALYSIS = """option temp={temp}
tran 2u {stop}u 0 {max_step}u
wrdata {record}.dat i(vout)"""


def header_text():
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    return "\n".join(line for line in text.split("\n") if not re.match(r"\.(temp|param vdd)\b", line))


def segment_ends(count, first):
    return [first + index * STEP_US for index in range(count)]


def stepped_pwl(levels, ends, ramp):
    """PWL points: the first level (on a ramp from 0 or from the start), then an edge to each further level."""
    points = [(0, 0), (RAMP_US, levels[0])] if ramp else [(0, levels[0])]
    for end, level in zip(ends, levels[1:]):
        points += [(end, points[-1][1]), (end + EDGE_US, level)]
    return " ".join(f"{time}u {level:g}" for time, level in points)


def state_lines(path):
    """The .ic lines that ngspice's wrnodev wrote, less the nodes that the deck's sources drive."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise MeasureError(f"trimsweep: no saved state in {path}") from None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        found = re.fullmatch(r"\.ic v\(([^()\s]+)\) = (\S+)", line.strip())
        try:
            value = float(found[2]) if found else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"trimsweep: {path}:{number}: unreadable state line")
        if found[1].lower() not in DRIVEN:
            lines.append(f".ic v({found[1]})={found[2]}")
    if not lines:
        raise MeasureError(f"trimsweep: no node voltages in {path}")
    return "\n".join(lines)


def run_point(folder, header, stem, code, temps, vdds, state=None):
    """IOUT at each temperature of temps and supply of vdds, in one deck at one code.

    Without a state the core starts on a supply ramp and the deck writes its end state to
    STEM_tTEMP.ic. With one, every node starts from it and the supply is up at once."""
    ramp = state is None
    name = f"{stem}_t{'_'.join(str(temp) for temp in temps)}"
    if ramp:
        first = START_US
    elif set(temps) == {TRIM_TEMP} and vdds[0] == TRIM_VDD:
        first = CODE_RELEASE_US
    else:
        first = RELEASE_US
    ends = segment_ends(len(vdds), first)
    codes = "\n".join(f"vcode{bit} code{bit} 0 pwl({stepped_pwl([vdd if code >> bit & 1 else 0 for vdd in vdds], ends, ramp)})"
                      for bit in range(6))
    analyses = "\n".join(ANALYSIS.format(temp=temp, stop=ends[-1], max_step=MAX_STEP_US, record=f"{stem}_t{temp}")
                         for temp in temps)
    if ramp:
        start = START_UP
        analyses += f"\nwrnodev {name}.ic"
    else:
        start = FROM_STATE.format(state=state)
    deck = DECK.format(code=code, temp=temps[0], temps=" ".join(str(temp) for temp in temps),
                       vdds=" ".join(f"{vdd:g}" for vdd in vdds), header=header,
                       netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, start=start,
                       supply=stepped_pwl(list(vdds), ends, ramp), codes=codes, analyses=analyses)
    run_deck(folder, name, deck, "trimsweep")
    found = {}
    for temp in temps:
        record = f"{stem}_t{temp}"
        times, currents = read_record(folder / f"{record}.dat")
        for index, (vdd, end) in enumerate(zip(vdds, ends)):
            found[(temp, vdd)] = point_current(times, currents, end, record, index)
    return name, found


def read_record(path):
    try:
        return read_columns(path, 1)
    except OSError:
        raise MeasureError(f"trimsweep: no record in {path}") from None
    except MeasureError as error:
        raise MeasureError(f"trimsweep: {error}") from None


def point_current(times, currents, end, name, index):
    """IOUT over the last 10 us of the segment that ends at end (us), checked against the 10 us
    that end 110 us earlier. The means come from the record, since with 20 us steps ngspice's
    own avg found no time point in a 10 us window."""
    stop = end * 1e-6
    # the record ends at the stop time, up to rounding
    if times[-1] < stop < times[-1] + 1e-12:
        stop = times[-1]
    try:
        current = time_mean(times, currents, (end - LATE_US) * 1e-6, stop)
        before = time_mean(times, currents, (end - EARLY_US[0]) * 1e-6, (end - EARLY_US[1]) * 1e-6)
    except MeasureError as error:
        raise MeasureError(f"trimsweep: segment {index} of {name}.dat: {error}") from None
    if current <= 0:
        raise MeasureError(f"trimsweep: IOUT of {current} in segment {index} of {name}.dat")
    if abs(before - current) > SETTLED * abs(current):
        raise MeasureError(f"trimsweep: IOUT has not settled in segment {index} of {name}.dat")
    return current


def in_range(codes):
    return sorted({code for code in codes if 0 <= code < CODES})


def main():
    folder, _, _ = signoff_paths("trimsweep")
    header = header_text()
    # The mismatch samples skip the neighbouring codes, whose figure only the nominal run reports.
    shifts = (0,) if os.environ.get("SIGNOFF_SEED") else (-1, 0, 1)
    grid = {}
    runs = []
    state = None

    def run(stem, code, temps, vdds):
        name, found = run_point(folder, header, stem, code, temps, vdds, state)
        runs.append(name)
        for (temp, vdd), current in found.items():
            grid[(code, temp, vdd)] = current
        return name

    def grid_run(code, temps):
        missing = {temp: tuple(vdd for vdd in VDDS if (code, temp, vdd) not in grid) for temp in temps}
        for vdds in dict.fromkeys(vdds for vdds in missing.values() if vdds):
            run(f"point_c{code}", code, [temp for temp in temps if missing[temp] == vdds], list(vdds))

    def trim_current(code):
        if (code, TRIM_TEMP, TRIM_VDD) not in grid:
            run(f"trim_c{code}", code, [TRIM_TEMP], [TRIM_VDD])
        return grid[(code, TRIM_TEMP, TRIM_VDD)]

    try:
        # start-up at the centre code, then every other run from its state
        start = run(f"start_c{CENTRE}", CENTRE, [TRIM_TEMP], [TRIM_VDD])
        state = state_lines(folder / f"{start}.ic")
        computed = computed_code(grid[(CENTRE, TRIM_TEMP, TRIM_VDD)], centre=CENTRE)

        # grid of the computed code at 27 C, then its neighbour at 1.08 V to confirm it
        for code in in_range(computed + shift for shift in shifts):
            grid_run(code, [TRIM_TEMP])
        code, trimmed = confirmed_code(computed, trim_current)

        wanted = in_range(code + shift for shift in shifts)
        for neighbour in wanted:
            grid_run(neighbour, [TRIM_TEMP])
        for neighbour in wanted:
            grid_run(neighbour, [temp for temp in TEMPS if temp != TRIM_TEMP])
    except MeasureError as error:
        sys.exit(str(error))

    grid = {point: current for point, current in grid.items() if point[0] in wanted}
    own = [current for (c, _, _), current in grid.items() if c == code]
    window = window_pct(own)
    sar_window = max(window_pct([i for (c, _, _), i in grid.items() if c == neighbour]) for neighbour in wanted)
    worst = max(((temp, vdd) for (c, temp, vdd) in grid if c == code),
                key=lambda point: abs(grid[(code, *point)] / TARGET_A - 1))
    print(f"code = {code}")
    print(f"computed_code = {computed}")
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
