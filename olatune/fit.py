"""The model unit's fit: the unit's current lines at fc over amplitude, and the polynomial
they give (benches/model_bench.py)."""

import math

import numpy as np

from olatune.thd import im3_from_record, read_wrdata, thd_from_record

NOISE_DBC = -110.0           # numerical floor of a harmonic record at reltol 1e-5 (fit weights)


def line_sign(t, y, v, fc, k, size, periods):
    """The sign of y's line at k fc against v^k (v the drive, a sine at fc): -1 when y holds
    -c v^k (adding c v^k, c of the line's size, cancels the line), +1 when it holds +c v^k.

    Returns (sign, ratio): ratio, the smaller residual line over the larger, tells how clear
    the call is (0 for a line in phase, 1 for one in quadrature)."""
    amp = float(np.max(np.abs(v)))
    c = (2 ** (k - 1)) * size / amp ** k     # v^k = A^k / 2^(k-1) sin(k wt) + lower lines
    idx = k - 2
    plus = thd_from_record(t, y + c * v ** k, fc, periods, 5)["harmonics"][idx]
    minus = thd_from_record(t, y - c * v ** k, fc, periods, 5)["harmonics"][idx]
    return (-1.0 if plus < minus else 1.0), min(plus, minus) / max(plus, minus)


def read_unit_record(path, fc, groups, amps, periods, tones, signs=False):
    """Per group: the THD dicts at each amplitude (lines up to the 5th) and the IM3 dict.

    The record (wrdata) holds, for each group in order, one vector a drive amplitude at fc
    (v = amp sin(2 pi fc t)) and one two-tone vector at tones (f1, f2). With signs, each tone
    record also carries the signs of its 3rd and 5th lines (line_sign). A record whose
    fundamental is not its largest line is refused (ValueError)."""
    groups = list(groups)
    t, y = read_wrdata(path, len(groups) * (len(amps) + 1))
    res, c = {}, 0
    for g in groups:
        res[g] = {"tone": [], "im3": None}
        for amp in amps:
            r = thd_from_record(t, y[:, c], fc, periods, 5)
            if not r["fund_is_largest"]:
                raise ValueError(f"{path}, {g} at {amp * 1e3:.0f} mV: the fundamental is not "
                                 f"the largest line")
            if signs:
                v = amp * np.sin(2 * math.pi * fc * t)
                r["s3"], r["s3_ratio"] = line_sign(t, y[:, c], v, fc, 3, r["harmonics"][1],
                                                   periods)
                r["s5"], r["s5_ratio"] = line_sign(t, y[:, c], v, fc, 5, r["harmonics"][3],
                                                   periods)
            res[g]["tone"].append(r)
            c += 1
        res[g]["im3"] = im3_from_record(t, y[:, c], *tones)
        c += 1
    return res


def _checked_lines(amps, recs):
    A = np.asarray(amps, float)
    recs = list(recs)
    if A.ndim != 1 or A.size != len(recs):
        raise ValueError(f"{A.size} amplitudes but {len(recs)} records")
    if A.size < 2:
        raise ValueError(f"{A.size} amplitude(s): the fit needs at least 2")
    if not (np.all(np.isfinite(A)) and np.all(A > 0) and np.all(np.diff(A) > 0)):
        raise ValueError(f"amplitudes must be finite, positive and rising: {A.tolist()}")
    for amp, r in zip(A, recs):
        where = f"record at {amp * 1e3:.0f} mV"
        if not all(k in r for k in ("s3", "s5", "s3_ratio")):
            raise ValueError(f"{where} carries no line signs (read it with signs)")
        lines = [r["fund"]] + list(r["harmonics"])
        if len(lines) < 5:
            raise ValueError(f"{where} holds no line at 5 fc")
        if not all(math.isfinite(x) and x >= 0 for x in lines) or not r["fund"] > 0:
            raise ValueError(f"{where}: a line is not finite, or the fundamental is zero")
        if max(lines[1:]) >= r["fund"]:
            raise ValueError(f"{where}: the fundamental is not the largest line")
        if r["s3"] not in (-1, 1) or r["s5"] not in (-1, 1):
            raise ValueError(f"{where}: line signs {r['s3']!r}, {r['s5']!r} are not +-1")
    return A, recs


def fit_poly(amps, recs):
    """g1, b2, a3, a5 of i = (g1 + b2 <v^2>) v - a3 v^3 - a5 v^5 from the lines at f, 3f, 5f
    over amplitude (<v^2> the slow mean square, A^2 / 2 once settled).

    For v = A sin wt:  I1 = g1 A + 1/2 b2 A^3 - 3/4 a3 A^3 - 5/8 a5 A^5,
    I3 = -(1/4 a3 A^3 + 5/16 a5 A^5),
    I5 = -1/16 a5 A^5, the 3rd and 5th lines signed against v^3 and v^5 (line_sign).
    a3 and a5: weighted least squares over the 3rd and 5th lines, each line's error over the
    unit's whole distortion at that amplitude (hypot(I3, I5), plus a floor NOISE_DBC under
    the fundamental for the record's numerical floor), so that every amplitude counts alike in
    dB and each line by its share of the THD; a 5th line under the floor is left out. (A static
    polynomial cannot hold the unit's HD3 and HD5 together: its HD5 is several times what the
    growth of its HD3 allows, so the fit follows HD3, which sets the THD.) g1 and b2: least
    squares over the fundamentals (each over its own size), the polynomial's compression taken
    off: with the tail loops settled the unit's fundamental grows with amplitude where the
    polynomial alone would compress it, and b2 holds that (the stretch row's 250 mV THD of the
    model filter moves by 3 dB with it at tt).

    A record without line signs, with a line larger than its fundamental, or amplitudes that
    do not rise are refused (ValueError)."""
    A, recs = _checked_lines(amps, recs)
    I1 = np.array([r["fund"] for r in recs])
    I3 = np.array([r["harmonics"][1] for r in recs])
    I5 = np.array([r["harmonics"][3] for r in recs])
    s3 = np.array([r["s3"] for r in recs])
    s5 = np.array([r["s5"] for r in recs])
    floor = 10 ** (NOISE_DBC / 20) * I1
    scale = np.hypot(I3, I5) + floor
    use5 = I5 > floor
    m_h = np.vstack([np.column_stack([-0.25 * A ** 3, -0.3125 * A ** 5]),
                     np.column_stack([0 * A, -0.0625 * A ** 5])[use5]])
    rhs = np.concatenate([s3 * I3, (s5 * I5)[use5]])
    w_h = 1.0 / np.concatenate([scale, scale[use5]])
    (a3, a5), *_ = np.linalg.lstsq(m_h * w_h[:, None], rhs * w_h, rcond=None)
    res_h = float(np.sum(((m_h @ np.array([a3, a5]) - rhs) * w_h) ** 2))
    lin = I1 + 0.75 * a3 * A ** 3 + 0.625 * a5 * A ** 5
    m1 = np.column_stack([A, 0.5 * A ** 3]) / I1[:, None]
    (g1, b2), *_ = np.linalg.lstsq(m1, lin / I1, rcond=None)
    fund_err = (m1 @ np.array([g1, b2]) - lin / I1)
    return {"g1": float(g1), "b2": float(b2), "a3": float(a3), "a5": float(a5),
            "residual": res_h, "fund_err_max": float(np.max(np.abs(fund_err))),
            # the 3rd line's phase against a memoryless cubic: tan(phi/2) = ratio (line_sign)
            "hd3_phase_deg": float(max(2 * math.degrees(math.atan(r["s3_ratio"])) for r in recs)),
            "s5_used": int(np.sum(use5))}


def poly_lines(p, A):
    """Predicted magnitudes of the lines at f, 3f, 5f of the fitted model at A, settled."""
    g1, b2, a3, a5 = p["g1"], p["b2"], p["a3"], p["a5"]
    return (abs(g1 * A + 0.5 * b2 * A ** 3 - 0.75 * a3 * A ** 3 - 0.625 * a5 * A ** 5),
            abs(0.25 * a3 * A ** 3 + 0.3125 * a5 * A ** 5), abs(0.0625 * a5 * A ** 5))
