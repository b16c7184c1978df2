"""Cases of the trim search's pick (olatune.trim). Inputs: tests/cases/trim_*.txt, written by
tests/cases/make_cases.py; expected figures are worked by hand from the listed frequencies."""

import os

import numpy as np
import pytest

from olatune.trim import pick_code, read_record

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def rec(name):
    return read_record(os.path.join(CASES, name))


# ---- unequal measured frequencies, both orders ----

def test_rising_unequal_steps():
    # fc(7) = 9.95 is nearest 10; steps 0.30 (to 9.65) and 0.35 (to 10.30): 0.35/9.95.
    r = pick_code(*rec("trim_rising.txt"))
    assert r["code"] == 7
    assert r["fc_mhz"] == pytest.approx(9.95)
    assert r["step_pct"] == pytest.approx(0.35 / 9.95 * 100)
    assert r["range_margin_pct"] == pytest.approx(20.0)  # min(10 - 8.00, 12.70 - 10) / 10
    assert r["rising"] and r["direction"] == "rising"


def test_falling_unequal_steps_shuffled_lines():
    # fc(code) = rising[15 - code], lines in shuffled order: code 8 at 9.95 MHz.
    r = pick_code(*rec("trim_falling.txt"))
    assert r["code"] == 8
    assert r["fc_mhz"] == pytest.approx(9.95)
    assert r["step_pct"] == pytest.approx(0.35 / 9.95 * 100)
    assert r["range_margin_pct"] == pytest.approx(20.0)
    assert not r["rising"] and r["direction"] == "falling"


def test_nearest_in_ratio_not_in_mhz():
    # 9.60 and 10.40 are both 0.40 MHz from 10, but 10.40 is nearer in ratio.
    r = pick_code(*rec("trim_ratio.txt"))
    assert r["code"] == 8
    assert r["step_pct"] == pytest.approx(0.80 / 10.40 * 100)


def test_end_codes_and_range_margin():
    codes, fc = rec("trim_rising.txt")
    r = pick_code(codes, fc, target=8.0)
    assert r["code"] == 0
    assert r["step_pct"] == pytest.approx(0.30 / 8.00 * 100)  # one side only
    assert r["range_margin_pct"] == pytest.approx(0.0, abs=1e-9)
    r = pick_code(codes, fc, target=7.5)
    assert r["code"] == 0
    assert r["range_margin_pct"] == pytest.approx((7.5 - 8.0) / 7.5 * 100)
    codes, fc = rec("trim_falling.txt")
    r = pick_code(codes, fc, target=13.0)
    assert r["code"] == 0
    assert r["step_pct"] == pytest.approx(0.40 / 12.70 * 100)
    assert r["range_margin_pct"] == pytest.approx((12.70 - 13.0) / 13.0 * 100)


def test_arrays_accepted():
    codes, fc = rec("trim_rising.txt")
    r = pick_code(np.array(codes), np.array(fc), target=10.0)
    assert r["code"] == 7


# ---- records that must be refused ----

def test_missing_code_fails():
    with pytest.raises(ValueError, match=r"missing code\(s\): \[7\]"):
        pick_code(*rec("trim_missing.txt"))


def test_non_monotonic_fails():
    with pytest.raises(ValueError, match="not monotonic"):
        pick_code(*rec("trim_nonmono.txt"))


def test_repeated_code_fails():
    with pytest.raises(ValueError, match=r"repeated code\(s\): \[3\]"):
        pick_code(*rec("trim_repeated.txt"))


def test_extra_code_fails():
    with pytest.raises(ValueError, match=r"extra code\(s\).*\[16\]"):
        pick_code(*rec("trim_extra.txt"))


def test_non_finite_fails():
    with pytest.raises(ValueError, match="non-finite"):
        pick_code(*rec("trim_nan.txt"))


def test_missing_record_file_fails():
    with pytest.raises(FileNotFoundError, match="not found"):
        read_record(os.path.join(CASES, "no_such_trim.txt"))


def test_flat_step_fails():
    codes, fc = rec("trim_rising.txt")
    fc = list(fc)
    fc[4] = fc[3]
    with pytest.raises(ValueError, match="not monotonic"):
        pick_code(codes, fc)
