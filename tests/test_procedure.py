"""Cases of the production trim (olatune.procedure). Inputs: tests/cases/proc_*.txt, written by
tests/cases/make_proc_cases.py; expected figures follow from the listed values or
from the closed-form bandpass the records were made of."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from olatune.procedure import (TrimError, fc_from_ac, guard_window, hold_report, read_ac,
                               sar_search, trim_die, verify, window_centre)
from olatune.trim import pick_code, read_record

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the CLI example: 9.4..10.6 MHz, drift -6.5..+1.08 %, supply +-10 mV at 0.034 %/mV
WINDOW = (9.4 / (1 - 6.84 / 100), 10.6 / (1 + 1.42 / 100))


def case(name):
    return os.path.join(CASES, name)


class Table:
    """fc(code) from a table file; counts each call."""

    def __init__(self, name):
        codes, fcs = read_record(case(name))
        self.table = dict(zip(codes, fcs))
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.table[code]


def read_held(name):
    held = {}
    with open(case(name)) as fh:
        for line in fh:
            if not line.startswith("#"):
                t, v, fc = (float(x) for x in line.split())
                held[(t, v)] = fc
    return held



@pytest.mark.parametrize("name, fc_mhz, q, gain", [
    ("proc_ac_q4_search.txt", 9.37, 4.0, 0.8),
    ("proc_ac_q4_fine.txt", 10.32, 4.0, 0.92),
    ("proc_ac_q3_search.txt", 12.6, 3.0, 1.1),
])
def test_bandpass_record_gives_fc_and_q(name, fc_mhz, q, gain):
    r = fc_from_ac(*read_ac(case(name)))
    assert r["fc_mhz"] == pytest.approx(fc_mhz, rel=1e-3)
    assert r["q"] == pytest.approx(q, rel=1e-3)
    assert r["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_read_ac_columns():
    f, h = read_ac(case("proc_ac_q4_search.txt"))
    assert f.size == h.size == 101
    assert f[0] == pytest.approx(3e6) and f[-1] == pytest.approx(30e6)
    assert np.iscomplexobj(h)


def test_missing_record_refused():
    with pytest.raises(TrimError, match="not found: .*no_such_ac.txt"):
        read_ac(case("no_such_ac.txt"))


def test_empty_record_refused(tmp_path):
    with pytest.raises(TrimError, match="proc_ac_empty.txt: empty AC record"):
        read_ac(case("proc_ac_empty.txt"))
    blank = tmp_path / "blank.txt"
    blank.write_text("")
    with pytest.raises(TrimError, match="blank.txt: empty"):
        read_ac(blank)


@pytest.mark.parametrize("name, message", [
    ("proc_ac_garbled.txt", r"proc_ac_garbled.txt:42: expected 3 numbers.* got 2"),
    ("proc_ac_pairs.txt", r"proc_ac_pairs.txt:2: expected 3 numbers.*wr_singlescale.* got 4"),
    ("proc_ac_nan.txt", r"proc_ac_nan.txt:52: non-finite"),
    ("proc_ac_backwards.txt", r"proc_ac_backwards.txt:3: frequency .* does not rise"),
    ("proc_ac_zero_freq.txt", r"proc_ac_zero_freq.txt:2: frequency 0 Hz is not positive"),
])
def test_bad_record_refused(name, message):
    with pytest.raises(TrimError, match=message):
        read_ac(case(name))


def test_word_in_record_refused(tmp_path):
    bad = tmp_path / "word.txt"
    bad.write_text(" 1e6 0.1 0.2\n 2e6 abc 0.2\n")
    with pytest.raises(TrimError, match="word.txt:2: not a number"):
        read_ac(bad)


@pytest.mark.parametrize("name", ["proc_ac_peak_at_end.txt", "proc_ac_peak_at_start.txt"])
def test_peak_at_sweep_end_refused(name):
    with pytest.raises(TrimError, match=f"{name}: the peak of .H. lies at the sweep's end"):
        fc_from_ac(*read_ac(case(name)), source=name)


def test_half_power_point_outside_sweep_refused():
    with pytest.raises(TrimError, match="-3 dB point below the peak lies outside the sweep"):
        fc_from_ac(*read_ac(case("proc_ac_narrow.txt")))


def test_garbled_arrays_refused():
    f = np.array([1e6, 2e6, 3e6, 4e6])
    with pytest.raises(TrimError, match="not strictly increasing"):
        fc_from_ac(f[::-1], np.ones(4))
    with pytest.raises(TrimError, match="non-finite"):
        fc_from_ac(f, np.array([0.1, np.nan, 0.3, 0.1]))
    with pytest.raises(TrimError, match="one length"):
        fc_from_ac(f, np.ones(3))



@pytest.mark.parametrize("aim, code", [
    (7.0, 0),       # below code 0: the end code
    (7.300, 0),     # at code 0
    (7.45, 1),      # 7.300 / 7.599: ln 0.02034 against 0.01980
    (10.0, 7),      # 9.874 / 10.309
    (10.5, 8),      # 10.309 / 10.835: ln 0.01836 against 0.03141
    (10.6, 9),      # ln 0.02784 against 0.02193
    (12.292, 12),   # at code 12
    (13.985, 15),   # at code 15
    (15.0, 15),     # beyond code 15
])
def test_search_rising_unequal_steps(aim, code):
    tester = Table("proc_fc_rising.txt")
    r = sar_search(tester, aim)
    assert r["code"] == code
    assert r["fc_mhz"] == tester.table[code]
    assert r["n_measurements"] <= 5
    assert r["n_measurements"] == len(tester.calls) == len(set(tester.calls))
    assert list(r["measured"]) == tester.calls
    assert tester.calls[0] == 8 and tester.calls[1] in (4, 12)
    assert r["direction"] == "rising"


@pytest.mark.parametrize("aim, code", [
    (7.0, 15), (7.45, 14), (10.0, 8), (10.5, 7), (10.6, 6), (13.985, 0), (15.0, 0),
])
def test_search_falling_unequal_steps(aim, code):
    tester = Table("proc_fc_falling.txt")
    r = sar_search(tester, aim, rising=False)
    assert r["code"] == code
    assert r["n_measurements"] <= 5
    assert len(tester.calls) == len(set(tester.calls))
    assert r["direction"] == "falling"


@pytest.mark.parametrize("name, rising", [("proc_fc_rising.txt", True),
                                          ("proc_fc_falling.txt", False)])
def test_search_agrees_with_the_pick_over_all_codes(name, rising):
    codes, fcs = read_record(case(name))
    for aim in np.geomspace(6.5, 15.5, 301):
        tester = Table(name)
        r = sar_search(tester, aim, rising=rising)
        assert r["code"] == pick_code(codes, fcs, target=aim)["code"]
        assert r["n_measurements"] <= 5


def test_tie_goes_to_lower_code():
    aim = math.sqrt(9.874 * 10.309)
    assert sar_search(Table("proc_fc_rising.txt"), aim)["code"] == 7
    assert sar_search(Table("proc_fc_falling.txt"), aim, rising=False)["code"] == 7


def test_non_monotonic_rising_refused():
    with pytest.raises(TrimError, match="non-monotonic: code 8 gives 10.1 MHz but code 12 "
                                        "gives 9.9 MHz with fc rising with the code"):
        sar_search(Table("proc_fc_nonmono_rising.txt"), 10.5)


def test_non_monotonic_falling_refused():
    with pytest.raises(TrimError, match="non-monotonic: code 8 gives 9.9 MHz but code 12 "
                                        "gives 10.1 MHz with fc falling with the code"):
        sar_search(Table("proc_fc_nonmono_falling.txt"), 9.5, rising=False)


def test_wrong_direction_refused():
    with pytest.raises(TrimError, match="non-monotonic.*with fc falling"):
        sar_search(Table("proc_fc_rising.txt"), 10.0, rising=False)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), 0.0, -10.0, "n/a"])
def test_bad_measurement_refused(value):
    tester = Table("proc_fc_rising.txt")
    tester.table[4] = value
    with pytest.raises(TrimError, match="code 4: "):
        sar_search(tester, 9.0)


def test_measure_error_passes_through():
    def measure(code):
        raise TrimError(f"code {code}: tester timed out")
    with pytest.raises(TrimError, match="code 8: tester timed out"):
        sar_search(measure, 10.0)



def test_guard_window_figures():
    wlo, whi = guard_window(9.4, 10.6, -6.5, 1.08, 10, 0.034)
    assert (wlo, whi) == pytest.approx(WINDOW)
    assert wlo == pytest.approx(10.0902, abs=1e-4) and whi == pytest.approx(10.4516, abs=1e-4)


def test_empty_window_refused():
    with pytest.raises(TrimError, match=r"empty trim window: 9.4 to 10.6 MHz .* from "
                                        r"10.5618 up to 10 MHz"):
        guard_window(9.4, 10.6, -10.0, 5.0, 10, 0.1)


def test_guard_window_bad_input_refused():
    with pytest.raises(TrimError, match="drift_lo_pct .* must be <= 0"):
        guard_window(9.4, 10.6, 1.0, 1.0, 0, 0)
    with pytest.raises(TrimError, match="finite"):
        guard_window(9.4, 10.6, float("nan"), 1.0, 0, 0)


@pytest.mark.parametrize("edge", [0, 1])
def test_verify_just_outside_fails_just_inside_passes(edge):
    wlo, whi = guard_window(9.4, 10.6, -6.5, 1.08, 10, 0.034)
    fc_edge = (wlo, whi)[edge]
    inward = 1 if edge == 0 else -1
    inside = verify(8, fc_edge * (1 + inward * 1e-4), (wlo, whi))
    outside = verify(8, fc_edge * (1 - inward * 1e-4), (wlo, whi))
    assert inside["ok"] and inside["margin_pct"] == pytest.approx(1e-2, rel=1e-3)
    assert not outside["ok"] and outside["margin_pct"] == pytest.approx(-1e-2, rel=1e-3)


def test_verify_garbled_input_refused():
    with pytest.raises(TrimError, match="fc_mhz"):
        verify(8, float("nan"), WINDOW)
    with pytest.raises(TrimError, match="fc_mhz"):
        verify(8, -1.0, WINDOW)
    with pytest.raises(TrimError, match="empty window"):
        verify(8, 10.2, (10.4, 10.1))



def test_trim_die_nearest_code_verified():
    tester = Table("proc_fc_rising.txt")
    r = trim_die(tester, window_centre(WINDOW), WINDOW)
    assert r["code"] == 8 and r["verified"]
    assert r["margin_pct"] == pytest.approx((10.4516 - 10.309) / 10.309 * 100, abs=1e-3)
    assert r["n_measurements"] == 4


def test_trim_die_takes_other_bracket_code():
    # aim 10 picks code 7 (9.874), below the window; code 8 (10.309) lies inside it
    tester = Table("proc_fc_rising.txt")
    r = trim_die(tester, 10.0, WINDOW)
    assert r["code"] == 8 and r["fc_mhz"] == 10.309 and r["verified"]
    assert r["n_measurements"] <= 5 and len(tester.calls) == len(set(tester.calls))


def test_trim_die_falling_takes_other_bracket_code():
    r = trim_die(Table("proc_fc_falling.txt"), 10.0, WINDOW, rising=False)
    assert r["code"] == 7 and r["verified"]


def test_trim_die_fails_when_no_code_fits():
    window = (9.95, 10.25)
    r = trim_die(Table("proc_fc_rising.txt"), window_centre(window), window)
    assert r["code"] == 8 and not r["verified"]
    assert r["margin_pct"] == pytest.approx((10.25 - 10.309) / 10.309 * 100)


def test_trim_die_low_end_within_five_measurements():
    # aim 7.45 picks code 1 (7.599), above the window; code 0 (7.300), measured 5th, fits
    tester = Table("proc_fc_rising.txt")
    r = trim_die(tester, 7.45, (7.2, 7.5))
    assert r["code"] == 0 and r["verified"]
    assert r["n_measurements"] == 5 and sorted(tester.calls) == [0, 1, 2, 4, 8]



def test_hold_report_drift():
    r = hold_report(8, 10.309, read_held("proc_hold.txt"))
    assert r["drift_pct"][(-40.0, 1.71)] == pytest.approx((9.70 / 10.309 - 1) * 100)
    assert r["drift_pct"][(27.0, 1.8)] == pytest.approx(0.0)
    assert r["drift_lo_pct"] == pytest.approx((9.70 / 10.309 - 1) * 100)
    assert r["drift_hi_pct"] == pytest.approx((10.42 / 10.309 - 1) * 100)


def test_hold_report_missing_corner_refused():
    with pytest.raises(TrimError, match="lacks corner.*85 C 1.71 V"):
        hold_report(8, 10.309, read_held("proc_hold_missing.txt"))


def test_hold_report_non_finite_refused():
    held = read_held("proc_hold.txt")
    held[(85.0, 1.89)] = float("nan")
    with pytest.raises(TrimError, match="85 C 1.89 V"):
        hold_report(8, 10.309, held)



def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "olatune.procedure", *args], cwd=ROOT,
                          capture_output=True, text=True)


def figures(text):
    return {k.strip(): float(v) for k, v in (ln.split("=") for ln in text.splitlines())}


def test_cli_window():
    p = run_cli("window", "--lo", "9.4", "--hi", "10.6", "--drift-lo", "-6.5",
                "--drift-hi", "1.08", "--supply-err-mv", "10", "--supply-pct-per-mv", "0.034")
    assert p.returncode == 0, p.stderr
    out = figures(p.stdout)
    assert out["wlo_mhz"] == pytest.approx(WINDOW[0], rel=1e-5)
    assert out["whi_mhz"] == pytest.approx(WINDOW[1], rel=1e-5)


def test_cli_fc():
    p = run_cli("fc", case("proc_ac_q4_fine.txt"))
    assert p.returncode == 0, p.stderr
    out = figures(p.stdout)
    assert out["fc_mhz"] == pytest.approx(10.32, rel=1e-3)
    assert out["q"] == pytest.approx(4.0, rel=1e-3)


def test_cli_refusals_exit_non_zero():
    p = run_cli("fc", case("proc_ac_peak_at_end.txt"))
    assert p.returncode != 0 and "proc_ac_peak_at_end.txt: the peak" in p.stderr
    p = run_cli("window", "--lo", "9.4", "--hi", "10.6", "--drift-lo", "-10", "--drift-hi", "5")
    assert p.returncode != 0 and "empty trim window" in p.stderr
