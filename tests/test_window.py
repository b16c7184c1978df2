"""Cases of the window's fit to the code grid (olatune.procedure window_fit_pct and
rejected_share). Inputs: tests/cases/window_*.txt, written by tests/cases/make_window_cases.py;
expected figures follow from the steps listed there."""

import math
import os

import numpy as np
import pytest

from olatune.procedure import TrimError, rejected_share, window_fit_pct
from olatune.trim import read_record

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
STEPS_PCT = (5.5, 4.8, 4.2, 3.9, 3.6, 3.4, 3.3, 3.2, 3.1, 3.0, 3.0, 2.9, 2.8, 2.8, 2.7)
TABLES = [("window_low.txt", True), ("window_high.txt", True),
          ("window_low_falling.txt", False), ("window_high_falling.txt", False)]


def table(name):
    codes, fcs = read_record(os.path.join(CASES, name))
    return [fc for _, fc in sorted(zip(codes, fcs))]


def share_by_hand(steps_pct, width_pct):
    # a position is kept while some code lies in the window: each step leaves a gap of
    # ln(step) - ln(window) where it is the wider, out of ln(window) + ln(fc max / fc min)
    w = math.log(1 + width_pct / 100)
    ln_steps = [math.log(1 + p / 100) for p in steps_pct]
    return 100 * sum(max(0.0, s - w) for s in ln_steps) / (w + sum(ln_steps))


@pytest.mark.parametrize("name, rising", TABLES)
def test_window_fit_is_width_less_largest_step(name, rising):
    fcs = table(name)
    assert (fcs[1] > fcs[0]) == rising
    # width 4 % against the 5.5 % step, wherever it lies and whichever way fc runs
    assert window_fit_pct((10.0, 10.4), fcs) == pytest.approx(4.0 - 5.5, abs=1e-6)
    assert window_fit_pct((10.0, 10.6), fcs) == pytest.approx(6.0 - 5.5, abs=1e-6)


def test_window_fit_sees_the_largest_step_only():
    low, high = table("window_low.txt"), table("window_high.txt")
    assert 100 * (low[1] / low[0] - 1) == pytest.approx(5.5)
    assert 100 * (high[15] / high[14] - 1) == pytest.approx(5.5)
    for w in ((9.0, 9.3), (12.0, 12.8)):
        assert window_fit_pct(w, low) == pytest.approx(window_fit_pct(w, high), abs=1e-6)


@pytest.mark.parametrize("name, rising", TABLES)
@pytest.mark.parametrize("window", [(10.0, 10.56), (10.0, 10.6), (9.9, 11.0)])
def test_no_rejection_when_the_window_is_wider_than_every_step(name, rising, window):
    fcs = table(name)
    assert window_fit_pct(window, fcs) >= 0
    for aim in np.geomspace(*window, 5):
        assert rejected_share(fcs, aim, window, rising=rising) == 0.0


@pytest.mark.parametrize("name, rising", TABLES)
def test_narrow_window_share_by_hand(name, rising):
    fcs = table(name)
    # steps over 4 %: (ln 1.055 - ln 1.04) + (ln 1.048 - ln 1.04) + (ln 1.042 - ln 1.04)
    # = 0.023904, over ln 1.04 + ln(13.0244 / 7.8) = 0.551920: 4.331 %
    assert share_by_hand(STEPS_PCT, 4.0) == pytest.approx(4.331, abs=1e-3)
    window = (10.0, 10.4)
    for aim in (10.0, 10.2, 10.4):
        # half a position at each of the 32 edges of the kept stretches: 0.8 %
        assert rejected_share(fcs, aim, window, rising=rising) == pytest.approx(4.331, abs=0.8)
    fine = rejected_share(fcs, 10.2, window, positions=20001, rising=rising)
    assert fine == pytest.approx(4.331, abs=0.08)


@pytest.mark.parametrize("name, rising", TABLES)
def test_one_step_wider_than_the_window(name, rising):
    # only the 5.5 % step beats a 5 % window: 0.846 %
    fcs = table(name)
    assert window_fit_pct((10.0, 10.5), fcs) == pytest.approx(-0.5, abs=1e-6)
    share = rejected_share(fcs, 10.25, (10.0, 10.5), positions=20001, rising=rising)
    assert share > 0
    assert share == pytest.approx(share_by_hand(STEPS_PCT, 5.0), abs=0.08)
    assert share == pytest.approx(0.846, abs=0.08)


def test_equal_steps_share_by_hand():
    # 5 % steps, 3 % window: 15 (ln 1.05 - ln 1.03) / (ln 1.03 + 15 ln 1.05) = 37.886 %
    fcs = [8.0 * 1.05 ** k for k in range(16)]
    window = (10.0, 10.3)
    assert window_fit_pct(window, fcs) == pytest.approx(-2.0)
    assert rejected_share(fcs, 10.15, window) == pytest.approx(37.886, abs=0.8)
    assert rejected_share(fcs, 10.15, window, positions=20001) == pytest.approx(37.886, abs=0.08)


@pytest.mark.parametrize("kind, message", [
    ("none", "fc table must be a list"),
    ("empty", "holds 0 codes, not 16"),
    ("short", "holds 15 codes, not 16"),
    ("nan", "code 6: measured fc nan"),
    ("inf", "code 6: measured fc inf"),
    ("zero", "code 6: measured fc 0.0"),
    ("word", "code 6: the measurement 'n/a' is not a frequency"),
    ("flat", "non-monotonic table: code 6"),
    ("kink", "non-monotonic table: code 6"),
])
def test_bad_table_refused(kind, message):
    good = table("window_low.txt")
    bad = {"none": None, "empty": [], "short": table("window_short.txt"),
           "nan": good[:6] + [float("nan")] + good[7:],
           "inf": good[:6] + [float("inf")] + good[7:],
           "zero": good[:6] + [0.0] + good[7:],
           "word": good[:6] + ["n/a"] + good[7:],
           "flat": good[:7] + [good[6]] + good[8:],
           "kink": good[:7] + [good[5]] + good[8:]}[kind]
    with pytest.raises(TrimError, match=message):
        window_fit_pct((10.0, 10.4), bad)
    with pytest.raises(TrimError, match=message):
        rejected_share(bad, 10.2, (10.0, 10.4))


def test_missing_table_file_refused():
    with pytest.raises(FileNotFoundError):
        table("window_none.txt")


def test_bad_window_aim_or_direction_refused():
    fcs = table("window_low.txt")
    with pytest.raises(TrimError, match="empty window"):
        window_fit_pct((10.4, 10.0), fcs)
    with pytest.raises(TrimError, match="window must be a pair"):
        rejected_share(fcs, 10.2, None)
    with pytest.raises(TrimError, match="aim 10.5 MHz lies outside the verify window"):
        rejected_share(fcs, 10.5, (10.0, 10.4))
    with pytest.raises(TrimError, match="table is falling with the code, the procedure is "
                                        "asked for rising"):
        rejected_share(table("window_low_falling.txt"), 10.2, (10.0, 10.4))
    with pytest.raises(TrimError, match="positions"):
        rejected_share(fcs, 10.2, (10.0, 10.4), positions=0)
