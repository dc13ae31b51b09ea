"""tools/results_table.py: the worst figure of a corner, the miss mark, and bad input."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import results_table  # noqa: E402

CASES = ROOT / "tests" / "cases"
UP = {"name": "up", "max": 5, "unit": "us"}
DOWN = {"name": "down", "min": 50, "unit": "nA"}
BOTH = {"name": "both", "min": -0.25, "max": 0.25, "unit": "%"}
YIELD = {"name": "yield", "min": 0.95}


def test_worst_of_a_max_row_is_the_largest_in_either_order():
    values = results_table.load_values(CASES / "results_run")
    # tt lists 3 then 7, ss lists 9 then 2
    assert results_table.cells(UP, values) == ["7*", "9*", ""]


def test_worst_of_a_min_row_is_the_smallest_in_either_order():
    values = results_table.load_values(CASES / "results_run")
    # tt lists 60 then 40, ss lists 30 then 80
    assert results_table.cells(DOWN, values) == ["40*", "30*", ""]


def test_worst_of_a_two_sided_row_is_the_largest_magnitude():
    values = results_table.load_values(CASES / "results_run")
    # tt lists -0.3 then 0.2, ss lists 0.2 then -0.3
    assert results_table.cells(BOTH, values) == ["-0.3* (worst of 2 samples)"] * 2 + [""]


def test_met_figure_has_no_mark_and_a_mean_is_named():
    values = results_table.load_values(CASES / "results_run")
    assert results_table.cells({"name": "up", "max": 10}, values) == ["7", "9", ""]
    assert results_table.cells(YIELD, values) == ["", "", "0.9* (mean of 40 samples)"]


def test_limit_text():
    assert results_table.limit_text(BOTH) == "≥ -0.25, ≤ 0.25 %"
    assert results_table.limit_text({"name": "printed"}) == "printed"


def test_missing_run_fails():
    with pytest.raises(SystemExit):
        results_table.load_values(CASES / "no_such_run")


def test_garbled_value_fails():
    with pytest.raises(SystemExit):
        results_table.load_values(CASES / "results_garbled")


def test_a_row_without_figures_says_whether_its_bench_exists():
    benches = {"startup_slow", "tc"}
    assert results_table.missing_text({"name": "a", "figure": "startup_slow.settle_us"}, benches) == "no value"
    assert results_table.missing_text({"name": "b", "figure": "model.err_pct"}, benches) == "not built"
    assert results_table.missing_text({"name": "c"}, benches) == "not built"


def test_benches_of_the_project_configuration():
    benches = results_table.load_benches(ROOT / "signoff" / "iref.toml")
    assert {"macro", "trimsweep", "startup_slow"} <= benches
    assert "model" not in benches


def test_sources_name_extracted_and_schematic_blocks_of_our_own():
    cells = ["bmul", "stcell", "startup", "trimdac", "icomp"]
    # the kit's buffer is listed in the run but is not a block of ours
    assert results_table.bench_sources(CASES / "results_run", "macro", cells) == \
        "bmul, trimdac extracted; startup schematic"
    assert results_table.bench_sources(CASES / "results_run", "macro", ["startup"]) == "startup schematic"
    assert results_table.bench_sources(CASES / "results_run", "model", cells) == ""


def test_sources_that_differ_between_runs_fail():
    with pytest.raises(SystemExit):
        results_table.bench_sources(CASES / "results_mixed", "macro", ["bmul", "startup", "trimdac"])
