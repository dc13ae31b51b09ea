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
