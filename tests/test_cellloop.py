import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from cellloop import probe_deck, probe_subckt  # noqa: E402
from measure import MeasureError  # noqa: E402

CELL = """.subckt stcell vdd vss vb pg fb g
X0 fb g m6_1 vss sg13_lv_nmos ad=1.36p pd=8.68u
+ as=1.36p ps=8.68u w=4u l=1u
X1 m6_1 g fb vss sg13_lv_nmos w=4u l=1u
X2 m6_1 g vp vss sg13_lv_nmos w=4u l=1u
X3 vdd fb g vss sg13_lv_nmos w=0.5u l=10u
X4 fb g cap_cmim l=20u w=20u
C0 fb vss 1f
.ends stcell
"""


def test_probe_moves_only_m6_drain_ends():
    probe = probe_subckt(CELL).split("\n")
    assert probe[0] == ".subckt stcell_probe vdd vss vb pg fb g d6"
    assert probe[1].startswith("X0 d6 g m6_1 vss")
    assert probe[2] == "+ as=1.36p ps=8.68u w=4u l=1u"
    assert probe[3].startswith("X1 m6_1 g d6 vss")
    # the rest of M6, the follower, the capacitor and the wiring keep fb
    assert probe[4].startswith("X2 m6_1 g vp")
    assert probe[5].startswith("X3 vdd fb g")
    assert probe[6].startswith("X4 fb g cap_cmim")
    assert probe[7] == "C0 fb vss 1f"
    assert probe[-1] == ".ends stcell_probe"


def test_probe_without_cell_or_m6_fails():
    with pytest.raises(MeasureError):
        probe_subckt(CELL.replace("stcell", "other"))
    # the former cell, M6 a diode on fb
    former = CELL.replace("X0 fb g m6_1", "X0 fb fb m6_1").replace("X1 m6_1 g fb", "X1 m6_1 fb fb")
    with pytest.raises(MeasureError, match="no element with gate g"):
        probe_subckt(former)


SETTLED = """tran_iout = 1.0185e-07
hold_pb = 0.4492362
guess_vb = 0.5710982
guess_pg = 0.706557
hold_fb = 0.7826916
guess_g = 0.4146877
"""


def test_probe_deck_holds_the_settled_voltages():
    deck, iout = probe_deck("* header", "cells.spice", ".subckt stcell_probe\n.ends", SETTLED)
    assert iout == pytest.approx(101.85e-9)
    lines = deck.split("\n")
    assert "vpb pb 0 0.4492362" in lines
    assert "vpd pd 0 0.4492362" in lines
    assert "vdrain lead 0 0.7826916" in lines
    assert "vfb fbhold 0 0.7826916" in lines
    assert ".nodeset v(vb)=0.5710982 v(pg)=0.706557 v(g)=0.4146877" in lines
    assert "vsup vdd 0 {vdd}" in lines


def test_probe_deck_without_a_settled_voltage_fails():
    with pytest.raises(MeasureError, match="guess_g"):
        probe_deck("", "", "", SETTLED.replace("guess_g = 0.4146877\n", ""))
    with pytest.raises(MeasureError, match="not a number"):
        probe_deck("", "", "", SETTLED.replace("0.7826916", "nan?"))
