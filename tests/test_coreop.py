import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from coreop import drain_end, gated, leak_pct, parse_values, subckt_devices  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TEXT = (CASES / "coreop_cells.spice").read_text()


def test_drain_end_elements_in_both_netlist_styles():
    stcell = subckt_devices(TEXT, "stcell")
    assert drain_end(stcell, "fb", "fb", "m6_") == [("x0", "nmos")]
    # extracted element with drain and source swapped; the cascode (gate vb, pg to d5) is not M5
    assert drain_end(stcell, "vb", "d5", "m5_") == [("x2", "nmos")]
    assert drain_end(subckt_devices(TEXT, "bmul"), "vb", "vb", "m4_") == [("xm4_1", "nmos")]


def test_gated_devices_and_kinds():
    bmul = subckt_devices(TEXT, "bmul")
    assert gated(bmul, "vb") == [("xm4_1", "nmos"), ("xm4_2", "nmos")]
    assert gated(bmul, "pb") == [("xmp4_1", "pmos")]
    assert len(gated(subckt_devices(TEXT, "stcell"), "vb")) == 3


def test_leak_share_of_the_branch():
    assert leak_pct([1e-9], 99e-9) == pytest.approx(1.0)
    assert leak_pct([0.5e-9, 1.5e-9], 98e-9) == pytest.approx(2.0)
    # a factor of two in the leakage is not lost
    assert leak_pct([2e-9], 98e-9) == pytest.approx(2.0)


def test_no_branch_current_fails():
    with pytest.raises(MeasureError):
        leak_pct([1e-12], 0.0)


def test_missing_block_or_stack_fails():
    with pytest.raises(MeasureError):
        subckt_devices(TEXT, "trimdac")
    with pytest.raises(MeasureError):
        drain_end(subckt_devices(TEXT, "stcell"), "fb", "fb", "m7_")


def test_values_missing_or_garbled_fail():
    assert parse_values("a = 1.5e-3\nb = 2\n", ["a", "b"]) == {"a": 1.5e-3, "b": 2.0}
    with pytest.raises(MeasureError):
        parse_values("a = 1.5e-3\n", ["a", "b"])
    with pytest.raises(MeasureError):
        parse_values("a = garbage\n", ["a"])


def test_stopped_run_is_caught():
    from spice_run import stopped
    assert stopped("doAnalyses: TRAN:  Timestep too small; time = 4.4e-06", 0)
    assert stopped("Error: no such vector iout\n", 0)
    assert stopped("point_late = 1e-7\n", 1)
    assert not stopped("point_late = 1e-7\n", 0)
