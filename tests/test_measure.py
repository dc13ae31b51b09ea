import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def columns(name, count=1):
    return measure.read_columns(CASES / name, count)


# box method

def test_box_linear_rise_is_500_ppm():
    temps, currents = columns("tc_linear.dat")
    assert measure.box_ppm(temps, currents) == pytest.approx(500, rel=1e-6)


def test_box_falling_and_reversed_give_the_same():
    temps, currents = columns("tc_linear.dat")
    falling = list(reversed(currents))
    assert measure.box_ppm(temps, falling) == pytest.approx(500, rel=1e-6)
    assert measure.box_ppm(list(reversed(temps)), currents) == pytest.approx(500, rel=1e-6)


def test_box_bowl_uses_the_whole_span():
    temps = [0, 35, 70]
    currents = [100e-9, 98e-9, 100e-9]
    mean = sum(currents) / 3
    assert measure.box_ppm(temps, currents) == pytest.approx(2e-9 / (mean * 70) * 1e6)


def test_box_short_sweep_fails():
    with pytest.raises(MeasureError, match="does not reach"):
        measure.box_ppm(*columns("tc_short.dat"))


def test_box_garbled_file_fails():
    with pytest.raises(MeasureError):
        columns("tc_garbled.dat")


def test_box_negative_current_fails():
    with pytest.raises(MeasureError, match="not positive"):
        measure.box_ppm([0, 35, 70], [1e-7, -1e-9, 1e-7])


# line regulation

def test_line_known_answer():
    vdds, currents = columns("line_rising.dat")
    assert measure.line_pct_per_v(vdds, currents) == pytest.approx(2.5 / 0.24, rel=1e-6)


def test_line_falling_gives_the_same():
    vdds, currents = columns("line_rising.dat")
    assert measure.line_pct_per_v(vdds, list(reversed(currents))) == pytest.approx(2.5 / 0.24, rel=1e-6)


def test_line_without_nominal_point_fails():
    with pytest.raises(MeasureError, match="no positive current at 1.2"):
        measure.line_pct_per_v(*columns("line_no_nominal.dat"))


# start-up time

def exponential(tau, delay=0.0, stop=100e-6, points=2001, final=100e-9):
    times = [stop * k / (points - 1) for k in range(points)]
    return times, [0.0 if t < delay else final * (1 - math.exp(-(t - delay) / tau)) for t in times]


def test_t90_of_an_exponential():
    times, currents = exponential(5e-6)
    assert measure.t90_us(times, currents) == pytest.approx(5 * math.log(10), rel=2e-3)


def test_t90_counts_a_delay():
    times, currents = exponential(5e-6, delay=20e-6)
    assert measure.t90_us(times, currents) == pytest.approx(20 + 5 * math.log(10), rel=2e-3)


def test_t90_from_a_later_start():
    times, currents = exponential(5e-6, delay=20e-6)
    assert measure.t90_us(times, currents, start=10e-6) == pytest.approx(10 + 5 * math.log(10), rel=2e-3)


def test_t90_unsettled_record_fails():
    times, currents = exponential(200e-6)
    with pytest.raises(MeasureError, match="not settled"):
        measure.t90_us(times, currents)


def test_t90_dead_circuit_fails():
    times = [k * 1e-6 for k in range(50)]
    with pytest.raises(MeasureError, match="not positive"):
        measure.t90_us(times, [0.0] * 50)


# trim range and step

UNIT = 100e-9 / 102.5


def test_trim_range_of_an_ideal_mirror():
    down, up, step = measure.trim_range([UNIT * (71 + code) for code in range(64)])
    assert down == pytest.approx(31.5 / 102.5 * 100)
    assert up == pytest.approx(31.5 / 102.5 * 100)
    assert step == pytest.approx(100 / 102.5)


def test_trim_step_finds_a_wide_msb_step_and_not_a_negative_one():
    currents = [UNIT * (71 + code + (1.5 if code >= 32 else 0)) for code in range(64)]
    down, up, step = measure.trim_range(currents)
    centre = (currents[0] + currents[-1]) / 2
    assert step == pytest.approx(2.5 * UNIT / centre * 100)
    currents = [UNIT * (71 + code - (1.5 if code >= 32 else 0)) for code in range(64)]
    assert measure.trim_range(currents)[2] == pytest.approx(UNIT / ((currents[0] + currents[-1]) / 2) * 100)


def test_trim_range_up_and_down_are_not_swapped():
    currents = [UNIT * (60 + code) for code in range(64)]
    down, up, _ = measure.trim_range(currents)
    assert down == pytest.approx(up)
    currents = [UNIT * (71 + 1.2 * code) for code in range(64)]
    down, up, _ = measure.trim_range(currents)
    centre = (currents[0] + currents[-1]) / 2
    assert down == pytest.approx((centre - currents[0]) / centre * 100)
    assert up == pytest.approx((currents[-1] - centre) / centre * 100)


def test_trim_range_missing_code_fails():
    with pytest.raises(MeasureError, match="64"):
        measure.trim_range([UNIT * (71 + code) for code in range(63)])


# code search and window

def search(dac, target=100e-9):
    """The bench's search on a made-up mirror: the centre code, then the computed code and both neighbours."""
    computed = measure.computed_code(dac(32), target)
    return computed, measure.confirmed_code(computed, dac, target)


def table(currents):
    return lambda code: currents[code]


def test_search_on_a_linear_mirror_lands_on_the_nearest_code():
    dac = lambda code: (71 + code) * 1.03e-9  # noqa: E731
    assert search(dac) == (26, (26, pytest.approx(99.91e-9)))
    dac = lambda code: (71 + code) * 1e-9  # noqa: E731
    assert search(dac, 100.4e-9) == (29, (29, pytest.approx(100e-9)))
    assert search(dac, 100.6e-9) == (30, (30, pytest.approx(101e-9)))
    assert search(dac, 78e-9) == (7, (7, pytest.approx(78e-9)))


def test_search_takes_the_nearer_neighbour_of_a_bent_mirror():
    # 0.6 unit extra from code 29 on: the arithmetic from code 32 points at 28, but 29 lies nearer
    dac = lambda code: (71 + code + (0.6 if code >= 29 else 0)) * 1e-9  # noqa: E731
    assert search(dac) == (28, (29, pytest.approx(100.6e-9)))
    # the same on the other side, the computed code above the target
    currents = {28: 99.8e-9, 29: 100.7e-9, 30: 101.7e-9}
    assert measure.confirmed_code(29, table(currents)) == (28, pytest.approx(99.8e-9))
    currents = {28: 99.2e-9, 29: 100.3e-9, 30: 101.3e-9}
    assert measure.confirmed_code(29, table(currents)) == (29, pytest.approx(100.3e-9))


def test_computed_code_outside_the_range_fails():
    with pytest.raises(MeasureError, match="computed code 129 lies outside"):
        measure.computed_code((71 + 32) * 0.5e-9)
    with pytest.raises(MeasureError, match="computed code -21 lies outside"):
        measure.computed_code((71 + 32) * 2e-9)
    assert measure.computed_code((71 + 32) * 100e-9 / (71 + 63)) == 63
    assert measure.computed_code((71 + 32) * 100e-9 / 71) == 0


def test_target_beyond_the_end_code_fails():
    with pytest.raises(MeasureError, match="beyond code 63"):
        measure.confirmed_code(63, table({62: 98.3e-9, 63: 99.3e-9}))
    with pytest.raises(MeasureError, match="beyond code 0"):
        measure.confirmed_code(0, table({0: 100.7e-9, 1: 101.7e-9}))


def test_target_within_half_a_step_of_the_end_code_is_met():
    assert measure.confirmed_code(63, table({62: 98.7e-9, 63: 99.7e-9})) == (63, pytest.approx(99.7e-9))
    assert measure.confirmed_code(0, table({0: 100.3e-9, 1: 101.3e-9})) == (0, pytest.approx(100.3e-9))
    assert measure.confirmed_code(63, table({62: 99.5e-9, 63: 100.5e-9})) == (62, pytest.approx(99.5e-9))


def test_confirmation_two_codes_away_fails():
    # top bit 4 units heavy: code 32 reads high and the arithmetic lands 4 codes short
    dac = lambda code: (71 + code + (4 if code >= 32 else 0)) * 1e-9  # noqa: E731
    with pytest.raises(MeasureError, match="code 25 computed, but the step to code 26 points at code 29"):
        search(dac)
    # lower half 4 units heavy: the arithmetic lands 4 codes long
    dac = lambda code: (71 + code + (4 if code < 32 else 0)) * 1e-9  # noqa: E731
    with pytest.raises(MeasureError, match="code 29 computed, but the step to code 28 points at code 25"):
        search(dac)
    with pytest.raises(MeasureError, match="points at code 31"):
        measure.confirmed_code(29, table({29: 98e-9, 30: 99e-9}))


def test_search_on_a_falling_mirror_fails():
    with pytest.raises(MeasureError, match="falls"):
        measure.confirmed_code(29, table({28: 101e-9, 29: 100.5e-9, 30: 99.5e-9}))
    with pytest.raises(MeasureError, match="falls"):
        measure.confirmed_code(29, table({28: 99e-9, 29: 99.5e-9, 30: 99.5e-9}))


def test_search_on_a_dead_or_garbled_point_fails():
    for value in (float("nan"), -100e-9, 0.0, "1e-7?", None):
        with pytest.raises(MeasureError, match="gave"):
            measure.computed_code(value)
        with pytest.raises(MeasureError, match="gave"):
            measure.confirmed_code(29, table({28: 99e-9, 29: value, 30: 101e-9}))
        with pytest.raises(MeasureError, match="gave"):
            measure.confirmed_code(29, table({28: 99e-9, 29: 99.6e-9, 30: value}))


def test_confirmation_asks_for_the_code_and_one_neighbour():
    asked = []

    def dac(code):
        asked.append(code)
        return (71 + code) * 1e-9

    assert measure.confirmed_code(29, dac, 100.3e-9) == (29, pytest.approx(100e-9))
    assert asked == [29, 30]
    asked.clear()
    assert measure.confirmed_code(29, dac, 99.6e-9) == (29, pytest.approx(100e-9))
    assert asked == [29, 28]


def test_window_picks_the_worst_side():
    assert measure.window_pct([92e-9, 100e-9, 107e-9]) == pytest.approx(8.0)
    assert measure.window_pct([107e-9, 100e-9, 92e-9]) == pytest.approx(8.0)
    assert measure.window_pct([93e-9, 108.5e-9]) == pytest.approx(8.5)


# SAR trim error of the macro bench

def macro_trace(delivered, forced=100e-9, done_at=650e-6, stop=900e-6, points=1801):
    times = [stop * k / (points - 1) for k in range(points)]
    done = [1.2 if t >= done_at else 0.0 for t in times]
    iout = [0.0 if t < done_at else delivered for t in times]
    iforce = [forced] * points
    return times, iout, iforce, done


def test_trim_error_known_answer_both_signs():
    for delivered in (101e-9, 99e-9):
        error, rise = measure.trim_error_pct(*macro_trace(delivered), threshold=0.6)
        assert error == pytest.approx(1.0)
        assert rise == pytest.approx(650e-6, abs=1e-6)


def test_trim_error_ignores_dense_samples_of_a_short_dip():
    times, iout, iforce, done = macro_trace(101e-9)
    # 0.02 us at 50 nA inside the last bit, sampled 199 times
    dip = [(640.1e-6 + k * 1e-10, 0.0, 50e-9, 0.0) for k in range(1, 200)]
    edges = [(640.1e-6, 0.0, 100e-9, 0.0), (640.12e-6 + 1e-12, 0.0, 100e-9, 0.0)]
    rows = sorted(list(zip(times, iout, iforce, done)) + dip + edges)
    times, iout, iforce, done = (list(column) for column in zip(*rows))
    error, _ = measure.trim_error_pct(times, iout, iforce, done, threshold=0.6)
    assert error == pytest.approx(1.04, abs=0.02)


def test_trim_error_without_done_fails():
    times, iout, iforce, done = macro_trace(100e-9)
    with pytest.raises(MeasureError, match="never rises"):
        measure.trim_error_pct(times, iout, iforce, [0.0] * len(times), 0.6)


def test_trim_error_short_record_fails():
    with pytest.raises(MeasureError, match="too soon"):
        measure.trim_error_pct(*macro_trace(100e-9, done_at=850e-6), threshold=0.6)


# time mean

def test_time_mean_of_a_ramp():
    times = [0.0, 0.5, 2.0]
    values = [0.0, 0.5, 2.0]
    assert measure.time_mean(times, values, 0.5, 1.5) == pytest.approx(1.0)
    assert measure.time_mean(times, values, 0.25, 0.75) == pytest.approx(0.5)


def test_time_mean_weights_time_not_samples():
    dip = [0.5 + k * 1e-6 for k in range(100)]
    times = [0.0, 0.5 - 1e-9] + dip + [0.5 + 100e-6, 1.0]
    values = [100.0, 100.0] + [0.0] * 100 + [100.0, 100.0]
    # the 100 samples at zero cover 0.1 ms of the 1 s window
    assert measure.time_mean(times, values, 0.0, 1.0) == pytest.approx(99.99, abs=1e-3)


def test_time_mean_outside_the_record_fails():
    with pytest.raises(MeasureError, match="outside"):
        measure.time_mean([0.0, 1.0], [1.0, 1.0], 0.5, 1.5)


def test_time_mean_garbled_input_fails():
    with pytest.raises(MeasureError, match="not a number"):
        measure.time_mean([0.0, 1.0], [1.0, float("nan")], 0.0, 1.0)
    with pytest.raises(MeasureError, match="backwards"):
        measure.time_mean([0.0, 1.0, 0.5], [1.0, 1.0, 1.0], 0.0, 0.5)
    with pytest.raises(MeasureError, match="length"):
        measure.time_mean([0.0, 0.5, 1.0], [1.0, 1.0], 0.0, 1.0)


# data files

def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "two.dat"
    path.write_text(" 0 1 0 2\n 1 1 1 2\n")
    with pytest.raises(MeasureError, match="columns"):
        measure.read_columns(path, 1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        measure.read_columns(tmp_path / "absent.dat", 1)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(MeasureError, match="no data"):
        measure.read_columns(path, 1)


# settling, peak and time constant

def test_overshoot_record_known_answers():
    times, currents = columns("startup_overshoot.dat")
    assert measure.peak_ratio(times, currents) == pytest.approx(3.0, rel=1e-4)
    assert measure.settle_us(times, currents) == pytest.approx(10 + 30 * math.log(20), abs=0.05)
    assert measure.tau_us(times, currents) == pytest.approx(30, rel=0.01)


def test_overshoot_record_first_crossing_is_early():
    times, currents = columns("startup_overshoot.dat")
    assert measure.t90_us(times, currents) == pytest.approx(3.0, abs=0.01)


def test_settle_from_below_and_from_a_later_start():
    times, currents = exponential(10e-6, delay=5e-6, stop=200e-6)
    assert measure.settle_us(times, currents) == pytest.approx(5 + 10 * math.log(10), abs=0.1)
    assert measure.settle_us(times, currents, start=20e-6) == pytest.approx(
        5 + 10 * math.log(10) - 20, abs=0.1)
    assert measure.tau_us(times, currents) == pytest.approx(10, rel=0.01)


def test_settle_is_zero_when_never_outside():
    times = [k * 1e-6 for k in range(20)]
    assert measure.settle_us(times, [100e-9] * 20) == 0.0


def test_peak_early_or_late_is_found():
    times = [k * 1e-6 for k in range(20)]
    early = [100e-9] * 20
    early[2] = 180e-9
    late = [100e-9] * 20
    late[15] = 130e-9
    assert measure.peak_ratio(times, early) == pytest.approx(1.8)
    assert measure.peak_ratio(times, late) == pytest.approx(1.3)
    assert measure.peak_ratio(times, late, start=16e-6) == pytest.approx(1.0)


def test_settle_late_glitch_counts():
    times = [k * 1e-6 for k in range(20)]
    currents = [100e-9] * 20
    currents[18] = 150e-9
    assert measure.settle_us(times, currents) == pytest.approx(18.8, abs=0.01)
    currents[18] = 50e-9
    assert measure.settle_us(times, currents) == pytest.approx(18.8, abs=0.01)


def test_settle_bad_inputs_fail():
    times = [k * 1e-6 for k in range(20)]
    with pytest.raises(MeasureError, match="not positive"):
        measure.settle_us(times, [-1e-9] * 20)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.settle_us(times, [1e-7] * 20, start=30e-6)
    with pytest.raises(MeasureError, match="not a number"):
        measure.peak_ratio(times, [float("nan")] * 20)
    with pytest.raises(MeasureError, match="differ in length"):
        measure.peak_ratio(times, [1e-7] * 19)


def test_tau_without_an_approach_fails():
    times = [k * 1e-6 for k in range(20)]
    with pytest.raises(MeasureError, match="fewer than 5"):
        measure.tau_us(times, [100e-9] * 20)


# supply events

def test_supply_up_after_a_brownout():
    times = [k * 1e-6 for k in range(11)]
    vdds = [0, 1.2, 1.2, 1.2, 0.4, 0.4, 0.8, 1.2, 1.2, 1.2, 1.2]
    assert measure.supply_up_at(times, vdds, 1.2) == pytest.approx(6.997e-6, rel=1e-6)


def test_supply_ramp_known_answer():
    times = [k * 100e-6 for k in range(13)]
    vdds = [min(1.08, 1.08 * t / 1e-3) for t in times]
    assert measure.supply_up_at(times, vdds, 1.08) == pytest.approx(0.999e-3, rel=1e-6)


def test_supply_low_at_the_end_or_flat_fails():
    times = [k * 1e-6 for k in range(5)]
    with pytest.raises(MeasureError, match="below"):
        measure.supply_up_at(times, [1.2, 1.2, 1.2, 1.2, 0.4], 1.2)
    with pytest.raises(MeasureError, match="never ramps"):
        measure.supply_up_at(times, [1.2] * 5, 1.2)


def second_order(zeta, start, stop, step_at, initial, final, points=4000):
    """Step response of a second-order loop with natural frequency 1 MHz, sampled uniformly."""
    omega = 2 * math.pi * 1e6
    damped = omega * math.sqrt(1 - zeta ** 2)
    times, values = [], []
    for k in range(points):
        t = start + (stop - start) * k / (points - 1)
        if t < step_at:
            share = 0.0
        else:
            x = t - step_at
            share = 1 - math.exp(-zeta * omega * x) * (math.cos(damped * x) + zeta / math.sqrt(1 - zeta ** 2) * math.sin(damped * x))
        values.append(initial + (final - initial) * share)
        times.append(t)
    return times, values


def test_step_ringing_of_a_known_loop_in_both_directions():
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))  # 16.3%
    times, rising = second_order(0.5, 140e-6, 200e-6, 150e-6, 0.30, 0.31)
    assert measure.step_ringing_pct(times, rising, 150e-6) == pytest.approx(expected, rel=0.01)
    times, falling = second_order(0.5, 140e-6, 200e-6, 150e-6, 0.41, 0.40)
    assert measure.step_ringing_pct(times, falling, 150e-6) == pytest.approx(expected, rel=0.01)
    # lighter damping overshoots more, and the figure tells the two apart
    times, light = second_order(0.2, 140e-6, 200e-6, 150e-6, 0.41, 0.40)
    assert measure.step_ringing_pct(times, light, 150e-6) == pytest.approx(52.7, rel=0.01)


def test_step_ringing_under_a_slow_drift():
    # the inner loop rings by 16.3%, and a slow outer loop then moves the value on by twice the step
    times, fast = second_order(0.5, 140e-6, 300e-6, 150e-6, 0.41, 0.40)
    drifting = [v - (0.02 * (1 - math.exp(-(t - 150e-6) / 40e-6)) if t >= 150e-6 else 0.0) for t, v in zip(times, fast)]
    figure = measure.step_ringing_pct(times, drifting, 150e-6)
    assert 13 < figure < 17


def test_step_that_only_creeps_reads_zero():
    times = [k * 1e-6 for k in range(100)]
    values = [0.3 if t < 50e-6 else 0.31 - 0.01 * math.exp(-(t - 50e-6) / 5e-6) for t in times]
    assert measure.step_ringing_pct(times, values, 50e-6) == pytest.approx(0.0, abs=1e-9)


def test_step_missing_flat_or_garbled_fails():
    times = [k * 1e-6 for k in range(100)]
    with pytest.raises(measure.MeasureError):
        measure.step_ringing_pct(times, [0.3] * 100, 50e-6)
    with pytest.raises(measure.MeasureError):
        measure.step_ringing_pct(times, [0.3 + 0.01 * (t > 50e-6) for t in times], 200e-6)
    with pytest.raises(measure.MeasureError):
        measure.step_ringing_pct(times, [float("nan")] * 100, 50e-6)
    with pytest.raises(measure.MeasureError):
        measure.step_ringing_pct(times, [0.3] * 99, 50e-6)


def two_pole(gain, first, second, freqs):
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in freqs]


def test_phase_margin_of_known_loops():
    freqs = [10 ** (k / 40) for k in range(0, 361)]  # 1 Hz to 1 GHz
    # 100 with poles at 1 kHz and 100 kHz: |T| = 1 near 79 kHz, PM about 52 degrees
    ratios = two_pole(100, 1e3, 1e5, freqs)
    margin, crossing = measure.phase_margin_deg(freqs, ratios)
    low, high = 1e4, 1e6
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(100, 1e3, 1e5, [middle])[0]) > 1 else (low, middle)
    assert crossing == pytest.approx(low, rel=0.01)
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e5))
    assert margin == pytest.approx(expected, abs=0.3)
    # a second pole ten times further out leaves far more margin, and the figure tells them apart
    wide, _ = measure.phase_margin_deg(freqs, two_pole(100, 1e3, 1e6, freqs))
    assert wide > margin + 20


def test_phase_margin_of_a_loop_that_starts_negative():
    # T = -8 / (1 + s / p): crossing at p * sqrt(63), where T sits 82.8 degrees from -1
    freqs = [10 ** (k / 40) for k in range(0, 321)]
    ratios = [-8 / (1 + 1j * f / 1e4) for f in freqs]
    margin, crossing = measure.phase_margin_deg(freqs, ratios)
    assert crossing == pytest.approx(1e4 * math.sqrt(63), rel=0.01)
    assert margin == pytest.approx(math.degrees(math.atan(math.sqrt(63))), abs=0.3)


def test_phase_margin_without_crossing_or_garbled_fails():
    freqs = [10 ** (k / 40) for k in range(0, 161)]
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.phase_margin_deg(freqs, [0.5 / (1 + 1j * f / 1e3) for f in freqs])
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.phase_margin_deg(freqs, [complex(float("nan"), 0)] * len(freqs))
    with pytest.raises(measure.MeasureError, match="increasing"):
        measure.phase_margin_deg(freqs[::-1], two_pole(100, 1e3, 1e5, freqs[::-1]))
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.phase_margin_deg(freqs, two_pole(100, 1e3, 1e5, freqs)[:-1])
