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


def test_supply_marks_the_measuring_windows():
    assert stepped_pwl([1.08, 1.2], [300, 500], False, marks=True) == (
        "0u 1.08 180u 1.08 190u 1.08 290u 1.08 300u 1.08 302u 1.2 380u 1.2 390u 1.2 490u 1.2")
    assert stepped_pwl([1.08], [150], False, marks=True) == "0u 1.08 30u 1.08 40u 1.08 140u 1.08"
    assert stepped_pwl([1.08], [300], True, marks=True) == "0u 0 10u 1.08 180u 1.08 190u 1.08 290u 1.08"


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


def fake_log(values):
    return "".join(f"point_early{k} = {value}\npoint_iout{k} = {value}\n" for k, value in enumerate(values))


def test_start_up_run_saves_its_end_state(tmp_path, monkeypatch):
    decks = {}
    monkeypatch.setattr(trimsweep, "run_deck", lambda folder, name, deck, bench: decks.setdefault(name, deck)
                        and fake_log(["1.03e-07"]))
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    found = trimsweep.run_point(tmp_path, "* header", "start_c32_t27", 32, 27, [1.08])
    assert found == {1.08: pytest.approx(103e-9)}
    deck = decks["start_c32_t27"]
    assert deck.startswith("* trimsweep code=32 temp=27 vdd=1.08\n")
    assert ".temp 27" in deck
    assert "vdd vdd 0 pwl(0u 0 10u 1.08 180u 1.08 190u 1.08 290u 1.08)" in deck
    assert "vcode5 code5 0 pwl(0u 0 10u 1.08)" in deck
    assert "vcode4 code4 0 pwl(0u 0 10u 0)" in deck
    assert ".ic " not in deck
    assert ".options method=gear reltol=1e-5 trtol=3" in deck
    control = deck[deck.index(".control"):]
    assert control.index("tran 2u 300u 0 20u") < control.index("wrnodev start_c32_t27.ic") < control.index(
        "meas tran iout0 avg i(vout) from=290u to=300u")
    assert "meas tran early0 avg i(vout) from=180u to=190u" in control
    assert "stop when" not in control and "resume" not in control


def test_grid_run_starts_from_the_state_and_steps_the_supply(tmp_path, monkeypatch):
    decks = {}
    monkeypatch.setattr(trimsweep, "run_deck", lambda folder, name, deck, bench: decks.setdefault(name, deck)
                        and fake_log(["1.01e-07", "1.02e-07", "0.99e-07"]))
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    found = trimsweep.run_point(tmp_path, "* header", "point_c5_t0", 5, 0, VDDS, ".ic v(a)=1")
    assert found == {1.08: pytest.approx(101e-9), 1.2: pytest.approx(102e-9), 1.32: pytest.approx(99e-9)}
    deck = decks["point_c5_t0"]
    assert ".temp 0" in deck
    assert ".ic v(a)=1" in deck
    assert ".options method=gear reltol=1e-5 trtol=3" in deck
    assert ("vdd vdd 0 pwl(0u 1.08 180u 1.08 190u 1.08 290u 1.08 300u 1.08 302u 1.2 380u 1.2 390u 1.2 490u 1.2 "
            "500u 1.2 502u 1.32 580u 1.32 590u 1.32 690u 1.32)") in deck
    # code 5 is 000101
    assert "vcode0 code0 0 pwl(0u 1.08 300u 1.08 302u 1.2 500u 1.2 502u 1.32)" in deck
    assert "vcode1 code1 0 pwl(0u 0 300u 0 302u 0 500u 0 502u 0)" in deck
    assert "vcode2 code2 0 pwl(0u 1.08 300u 1.08 302u 1.2 500u 1.2 502u 1.32)" in deck
    assert "tran 2u 700u 0 20u" in deck and "uic" not in deck
    assert "wrnodev" not in deck and "stop when" not in deck
    assert "meas tran early0 avg i(vout) from=180u to=190u" in deck
    assert "meas tran early1 avg i(vout) from=380u to=390u" in deck
    assert "meas tran iout2 avg i(vout) from=690u to=700u" in deck
    assert "wrdata point_c5_t0.dat i(vout)" in deck
    assert deck.index("echo \"point_iout2") < deck.index("rusage time tranpoints rejected traniter") < deck.index(".endc")


def test_run_at_27_c_releases_for_a_shorter_time(tmp_path, monkeypatch):
    decks = {}
    monkeypatch.setattr(trimsweep, "run_deck", lambda folder, name, deck, bench: decks.setdefault(name, deck)
                        and fake_log(["1.01e-07"]))
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    trimsweep.run_point(tmp_path, "* header", "trim_c30", 30, 27, [1.08], ".ic v(a)=1")
    trimsweep.run_point(tmp_path, "* header", "trim_c30_t0", 30, 0, [1.08], ".ic v(a)=1")
    assert "vdd vdd 0 pwl(0u 1.08 30u 1.08 40u 1.08 140u 1.08)" in decks["trim_c30"]
    assert "tran 2u 150u 0 20u" in decks["trim_c30"]
    assert "meas tran early0 avg i(vout) from=30u to=40u" in decks["trim_c30"]
    assert "tran 2u 300u 0 20u" in decks["trim_c30_t0"]


LOG = """point_early0 = 9.96075E-08
point_iout0 = 9.95833E-08
point_early1 = 9.96609E-08
point_iout1 = 9.98167E-08
point_early2 = 1.0E-07
point_iout2 = 0.5E-07
"""


def test_each_segment_reads_its_own_current():
    assert point_current(LOG, "case", 0) == pytest.approx(99.5833e-9)
    assert point_current(LOG, "case", 1) == pytest.approx(99.8167e-9)


def test_unsettled_segment_fails():
    with pytest.raises(MeasureError, match="not settled in segment 2"):
        point_current(LOG, "case", 2)


def test_missing_or_garbled_current_fails():
    with pytest.raises(MeasureError):
        point_current(LOG, "case", 3)
    with pytest.raises(MeasureError):
        point_current(LOG.replace("9.98167E-08", "nan?"), "case", 1)
    with pytest.raises(MeasureError):
        point_current(LOG.replace("9.98167E-08", "nan"), "case", 1)
    with pytest.raises(MeasureError):
        point_current(LOG.replace("9.96609E-08", "-9.96609E-08").replace("9.98167E-08", "-9.98167E-08"), "case", 1)
    with pytest.raises(MeasureError):
        point_current("point_iout0 = 1e-7\n", "case", 0)


class FakeMacro:
    """Stands in for ngspice: IOUT from a made-up mirror, read off each deck's title line."""

    def __init__(self, current):
        self.current = current
        self.runs = []

    def __call__(self, folder, name, deck, bench):
        title = re.fullmatch(r"\* trimsweep code=(\d+) temp=(\d+) vdd=([\d. ]+)", deck.split("\n", 1)[0])
        code, temp = int(title[1]), int(title[2])
        points = [(code, float(vdd)) for vdd in title[3].split()]
        self.runs.append((name, temp, points))
        if "wrnodev" in deck:
            (folder / f"{name}.ic").write_text(".ic v(vdd) = 1.08\n.ic v(xmacro.xcore.vb) = 0.41877\n")
        return fake_log([f"{self.current(code, temp, vdd):.6e}" for code, vdd in points])


def run_main(tmp_path, monkeypatch, current, seed):
    fake = FakeMacro(current)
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
    assert names(fake) == ["start_c32_t27", "point_c26_t27", "trim_c27", "point_c26_t0", "point_c26_t70"]
    assert fake.runs[1][2] == [(26, 1.08), (26, 1.2), (26, 1.32)]
    assert fake.runs[2][2] == [(27, 1.08)]
    assert found["code"] == "26" and found["computed_code"] == "26" and found["runs"] == "5"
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
    assert names(fake) == ["start_c32_t27"] + [f"point_c{code}_t{temp}" for temp in (27, 0, 70) for code in (28, 29, 30)]
    assert found["code"] == "29" and found["runs"] == "10"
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
    assert names(fake) == ["start_c32_t27", "point_c28_t27", "trim_c29", "point_c29_t0", "point_c29_t27", "point_c29_t70"]
    assert fake.runs[4][2] == [(29, 1.2), (29, 1.32)]
    assert float(found["i_27c_108_na"]) == pytest.approx(100.6, abs=1e-3)


def test_target_below_the_computed_code_asks_for_the_lower_neighbour(tmp_path, monkeypatch, capsys):
    # code 26 reads 0.3 unit heavy, so the target lies below it
    fake = run_main(tmp_path, monkeypatch, lambda code, temp, vdd: (71 + code + (0.3 if code == 26 else 0)) * 1.03e-9,
                    seed=True)
    trimsweep.main()
    found = figures(capsys.readouterr().out)
    assert names(fake) == ["start_c32_t27", "point_c26_t27", "trim_c25", "point_c26_t0", "point_c26_t70"]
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
    assert not any(run[1] == 27 and run[2][0][0] in (-1, 64) for run in fake.runs)


def test_confirmation_two_codes_off_fails_the_sample(tmp_path, monkeypatch):
    # top bit 4 units heavy: code 32 reads high and the arithmetic lands 4 codes short
    fake = run_main(tmp_path, monkeypatch, lambda code, temp, vdd: (71 + code + (4 if code >= 32 else 0)) * 1e-9,
                    seed=True)
    with pytest.raises(SystemExit, match="code 25 computed, but the step to code 26 points at code 29"):
        trimsweep.main()
    assert names(fake) == ["start_c32_t27", "point_c25_t27", "trim_c26"]


def test_unsettled_point_fails_the_sample(tmp_path, monkeypatch):
    fake = run_main(tmp_path, monkeypatch, linear(1e-9), seed=True)
    monkeypatch.setattr(trimsweep, "run_deck", lambda *args: fake(*args).replace("point_iout2 = 1.0", "point_iout2 = 0.9"))
    with pytest.raises(SystemExit, match="not settled in segment 2 of point_c29_t27.log"):
        trimsweep.main()


def test_missing_state_fails_the_sample(tmp_path, monkeypatch):
    fake = run_main(tmp_path, monkeypatch, linear(1e-9), seed=True)
    monkeypatch.setattr(trimsweep, "run_deck", lambda folder, name, deck, bench: fake(folder, name, deck.replace(
        "wrnodev start_c32_t27.ic\n", ""), bench))
    with pytest.raises(SystemExit, match="no saved state"):
        trimsweep.main()
