import re

from conftest import ROOT
from meas import runs

FIGURES = ["drop_error_pct", "drop_error_rest_pct", "drop_error_lo_pct", "vbld_rest_v", "vbld_lo_v",
           "sink_margin_rest_mv", "sink_margin_lo_mv"]


def test_powerup_prints_every_figure_once():
    deck = (ROOT / "benches" / "powerup.sp").read_text()
    printed = re.findall(r'^echo "(\w+) = ', deck, flags=re.MULTILINE)
    for name in FIGURES:
        assert printed.count(name) == 1, name


def test_servo_startup_row_reads_the_powerup_figure():
    limits = runs.load(ROOT / runs.LIMITS)
    row = next(row for row in limits["spec"] if row["name"] == "servo_startup")
    assert row["figure"] == "powerup.drop_error_pct"


def test_powerup_runs_the_lo_before_its_reset():
    deck = (ROOT / "benches" / "powerup.sp").read_text()
    commands = [line.split()[0] for line in deck[deck.index(".control"):].splitlines()
                if line.strip() and not line.startswith("*")]
    assert commands.index("tran") < commands.index("reset") < len(commands) - 1 - commands[::-1].index("tran")
