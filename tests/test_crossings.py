"""tools/crossings.py: rows of signoff sim's logs, stopped runs, and bad input."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases"
RUN = CASES / "crossings_run"
GARBLED = CASES / "crossings_garbled"


def test_met_row_keeps_figure_netlist_and_point():
    case = crossings.read_case(RUN, "tc", "ff_70C_1v08")
    assert case["exit"] == 0
    assert case["schematic"] == "startup, trimdac"
    assert case["rows"][0] == {"name": "tc_untrimmed", "status": "met", "netlist": "schematic",
                               "figure": "163.371 ppm/C", "where": "ff_70C_1v08"}


def test_missed_row_is_a_miss():
    row = crossings.read_case(RUN, "power", "ff_70C_1v08")["rows"][0]
    assert (row["status"], row["figure"]) == ("missed", "2.16 uW")


def test_stopped_run_gives_no_value_and_the_ngspice_message():
    case = crossings.read_case(RUN, "tc", "ss_0C_1v08")
    row = case["rows"][0]
    assert case["exit"] == 1
    assert (row["status"], row["figure"]) == ("stopped", "no value")
    assert row["where"].startswith("at ss_0C_1v08, ngspice: doAnalyses: TRAN:  Timestep too small")
    assert "see build" not in row["where"]


def test_limit_text_from_the_configuration():
    rows = crossings.load_rows(crossings.CONFIG)
    assert crossings.limit_text(rows["tc_untrimmed"]) == "at most 1000 ppm/C"
    assert crossings.limit_text(rows["startup_no_zero_state"]) == "at least 50 nA"


def test_table_lists_each_case_and_a_stopped_run_fails(tmp_path):
    out = tmp_path / "crossings.rst"
    code = crossings.main(["--logs", str(RUN), "--commit", "abc1234", "--benches", "tc",
                           "--corners", "ff_70C_1v08", "ss_0C_1v08", "--out", str(out)])
    text = out.read_text()
    assert code == 1
    assert "commit abc1234" in text
    assert "   * - ff_70C_1v08\n     - tc_untrimmed\n     - 163.371 ppm/C\n     - at most 1000 ppm/C\n     - met" in text
    assert "   * - ss_0C_1v08\n     - tc_untrimmed\n     - no value" in text


def test_all_met_passes(tmp_path):
    code = crossings.main(["--logs", str(RUN), "--commit", "abc1234", "--benches", "tc",
                           "--corners", "ff_70C_1v08", "--out", str(tmp_path / "out.rst")])
    assert code == 0


@pytest.mark.parametrize("bench,corner", [("tc", "ff_70C_1v08"), ("power", "ff_70C_1v08"),
                                          ("tc", "ss_0C_1v08"), ("line", "ff_70C_1v08")])
def test_garbled_or_missing_case_fails(bench, corner):
    # a garbled figure, no row at all, a garbled exit code, no log
    with pytest.raises(crossings.CrossingError):
        crossings.read_case(GARBLED, bench, corner)


def test_unknown_status_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_row("row tc_untrimmed, skipped: 163 ppm/C (at most 1000) at tt")


def test_main_exits_on_a_missing_case(tmp_path):
    with pytest.raises(SystemExit):
        crossings.main(["--logs", str(tmp_path), "--commit", "abc1234", "--benches", "tc",
                        "--corners", "ff_70C_1v08", "--out", str(tmp_path / "out.rst")])


def test_corner_line_and_unknown_corner():
    corners = crossings.load_entries(crossings.CONFIG, "corner")
    assert crossings.corner_line("ff_70C_1v32_rcwcs", corners["ff_70C_1v32_rcwcs"]) == [
        "ff_70C_1v32_rcwcs", "ff", "1.32 V", "70 C", "wcs"]
    assert crossings.corner_line("sf_27C_1v20", corners["sf_27C_1v20"])[4] == "typical"
    with pytest.raises(crossings.CrossingError):
        crossings.corner_line("xx_27C_1v20", corners.get("xx_27C_1v20"))


def test_exit_code_without_a_miss_fails(tmp_path):
    for name in ("tc.ff_70C_1v08.log", "power.ff_70C_1v08.log"):
        (tmp_path / name).write_text((RUN / name).read_text())
    (tmp_path / "tc.ff_70C_1v08.rc").write_text("2\n")
    (tmp_path / "power.ff_70C_1v08.rc").write_text("1\n")
    arguments = ["--logs", str(tmp_path), "--commit", "abc1234", "--corners", "ff_70C_1v08",
                 "--out", str(tmp_path / "out.rst"), "--benches"]
    assert crossings.main(arguments + ["power"]) == 0
    assert crossings.main(arguments + ["tc"]) == 1
