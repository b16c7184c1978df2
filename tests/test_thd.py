"""Cases of the THD extractor (olatune.thd). Inputs: tests/cases/, written by
tests/cases/make_cases.py from closed-form signals; expected figures come from those formulas."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from olatune.thd import im3_from_record, read_wrdata, thd_from_record

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def case(name):
    return os.path.join(CASES, name)


def record(name, columns=1, vector=0):
    t, ys = read_wrdata(case(name), columns)
    return t, ys[:, vector]


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "olatune.thd", *args], cwd=ROOT,
                          capture_output=True, text=True)


# ---- a pure tone with a known third harmonic ----

def test_tone_with_known_hd3():
    # 0.1 V at f0 with 1 mV at 3 f0: HD3 = THD = -40 dBc (to 0.1 dB); non-uniform step,
    # resampled; a 2 f0 burst in the first 3 of 8 periods lies outside the 5-period window.
    r = thd_from_record(*record("thd_tone_hd3.txt"), f0=1e7, periods=5)
    assert r["grid"] == "resampled"
    assert r["hd3_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert r["thd_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert r["hd2_dbc"] < -80
    assert r["fund"] == pytest.approx(0.1, rel=1e-3)
    assert r["fund_is_largest"]


def test_uniform_record_read_at_its_own_step():
    # Step T/64: the record's own samples are used. HD2 -40, HD3 -52.04 dBc, 0.6 V DC.
    t, y = record("thd_uniform.txt")
    r = thd_from_record(t, y, f0=1e7, periods=4)
    assert r["grid"] == "own step"
    assert r["n_points"] == 4 * 64
    assert r["hd2_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert r["hd3_dbc"] == pytest.approx(20 * math.log10(0.0005 / 0.2), abs=0.01)
    assert r["thd_dbc"] == pytest.approx(10 * math.log10(1e-4 + 6.25e-6), abs=0.01)
    assert r["dc"] == pytest.approx(0.6, rel=1e-9)
    # The whole record (5 periods) at its own step, and resampled on a finer grid: same result.
    r5 = thd_from_record(t, y, f0=1e7, periods=5)
    rr = thd_from_record(t, y, f0=1e7, periods=4, points_per_period=256)
    assert rr["grid"] == "resampled"
    assert r5["thd_dbc"] == pytest.approx(r["thd_dbc"], abs=0.01)
    assert rr["thd_dbc"] == pytest.approx(r["thd_dbc"], abs=0.05)


# ---- swapped fundamental and harmonic bins ----

def test_swapped_bins_f0_sets_the_bin():
    # 10 mV at f0, 100 mV at 3 f0. The f0 given sets the bins: the line at 3 f0 is not read as
    # a fundamental; it is reported as a harmonic at +20 dBc and flagged.
    r = thd_from_record(*record("thd_swapped.txt"), f0=1e7, periods=5)
    assert r["fund"] == pytest.approx(0.01, rel=1e-3)
    assert r["hd3_dbc"] == pytest.approx(20.0, abs=0.1)
    assert r["thd_dbc"] == pytest.approx(20.0, abs=0.1)
    assert r["thd_dbc"] > 0
    assert not r["fund_is_largest"]
    assert r["largest_harmonic"] == 3


def test_swapped_bins_read_at_3f0():
    # Asked at 3 f0 (the large line), the result is a tone with no f0 line under it.
    r = thd_from_record(*record("thd_swapped.txt"), f0=3e7, periods=15)
    assert r["fund"] == pytest.approx(0.1, rel=1e-3)
    assert r["thd_dbc"] < -60


# ---- truncated, missing, empty, backwards records ----

def test_truncated_record_fails():
    # 3.5 periods of record, 5 asked for.
    t, y = record("thd_truncated.txt")
    with pytest.raises(ValueError, match="truncated"):
        thd_from_record(t, y, f0=1e7, periods=5)


def test_missing_record_fails():
    with pytest.raises(FileNotFoundError, match="not found"):
        read_wrdata(case("no_such_record.txt"), 1)


def test_empty_record_fails():
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(case("thd_empty.txt"), 1)
    with pytest.raises(ValueError, match="empty"):
        thd_from_record([], [], f0=1e7, periods=5)
    with pytest.raises(ValueError, match="empty"):
        thd_from_record(None, None, f0=1e7, periods=5)


def test_time_not_increasing_fails():
    t, y = record("thd_backwards.txt")
    with pytest.raises(ValueError, match="does not increase"):
        thd_from_record(t, y, f0=1e7, periods=5)


def test_non_finite_values_fail():
    t, y = record("thd_uniform.txt")
    y = y.copy()
    y[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        thd_from_record(t, y, f0=1e7, periods=4)


def test_wrong_column_count_fails():
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(case("thd_uniform.txt"), 3)


# ---- two tones ----

def test_two_tone_im3():
    # 0.1 V tones at 9 and 11 MHz; products at 7 MHz (-50 dBc) and 13 MHz (-55 dBc).
    t, y = record("im3_two_tone.txt")
    r = im3_from_record(t, y, 9e6, 11e6, periods_of_gcd=1)
    assert r["a1"] == pytest.approx(0.1, rel=1e-3)
    assert r["a2"] == pytest.approx(0.1, rel=1e-3)
    assert r["im3_low_dbc"] == pytest.approx(-50.0, abs=0.1)
    assert r["im3_high_dbc"] == pytest.approx(-55.0, abs=0.1)
    assert r["im3_dbc"] == pytest.approx(-50.0, abs=0.1)
    with pytest.raises(ValueError, match="truncated"):
        im3_from_record(t, y, 9e6, 11e6, periods_of_gcd=2)


# ---- the command line ----

def test_cli_prints_name_value():
    p = run_cli(case("thd_tone_hd3.txt"), "--f0", "1e7", "--periods", "5", "--name", "thd_dbc")
    assert p.returncode == 0, p.stderr
    name, value = p.stdout.strip().split(" = ")
    assert name == "thd_dbc"
    assert float(value) == pytest.approx(-40.0, abs=0.1)


def test_cli_differential_two_vectors():
    # outp - outn: 0.1 V with HD3 1/200 (-46.02 dBc); the CM line at 2 f0 cancels.
    p = run_cli(case("thd_diff.txt"), "--f0", "1e7", "--periods", "5", "--columns", "2",
                "--diff", "--name", "thd_100mv_dbc")
    assert p.returncode == 0, p.stderr
    assert p.stdout.startswith("thd_100mv_dbc = ")
    assert float(p.stdout.split(" = ")[1]) == pytest.approx(20 * math.log10(1 / 200), abs=0.1)


def test_cli_fails_on_missing_and_truncated():
    p = run_cli(case("no_such_record.txt"), "--f0", "1e7", "--periods", "5")
    assert p.returncode != 0 and "not found" in p.stderr and p.stdout == ""
    p = run_cli(case("thd_truncated.txt"), "--f0", "1e7", "--periods", "5")
    assert p.returncode != 0 and "truncated" in p.stderr and p.stdout == ""


# ---- a record written by ngspice itself (tests/cases/ngspice_cubic.sp) ----

def test_ngspice_wrdata_record():
    # y = x + 0.01 x^3 on a 10 MHz unit sine: HD3 = 20 log10(0.0025 / 1.0075) dBc.
    t, ys = read_wrdata(case("ngspice_cubic.txt"), 2)
    r = thd_from_record(t, ys[:, 0], f0=1e7, periods=10)
    assert r["hd3_dbc"] == pytest.approx(20 * math.log10(0.0025 / 1.0075), abs=0.1)
    assert r["fund"] == pytest.approx(1.0075, rel=1e-3)
    assert r["hd2_dbc"] < -100
