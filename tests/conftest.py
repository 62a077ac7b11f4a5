import os
import subprocess
import sys
from pathlib import Path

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
