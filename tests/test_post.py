import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
import post  # noqa: E402

CASES = ROOT / "tests" / "cases"


def settle(case, tmp_path):
    shutil.copy(CASES / case, tmp_path / "trimdac_settle.dat")
    return post.trimdac_settle(tmp_path, 1.2)


# IOUT settles as 0.5 exp(-t / 1 us) after 20 us, itrim as 0.2 exp(-t / 2 us) after 60 us;
# vcas returns with 0.5 and 1 us (late) or 2 and 0.5 us (early) from 0.1 and 0.05 V

def test_settle_known_answers(tmp_path):
    figures = settle("trimdac_settle_late.dat", tmp_path)
    assert figures["out_settle_us"] == pytest.approx(math.log(500), abs=0.1)
    assert figures["trim_settle_us"] == pytest.approx(2 * math.log(200), abs=0.1)
    assert figures["vcas_settle_us"] == pytest.approx(math.log(0.05 / 0.0008), abs=0.1)
    assert figures["settle_us"] == pytest.approx(2 * math.log(200), abs=0.1)


def test_settle_vcas_worst_edge_in_either_order(tmp_path):
    figures = settle("trimdac_settle_early.dat", tmp_path)
    assert figures["vcas_settle_us"] == pytest.approx(2 * math.log(0.1 / 0.0008), abs=0.1)


def test_settle_garbled_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="columns"):
        settle("trimdac_settle_garbled.dat", tmp_path)


def test_settle_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        post.trimdac_settle(tmp_path, 1.2)


def write_pairs(path, times, *columns):
    with open(path, "w") as handle:
        for k, time in enumerate(times):
            handle.write(" ".join(f"{time:.9e} {column[k]:.9e}" for column in columns) + "\n")


def test_startstate_worst_copy_in_either_order(tmp_path):
    # copy a settles as exp(-t / 5 us), copy b as exp(-t / 10 us), both onto 100 nA
    times = [k * 0.5e-6 for k in range(601)]
    fast = [100e-9 * (1 - math.exp(-t / 5e-6)) for t in times]
    slow = [100e-9 * (1 - math.exp(-t / 10e-6)) for t in times]
    for first, second in ((fast, slow), (slow, fast)):
        write_pairs(tmp_path / "startstate.dat", times, first, second)
        figures = post.startstate(tmp_path, 1.2)
        assert figures["settle_us"] == pytest.approx(10 * math.log(10), abs=0.2)
        assert figures["final_na"] == pytest.approx(100, rel=1e-3)


def test_startstate_stuck_copy_reads_its_current(tmp_path):
    times = [k * 0.5e-6 for k in range(601)]
    running = [100e-9] * len(times)
    stuck = [2e-9] * len(times)
    write_pairs(tmp_path / "startstate.dat", times, running, stuck)
    assert post.startstate(tmp_path, 1.2)["final_na"] == pytest.approx(2, rel=1e-3)


def test_cellstep_ringing_and_missing_column(tmp_path):
    times = [140e-6 + k * 0.02e-6 for k in range(3001)]
    omega, zeta = 2 * math.pi * 1e6, 0.5
    damped = omega * math.sqrt(1 - zeta ** 2)
    gate = []
    for t in times:
        x = max(t - 150e-6, 0.0)
        share = 0.0 if t < 150e-6 else 1 - math.exp(-zeta * omega * x) * (
            math.cos(damped * x) + zeta / math.sqrt(1 - zeta ** 2) * math.sin(damped * x))
        gate.append(0.41 - 0.001 * share)
    iout = [100e-9 if t < 150e-6 else 99e-9 for t in times]
    write_pairs(tmp_path / "cellstep.dat", times, gate, iout)
    figures = post.cellstep(tmp_path, 1.2)
    assert figures["ringing_pct"] == pytest.approx(16.3, abs=0.3)
    assert figures["iout_shift_pct"] == pytest.approx(-1.0, abs=0.01)
    write_pairs(tmp_path / "cellstep.dat", times, gate)
    with pytest.raises(measure.MeasureError, match="columns"):
        post.cellstep(tmp_path, 1.2)
