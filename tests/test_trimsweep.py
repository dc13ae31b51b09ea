import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from measure import MeasureError  # noqa: E402
import trimsweep  # noqa: E402
from trimsweep import VDDS, point_current, segment_ends, state_lines, stepped_pwl  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_supply_steps_at_the_segment_ends():
    assert segment_ends(3, 300) == [300, 500, 700]
    assert segment_ends(1, 300) == [300]
    assert stepped_pwl([1.08, 1.2, 1.32], [300, 500, 700], True) == "0u 0 10u 1.08 300u 1.08 302u 1.2 500u 1.2 502u 1.32"
    assert stepped_pwl([1.08, 1.2, 1.32], [200, 400, 600], False) == "0u 1.08 200u 1.08 202u 1.2 400u 1.2 402u 1.32"
    assert stepped_pwl([1.32, 1.08], [300, 500], True) == "0u 0 10u 1.32 300u 1.32 302u 1.08"
    assert stepped_pwl([0, 0], [300, 500], False) == "0u 0 300u 0 302u 0"
    assert stepped_pwl([1.08], [300], True) == "0u 0 10u 1.08"


def test_saved_state_leaves_out_driven_nodes():
    lines = state_lines(CASES / "trimsweep_state.ic").split("\n")
    assert lines == [".ic v(iout)=0.234285", ".ic v(xmacro.c5)=1.08", ".ic v(xmacro.xcore.vb)=0.41877",
                     ".ic v(xmacro.xcore.xstart.ka)=-1.2e-05"]


def test_missing_or_garbled_state_fails(tmp_path):
    with pytest.raises(MeasureError, match="no saved state"):
        state_lines(tmp_path / "none.ic")
    text = (CASES / "trimsweep_state.ic").read_text()
    for bad in (text.replace("= 0.41877", "= 0.41877?"), text.replace("= 0.41877", "= nan"),
                text.replace(".ic v(xmacro.xcore.vb)", ".ic xmacro.xcore.vb"), text + "garbage\n"):
        (tmp_path / "bad.ic").write_text(bad)
        with pytest.raises(MeasureError, match="unreadable state line"):
            state_lines(tmp_path / "bad.ic")
    (tmp_path / "empty.ic").write_text("* Intermediate Transient Solution\n.ic v(vdd) = 1.08\n")
    with pytest.raises(MeasureError, match="no node voltages"):
        state_lines(tmp_path / "empty.ic")


def record(ends, levels, kick=0.01, drift=0.0):
    """Times (s) and IOUT (A) every 2 us: each level with a kick that decays at 25 us after its
    segment starts, and a drift that falls linearly to 0 at the segment's end."""
    times, currents = [], []
    for step in range(ends[-1] // 2 + 1):
        time = 2 * step
        index = next(k for k, end in enumerate(ends) if time <= end)
        start = ends[index - 1] if index else 0
        shape = kick * math.exp(-(time - start) / 25) + drift * (ends[index] - time) / 100
        times.append(time * 1e-6)
        currents.append(levels[index] * (1 + shape))
    return times, currents


def write_record(path, times, currents):
    path.write_text("".join(f" {time:.10e}  {current:.10e} \n" for time, current in zip(times, currents)))


def fake_run(decks, ends, levels):
    def run(folder, name, deck, bench):
        decks[name] = deck
        for found in re.findall(r"^wrdata (\S+) i\(vout\)$", deck, re.M):
            write_record(folder / found, *record(ends, levels, kick=0))
        return "rusage"
    return run


def faked_decks(monkeypatch, ends, levels, decks=None):
    """The decks that run_point writes, by name, each answered by a record with these segments."""
    decks = {} if decks is None else decks
    monkeypatch.setattr(trimsweep, "run_deck", fake_run(decks, ends, levels))
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    return decks


def test_start_up_run_saves_its_end_state(tmp_path, monkeypatch):
    decks = faked_decks(monkeypatch, [300], [103e-9])
    name, found = trimsweep.run_point(tmp_path, "* header", "start_c32", 32, [27], [1.08])
    assert name == "start_c32_t27"
    assert found == {(27, 1.08): pytest.approx(103e-9, rel=1e-5)}
    deck = decks["start_c32_t27"]
    assert deck.startswith("* trimsweep code=32 temp=27 vdd=1.08\n")
    assert ".temp 27" in deck
    assert "vdd vdd 0 pwl(0u 0 10u 1.08)" in deck
    assert "vcode5 code5 0 pwl(0u 0 10u 1.08)" in deck
    assert "vcode4 code4 0 pwl(0u 0 10u 0)" in deck
    assert ".ic " not in deck
    assert ".options method=gear reltol=1e-5 trtol=3" in deck
    control = deck[deck.index(".control"):]
    assert control.index("option temp=27") < control.index("tran 2u 300u 0 20u") < control.index(
        "wrdata start_c32_t27.dat i(vout)") < control.index("wrnodev start_c32_t27.ic")
    assert "meas " not in control
    assert "stop when" not in control and "resume" not in control


def test_grid_run_starts_from_the_state_and_steps_the_supply(tmp_path, monkeypatch):
    decks = faked_decks(monkeypatch, [300, 500, 700], [101e-9, 102e-9, 99e-9])
    name, found = trimsweep.run_point(tmp_path, "* header", "point_c5", 5, [0, 70], VDDS, ".ic v(a)=1")
    assert name == "point_c5_t0_70"
    assert found == {(temp, vdd): pytest.approx(current, rel=1e-5) for temp in (0, 70)
                     for vdd, current in zip(VDDS, (101e-9, 102e-9, 99e-9))}
    deck = decks["point_c5_t0_70"]
    assert deck.startswith("* trimsweep code=5 temp=0 70 vdd=1.08 1.2 1.32\n")
    assert ".temp 0" in deck
    assert ".ic v(a)=1" in deck
    assert ".options method=gear reltol=1e-5 trtol=3" in deck
    assert "vdd vdd 0 pwl(0u 1.08 300u 1.08 302u 1.2 500u 1.2 502u 1.32)" in deck
    # code 5 is 000101
    assert "vcode0 code0 0 pwl(0u 1.08 300u 1.08 302u 1.2 500u 1.2 502u 1.32)" in deck
    assert "vcode1 code1 0 pwl(0u 0 300u 0 302u 0 500u 0 502u 0)" in deck
    assert "vcode2 code2 0 pwl(0u 1.08 300u 1.08 302u 1.2 500u 1.2 502u 1.32)" in deck
    assert "uic" not in deck
    assert "wrnodev" not in deck and "stop when" not in deck
    control = deck[deck.index(".control"):]
    analyses = ["option temp=0", "tran 2u 700u 0 20u", "wrdata point_c5_t0.dat i(vout)",
                "option temp=70", "tran 2u 700u 0 20u", "wrdata point_c5_t70.dat i(vout)",
                "rusage time tranpoints rejected traniter", ".endc"]
    assert [line for line in control.split("\n") if line in analyses] == analyses


def test_run_at_27_c_releases_for_a_shorter_time(tmp_path, monkeypatch):
    decks = faked_decks(monkeypatch, [150], [101e-9])
    _, found = trimsweep.run_point(tmp_path, "* header", "trim_c30", 30, [27], [1.08], ".ic v(a)=1")
    assert found == {(27, 1.08): pytest.approx(101e-9, rel=1e-5)}
    assert "vdd vdd 0 pwl(0u 1.08)" in decks["trim_c30_t27"]
    assert "tran 2u 150u 0 20u" in decks["trim_c30_t27"]
    faked_decks(monkeypatch, [300], [101e-9], decks)
    trimsweep.run_point(tmp_path, "* header", "trim_c30", 30, [0], [1.08], ".ic v(a)=1")
    assert "tran 2u 300u 0 20u" in decks["trim_c30_t0"]
    # a deck that holds 27 C and another temperature releases for the longer time
    trimsweep.run_point(tmp_path, "* header", "trim_c30", 30, [27, 70], [1.08], ".ic v(a)=1")
    assert "tran 2u 300u 0 20u" in decks["trim_c30_t27_70"]
    # and so does one at 27 C that starts at another supply than the saved state's
    faked_decks(monkeypatch, [300, 500], [101e-9, 102e-9], decks)
    trimsweep.run_point(tmp_path, "* header", "point_c30", 30, [27], [1.2, 1.32], ".ic v(a)=1")
    assert "vdd vdd 0 pwl(0u 1.2 300u 1.2 302u 1.32)" in decks["point_c30_t27"]
    assert "tran 2u 500u 0 20u" in decks["point_c30_t27"]


ENDS = [300, 500, 700]


def test_each_segment_reads_its_own_current():
    times, currents = record(ENDS, [99.58e-9, 99.82e-9, 100.1e-9])
    assert point_current(times, currents, 300, "case", 0) == pytest.approx(99.58e-9, rel=1e-5)
    assert point_current(times, currents, 500, "case", 1) == pytest.approx(99.82e-9, rel=1e-5)
    assert point_current(times, currents, 700, "case", 2) == pytest.approx(100.1e-9, rel=1e-5)


def test_mean_is_over_the_last_10_us():
    # a drift of 1% per 100 us leaves 0.05% in the mean of the last 10 us
    times, currents = record([300], [100e-9], kick=0, drift=0.002)
    assert point_current(times, currents, 300, "case", 0) == pytest.approx(100e-9 * (1 + 0.002 * 0.05), rel=1e-7)


def test_unsettled_segment_fails():
    # 1.15% above the end 110 us before it
    times, currents = record(ENDS, [100e-9] * 3, drift=0.01)
    with pytest.raises(MeasureError, match="not settled in segment 2 of case.dat"):
        point_current(times, currents, 700, "case", 2)


def test_settle_check_looks_110_us_back():
    times, currents = record([300], [100e-9], kick=0)
    early = [current * (1.005 if 180e-6 <= time <= 190e-6 else 1) for time, current in zip(times, currents)]
    with pytest.raises(MeasureError, match="not settled"):
        point_current(times, early, 300, "case", 0)
    earlier = [current * (1.005 if time < 178e-6 else 1) for time, current in zip(times, currents)]
    assert point_current(times, earlier, 300, "case", 0) == pytest.approx(100e-9)
    # an excursion of either sign counts
    low = [current * (0.995 if 180e-6 <= time <= 190e-6 else 1) for time, current in zip(times, currents)]
    with pytest.raises(MeasureError, match="not settled"):
        point_current(times, low, 300, "case", 0)


def test_missing_short_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no record"):
        trimsweep.read_record(tmp_path / "none.dat")
    (tmp_path / "bad.dat").write_text(" 0.0 1e-7 \n 1e-6 nan? \n")
    with pytest.raises(MeasureError, match="bad.dat:2"):
        trimsweep.read_record(tmp_path / "bad.dat")
    times, currents = record(ENDS, [100e-9] * 3)
    with pytest.raises(MeasureError, match="segment 2 of case.dat"):
        point_current(times[:300], currents[:300], 700, "case", 2)
    with pytest.raises(MeasureError, match="segment 1 of case.dat"):
        point_current(times, [math.nan if 450e-6 < time < 480e-6 else current
                              for time, current in zip(times, currents)], 500, "case", 1)
    with pytest.raises(MeasureError, match="IOUT of -1"):
        point_current(times, [-current for current in currents], 500, "case", 1)


class FakeMacro:
    """Stands in for ngspice: IOUT from a made-up mirror, read off each deck's title line, and
    saved as a record whose segments end where the deck's stop time puts them."""

    def __init__(self, current, drift=None):
        self.current = current
        self.drift = drift or {}
        self.runs = []
        self.decks = {}

    def __call__(self, folder, name, deck, bench):
        self.decks[name] = deck
        title = re.fullmatch(r"\* trimsweep code=(\d+) temp=([\d ]+) vdd=([\d. ]+)", deck.split("\n", 1)[0])
        code, temps = int(title[1]), [int(temp) for temp in title[2].split()]
        points = [(code, float(vdd)) for vdd in title[3].split()]
        self.runs.append((name, temps, points))
        if "wrnodev" in deck:
            (folder / f"{name}.ic").write_text(".ic v(vdd) = 1.08\n.ic v(xmacro.xcore.vb) = 0.41877\n")
        stop = int(re.search(r"^tran 2u (\d+)u", deck, re.M)[1])
        ends = [stop - trimsweep.STEP_US * (len(points) - 1 - index) for index in range(len(points))]
        analyses = re.findall(r"^option temp=(\d+)\ntran .*\nwrdata (\S+)\.dat i\(vout\)$", deck, re.M)
        assert [int(temp) for temp, _ in analyses] == temps
        for temp, record_name in analyses:
            levels = [self.current(code, int(temp), vdd) for code, vdd in points]
            write_record(folder / f"{record_name}.dat",
                         *record(ends, levels, kick=0, drift=self.drift.get(record_name, 0.0)))
        return "rusage"


def run_main(tmp_path, monkeypatch, current, seed, drift=None):
    fake = FakeMacro(current, drift)
    monkeypatch.setattr(trimsweep, "run_deck", fake)
    (tmp_path / "header.spice").write_text(".temp 0\n.param vdd=1.08\n* header\n")
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path)):
        monkeypatch.setenv(name, str(value))
    if seed:
        monkeypatch.setenv("SIGNOFF_SEED", "7")
    else:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    return fake


def figures(text):
    return dict(line.split(" = ") for line in text.strip().split("\n"))


def linear(unit, tilt=0.0):
    # 71 + code units, 1% up at 1.32 V and tilt % per 10 C away from 27 C
    return lambda code, temp, vdd: (71 + code) * unit * (1 + (vdd - 1.08) / 24) * (1 + tilt * (temp - 27) / 1000)


def names(fake):
    return [run[0] for run in fake.runs]


def test_sample_runs_five_times_and_reports_its_code(tmp_path, monkeypatch, capsys):
    fake = run_main(tmp_path, monkeypatch, linear(1.03e-9, tilt=-1.0), seed=True)
    trimsweep.main()
    found = figures(capsys.readouterr().out)
    assert names(fake) == ["start_c32_t27", "point_c26_t27", "trim_c27_t27", "point_c26_t0_70"]
    assert fake.runs[1][2] == [(26, 1.08), (26, 1.2), (26, 1.32)]
    assert fake.runs[2][2] == [(27, 1.08)]
    assert fake.runs[3][1:] == ([0, 70], [(26, 1.08), (26, 1.2), (26, 1.32)])
    assert found["code"] == "26" and found["computed_code"] == "26" and found["runs"] == "4"
    assert float(found["trimmed_na"]) == pytest.approx(99.91, abs=1e-3)
    # 70 C reads 4.3% low, the worst at 1.08 V
    assert (found["worst_temp"], found["worst_vdd"]) == ("70", "1.08")
    assert float(found["window_pct"]) == pytest.approx(100 * (1 - 97 * 1.03 * 0.957 / 100), abs=1e-3)
    assert float(found["i_0c_132_na"]) == pytest.approx(97 * 1.03 * 1.01 * 1.027, abs=1e-3)
    assert "window_sar_pct" not in found and found["pass"] == "1"


def test_nominal_run_reports_the_neighbours_too(tmp_path, monkeypatch, capsys):
    fake = run_main(tmp_path, monkeypatch, linear(1e-9), seed=False)
    trimsweep.main()
    found = figures(capsys.readouterr().out)
    assert names(fake) == (["start_c32_t27"] + [f"point_c{code}_t27" for code in (28, 29, 30)]
                           + [f"point_c{code}_t0_70" for code in (28, 29, 30)])
    assert found["code"] == "29" and found["runs"] == "7"
    assert float(found["window_pct"]) == pytest.approx(1.0, abs=1e-3)
    # code 30 is one unit up and 1% up at 1.32 V
    assert float(found["window_sar_pct"]) == pytest.approx(100 * (101 * 1.01 / 100 - 1), abs=1e-3)


def test_failing_window_reports_no_pass(tmp_path, monkeypatch, capsys):
    run_main(tmp_path, monkeypatch, linear(1e-9, tilt=-2.0), seed=True)
    trimsweep.main()
    found = figures(capsys.readouterr().out)
    assert float(found["window_pct"]) == pytest.approx(8.6, abs=1e-3) and found["pass"] == "0"


def test_confirmed_neighbour_gets_its_own_grid_at_27_c(tmp_path, monkeypatch, capsys):
    # 0.6 unit extra from code 29 on: the arithmetic from code 32 points at 28, but 29 lies nearer
    fake = run_main(tmp_path, monkeypatch, lambda code, temp, vdd: (71 + code + (0.6 if code >= 29 else 0)) * 1e-9,
                    seed=True)
    trimsweep.main()
    found = figures(capsys.readouterr().out)
    assert found["computed_code"] == "28" and found["code"] == "29"
    assert names(fake) == ["start_c32_t27", "point_c28_t27", "trim_c29_t27", "point_c29_t27", "point_c29_t0_70"]
    assert fake.runs[3][2] == [(29, 1.2), (29, 1.32)]
    assert float(found["i_27c_108_na"]) == pytest.approx(100.6, abs=1e-3)


def test_target_below_the_computed_code_asks_for_the_lower_neighbour(tmp_path, monkeypatch, capsys):
    # code 26 reads 0.3 unit heavy, so the target lies below it
    fake = run_main(tmp_path, monkeypatch, lambda code, temp, vdd: (71 + code + (0.3 if code == 26 else 0)) * 1.03e-9,
                    seed=True)
    trimsweep.main()
    found = figures(capsys.readouterr().out)
    assert names(fake) == ["start_c32_t27", "point_c26_t27", "trim_c25_t27", "point_c26_t0_70"]
    assert found["code"] == "26" and float(found["trimmed_na"]) == pytest.approx(100.219, abs=1e-3)


@pytest.mark.parametrize("unit, message", [(0.5e-9, "computed code 129 lies outside 0 to 63"),
                                           (2e-9, "computed code -21 lies outside 0 to 63")])
def test_computed_code_out_of_range_fails_the_sample(tmp_path, monkeypatch, unit, message):
    fake = run_main(tmp_path, monkeypatch, linear(unit), seed=True)
    with pytest.raises(SystemExit, match=message):
        trimsweep.main()
    assert names(fake) == ["start_c32_t27"]


@pytest.mark.parametrize("code", [0, 63])
def test_end_codes_still_trim(tmp_path, monkeypatch, capsys, code):
    fake = run_main(tmp_path, monkeypatch, linear(100e-9 / (71 + code)), seed=False)
    trimsweep.main()
    assert figures(capsys.readouterr().out)["code"] == str(code)
    # the neighbour beyond the end is never run
    assert not any(run[2][0][0] in (-1, 64) for run in fake.runs)


def test_confirmation_two_codes_off_fails_the_sample(tmp_path, monkeypatch):
    # top bit 4 units heavy: code 32 reads high and the arithmetic lands 4 codes short
    fake = run_main(tmp_path, monkeypatch, lambda code, temp, vdd: (71 + code + (4 if code >= 32 else 0)) * 1e-9,
                    seed=True)
    with pytest.raises(SystemExit, match="code 25 computed, but the step to code 26 points at code 29"):
        trimsweep.main()
    assert names(fake) == ["start_c32_t27", "point_c25_t27", "trim_c26_t27"]


def test_unsettled_point_fails_the_sample(tmp_path, monkeypatch):
    run_main(tmp_path, monkeypatch, linear(1e-9), seed=True, drift={"point_c29_t27": 0.01})
    with pytest.raises(SystemExit, match="not settled in segment 0 of point_c29_t27.dat"):
        trimsweep.main()


def test_missing_state_fails_the_sample(tmp_path, monkeypatch):
    fake = run_main(tmp_path, monkeypatch, linear(1e-9), seed=True)
    monkeypatch.setattr(trimsweep, "run_deck", lambda folder, name, deck, bench: fake(folder, name, deck.replace(
        "wrnodev start_c32_t27.ic\n", ""), bench))
    with pytest.raises(SystemExit, match="no saved state"):
        trimsweep.main()


def test_unsettled_point_at_70_c_names_its_own_record(tmp_path, monkeypatch):
    run_main(tmp_path, monkeypatch, linear(1e-9), seed=True, drift={"point_c29_t70": 0.01})
    with pytest.raises(SystemExit, match="not settled in segment 0 of point_c29_t70.dat"):
        trimsweep.main()


def test_computed_centre_code_releases_its_27_c_grid_at_1_2_v_for_the_longer_time(tmp_path, monkeypatch, capsys):
    fake = run_main(tmp_path, monkeypatch, linear(100e-9 / 103), seed=True)
    trimsweep.main()
    assert figures(capsys.readouterr().out)["code"] == "32"
    assert names(fake) == ["start_c32_t27", "point_c32_t27", "trim_c31_t27", "point_c32_t0_70"]
    assert fake.runs[1][2] == [(32, 1.2), (32, 1.32)]
    assert fake.decks["point_c32_t27"].count("tran 2u 500u 0 20u") == 1
