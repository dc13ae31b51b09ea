import shutil
import subprocess
import sys
from pathlib import Path

import pytest

NETLIST = Path(__file__).resolve().parent.parent / "netlist"
GENERATORS = sorted(NETLIST.glob("*_gen.py"))


@pytest.mark.parametrize("generator", GENERATORS, ids=[path.name for path in GENERATORS])
def test_committed_netlist_is_the_generator_output(generator, tmp_path):
    shutil.copy(generator, tmp_path)
    subprocess.run([sys.executable, generator.name], cwd=tmp_path, check=True, timeout=60)
    written = sorted(tmp_path.glob("*.spice"))
    assert written, f"{generator.name} wrote no netlist"
    for path in written:
        assert path.read_text() == (NETLIST / path.name).read_text(), f"netlist/{path.name} differs from its generator"


def test_a_generator_exists():
    assert GENERATORS
