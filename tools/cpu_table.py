#!/usr/bin/env python3
"""CPU seconds of a signoff run, by bench and by run, as rst tables for doc/design_notes.rst.

    python3 tools/cpu_table.py [RUN_FOLDER] [--clock] [--runs]

RUN_FOLDER defaults to build/signoff/iref. Every folder RUN_FOLDER/spec/BENCH/RUN is one run of a
bench at one corner, temperature or sample. A deck bench leaves its ngspice log as run.log there; a
command bench writes its own decks (NAME.sp) and logs (NAME.log) beside its command.log.

By default the seconds are the analysis time that ngspice's `rusage time` prints at the end of
each deck, with the time points, rejected points and Newton iterations of its transients (summed
over the blocks of a deck that prints them again before a reset). ngspice measures that time on
the clock, so it equals the CPU time of a one-thread run only where every
run has a core to itself. With --clock the seconds are instead the span from each deck's file to
its log's last write, which reads runs of decks that print no rusage (older commits).
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COUNTS = {
    "seconds": r"Total analysis time \(seconds\) = (\S+)",
    "points": r"Transient timepoints = (\S+)",
    "rejected": r"Rejected timepoints = (\S+)",
    "iterations": r"Transient iterations = (\S+)",
}


class TableError(ValueError):
    pass


def deck_logs(run):
    """(deck, log) pairs of ngspice runs in one run folder."""
    log = run / "run.log"
    own = sorted(path for path in run.glob("*.sp") if path.name != "run.sp")
    if not own:
        if not log.is_file():
            raise TableError(f"{run}: no run.log")
        return [(run / "run.sp", log)]
    if not log.is_file() and not (run / "command.log").is_file():
        raise TableError(f"{run}: no run.log or command.log")
    pairs = []
    for deck in own:
        if not deck.with_suffix(".log").is_file():
            raise TableError(f"{deck}: no log beside the deck")
        pairs.append((deck, deck.with_suffix(".log")))
    return pairs


def rusage_counts(log):
    """Summed rusage figures of an ngspice log. A deck that runs `reset` starts ngspice's counts
    again, so it prints them before each reset and at its end, and every block adds up."""
    text = log.read_text(errors="replace")
    found = {}
    for name, pattern in COUNTS.items():
        found[name] = re.findall(pattern, text)
        if not found[name]:
            raise TableError(f"{log}: no '{pattern.split(' =')[0].replace(chr(92), '')}' line")
    if len({len(values) for values in found.values()}) != 1:
        raise TableError(f"{log}: rusage blocks with missing lines")
    counts = {}
    for name, values in found.items():
        numbers = []
        for value in values:
            try:
                numbers.append(float(value))
            except ValueError:
                raise TableError(f"{log}: unreadable figure {value!r}") from None
        if min(numbers) < 0:
            raise TableError(f"{log}: negative figure {min(numbers)!r}")
        counts[name] = sum(numbers)
    return counts


def clock_counts(deck, log):
    """Seconds from the deck's file to the log's last write."""
    if not deck.is_file():
        raise TableError(f"{deck}: no deck for {log.name}")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise TableError(f"{log}: written before its deck")
    return {"seconds": seconds}


def run_counts(run, clock=False):
    """Summed counts of every ngspice run in one run folder, and how many decks ran."""
    totals = {}
    pairs = deck_logs(run)
    for deck, log in pairs:
        counts = clock_counts(deck, log) if clock else rusage_counts(log)
        for name, value in counts.items():
            totals[name] = totals.get(name, 0.0) + value
    totals["decks"] = len(pairs)
    return totals


def collect(folder, clock=False):
    """{bench: {run: counts}} for every run folder of a signoff run."""
    spec = folder / "spec"
    if not spec.is_dir():
        raise TableError(f"{spec}: no such folder; run signoff first")
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise TableError(f"{bench}: no run folders")
        benches[bench.name] = {run.name: run_counts(run, clock) for run in runs}
    if not benches:
        raise TableError(f"{spec}: no bench folders")
    return benches


def summary(runs):
    """Runs, total and largest seconds, and the summed counts of one bench."""
    seconds = [counts["seconds"] for counts in runs.values()]
    row = {"runs": len(runs), "seconds": sum(seconds), "largest": max(seconds),
           "largest_run": max(runs, key=lambda name: runs[name]["seconds"])}
    for name in ("points", "rejected", "iterations"):
        if all(name in counts for counts in runs.values()):
            row[name] = sum(counts[name] for counts in runs.values())
    return row


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def count_text(row, name):
    return f"{row[name]:.0f}" if name in row else "-"


def bench_table(benches):
    rows = []
    for bench, runs in benches.items():
        row = summary(runs)
        rows.append([bench, row["runs"], f"{row['seconds']:.0f}", f"{row['seconds'] / row['runs']:.0f}",
                     f"{row['largest']:.0f}", count_text(row, "points"), count_text(row, "rejected"),
                     count_text(row, "iterations")])
    total = sum(summary(runs)["seconds"] for runs in benches.values())
    count = sum(len(runs) for runs in benches.values())
    rows.append(["all", count, f"{total:.0f}", "", "", "", "", ""])
    return rst_table(["Bench", "Runs", "Seconds", "A run", "Largest", "Points", "Rejected", "Iterations"], rows)


def run_table(benches):
    rows = []
    for bench, runs in benches.items():
        for name, counts in runs.items():
            rows.append([bench, name, counts["decks"], f"{counts['seconds']:.1f}",
                         count_text(counts, "points"), count_text(counts, "rejected"),
                         count_text(counts, "iterations")])
    return rst_table(["Bench", "Run", "Decks", "Seconds", "Points", "Rejected", "Iterations"], rows)


def main(argv):
    flags = {arg for arg in argv[1:] if arg.startswith("--")}
    places = [arg for arg in argv[1:] if not arg.startswith("--")]
    if flags - {"--clock", "--runs"} or len(places) > 1:
        sys.exit(__doc__)
    folder = Path(places[0]) if places else ROOT / "build" / "signoff" / "iref"
    try:
        benches = collect(folder, clock="--clock" in flags)
    except (OSError, TableError) as error:
        sys.exit(f"cpu_table: {error}")
    print(bench_table(benches))
    if "--runs" in flags:
        print()
        print(run_table(benches))


if __name__ == "__main__":
    main(sys.argv)
