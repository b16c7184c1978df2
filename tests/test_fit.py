"""Cases of the model unit's fit (olatune.fit). Inputs: tests/cases/fit_unit*.txt, written by
tests/cases/make_fit_cases.py from known polynomials at the model bench's amplitudes;
expected figures are those polynomials' coefficients."""

import os
import sys

import pytest

from olatune.fit import fit_poly, poly_lines, read_unit_record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
from model_bench import FIT_AMPS, PERIODS, UNIT_F1, UNIT_F2  # noqa: E402

FC = 10e6
# g1, b2, a3, a5 as make_fit_cases.py wrote them; the signs of the 3rd and 5th lines
GROUPS = {"gm1": ((47e-6, 53.8e-6, 53.6e-6, -97e-6), (-1, 1)),
          "gm3": ((52e-6, 22.8e-6, -20e-6, 61.4e-6), (1, -1))}


def case(name):
    return os.path.join(CASES, name)


def read(name, groups=("gm1", "gm3"), amps=FIT_AMPS, signs=True):
    return read_unit_record(case(name), FC, groups, amps, PERIODS, (UNIT_F1, UNIT_F2), signs)


def closed_form_records(p, signs):
    """The lines at f, 3f and 5f of the polynomial p at each amplitude, as the reader gives."""
    g1, b2, a3, a5 = p
    recs = []
    for a in FIT_AMPS:
        i1 = g1 * a + 0.5 * b2 * a ** 3 - 0.75 * a3 * a ** 3 - 0.625 * a5 * a ** 5
        i3 = 0.25 * a3 * a ** 3 + 0.3125 * a5 * a ** 5
        i5 = 0.0625 * a5 * a ** 5
        recs.append({"fund": i1, "harmonics": [0.0, abs(i3), 0.0, abs(i5)],
                     "s3": signs[0], "s5": signs[1], "s3_ratio": 0.0})
    return recs


def test_record_holds_the_bench_amplitudes():
    with open(case("fit_unit.txt")) as fh:
        fh.readline()
        note = fh.readline()
    written = note.split("amplitudes ")[1].split(" V")[0].split()
    assert tuple(float(a) for a in written) == FIT_AMPS


@pytest.mark.parametrize("group", GROUPS)
def test_known_polynomial_recovered_from_its_record(group):
    (g1, b2, a3, a5), (s3, s5) = GROUPS[group]
    tones = read("fit_unit.txt")[group]["tone"]
    assert [r["s3"] for r in tones] == [s3] * len(FIT_AMPS)
    assert [r["s5"] for r in tones] == [s5] * len(FIT_AMPS)
    p = fit_poly(FIT_AMPS, tones)
    # 1e-4: a factor of 2 or a sign anywhere is far outside
    assert p["g1"] == pytest.approx(g1, rel=1e-4)
    assert p["b2"] == pytest.approx(b2, rel=1e-4)
    assert p["a3"] == pytest.approx(a3, rel=1e-4)
    assert p["a5"] == pytest.approx(a5, rel=1e-4)
    # the 5th line at 25 and 50 mV lies under the -110 dBc floor and is left out
    assert p["s5_used"] == len(FIT_AMPS) - 2
    assert p["hd3_phase_deg"] < 1e-3 and p["fund_err_max"] < 1e-6
    for a, r in zip(FIT_AMPS, tones):
        lines = poly_lines(p, a)
        assert lines[0] == pytest.approx(r["fund"], rel=1e-6)
        assert lines[1] == pytest.approx(r["harmonics"][1], rel=1e-4)


@pytest.mark.parametrize("group", GROUPS)
def test_known_polynomial_recovered_from_closed_form_lines(group):
    coeffs, signs = GROUPS[group]
    p = fit_poly(FIT_AMPS, closed_form_records(coeffs, signs))
    assert [p[k] for k in ("g1", "b2", "a3", "a5")] == pytest.approx(coeffs, rel=1e-9)


def test_each_group_reads_its_own_columns():
    rec = read("fit_unit.txt")
    assert list(rec) == ["gm1", "gm3"]
    a3 = {g: fit_poly(FIT_AMPS, rec[g]["tone"])["a3"] for g in rec}
    assert a3["gm1"] > 0 > a3["gm3"]
    assert all(rec[g]["im3"]["im3_dbc"] < -60 for g in rec)


def test_swapped_lines_refused_by_the_reader():
    with pytest.raises(ValueError, match="fit_unit_swapped.txt, gm1 at 100 mV: the "
                                         "fundamental is not the largest line"):
        read("fit_unit_swapped.txt", groups=("gm1",), amps=(0.1,), signs=False)


def test_swapped_lines_refused_by_the_fit():
    tones = read("fit_unit.txt")["gm1"]["tone"]
    k = FIT_AMPS.index(0.25)
    r = dict(tones[k], harmonics=list(tones[k]["harmonics"]))
    r["fund"], r["harmonics"][1] = r["harmonics"][1], r["fund"]
    tones[k] = r
    with pytest.raises(ValueError, match="record at 250 mV: the fundamental is not the "
                                         "largest line"):
        fit_poly(FIT_AMPS, tones)


def test_short_record_refused():
    with pytest.raises(ValueError, match="record truncated"):
        read("fit_unit_short.txt", groups=("gm1",), amps=(0.1,))


def test_record_with_too_few_vectors_refused():
    with pytest.raises(ValueError, match="columns do not hold 9 vector"):
        read("fit_unit_swapped.txt", groups=("gm1",))


def test_missing_record_refused():
    with pytest.raises(FileNotFoundError, match="no_such_unit.txt"):
        read("no_such_unit.txt")


def test_fit_refuses_records_without_signs_or_amplitudes():
    tones = read("fit_unit.txt", groups=("gm1", "gm3"), signs=False)["gm1"]["tone"]
    with pytest.raises(ValueError, match="record at 25 mV carries no line signs"):
        fit_poly(FIT_AMPS, tones)
    recs = closed_form_records(*GROUPS["gm1"])
    with pytest.raises(ValueError, match="8 amplitudes but 7 records"):
        fit_poly(FIT_AMPS, recs[:7])
    with pytest.raises(ValueError, match="at least 2"):
        fit_poly(FIT_AMPS[:1], recs[:1])
    with pytest.raises(ValueError, match="rising"):
        fit_poly(FIT_AMPS[::-1], recs)
    with pytest.raises(ValueError, match="signs"):
        fit_poly(FIT_AMPS, [dict(r, s3=0.0) for r in recs])
