#!/usr/bin/env python3
"""Datasheet plots from the data of the last signoff run: python3 doc/plots.py [RUN_FOLDER]"""
import datetime
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

CORNERS = [("tt_27C_1v20", "tt"), ("ss_0C_1v08", "ss"), ("ff_70C_1v32", "ff")]


def figure():
    fig, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, name, run):
    fig.text(0.99, 0.01, f"stcell, bmul, trim mirror extracted; {run}", ha="right", va="bottom", fontsize=6, color="gray")
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / name)
    plt.close(fig)


def untrimmed(spec, run):
    fig, axes = figure()
    for corner, label in CORNERS:
        temps, currents = measure.read_columns(spec / "tc" / corner / "tc.dat", 1)
        axes.plot(temps, [i * 1e9 for i in currents], "o-", markersize=3, label=label)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("IOUT at the reset code (nA)")
    axes.legend(fontsize=8)
    save(fig, "iout_untrimmed.png", run)


def trim(spec, run):
    fig, axes = figure()
    for corner, label in CORNERS:
        codes, ratios = measure.read_columns(spec / "trimdac" / corner / "trimdac.dat", 1)
        centre = (ratios[0] + ratios[-1]) / 2
        axes.plot(codes, [100 * (r / centre - 1) for r in ratios], "-", label=label)
    axes.set_xlabel("trim code")
    axes.set_ylabel("IOUT change from centre (%)")
    axes.legend(fontsize=8)
    save(fig, "trim_transfer.png", run)


def macro(spec, run):
    folder = spec / "macro" / "tt_27C_1v20"
    times, iout, iforce, done, *bits = measure.read_columns(folder / "macro.dat", 9)
    fig, axes = figure()
    axes.plot([t * 1e6 for t in times], [i * 1e9 for i in iout], label="IOUT")
    axes.plot([t * 1e6 for t in times], [i * 1e9 for i in iforce], label="into ITEST")
    axes.set_ylim(0, 200)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("current (nA)")
    axes.legend(fontsize=8)
    save(fig, "macro_trim_tt.png", run)


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "iref"
    spec = folder / "spec"
    stamp = datetime.datetime.fromtimestamp((folder / "report.json").stat().st_mtime, datetime.timezone.utc)
    run = f"signoff run finished {stamp:%Y-%m-%d %H:%M} UTC"
    untrimmed(spec, run)
    trim(spec, run)
    macro(spec, run)


if __name__ == "__main__":
    main()
