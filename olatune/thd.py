"""THD and IM3 from a transient record: an FFT over whole periods.

The last `periods` whole periods of the record (ending at its last sample) are taken on a
uniform grid, with no window. Over a whole number of periods every harmonic of f0 falls
exactly on a bin: the fundamental on bin `periods`, harmonic k on bin k * periods, so no
leakage and no window are needed.

The grid: when the record already has a uniform step that divides the span of the periods
asked for, its own samples are read; otherwise the record is resampled by a cubic spline
onto N = periods * P points, P a power of two of at least 64 points a period (and more than
twice the highest harmonic asked for). Giving points_per_period forces that resampled grid.

The f0 given sets the bins. A record whose largest line is not at f0 (for example a larger
line at 3 f0) is not reinterpreted: it is reported as it is, with positive dBc for that
harmonic and `fund_is_largest` False. Whoever calls decides whether to refuse it.

Errors name the problem: a missing file (FileNotFoundError), an empty record, time that does
not increase, a record that does not cover the periods asked for, non-finite values, a zero
fundamental (ValueError).

CLI:  python3 -m olatune.thd FILE --f0 1e7 --periods 20 --name thd_dbc
prints `thd_dbc = value` (FILE an ngspice wrdata file; see `read_wrdata`).
"""

import argparse
import math
import os
import sys
from fractions import Fraction

import numpy as np
from scipy.interpolate import CubicSpline

MIN_POINTS_PER_PERIOD = 64


def _check_record(t, y):
    """Return t, y as float arrays after checking them; raise ValueError naming the fault."""
    if t is None or y is None:
        raise ValueError("empty record: no time or no values")
    t = np.asarray(t, dtype=float).ravel()
    y = np.asarray(y, dtype=float).ravel()
    if t.size == 0 or y.size == 0:
        raise ValueError("empty record: no samples")
    if t.size != y.size:
        raise ValueError(f"record has {t.size} times but {y.size} values")
    if t.size < 4:
        raise ValueError(f"record too short: {t.size} samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("record holds non-finite values (nan or inf)")
    dt = np.diff(t)
    if np.any(dt <= 0):
        i = int(np.argmax(dt <= 0))
        raise ValueError(
            f"time does not increase: t[{i + 1}] = {t[i + 1]:.9g} s after t[{i}] = {t[i]:.9g} s")
    return t, y


def _points_per_period(nharm, points_per_period):
    if points_per_period is None:
        p = MIN_POINTS_PER_PERIOD
        while p <= 2 * nharm + 2:
            p *= 2
        return p
    p = int(points_per_period)
    if p < MIN_POINTS_PER_PERIOD or p & (p - 1):
        raise ValueError(
            f"points_per_period must be a power of two >= {MIN_POINTS_PER_PERIOD}, got {points_per_period}")
    if p <= 2 * nharm:
        raise ValueError(f"points_per_period {p} cannot hold harmonic {nharm}")
    return p


def _uniform_window(t, y, span, n_default, n_min, allow_own=True):
    """Samples of the last `span` seconds on a uniform grid ending at t[-1].

    The record's own samples are read when its step is uniform, divides the span and gives
    at least n_min points (and allow_own); otherwise n_default points are resampled.
    Returns (samples, how) where how is 'own step' or 'resampled'."""
    t_end = t[-1]
    t_start = t_end - span
    # Coverage: allow a rounding-level shortfall only.
    tol = 1e-9 * span
    if t_start < t[0] - tol:
        covered = t_end - t[0]
        raise ValueError(
            f"record truncated: it covers {covered:.6g} s, the window asked for needs {span:.6g} s "
            f"({covered / span * 100:.1f} % of it)")
    dt = np.diff(t)
    step = dt[-1]
    n_own = span / step
    if (allow_own and np.allclose(dt, step, rtol=1e-6, atol=0.0) and abs(n_own - round(n_own)) < 1e-6
            and round(n_own) >= n_min and round(n_own) + 1 <= t.size):
        n = int(round(n_own))
        return y[-n:].copy(), "own step"
    # Resample by a cubic spline over the part of the record that the window needs.
    i0 = max(int(np.searchsorted(t, t_start)) - 3, 0)
    spline = CubicSpline(t[i0:], y[i0:])
    n = n_default
    grid = t_start + span * (np.arange(n) + 1) / n
    grid[-1] = t_end
    return spline(grid), "resampled"


def _amplitudes(samples):
    n = samples.size
    spec = np.fft.rfft(samples) / n
    amp = 2.0 * np.abs(spec)
    amp[0] = abs(spec[0].real)  # the DC term is not doubled
    return amp


def _db(ratio):
    return 20.0 * math.log10(ratio) if ratio > 0 else float("-inf")


def thd_from_record(t, y, f0, periods, nharm=9, points_per_period=None):
    """THD of y(t) at the fundamental f0 over the last `periods` whole periods.

    Returns a dict: thd_dbc, hd2_dbc, hd3_dbc, fund (amplitude of the line at f0),
    harmonics (amplitudes of harmonics 2..nharm), dc, fund_is_largest, largest_harmonic
    (the k, 1..nharm, of the largest of the lines at k f0), n_points, grid ('own step' or
    'resampled')."""
    t, y = _check_record(t, y)
    if not (f0 and math.isfinite(f0) and f0 > 0):
        raise ValueError(f"f0 must be a positive frequency, got {f0}")
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a whole number >= 1, got {periods}")
    periods = int(periods)
    nharm = int(nharm)
    if nharm < 2:
        raise ValueError(f"nharm must be >= 2, got {nharm}")
    ppp = _points_per_period(nharm, points_per_period)
    samples, how = _uniform_window(t, y, periods / f0, periods * ppp,
                                   periods * max(MIN_POINTS_PER_PERIOD, 2 * nharm + 2),
                                   allow_own=points_per_period is None)
    amp = _amplitudes(samples)
    if nharm * periods >= amp.size:
        raise ValueError(
            f"record step too coarse for harmonic {nharm}: {samples.size} points over {periods} periods")
    fund = amp[periods]
    if fund <= 0:
        raise ValueError("no line at f0: the fundamental is zero")
    harm = np.array([amp[k * periods] for k in range(2, nharm + 1)])
    lines = np.concatenate(([fund], harm))
    return {
        "thd_dbc": 10.0 * math.log10(float(np.sum(harm ** 2)) / fund ** 2) if np.any(harm > 0)
        else float("-inf"),
        "hd2_dbc": _db(harm[0] / fund),
        "hd3_dbc": _db(harm[1] / fund) if nharm >= 3 else float("nan"),
        "fund": float(fund),
        "harmonics": harm.tolist(),
        "dc": float(amp[0]),
        "fund_is_largest": bool(np.argmax(lines) == 0),
        "largest_harmonic": int(np.argmax(lines)) + 1,
        "n_points": int(samples.size),
        "grid": how,
    }


def _common_frequency(f1, f2):
    """The largest frequency of which f1 and f2 are whole multiples: (fg, m1, m2)."""
    ratio = Fraction(f1 / f2).limit_denominator(100000)
    m1, m2 = ratio.numerator, ratio.denominator
    if abs(m1 / m2 - f1 / f2) > 1e-9 * (f1 / f2):
        raise ValueError(f"f1 = {f1} and f2 = {f2} have no common period a record can hold")
    return f1 / m1, m1, m2


def im3_from_record(t, y, f1, f2, periods_of_gcd=1, points_per_period=None):
    """Two-tone IM3 of y(t): lines at 2 f1 - f2 and 2 f2 - f1 relative to a tone.

    The window is `periods_of_gcd` periods of the common frequency fg = gcd(f1, f2), so both
    tones and both IM3 products sit on bins. The grid holds at least 64 points (a power of
    two) per period of the higher tone. A tone here is the mean amplitude of the two tones.
    Returns a dict: im3_dbc (the larger product), im3_low_dbc (2 f1 - f2), im3_high_dbc
    (2 f2 - f1), a1, a2 (tone amplitudes), n_points, grid."""
    t, y = _check_record(t, y)
    for name, f in (("f1", f1), ("f2", f2)):
        if not (f and math.isfinite(f) and f > 0):
            raise ValueError(f"{name} must be a positive frequency, got {f}")
    if f1 == f2:
        raise ValueError("f1 and f2 must differ")
    if int(periods_of_gcd) != periods_of_gcd or periods_of_gcd < 1:
        raise ValueError(f"periods_of_gcd must be a whole number >= 1, got {periods_of_gcd}")
    if f1 > f2:
        f1, f2 = f2, f1
    fg, m1, m2 = _common_frequency(f1, f2)
    p = int(periods_of_gcd)
    b1, b2 = m1 * p, m2 * p
    lo, hi = 2 * b1 - b2, 2 * b2 - b1
    if lo <= 0:
        raise ValueError(f"2 f1 - f2 = {2 * f1 - f2:.6g} Hz is not a positive frequency")
    ppp = _points_per_period(3, points_per_period)
    n = 1
    while n < ppp * b2:
        n *= 2
    samples, how = _uniform_window(t, y, p / fg, n, MIN_POINTS_PER_PERIOD * b2,
                                   allow_own=points_per_period is None)
    amp = _amplitudes(samples)
    if hi >= amp.size:
        raise ValueError("record step too coarse for the upper IM3 product")
    a1, a2 = amp[b1], amp[b2]
    tone = 0.5 * (a1 + a2)
    if tone <= 0:
        raise ValueError("no tones at f1 and f2")
    low, high = _db(amp[lo] / tone), _db(amp[hi] / tone)
    return {
        "im3_dbc": max(low, high),
        "im3_low_dbc": low,
        "im3_high_dbc": high,
        "a1": float(a1),
        "a2": float(a2),
        "n_points": int(samples.size),
        "grid": how,
    }


def read_wrdata(path, columns=1):
    """Read an ngspice `wrdata` file holding `columns` vectors.

    wrdata writes, per row, a pair (t, y) for each vector; with `set wr_singlescale` it
    writes t once, then the values. A first line of names (`set wr_vecnames`) is skipped.
    Returns (t, Y): t a 1-D array, Y of shape (rows, columns)."""
    path = os.fspath(path)
    if not os.path.exists(path):
        raise FileNotFoundError(f"record file not found: {path}")
    columns = int(columns)
    if columns < 1:
        raise ValueError(f"columns must be >= 1, got {columns}")
    rows = []
    with open(path) as fh:
        for lineno, line in enumerate(fh, 1):
            text = line.strip()
            if not text or text.startswith(("#", "*")):
                continue
            fields = text.split()
            try:
                rows.append([float(v) for v in fields])
            except ValueError:
                if not rows:  # a line of vector names
                    continue
                raise ValueError(f"{path}:{lineno}: not a number in {text[:60]!r}") from None
    if not rows:
        raise ValueError(f"empty record: {path} holds no samples")
    width = len(rows[0])
    if any(len(r) != width for r in rows):
        bad = next(i for i, r in enumerate(rows) if len(r) != width)
        raise ValueError(f"{path}: row {bad + 1} has {len(rows[bad])} columns, the first has {width}")
    data = np.array(rows)
    if width == 2 * columns:
        t = data[:, 0]
        for k in range(1, columns):
            if not np.allclose(data[:, 2 * k], t, rtol=1e-12, atol=0.0):
                raise ValueError(f"{path}: vector {k} has its own time column, unlike vector 0")
        return t, data[:, 1::2]
    if width == columns + 1:
        return data[:, 0], data[:, 1:]
    raise ValueError(f"{path}: {width} columns do not hold {columns} vector(s) "
                     f"(expected {2 * columns} or {columns + 1})")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m olatune.thd",
                                 description="THD (or IM3) from an ngspice wrdata record.")
    ap.add_argument("file")
    ap.add_argument("--f0", type=float, help="fundamental, Hz")
    ap.add_argument("--periods", type=int, default=20, help="whole periods at the record's end")
    ap.add_argument("--nharm", type=int, default=9)
    ap.add_argument("--name", default="thd_dbc", help="name printed before the figure")
    ap.add_argument("--columns", type=int, default=1, help="vectors in the file")
    ap.add_argument("--vector", type=int, default=0, help="which vector (0 first)")
    ap.add_argument("--diff", action="store_true",
                    help="use vector 0 minus vector 1 (a differential output)")
    ap.add_argument("--f2", type=float, help="second tone, Hz: print IM3 (f0 is the first)")
    ap.add_argument("--all", action="store_true", help="also print hd2_dbc, hd3_dbc, fund")
    args = ap.parse_args(argv)
    try:
        if args.f0 is None:
            raise ValueError("--f0 is required")
        t, ys = read_wrdata(args.file, args.columns)
        if args.diff:
            if ys.shape[1] < 2:
                raise ValueError("--diff needs two vectors (--columns 2)")
            y = ys[:, 0] - ys[:, 1]
        else:
            if not 0 <= args.vector < ys.shape[1]:
                raise ValueError(f"--vector {args.vector} not in the file's {ys.shape[1]} vector(s)")
            y = ys[:, args.vector]
        if args.f2 is not None:
            r = im3_from_record(t, y, args.f0, args.f2, args.periods)
            print(f"{args.name} = {r['im3_dbc']:.4f}")
            if args.all:
                print(f"im3_low_dbc = {r['im3_low_dbc']:.4f}")
                print(f"im3_high_dbc = {r['im3_high_dbc']:.4f}")
            return 0
        r = thd_from_record(t, y, args.f0, args.periods, args.nharm)
    except (ValueError, FileNotFoundError) as err:
        print(f"olatune.thd: {err}", file=sys.stderr)
        return 2
    print(f"{args.name} = {r['thd_dbc']:.4f}")
    if args.all:
        print(f"hd2_dbc = {r['hd2_dbc']:.4f}")
        print(f"hd3_dbc = {r['hd3_dbc']:.4f}")
        print(f"fund = {r['fund']:.6g}")
    if not r["fund_is_largest"]:
        print(f"olatune.thd: warning: the line at {r['largest_harmonic']} f0 is larger than the "
              f"fundamental", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
