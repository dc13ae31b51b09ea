#!/usr/bin/env python3
"""Results of one signoff run as text for README.md and doc/datasheet.rst.

    python3 tools/results_table.py markdown [RUN_FOLDER]   the README's results table
    python3 tools/results_table.py rst [RUN_FOLDER]        the datasheet's list-table rows

RUN_FOLDER defaults to build/signoff/iref. The figures come from spec/values.csv of that run, the
limits and units from the configuration it ran (signoff/iref.toml and the files it includes), and
the run's time from report.json. The From column names the blocks of our own library that the
row's bench simulated, extracted or as schematics, as the cells.spice of its run folders lists
them. A row with no figure in the run is printed as 'not built' in the
README and left out of the datasheet when no [[bench]] of the configuration makes its figure, and
as 'no value' in both when one does (a run of that bench stopped or was voided).
Nothing is judged here: met or missed is read from the limit only to place the asterisk that the
datasheet and README use for a miss, and the verdict is signoff's.
"""
import csv
import datetime
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt_27C_1v20", "ss_0C_1v08", "ff_70C_1v32"]
EXTRACTED = ", extracted by Magic"


def load_rows(config):
    """[[spec]] rows of a configuration and of the files it includes, in file order."""
    data = tomllib.loads(config.read_text())
    rows = []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        rows += load_rows(ROOT / name)
    return rows + data.get("spec", [])


def load_benches(config):
    """Names of the [[bench]] entries of a configuration and of the files it includes."""
    data = tomllib.loads(config.read_text())
    names = set()
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        names |= load_benches(ROOT / name)
    return names | {bench["name"] for bench in data.get("bench", [])}


def missing_text(row, benches):
    """What a row with no figure shows: 'no value' where a bench makes it, else 'not built'."""
    return "no value" if row.get("figure", "").split(".")[0] in benches else "not built"


def load_values(folder):
    """{row: {corner: (value, where)}}; the worst figure is kept where a corner has several."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"results_table: {path} is missing; run signoff first")
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            sys.exit(f"results_table: {path} has no row, where and value columns")
        for line in reader:
            corner = line["where"].split()[0].rstrip(",")
            try:
                value = float(line["value"])
            except ValueError:
                sys.exit(f"results_table: {path}: unparsed value {line['value']!r}")
            values.setdefault(line["row"], {}).setdefault(corner, []).append((value, line["where"]))
    return values


def library_cells(config):
    """The cells of our own library, from [library] cells of a configuration."""
    return tomllib.loads(config.read_text()).get("library", {}).get("cells", [])


def bench_sources(folder, bench, cells):
    """'bmul, stcell extracted; startup schematic' for the library cells in a bench's runs.

    Every run folder of the bench must list the same cells the same way, since one row's figures
    come from all of them."""
    runs = sorted((folder / "spec" / bench).glob("*/cells.spice"))
    if not runs:
        return ""
    seen = set()
    for path in runs:
        listed = []
        for line in path.read_text(errors="replace").splitlines():
            if not line.startswith("* "):
                continue
            name, extracted = line[2:].removesuffix(EXTRACTED), line.endswith(EXTRACTED)
            if name in cells:
                listed.append((name, extracted))
        seen.add(tuple(sorted(listed)))
    if len(seen) != 1:
        sys.exit(f"results_table: the runs of {bench} simulate different netlists")
    listed = seen.pop()
    parts = []
    for kind, flag in (("extracted", True), ("schematic", False)):
        names = [name for name, extracted in listed if extracted == flag]
        if names:
            parts.append(", ".join(names) + " " + kind)
    return "; ".join(parts)


def worst(row, entries):
    """The figure of a corner that lies furthest on the failing side of the row's limit."""
    if ("max" in row) == ("min" in row):
        return max(entries, key=lambda entry: abs(entry[0]))
    if "max" in row:
        return max(entries)
    if "min" in row:
        return min(entries)
    raise AssertionError("unreachable")


def missed(row, value):
    return ("max" in row and value > row["max"]) or ("min" in row and value < row["min"])


def limit_text(row, words=("≥", "≤")):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"{words[0]} {row['min']:g}")
    if "max" in row:
        parts.append(f"{words[1]} {row['max']:g}")
    return (", ".join(parts) + f" {unit}").strip() if parts else "printed"


def cells(row, values):
    out = []
    for corner in CORNERS:
        entries = values.get(row["name"], {}).get(corner)
        if not entries:
            out.append("")
            continue
        value, _ = worst(row, entries)
        samples = len(entries)
        text = f"{value:.0f}" if abs(value) >= 1000 else f"{value:.3g}"
        text += "*" if missed(row, value) else ""
        if samples > 1 and any("sample" in where for _, where in entries):
            text += f" (worst of {samples} samples)"
        elif "mean of" in entries[0][1]:
            text += " (" + entries[0][1].split(",", 1)[1].strip() + ")"
        out.append(text)
    return out


def run_stamp(folder):
    report = folder / "report.json"
    if not report.is_file():
        sys.exit(f"results_table: {report} is missing")
    stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("markdown", "rst"):
        sys.exit(__doc__)
    folder = Path(argv[2]) if len(argv) == 3 else ROOT / "build" / "signoff" / "iref"
    rows = [row for row in load_rows(ROOT / "signoff" / "iref.toml")
            if not row["name"].endswith("_stretch")]
    benches = load_benches(ROOT / "signoff" / "iref.toml")
    cells_of_ours = library_cells(ROOT / "signoff" / "iref.toml")
    values = load_values(folder)
    print(f"<!-- tools/results_table.py, run finished {run_stamp(folder)} -->"
          if argv[1] == "markdown" else f".. tools/results_table.py, run finished {run_stamp(folder)}")
    if argv[1] == "markdown":
        print("| Row | Limit | tt | ss | ff | Simulated as |")
        print("|---|---|---|---|---|---|")
    for row in rows:
        figures = cells(row, values)
        sources = bench_sources(folder, row.get("figure", "").split(".")[0], cells_of_ours)
        if not any(figures):
            missing = missing_text(row, benches)
            if argv[1] == "rst" and missing == "not built":
                continue
            figures = [missing, "", ""]
        if argv[1] == "markdown":
            print(f"| {row['name']} | {limit_text(row)} | " + " | ".join(figures) + f" | {sources} |")
        else:
            print(f"   * - {row['name']}")
            about = row.get("about", "").replace("|", "\\|")
            for text in [about] + figures + [limit_text(row), sources]:
                print(f"     - {text}".rstrip())


if __name__ == "__main__":
    main(sys.argv)
