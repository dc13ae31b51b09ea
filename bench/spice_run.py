"""Runs one ngspice deck of a command bench inside signoff's run folder."""
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import MeasureError

STOPPED = re.compile(r"^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted", re.M)


def signoff_paths(bench):
    """Run folder, netlist and header that signoff hands to a command bench."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            sys.exit(f"{bench}: {name} is not set; run through 'signoff sim' or 'signoff run'")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_HEADER"]))


def stopped(log, returncode):
    return returncode != 0 or STOPPED.search(log) is not None


def run_deck(folder, name, deck, bench):
    """Writes name.sp, runs it and keeps name.log; a stopped run raises MeasureError."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if stopped(log, result.returncode):
        raise MeasureError(f"{bench}: simulation {path} failed (see {name}.log)")
    return log
