"""Cases of what the command benches share (benches/benchlib.py)."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import benchlib  # noqa: E402


def test_code_levels():
    assert benchlib.code_levels(0, 1.8) == {"d0": 0.0, "d1": 0.0, "d2": 0.0, "d3": 0.0}
    assert benchlib.code_levels(9, 1.71) == {"d0": 1.71, "d1": 0.0, "d2": 0.0, "d3": 1.71}
    assert benchlib.code_levels(15, 1.89) == {f"d{b}": 1.89 for b in range(4)}


def test_emit_prints_and_refuses_an_unmeasured_figure(capsys):
    benchlib.emit("fc_mhz", 10.123456789)
    assert capsys.readouterr().out == "fc_mhz = 10.1235\n"
    for bad in (None, float("nan"), float("inf")):
        with pytest.raises(SystemExit, match="figure q was not measured"):
            benchlib.emit("q", bad)


def test_grab_takes_the_last_value_and_refuses_a_missing_one():
    text = "adm = 0.5\nnoise\nadm = 1.25e-1\n aps = 3\n"
    assert benchlib.grab(text, "adm") == 0.125
    with pytest.raises(SystemExit, match="aps was not printed by this run"):
        benchlib.grab(text, "aps")


def test_env_refuses_an_unset_name(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        benchlib.env("SIGNOFF_DIR")
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/run")
    assert benchlib.env("SIGNOFF_DIR") == "/tmp/run"


def test_error_lines():
    out = ["Error: no such vector", "Warning: singular matrix, retry", "doAnalyses: TRAN:  "
           "Timestep too small", "unknown parameter (w)", "done"]
    assert benchlib.bad_lines(out) == [out[0], out[2]]
    assert benchlib.bad_lines(out, also="unknown parameter") == [out[0], out[2], out[3]]
