import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import make_records  # noqa: E402


@pytest.fixture(scope="session")
def records(tmp_path_factory):
    """Raw files of known signals, simulated once per session by ngspice."""
    return make_records.generate(tmp_path_factory.mktemp("records"))


@pytest.fixture
def meas_cli():
    """Runs python3 -m meas.MODULE from the project root, as a bench's post script does."""

    def run(module, *args, folder=None, cwd=ROOT):
        env = dict(os.environ)
        env.pop("SIGNOFF_DIR", None)
        if folder is not None:
            env["SIGNOFF_DIR"] = str(folder)
        env["PYTHONPATH"] = str(ROOT)
        return subprocess.run([sys.executable, "-m", f"meas.{module}", *map(str, args)], cwd=cwd, env=env,
                              capture_output=True, text=True, timeout=60)

    return run


def figures(stdout):
    """{name: value} from "name = number" lines."""
    result = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        result[name] = float(value)
    return result


def ok(result):
    """Figures of a command that must succeed."""
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def fails(result, *words):
    """A command that must fail, print no figure and name each word in its error."""
    assert result.returncode != 0
    assert result.stdout == ""
    for word in words:
        assert word in result.stderr


def write_binary_raw(path, vectors, title):
    """A binary ngspice transient raw file of {name: values}, the first vector being time."""
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names])
    header = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
