#!/usr/bin/env python3
"""Figures of a deck's run from the data it wrote in $SIGNOFF_DIR: python3 bench/post.py BENCH"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def macro(folder, vdd):
    times, iout, iforce, done, *bits = measure.read_columns(folder / "macro.dat", 9)
    error, rise = measure.trim_error_pct(times, iout, iforce, done, vdd / 2)
    code = sum(1 << bit for bit, level in enumerate(bits) if level[-1] > vdd / 2)
    forced = measure.time_mean(times, iforce, rise - 25e-6, rise)
    delivered = measure.time_mean(times, iout, times[-1] - (times[-1] - times[0]) / 5, times[-1])
    settle = measure.settle_us(times, iout, rise, 0.001)
    return {"err_pct": error, "code": code, "done_us": rise * 1e6,
            "iforce_na": forced * 1e9, "iout_na": delivered * 1e9, "out_settle_us": settle}


def tc(folder, vdd):
    temps, currents = measure.read_columns(folder / "tc.dat", 1)
    return {"box_ppm": measure.box_ppm(temps, currents)}


def line(folder, vdd):
    vdds, currents = measure.read_columns(folder / "line.dat", 1)
    return {"reg_pct_per_v": measure.line_pct_per_v(vdds, currents)}


def startup(folder, vdd):
    times, currents, vdds = measure.read_columns(folder / "startup.dat", 2)
    measure.supply_up_at(times, vdds, vdd)
    return {"t90_us": measure.t90_us(times, currents), "final_na": currents[-1] * 1e9,
            "settle_us": measure.settle_us(times, currents),
            "peak_ratio": measure.peak_ratio(times, currents),
            "tau_us": measure.tau_us(times, currents)}


def supply_event(name):
    def figures(folder, vdd):
        times, currents, vdds = measure.read_columns(folder / f"{name}.dat", 2)
        start = measure.supply_up_at(times, vdds, vdd)
        return {"settle_us": measure.settle_us(times, currents, start),
                "peak_ratio": measure.peak_ratio(times, currents, start),
                "final_na": currents[-1] * 1e9, "supply_up_us": start * 1e6}
    return figures


def startstate(folder, vdd):
    times, first, second = measure.read_columns(folder / "startstate.dat", 2)
    figures = {}
    for name, currents in (("a", first), ("b", second)):
        figures[f"settle_{name}_us"] = measure.settle_us(times, currents)
        figures[f"final_{name}_na"] = currents[-1] * 1e9
    figures["settle_us"] = max(figures["settle_a_us"], figures["settle_b_us"])
    figures["final_na"] = min(figures["final_a_na"], figures["final_b_na"])
    return figures


def cellstep(folder, vdd, step_at=150e-6):
    times, gate, iout = measure.read_columns(folder / "cellstep.dat", 2)
    return {"ringing_pct": measure.step_ringing_pct(times, gate, step_at),
            "iout_shift_pct": (iout[-1] / measure.time_mean(times, iout, step_at - 10e-6, step_at) - 1) * 100}


def trimdac(folder, vdd):
    codes, currents = measure.read_columns(folder / "trimdac.dat", 1)
    if [int(round(code)) for code in codes] != list(range(measure.CODES)):
        raise measure.MeasureError("trimdac: the codes are not 0 to 63 in order")
    down, up, step = measure.trim_range(currents)
    return {"range_down_pct": down, "range_up_pct": up, "step_max_pct": step}


def trimdac_settle(folder, vdd, low_at=20e-6, high_at=60e-6, band=0.001):
    times, iout, itrim, vcas = measure.read_columns(folder / "trimdac_settle.dat", 3)
    figures = {}
    vcas_us = []
    for name, current, start, stop in (("out", iout, low_at, high_at), ("trim", itrim, high_at, None)):
        window = [k for k, t in enumerate(times) if stop is None or t < stop]
        part = [times[k] for k in window]
        figures[f"{name}_settle_us"] = measure.settle_us(part, [current[k] for k in window], start, band)
        vcas_us.append(measure.settle_us(part, [vcas[k] for k in window], start, band))
    figures["vcas_settle_us"] = max(vcas_us)
    figures["settle_us"] = max(figures.values())
    return figures


BENCHES = {"macro": macro, "tc": tc, "line": line, "startup": startup,
           "startup_slow": supply_event("startup_slow"), "brownout": supply_event("brownout"),
           "startstate": startstate, "cellstep": cellstep, "trimdac": trimdac, "trimdac_settle": trimdac_settle}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{','.join(BENCHES)}}}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("post: SIGNOFF_DIR is not set")
    try:
        figures = BENCHES[sys.argv[1]](Path(folder), float(os.environ.get("SIGNOFF_VDD", "1.2")))
    except (OSError, measure.MeasureError) as error:
        sys.exit(f"post {sys.argv[1]}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
