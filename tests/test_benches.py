from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def element_lines(text):
    return [line.split() for line in text.splitlines()
            if line.strip() and not line.startswith(("*", "."))]


def test_stability_bench_keeps_the_top_level():
    # the loop-break bench writes the top level out by hand; it must stay the
    # thetamix subcircuit with vss at ground, en at vdd and the servo output renamed vbld_amp
    top = (ROOT / "cells" / "thetamix.spice").read_text()
    body = top[top.index(".subckt thetamix"):top.index(".ends thetamix")]
    bench = element_lines((ROOT / "benches" / "stability.sp").read_text())

    for fields in element_lines(body):
        expected = [{"vss": "0", "en": "vdd"}.get(node, node) for node in fields]
        if expected[0] == "xbias":
            expected = ["vbld_amp" if node == "vbld" else node for node in expected]
        assert expected in bench, " ".join(expected)
