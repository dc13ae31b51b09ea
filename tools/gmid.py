#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice sweeps.

    python3 tools/gmid.py build [--out build/gmid]
    python3 tools/gmid.py lookup nmos tt 10 2      # device, corner, gm/ID (1/V), L (um)
    python3 tools/gmid.py vth nmos tt 10 2         # W (um), L (um): VGS at 100 nA * W/L
"""
import argparse
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
LENGTHS_UM = [0.5, 1, 2, 5, 10, 20]
WIDTH_UM = 10.0
CORNERS = {"tt": 27, "ss": 0, "ff": 70}
VDS = 0.6
STEP = 0.005


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted((MODELS / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(device, corner, length, out):
    sign = 1 if device == "nmos" else -1
    return f"""* gm/ID sweep {device} {corner} L={length}u
.lib {MODELS}/models/cornerMOSlv.lib mos_{corner}
.temp {CORNERS[corner]}
vd d 0 {sign * VDS}
vdp dp 0 {sign * (VDS + 0.02)}
vg g 0 0
xm d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u
xmp dp g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u
.control
dc vg 0 {sign * 1.2} {sign * STEP}
wrdata {out} abs(i(vd)) abs(i(vdp))
.endc
.end
"""


def sweep(device, corner, length, folder):
    raw = folder / f"{device}_{corner}_{length}.dat"
    path = folder / f"{device}_{corner}_{length}.sp"
    path.write_text(deck(device, corner, length, raw.name))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not raw.exists():
        sys.exit(f"gmid: ngspice failed on {path}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    rows = []
    for line in raw.read_text().split("\n"):
        words = line.split()
        if len(words) >= 4:
            rows.append((abs(float(words[0])), float(words[1]), float(words[3])))
    if len(rows) < 100:
        sys.exit(f"gmid: {raw} has {len(rows)} points")
    return rows


def table(rows, length):
    """Columns: vgs, id_w (A/um), gm_id (1/V), gm_gds (intrinsic gain)."""
    out = []
    for k in range(1, len(rows) - 1):
        vgs, current, current_high = rows[k]
        if current <= 0:
            continue
        gm = (rows[k + 1][1] - rows[k - 1][1]) / (rows[k + 1][0] - rows[k - 1][0])
        gds = (current_high - current) / 0.02
        out.append({"l_um": length, "vgs": round(vgs, 4), "id_w": current / WIDTH_UM,
                    "gm_id": gm / current, "gm_gds": gm / gds if gds > 0 else math.inf})
    return out


def build(folder):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    for device in ("nmos", "pmos"):
        for corner in CORNERS:
            rows = []
            for length in LENGTHS_UM:
                rows += table(sweep(device, corner, length, folder), length)
            path = folder / f"{device}_{corner}.csv"
            with path.open("w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                writer.writeheader()
                writer.writerows(rows)
            print(f"gmid: wrote {path} ({len(rows)} rows)")


def load(folder, device, corner):
    path = folder / f"{device}_{corner}.csv"
    if not path.exists():
        sys.exit(f"gmid: {path} is missing; run 'python3 tools/gmid.py build' first")
    with path.open() as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def curve(rows, length):
    points = [row for row in rows if row["l_um"] == length]
    if not points:
        sys.exit(f"gmid: no table at L = {length} um (tables hold {LENGTHS_UM})")
    return points


def lookup(rows, gm_id, length):
    """The point of the L curve at the given gm/ID, on the strong-inversion side of its peak."""
    points = curve(rows, length)
    peak = max(range(len(points)), key=lambda k: points[k]["gm_id"])
    side = points[peak:]
    if not side[-1]["gm_id"] <= gm_id <= side[0]["gm_id"]:
        sys.exit(f"gmid: gm/ID {gm_id} is outside {side[-1]['gm_id']:.2f} to {side[0]['gm_id']:.2f} at L = {length} um")
    for low, high in zip(side, side[1:]):
        if high["gm_id"] <= gm_id <= low["gm_id"]:
            share = (low["gm_id"] - gm_id) / (low["gm_id"] - high["gm_id"])
            return {key: low[key] + share * (high[key] - low[key]) for key in low}
    raise AssertionError


def threshold(rows, width, length):
    """VGS at the constant current 100 nA * W / L."""
    target = 100e-9 / length
    points = curve(rows, length)
    for low, high in zip(points, points[1:]):
        if low["id_w"] <= target <= high["id_w"]:
            share = math.log(target / low["id_w"]) / math.log(high["id_w"] / low["id_w"])
            return low["vgs"] + share * (high["vgs"] - low["vgs"])
    sys.exit("gmid: constant-current threshold not reached in the sweep")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("verb", choices=["build", "lookup", "vth"])
    parser.add_argument("args", nargs="*")
    parser.add_argument("--out", default=str(ROOT / "build/gmid"))
    options = parser.parse_args()
    folder = Path(options.out)
    if options.verb == "build":
        build(folder)
        return
    if len(options.args) != 4:
        sys.exit("gmid: lookup and vth take DEVICE CORNER X L")
    device, corner, value, length = options.args
    rows = load(folder, device, corner)
    if options.verb == "lookup":
        point = lookup(rows, float(value), float(length))
        print(f"{device} {corner} L={length}u gm/ID={float(value):.2f}: VGS={point['vgs']:.3f} V, "
              f"ID/W={point['id_w'] * 1e9:.3f} nA/um, gm/gds={point['gm_gds']:.0f}")
    else:
        print(f"{device} {corner} W={value}u L={length}u: VTH(100nA*W/L)={threshold(rows, float(value), float(length)):.4f} V")


if __name__ == "__main__":
    main()
