"""tools/cpu_table.py: sums by run and bench, the largest run, clock spans, and bad input."""
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import cpu_table  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_deck_bench_runs_read_their_own_log():
    benches = cpu_table.collect(CASES / "cpu_run")
    assert benches["tc"]["tt_27C_1v20"] == {"seconds": 12.5, "points": 900, "rejected": 100,
                                            "iterations": 2500, "decks": 1}
    assert benches["tc"]["ss_0C_1v08"]["seconds"] == 30


def test_command_bench_run_sums_its_decks():
    run = cpu_table.collect(CASES / "cpu_run")["trimsweep"]["ss_0C_1v08_sample_1"]
    assert run == {"seconds": 15, "points": 1000, "rejected": 80, "iterations": 3000, "decks": 2}


def test_bench_summary_and_table_totals():
    benches = cpu_table.collect(CASES / "cpu_run")
    row = cpu_table.summary(benches["tc"])
    assert (row["runs"], row["seconds"], row["largest"], row["points"]) == (2, 42.5, 30, 2700)
    table = cpu_table.bench_table(benches)
    lines = [line.split() for line in table.splitlines()]
    assert ["tc", "2", "42", "21", "30", "2700", "400", "8500"] in lines
    assert lines[-2][:3] == ["all", "4", "65"]


def test_blocks_before_a_reset_add_up():
    run = cpu_table.collect(CASES / "cpu_run")["stability"]["tt_27C_1v20"]
    assert run == {"seconds": 7.5, "points": 400, "rejected": 20, "iterations": 1500, "decks": 1}


@pytest.mark.parametrize("first, second", [(5.0, 9.0), (9.0, 5.0)])
def test_largest_run_in_either_order(first, second):
    runs = {"a_run": {"seconds": first}, "b_run": {"seconds": second}}
    row = cpu_table.summary(runs)
    assert row["largest"] == 9.0
    assert row["largest_run"] == ("b_run" if second > first else "a_run")
    assert "points" not in row


def test_clock_span_from_deck_to_log(tmp_path):
    shutil.copytree(CASES / "cpu_run", tmp_path / "run")
    run = tmp_path / "run" / "spec" / "tc" / "tt_27C_1v20"
    os.utime(run / "run.sp", (1000, 1000))
    os.utime(run / "run.log", (1000, 1017.5))
    assert cpu_table.run_counts(run, clock=True) == {"seconds": 17.5, "decks": 1}
    os.utime(run / "run.log", (1000, 990))
    with pytest.raises(cpu_table.TableError, match="before its deck"):
        cpu_table.run_counts(run, clock=True)


@pytest.mark.parametrize("case, message", [
    ("nolog", "no run.log"),
    ("nopoints", "Transient timepoints"),
    ("text", "unreadable figure 'many'"),
    ("nodecklog", "no log beside the deck"),
    ("halfblock", "blocks with missing lines"),
    ("nocommandlog", "no run.log or command.log"),
])
def test_bad_run_folders_fail(case, message):
    with pytest.raises(cpu_table.TableError, match=message):
        cpu_table.collect(CASES / "cpu_garbled" / case)


def test_missing_folder_exits_non_zero(tmp_path):
    with pytest.raises(SystemExit) as stop:
        cpu_table.main(["cpu_table.py", str(tmp_path)])
    assert "no such folder" in str(stop.value)
    with pytest.raises(SystemExit):
        cpu_table.main(["cpu_table.py", "--fast"])
