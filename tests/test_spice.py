from pathlib import Path

import numpy as np
import pytest

from model import measure, spice
from model.spice import SimulationError

CASES = Path(__file__).parent / "cases"


# wrdata files

def test_wrdata_columns_by_name():
    data = spice.read_wrdata(CASES / "wrdata_edge.txt", ["a", "b"])
    assert sorted(data) == ["a", "b", "time"]
    assert data["time"].size == 12
    assert data["time"][5] == 1.125e-10
    assert data["a"][5] == 0.3
    assert data["b"][5] == 3.44838431e-02


def test_wrdata_edge_lands_on_the_source_edge():
    data = spice.read_wrdata(CASES / "wrdata_edge.txt", ["a", "b"])
    edges = measure.crossings(data["time"], data["a"], 0.6)
    assert edges * 1e12 == pytest.approx([125.0], abs=1e-6)


@pytest.mark.parametrize("case, names", [
    ("missing.txt", ["a", "b"]),
    ("wrdata_edge.txt", ["a"]),
    ("wrdata_edge.txt", ["a", "b", "c"]),
    ("wrdata_edge.txt", ["a", "a"]),
    ("wrdata_edge.txt", ["time", "b"]),
    ("wrdata_ragged.txt", ["a", "b"]),
    ("wrdata_text.txt", ["a", "b"]),
])
def test_garbled_wrdata_fails(case, names):
    with pytest.raises(SimulationError):
        spice.read_wrdata(CASES / case, names)


@pytest.mark.parametrize("text", ["", "\n  \n", " 1.0e-10 0.5\n", " 0 0.1\n 1e-12 nan\n", " 0 0.1\n 1e-12 inf\n"])
def test_empty_short_or_unfinite_wrdata_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        spice.read_wrdata(path, ["a"])


def test_wrdata_lines_match_the_reader():
    assert spice.wrdata_lines("out.txt", ["v(a)", "v(b)"]) == ["set wr_singlescale", "wrdata out.txt v(a) v(b)"]


# logs

def test_measures_keep_only_values():
    values = spice.measures((CASES / "measure.log").read_text())
    assert values == {"tgood": 9.999992e-10, "tgood2": 9.999992e-10}


def test_measures_skip_words_that_look_like_numbers():
    assert spice.measures("x = e\ny = -\nz = 1.5e-3 targ= 2\nw = 1.2.3\nV = .5\n") == {"z": 1.5e-3, "v": 0.5}


def fake_ngspice(text, code=0):
    def call(command, cwd, stdout, **options):
        stdout.write(text)
        return code
    return call


def test_run_fails_on_a_failed_measure(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.subprocess, "call", fake_ngspice((CASES / "measure.log").read_text()))
    with pytest.raises(SimulationError):
        spice.run("* probe\n.end\n", "probe", tmp_path)
    assert (tmp_path / "probe.sp").read_text() == "* probe\n.end\n"


def test_run_fails_on_an_exit_code(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.subprocess, "call", fake_ngspice("tgood = 1e-10\n", code=1))
    with pytest.raises(SimulationError):
        spice.run("* probe\n.end\n", "probe", tmp_path)


def test_run_returns_a_clean_log(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.subprocess, "call", fake_ngspice("tgood = 1e-10 targ= 2e-10\n"))
    assert spice.measures(spice.run("* probe\n.end\n", "probe", tmp_path)) == {"tgood": 1e-10}


# environment and figures

def test_header_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    with pytest.raises(SimulationError):
        spice.header()


def test_corner_reads_numbers(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    corner = spice.corner()
    assert (corner["name"], corner["vdd"], corner["temp"]) == ("ss", 1.14, 105.0)


def test_figure_prints_one_line(capsys):
    spice.figure("lock_drift_ps", 0.123456789)
    assert capsys.readouterr().out == "lock_drift_ps = 0.123457\n"


@pytest.mark.parametrize("value", [None, np.nan, np.inf])
def test_figure_without_a_value_fails(value, capsys):
    with pytest.raises(SimulationError):
        spice.figure("dj_pp_ps", value)
    assert capsys.readouterr().out == ""
