#!/usr/bin/env python3
"""Sizing aid for stcell: random search of M5, M6 and M7 with VB forced to the bias's own VB(T).

The cell alone solves in about a second per corner, so many geometries can be compared on
corner tracking and temperature coefficient before the full core is simulated. VB at 0, 27 and
70 C comes from a full-core run of the bias (give it with --vb as JSON, mV), the quarter mirror
into fb is ideal, and the figures are estimates for ranking only: the benches decide.

    python3 tools/stcell_search.py --vb '{"tt": [521.4, 528.2, 536.6], ...}' --count 400 --seed 3
"""
import argparse
import json
import math
import os
import random
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

TEMPS = (0, 27, 70)
CORNERS = ("tt", "ss", "ff")
ISPEC = 708e-9
UNIT_WIDTHS = (0.15, 0.3, 0.5, 1, 2, 4)
UNIT_LENGTHS = (0.5, 1, 2, 5, 10)
AREA = {"m5": 50, "m6": 40, "m7": 50}
WL_RANGE = {"m5": (0.02, 2), "m6": (0.1, 20), "m7": (0.01, 2)}
TARGET_NA = 103


def stack(name, top, gate, bottom, device):
    width, length, fingers, count = device
    nodes = [top] + [f"{name}_{k}" for k in range(1, count)] + [bottom]
    return "\n".join(f"x{name}_{k} {nodes[k]} {gate} {nodes[k + 1]} 0 sg13_lv_nmos "
                     f"w={width}u l={length}u ng={fingers}" for k in range(count))


def vb_expression(millivolts):
    a, b, c = np.polyfit(TEMPS, np.array(millivolts) * 1e-3, 2)
    return f"{a:.6e}*temper*temper + {b:.6e}*temper + {c:.6e}"


def deck(cell, corner, vb, data):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    return "\n".join([
        "* stcell sizing aid",
        f".lib {models} mos_{corner}",
        ".option num_threads=1",
        f"bvb vb 0 v = {vb_expression(vb)}",
        "vpg pg 0 0.9",
        "vm5 pg pgi 0",
        "xm5c pgi vb d5 0 sg13_lv_nmos w=10u l=1u",
        stack("m5", "d5", "vb", "vp", cell["m5"]),
        "f6 0 fb vm5 0.25",
        stack("m6", "fb", "fb", "vp", cell["m6"]),
        stack("m7", "vp", "fb", "0", cell["m7"]),
        ".nodeset v(fb)=0.35 v(vp)=0.18",
        ".control",
        "dc temp 70 0 -1",
        f"wrdata {data} i(vm5) v(vp) v(fb)",
        ".endc",
        ".end", ""])


def solve(cell, corner, vb, folder):
    """I5 (nA) and VP (V) at 0, 27 and 70 C, or None when the solve fails."""
    data = folder / f"{corner}.dat"
    (folder / f"{corner}.sp").write_text(deck(cell, corner, vb, data))
    subprocess.run(["ngspice", "-b", f"{corner}.sp"], cwd=folder, capture_output=True, check=False)
    if not data.exists():
        return None
    rows = {}
    for line in data.read_text().split("\n"):
        fields = [float(x) for x in line.split()]
        if len(fields) >= 6 and round(fields[0]) in TEMPS:
            rows[round(fields[0])] = (fields[1] * 1e9, fields[3])
    return rows if len(rows) == len(TEMPS) else None


def inversion(device, current):
    width, length, _, count = device
    return current / (ISPEC * width / (length * count))


def build(unit_width, length, ratio, area):
    count = max(1, round(math.sqrt(area / ratio) / length))
    fingers = max(1, round(ratio * count * length / unit_width))
    return (round(fingers * unit_width, 3), length, fingers, count)


def draw(rng, name):
    while True:
        low, high = WL_RANGE[name]
        ratio = math.exp(rng.uniform(math.log(low), math.log(high)))
        device = build(rng.choice(UNIT_WIDTHS), rng.choice(UNIT_LENGTHS), ratio, AREA[name])
        if device[2] <= 64 and device[3] <= 64:
            return device


def score(cell, result):
    """Lower is better: spread of ln I over the corners at 27 C plus penalties."""
    if result is None:
        return math.inf
    at27 = {corner: result[corner][27][0] for corner in CORNERS}
    if min(at27.values()) <= 1:
        return math.inf
    logs = [math.log(value) for value in at27.values()]
    penalty = 0.0
    for corner in CORNERS:
        currents = [result[corner][t][0] for t in TEMPS]
        box = (max(currents) - min(currents)) / np.mean(currents) / 70 * 1e6
        penalty += max(0, box - 600) / 300 + (max(0, box - 300) / 300 if corner == "tt" else 0)
        penalty += 30 * max(0, 0.12 - min(result[corner][t][1] for t in TEMPS))
    current = at27["tt"] * 1e-9
    penalty += max(0, inversion(cell["m5"], current) - 5)
    penalty += max(0, inversion(cell["m6"], current / 4) - 3)
    penalty += max(0, inversion(cell["m7"], 1.25 * current) - 3)
    penalty += 2 * max(0, abs(math.log(at27["tt"] / TARGET_NA)) - 0.35)
    return max(logs) - min(logs) + penalty


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vb", required=True, help="JSON: corner -> VB in mV at 0, 27, 70 C")
    parser.add_argument("--count", type=int, default=400)
    parser.add_argument("--seed", type=int, default=3)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    vb = json.loads(args.vb)
    if sorted(vb) != sorted(CORNERS) or any(len(vb[c]) != len(TEMPS) for c in CORNERS):
        sys.exit("stcell_search: --vb needs tt, ss and ff, each with VB at 0, 27 and 70 C")
    if "PDK_ROOT" not in os.environ:
        sys.exit("stcell_search: PDK_ROOT is not set")
    os.environ["PDK"] = "ihp-sg13g2"

    rng = random.Random(args.seed)
    cells = [{name: draw(rng, name) for name in AREA} for _ in range(args.count)]
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

    def evaluate(cell):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            (folder / ".spiceinit").write_text(spiceinit.read_text())
            result = {}
            for corner in CORNERS:
                result[corner] = solve(cell, corner, vb[corner], folder)
                if result[corner] is None:
                    return cell, None
            return cell, result

    with ThreadPoolExecutor(args.jobs) as pool:
        ranked = sorted(pool.map(evaluate, cells), key=lambda pair: score(*pair))
    for cell, result in ranked[:10]:
        if result is None:
            continue
        at27 = " ".join(f"{c} {result[c][27][0]:.1f}" for c in CORNERS)
        print(f"{score(cell, result):.3f}  m5 {cell['m5']} m6 {cell['m6']} m7 {cell['m7']}  I27 nA: {at27}")


if __name__ == "__main__":
    main()
