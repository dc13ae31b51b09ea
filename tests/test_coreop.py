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
    assert drain_end(stcell, "g", "fb", "m6_") == [("x0", "nmos")]
    # the follower (gate fb, source g) is not M6
    # extracted element with drain and source swapped; the cascode (gate vb, pg to d5) is not M5
    assert drain_end(stcell, "vb", "d5", "m5_") == [("x2", "nmos")]
    assert drain_end(subckt_devices(TEXT, "bmul"), "vb", "vb", "") == [("xm4a_1", "nmos"), ("xm4b_1", "nmos")]
    # an extraction whose parallel M4 strings kept no inner names; M3 and the M2 cascode are not M4
    extracted = subckt_devices(""".subckt bmul vdd vss vb pb pd
X77 vb vb net_1_8_n61_56 vss sg13_lv_nmos w=0.5u l=5u
X98 net_21_24_n61_56 vb vb vss sg13_lv_nmos w=0.5u l=5u
X2 m3_8 vb m3_9 vss sg13_lv_nmos w=0.5u l=5u
X4 pd vb n2 vss sg13_lv_nmos w=2u l=1u
X5 vb pc c4 vdd sg13_lv_pmos w=4u l=2u
.ends bmul
""", "bmul")
    assert drain_end(extracted, "vb", "vb", "") == [("x77", "nmos"), ("x98", "nmos")]


def test_gated_devices_and_kinds():
    bmul = subckt_devices(TEXT, "bmul")
    assert gated(bmul, "vb") == [("xm4a_1", "nmos"), ("xm4a_2", "nmos"), ("xm4b_1", "nmos"), ("xm4b_2", "nmos")]
    assert gated(bmul, "pb") == [("xmp4_1", "pmos")]
    stcell = subckt_devices(TEXT, "stcell")
    assert len(gated(stcell, "vb")) == 3
    assert gated(stcell, "fb") == [("x5", "nmos")]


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
        drain_end(subckt_devices(TEXT, "stcell"), "g", "fb", "m7_")
    with pytest.raises(MeasureError):
        # M6 on its former gate
        drain_end(subckt_devices(TEXT, "stcell"), "fb", "fb", "m6_")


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


def test_fb_leg_cascodes_and_units():
    text = """.subckt trimdac vdd vss pg fb
X6 fb vcas dfb vdd sg13_lv_pmos w=0.3u l=1u
X7 dfb vcas fb vdd sg13_lv_pmos w=0.3u l=1u
X9 dfb pg vdd vdd sg13_lv_pmos w=0.5u l=20u
X10 d0 pg vdd vdd sg13_lv_pmos w=0.5u l=20u
X11 iout vcas d0 vdd sg13_lv_pmos w=0.3u l=1u
.ends trimdac
"""
    devices = subckt_devices(text, "trimdac")
    # both orientations of an extracted cascode; the output leg's cascode and unit are not taken
    assert drain_end(devices, "vcas", "fb", "dfb") == [("x6", "pmos"), ("x7", "pmos")]
    assert drain_end(devices, "pg", "dfb", "vdd") == [("x9", "pmos")]
