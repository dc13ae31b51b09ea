"""Figures of the IREF100N benches, computed from the data that the decks write."""
import bisect
import math

TARGET_A = 100e-9
CODES = 64


class MeasureError(ValueError):
    pass


def _clean(name, values, count=2):
    values = [float(value) for value in values]
    if len(values) < count:
        raise MeasureError(f"{name}: {len(values)} points, at least {count} needed")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{name}: a value is not a number")
    return values


def _series(name, times, values, count=10):
    """A record of samples in time order: both columns clean and of one length."""
    times = _clean(name, times, count)
    values = _clean(name, values, count)
    if len(times) != len(values):
        raise MeasureError(f"{name}: times and values differ in length")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{name}: time is not increasing")
    return times, values


def box_ppm(temps, currents, low=0.0, high=70.0):
    """Box-method temperature coefficient, (Imax - Imin) / (Imean * (high - low)), in ppm/C."""
    temps = _clean("box", temps, 3)
    currents = _clean("box", currents, 3)
    if len(temps) != len(currents):
        raise MeasureError("box: temperatures and currents differ in length")
    if min(temps) > low or max(temps) < high:
        raise MeasureError(f"box: the sweep {min(temps)}..{max(temps)} C does not reach {low}..{high} C")
    if min(currents) <= 0:
        raise MeasureError("box: a current is not positive")
    mean = sum(currents) / len(currents)
    return (max(currents) - min(currents)) / (mean * (high - low)) * 1e6


def line_pct_per_v(vdds, currents, nominal=1.2):
    """(max - min of I) / I(nominal) / (supply span), in %/V."""
    vdds = _clean("line", vdds, 3)
    currents = _clean("line", currents, 3)
    if len(vdds) != len(currents):
        raise MeasureError("line: supplies and currents differ in length")
    at_nominal = [current for vdd, current in zip(vdds, currents) if abs(vdd - nominal) < 1e-6]
    if not at_nominal or at_nominal[0] <= 0:
        raise MeasureError(f"line: no positive current at {nominal} V")
    return (max(currents) - min(currents)) / at_nominal[0] / (max(vdds) - min(vdds)) * 100


def t90_us(times, currents, start=0.0, settle=0.05):
    """First time after start at which I reaches 90% of its final value, in us from start.

    The final value is the last sample. It must lie within `settle` of the value at nine tenths
    of the record, so that a current still rising is not taken as final."""
    times, currents = _series("t90", times, currents)
    final = currents[-1]
    if final <= 0:
        raise MeasureError("t90: the final current is not positive")
    late = times[0] + 0.9 * (times[-1] - times[0])
    earlier = next(current for time, current in zip(times, currents) if time >= late)
    if abs(earlier - final) > settle * final:
        raise MeasureError("t90: the current has not settled at the end of the record")
    level = 0.9 * final
    for k in range(1, len(times)):
        if times[k] >= start and currents[k] >= level:
            if currents[k - 1] >= level or times[k - 1] < start:
                return max(times[k] - start, 0.0) * 1e6
            share = (level - currents[k - 1]) / (currents[k] - currents[k - 1])
            return (times[k - 1] + share * (times[k] - times[k - 1]) - start) * 1e6
    raise MeasureError("t90: the current never reaches 90% of its final value")


def _record(name, times, currents, start):
    times, currents = _series(name, times, currents)
    # ngspice drops the sample at 0 s in a uic run, so the record may begin just after start
    if not 0 <= start < times[-1]:
        raise MeasureError(f"{name}: start {start:g} s lies outside the record")
    final = currents[-1]
    if final <= 0:
        raise MeasureError(f"{name}: the final current is not positive")
    return times, currents, final


def settle_us(times, currents, start=0.0, band=0.1):
    """Time after start from which I stays within +-band of its final value (the last sample), in us."""
    times, currents, final = _record("settle", times, currents, start)
    limit = band * final
    outside = [k for k in range(len(times)) if times[k] >= start and abs(currents[k] - final) > limit]
    if not outside:
        return 0.0
    k = outside[-1]
    # interpolate where the error returns into the band
    error0, error1 = abs(currents[k] - final), abs(currents[k + 1] - final)
    share = (error0 - limit) / (error0 - error1) if error0 != error1 else 1.0
    return (times[k] + share * (times[k + 1] - times[k]) - start) * 1e6


def peak_ratio(times, currents, start=0.0):
    """Largest I after start over the final value (the last sample)."""
    times, currents, final = _record("peak", times, currents, start)
    return max(current for time, current in zip(times, currents) if time >= start) / final


def tau_us(times, currents, start=0.0, high=0.2, low=0.01):
    """Time constant of the approach to the final value, in us.

    A straight line is fitted to ln|I - final| over the samples after the last time the error
    exceeded `high`, while it still exceeds `low` of the final value."""
    times, currents, final = _record("tau", times, currents, start)
    errors = [abs(current - final) / final for current in currents]
    first = max((k for k in range(len(times)) if times[k] >= start and errors[k] > high), default=None)
    if first is None:
        first = next(k for k in range(len(times)) if times[k] >= start)
    points = [(times[k], math.log(errors[k])) for k in range(first + 1, len(times)) if errors[k] > low]
    if len(points) < 5:
        raise MeasureError("tau: fewer than 5 samples on the approach to the final value")
    mean_t = sum(t for t, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    spread = sum((t - mean_t) ** 2 for t, _ in points)
    slope = sum((t - mean_t) * (y - mean_y) for t, y in points) / spread
    if slope >= 0:
        raise MeasureError("tau: the error does not decay")
    return -1e6 / slope


def step_ringing_pct(times, values, step_at, turn=0.005):
    """Rebound after the first extreme of a step response over the excursion to it, in %.

    For a second-order loop the ratio equals the overshoot, whatever slower settling follows,
    so a slow outer loop that keeps moving the final value does not hide the ringing of a fast
    inner one. The first extreme is where the response first turns back by more than `turn`
    of its excursion; a response that never turns back reads 0."""
    times, values = _series("step", times, values)
    before = [k for k, time in enumerate(times) if time < step_at]
    after = [k for k, time in enumerate(times) if time >= step_at]
    if not before or len(after) < 10:
        raise MeasureError(f"step: the record does not hold the step at {step_at:g} s")
    initial = values[before[-1]]
    scale = max(abs(value) for value in values)
    moved = max(abs(values[k] - initial) for k in after)
    if moved <= 1e-6 * scale:
        raise MeasureError("step: the response does not move")
    direction = 1.0 if values[max(after, key=lambda k: abs(values[k] - initial))] > initial else -1.0

    extreme = None
    for k in after:
        excursion = direction * (values[k] - initial)
        if extreme is None or excursion > extreme[1]:
            extreme = (k, excursion)
        elif extreme[1] > 0 and extreme[1] - excursion > turn * extreme[1]:
            break
    else:
        return 0.0
    k_extreme, excursion = extreme
    rebound = max(direction * (values[k_extreme] - values[k]) for k in after if k > k_extreme)
    return max(rebound, 0.0) / excursion * 100


def phase_margin_deg(freqs, ratios):
    """Phase margin and unity-gain frequency of a return ratio T(f), with 1 + T = 0 the critical point.

    The margin is the angle between T and -1 where |T| last falls through 1 (interpolated on
    log f), so that a loop crossing more than once is judged at its highest crossing. It holds
    for a loop whose T starts negative as well, as one does whose open part alone is unstable."""
    freqs = _clean("phase margin", freqs, 10)
    if len(ratios) != len(freqs) or not all(math.isfinite(abs(r)) for r in ratios):
        raise MeasureError("phase margin: the return ratio is missing or not a number")
    if any(later <= earlier for earlier, later in zip(freqs, freqs[1:])) or freqs[0] <= 0:
        raise MeasureError("phase margin: the frequencies are not positive and increasing")
    falls = [k for k in range(len(freqs) - 1) if abs(ratios[k]) >= 1 > abs(ratios[k + 1])]
    if not falls:
        raise MeasureError("phase margin: |T| never falls through 1 in the sweep")
    k = falls[-1]
    share = math.log(abs(ratios[k])) / (math.log(abs(ratios[k])) - math.log(abs(ratios[k + 1])))
    crossing = math.exp(math.log(freqs[k]) + share * (math.log(freqs[k + 1]) - math.log(freqs[k])))
    low, high = (math.atan2(r.imag, r.real) for r in (ratios[k], ratios[k + 1]))
    step = high - low
    step -= 2 * math.pi * round(step / (2 * math.pi))
    phase = low + share * step
    phase -= 2 * math.pi * round(phase / (2 * math.pi))
    return 180.0 - abs(math.degrees(phase)), crossing


def supply_up_at(times, vdds, vdd, share=0.999):
    """Time at which the supply last comes up to `share` of vdd and stays there."""
    times = _clean("supply", times, 2)
    vdds = _clean("supply", vdds, 2)
    if len(times) != len(vdds):
        raise MeasureError("supply: columns differ in length")
    level = share * vdd
    if vdds[-1] < level:
        raise MeasureError(f"supply: VDD ends at {vdds[-1]:g} V, below {level:g} V")
    below = [k for k, value in enumerate(vdds) if value < level]
    if not below:
        raise MeasureError("supply: VDD never ramps")
    k = below[-1]
    share_of_step = (level - vdds[k]) / (vdds[k + 1] - vdds[k])
    return times[k] + share_of_step * (times[k + 1] - times[k])


def trim_range(currents):
    """Range down, range up and largest step of the 64 codes, in % of the range centre."""
    currents = _clean("trim", currents, CODES)
    if len(currents) != CODES:
        raise MeasureError(f"trim: {len(currents)} codes, {CODES} expected")
    centre = (currents[0] + currents[-1]) / 2
    if centre <= 0:
        raise MeasureError("trim: the range centre is not positive")
    down = (centre - currents[0]) / centre * 100
    up = (currents[-1] - centre) / centre * 100
    step = max(high - low for low, high in zip(currents, currents[1:])) / centre * 100
    return down, up, step


def _nearest_int(value):
    return math.floor(value + 0.5)


def _positive(code, current):
    try:
        value = float(current)
    except (TypeError, ValueError):
        raise MeasureError(f"search: code {code} gave {current!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"search: code {code} gave {value}")
    return value


def computed_code(centre_current, target=TARGET_A, centre=32, base=71, codes=CODES):
    """Code that the linear mirror, (base + code) units, puts nearest the target.

    The current at the centre code gives the unit. A code outside the range fails."""
    unit = _positive(centre, centre_current) / (base + centre)
    code = _nearest_int(target / unit - base)
    if not 0 <= code < codes:
        raise MeasureError(f"search: computed code {code} lies outside 0 to {codes - 1}")
    return code


def confirmed_code(code, measure, target=TARGET_A, codes=CODES):
    """The computed code or its neighbour towards the target, whichever lies nearer.

    measure(code) gives the current at a code; it is asked for the code and one neighbour, the
    one towards the target where there is one. The step between the two must put the target within
    one code of the computed one and inside the range, or the search fails. Returns (code, current)."""
    seen = {}

    def current(at):
        if at not in seen:
            seen[at] = _positive(at, measure(at))
        return seen[at]

    own = current(code)
    toward = code + 1 if own < target else code - 1
    neighbour = toward if 0 <= toward < codes else 2 * code - toward
    step = (current(neighbour) - own) * (neighbour - code)
    if step <= 0:
        raise MeasureError("search: the current falls with the code")
    local = code + _nearest_int((target - own) / step)
    if not 0 <= local < codes:
        raise MeasureError(f"search: the target lies beyond code {code}, the end of the range")
    if abs(local - code) > 1:
        raise MeasureError(f"search: code {code} computed, but the step to code {neighbour} points at code {local}")
    if neighbour != toward:
        return code, own
    best = min((code, neighbour), key=lambda at: abs(current(at) - target))
    return best, current(best)


def window_pct(currents, target=TARGET_A):
    """Largest |I / target - 1| over a grid, in %."""
    currents = _clean("window", currents, 1)
    return max(abs(current / target - 1) for current in currents) * 100


def time_mean(times, values, start, stop):
    """Mean of a sampled waveform over [start, stop] by the trapezoid rule.

    The simulator's samples bunch up at edges, so a plain sample mean weights a short glitch
    by its step count, not its duration."""
    times = _clean("time mean", times)
    values = _clean("time mean", values)
    if len(times) != len(values):
        raise MeasureError("time mean: columns differ in length")
    if any(t1 < t0 for t0, t1 in zip(times, times[1:])):
        raise MeasureError("time mean: time runs backwards")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"time mean: window {start:g} to {stop:g} outside the record")

    def at(t):
        k = bisect.bisect_right(times, t)
        if k >= len(times):
            return values[-1]
        t0, t1 = times[k - 1], times[k]
        if t1 == t0:
            return values[k]
        return values[k - 1] + (values[k] - values[k - 1]) * (t - t0) / (t1 - t0)

    points = [(start, at(start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, at(stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def trim_error_pct(times, iout, iforce, done, threshold):
    """|IOUT - Iforce| / Iforce in % after a SAR trim.

    Iforce is the time mean over the second half of the clock before DONE rises (the last bit),
    IOUT the time mean over the last fifth of the record, which must start after DONE."""
    times = _clean("trim error", times, 10)
    series = [_clean("trim error", values, 10) for values in (iout, iforce, done)]
    if any(len(values) != len(times) for values in series):
        raise MeasureError("trim error: columns differ in length")
    iout, iforce, done = series
    rise = next((t for t, level in zip(times, done) if level > threshold), None)
    if rise is None:
        raise MeasureError("trim error: DONE never rises")
    last = times[-1]
    out_from = last - (last - times[0]) / 5
    if out_from <= rise:
        raise MeasureError("trim error: the record ends too soon after DONE")
    bit = 25e-6
    if rise - bit < times[0]:
        raise MeasureError("trim error: DONE rises before a whole bit is recorded")
    forced_mean = time_mean(times, iforce, rise - bit, rise)
    delivered_mean = time_mean(times, iout, out_from, last)
    if forced_mean <= 0:
        raise MeasureError("trim error: the forced current is not positive")
    return abs(delivered_mean - forced_mean) / forced_mean * 100, rise


def read_columns(path, count):
    """Columns of an ngspice wrdata file (x y pairs): the first x and every y."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * count:
                raise MeasureError(f"{path}:{number}: {len(words)} columns, {2 * count} expected")
            try:
                values = [float(word) for word in words]
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
            rows.append([values[0]] + values[1::2])
    if not rows:
        raise MeasureError(f"{path}: no data")
    return [list(column) for column in zip(*rows)]
