import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from measure import MeasureError  # noqa: E402
from trimsweep import point_current, segment_ends, supply_pwl  # noqa: E402


def test_supply_steps_at_the_segment_ends():
    assert segment_ends(3) == [400, 600, 800]
    assert supply_pwl([1.08, 1.2, 1.32]) == "0u 0 10u 1.08 400u 1.08 402u 1.2 600u 1.2 602u 1.32"
    assert supply_pwl([1.32, 1.08]) == "0u 0 10u 1.32 400u 1.32 402u 1.08"
    assert supply_pwl([0, 0]) == "0u 0 10u 0 400u 0 402u 0"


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
