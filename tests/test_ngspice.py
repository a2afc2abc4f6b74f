# ==============================================================================
# test_ngspice.py    corner settings and command bench entry
# ==============================================================================

import math

import pytest

from microburst import ngspice
from microburst.ngspice import SimulationError

SETTINGS = {"SIGNOFF_DIR": "/tmp/run", "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.63", "SIGNOFF_TEMP": "105",
            "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


@pytest.fixture
def at_corner(monkeypatch):
    for name, value in SETTINGS.items():
        monkeypatch.setenv(name, value)


# ------------------------------------------------------------------------------
# Bench entry
# ------------------------------------------------------------------------------

def test_bench_prints_each_figure(at_corner, capsys):
    assert ngspice.bench_main("test bench", lambda corner: {"vdd": corner.vdd, "count": 3}, ()) == 0
    assert capsys.readouterr().out.splitlines() == ["vdd = 0.63", "count = 3"]


def test_bench_leaves_out_a_figure_that_is_not_finite(at_corner, capsys):
    assert ngspice.bench_main("test bench", lambda corner: {"a": math.nan, "b": -1.5}, ()) == 0
    printed = capsys.readouterr()
    assert printed.out.splitlines() == ["b = -1.5"]
    assert "test bench: a is not defined at this corner" in printed.err


class Refused(RuntimeError):
    pass


@pytest.mark.parametrize("failure", [SimulationError("no trace"), ValueError("garbled"), Refused("no codes")])
def test_bench_fails_on_a_listed_failure(at_corner, capsys, failure):
    def run(corner):
        raise failure
    assert ngspice.bench_main("test bench", run, (Refused,)) == 1
    assert f"test bench failed: {failure}" in capsys.readouterr().err


def test_bench_raises_an_unlisted_failure(at_corner):
    def run(corner):
        raise KeyError("bug")
    with pytest.raises(KeyError):
        ngspice.bench_main("test bench", run, (Refused,))


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ngspice.bench_main("test bench", lambda corner: {"a": 1.0}, ()) == 1
    assert "test bench failed: the bench runs under signoff, and SIGNOFF_DIR is not set" in capsys.readouterr().err
