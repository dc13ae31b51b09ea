#!/usr/bin/env python3
"""Collects the rows that signoff sim printed at each corner crossing into runs/crossings.rst."""
import argparse
import datetime
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import results_table  # noqa: E402
CONFIG = ROOT / "signoff" / "crossings" / "iref.toml"

ROW = re.compile(r"^row (?P<name>[\w-]+), (?P<status>[^:]+): (?P<rest>.*)$")
MEASURED = re.compile(r"^(?P<value>\S+) (?P<unit>.*?)\s*\((?P<limit>[^)]*)\) at (?P<where>.+)$")
CLOSING = re.compile(r"^Not a sign-off\.(?: Schematic of (?P<schematic>[^;]+);)?")


class CrossingError(Exception):
    pass


def load_entries(config, key):
    """{name: entry} of a configuration's [[key]] tables and of the files it includes."""
    data = tomllib.loads(config.read_text())
    entries = {}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        entries.update(load_entries(ROOT / name, key))
    entries.update({entry["name"]: entry for entry in data.get(key, [])})
    return entries


def load_rows(config):
    return load_entries(config, "spec")


def corner_line(name, corner):
    if corner is None:
        raise CrossingError(f"no corner {name} in the configuration")
    passives = corner.get("res", "typical")
    if corner.get("cap", "typical") != passives:
        passives += f" (capacitors {corner.get('cap', 'typical')})"
    return [name, corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives]


def limit_text(row):
    if row is None:
        return "unknown row"
    return results_table.limit_text(row, ("at least", "at most"))


def parse_row(line):
    """One printed row as {name, status, netlist, figure, where} or a stopped run's reason."""
    match = ROW.match(line)
    if not match:
        raise CrossingError(f"unparsed row line: {line!r}")
    name, status, rest = match["name"], match["status"], match["rest"]

    # a run that gave no value: the reason follows the colon
    if status == "not measured":
        reason = rest.split(": ", 1)[-1]
        reason = re.sub(r"; see \S+$", "", reason)
        return {"name": name, "status": "stopped", "netlist": "", "figure": "no value",
                "where": reason}

    verdict, _, netlist = status.partition(" on the ")
    if verdict not in ("met", "missed") or not netlist:
        raise CrossingError(f"unknown row status {status!r} in {line!r}")
    measured = MEASURED.match(rest)
    if not measured:
        raise CrossingError(f"unparsed figure in {line!r}")
    try:
        float(measured["value"])
    except ValueError:
        raise CrossingError(f"garbled figure {measured['value']!r} in {line!r}") from None
    figure = f"{measured['value']} {measured['unit']}".strip()
    return {"name": name, "status": verdict, "netlist": netlist.replace(" (stretch)", ""),
            "figure": figure, "where": measured["where"]}


def read_case(logs, bench, corner):
    """The rows, exit code and schematic cells of one signoff sim run."""
    log = logs / f"{bench}.{corner}.log"
    code = logs / f"{bench}.{corner}.rc"
    if not log.is_file() or not code.is_file():
        raise CrossingError(f"{bench} at {corner}: no log or exit code in {logs}")
    try:
        exit_code = int(code.read_text().strip())
    except ValueError:
        raise CrossingError(f"{bench} at {corner}: garbled exit code {code.read_text()!r}") from None

    rows, schematic, closed = [], None, False
    for line in log.read_text().splitlines():
        if line.startswith("row "):
            rows.append(parse_row(line))
        closing = CLOSING.match(line)
        if closing:
            closed = True
            schematic = closing["schematic"] or "none"
    if not rows:
        raise CrossingError(f"{bench} at {corner}: signoff sim printed no row (exit {exit_code})")
    if not closed:
        raise CrossingError(f"{bench} at {corner}: the log has no closing line")
    return {"rows": rows, "exit": exit_code, "schematic": schematic}


def rst_table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return out


def render(cases, benches, corners, rows, stamp, commit, corner_entries):
    out = ["Corner crossings", "================", "",
           f"Collected {stamp} from the runs of ``make crossings`` on commit {commit}. The target runs "
           "``signoff sim signoff/crossings/iref.toml BENCH --corner CORNER --samples 0`` once for "
           "each bench and crossing, two at a time.", "",
           "The status and the netlist of each figure are those that signoff sim printed. It labels "
           "every row 'on the schematic', which holds while the start-up and comparator in each "
           "netlist are schematics, so each bench also names the cells that signoff sim listed "
           "as schematics. The bench's other cells are extracted. A stopped "
           "run gave no value, and its ngspice message stands in the last column.", ""]
    # rows that name fewer corners are still judged at each crossing
    narrowed = sorted({row["name"] for (bench, corner), case in cases.items()
                       for row in case["rows"] if "corners" in rows.get(row["name"], {})})
    if narrowed:
        out += [f"The rows {', '.join(narrowed)} hold only at the corners that signoff/iref.toml "
                "names for them, but signoff sim judges them at any corner that it is given, so a "
                "miss of theirs at a crossing is printed and is not a failure of the block.", ""]
    out += rst_table(["Crossing", "MOS", "VDD", "Temperature", "Resistors and capacitors"],
                     [corner_line(name, corner_entries.get(name)) for name in corners])
    out.append("")
    for bench in benches:
        out += [bench, "-" * len(bench), ""]
        schematic = sorted({cases[bench, corner]["schematic"] for corner in corners})
        out += [f"Simulated as schematics: {', '.join(schematic)}.", ""]
        lines = []
        for corner in corners:
            for row in cases[bench, corner]["rows"]:
                lines.append([corner, row["name"], row["figure"],
                              limit_text(rows.get(row["name"])), row["status"],
                              row["netlist"], row["where"]])
        out += rst_table(["Crossing", "Row", "Figure", "Limit", "Status", "Netlist", "Point"], lines)
        out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--logs", type=Path, required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--config", type=Path, default=CONFIG)
    args = parser.parse_args(argv)

    try:
        cases = {(bench, corner): read_case(args.logs, bench, corner)
                 for bench in args.benches for corner in args.corners}
    except CrossingError as error:
        sys.exit(f"crossings: {error}")

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        text = render(cases, args.benches, args.corners, load_rows(args.config), stamp,
                      args.commit, load_entries(args.config, "corner"))
    except CrossingError as error:
        sys.exit(f"crossings: {error}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)

    # misses are only listed; a run that stopped fails the target
    failed, missed = [], []
    for (bench, corner), case in cases.items():
        statuses = {row["status"] for row in case["rows"]}
        failed += [f"{bench} at {corner}: {row['name']} stopped ({row['where']})"
                   for row in case["rows"] if row["status"] == "stopped"]
        missed += [f"{bench} at {corner}: {row['name']} missed ({row['figure']})"
                   for row in case["rows"] if row["status"] == "missed"]
        if case["exit"] != 0 and not statuses & {"stopped", "missed"}:
            failed.append(f"{bench} at {corner}: signoff sim exited {case['exit']}")
    for line in missed:
        print(f"crossings: {line}")
    for line in failed:
        print(f"crossings: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
