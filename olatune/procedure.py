"""Olatune's production trim: read an AC record, search the code by successive approximation,
guard-band the window, verify the die, report the drift at the held code, and judge the
window against the code grid."""

import argparse
import math
import os
import sys

import numpy as np

from olatune.records import data_lines

HALF_POWER_DB = 10.0 * math.log10(2.0)
HOLD_CORNERS = ((-40.0, 1.71), (-40.0, 1.89), (85.0, 1.71), (85.0, 1.89))
TIE = 1e-12


class TrimError(ValueError):
    pass



def read_ac(path):
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise TrimError(f"AC record not found: {path}")
    freq, h = [], []
    for lineno, text in data_lines(path):
        f, re_h, im_h = _parse_ac_line(f"{path}:{lineno}", text)
        if freq and f <= freq[-1]:
            raise TrimError(f"{path}:{lineno}: frequency {f:.9g} Hz does not rise above "
                            f"{freq[-1]:.9g} Hz of the line before")
        freq.append(f)
        h.append(complex(re_h, im_h))
    if not freq:
        raise TrimError(f"{path}: empty AC record (no data lines)")
    return np.array(freq), np.array(h)


def _parse_ac_line(where, text):
    fields = text.split()
    if len(fields) != 3:
        raise TrimError(f"{where}: expected 3 numbers (f, Re H, Im H; written with "
                        f"'set wr_singlescale'), got {len(fields)} fields: {text!r}")
    try:
        values = [float(x) for x in fields]
    except ValueError:
        raise TrimError(f"{where}: not a number in {text!r}") from None
    if not all(math.isfinite(v) for v in values):
        raise TrimError(f"{where}: non-finite value in {text!r}")
    if values[0] <= 0:
        raise TrimError(f"{where}: frequency {values[0]:.9g} Hz is not positive")
    return values


def fc_from_ac(freq, h, source="AC sweep"):
    freq, mag = _checked_sweep(freq, h, source)
    hdb = 20.0 * np.log10(mag)
    i = int(np.argmax(mag))
    if i == 0 or i == len(mag) - 1:
        raise TrimError(f"{source}: the peak of |H| lies at the sweep's end "
                        f"({freq[i]:.6g} Hz of {freq[0]:.6g} to {freq[-1]:.6g} Hz)")
    logf = np.log(freq)
    x_peak, gain_db = _parabola_peak(logf[i - 1:i + 2], hdb[i - 1:i + 2])
    level = gain_db - HALF_POWER_DB
    f_lo = _half_power_crossing(logf, hdb, level, i, -1, source)
    f_hi = _half_power_crossing(logf, hdb, level, i, +1, source)
    fc = math.exp(x_peak)
    return {"fc_mhz": fc / 1e6, "gain_db": float(gain_db), "q": fc / (f_hi - f_lo)}


def _checked_sweep(freq, h, source):
    freq = np.asarray(freq, dtype=float)
    mag = np.abs(np.asarray(h))
    if freq.ndim != 1 or freq.shape != mag.shape:
        raise TrimError(f"{source}: frequency and response must be 1-D and of one length")
    if freq.size < 3:
        raise TrimError(f"{source}: {freq.size} points; at least 3 are needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(mag))):
        raise TrimError(f"{source}: non-finite frequency or response")
    if np.any(freq <= 0):
        raise TrimError(f"{source}: non-positive frequency")
    if np.any(np.diff(freq) <= 0):
        raise TrimError(f"{source}: frequencies not strictly increasing")
    if np.any(mag <= 0):
        raise TrimError(f"{source}: |H| is zero at some frequency")
    return freq, mag


def _parabola_peak(x, y):
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0:
        return x[1], y[1]
    xp = -b / (2.0 * a)
    return xp, a * xp * xp + b * xp + c


def _half_power_crossing(logf, hdb, level, peak, step, source):
    j = peak
    while 0 <= j + step < len(hdb):
        k = j + step
        if hdb[k] <= level:
            t = (level - hdb[j]) / (hdb[k] - hdb[j])
            return math.exp(logf[j] + t * (logf[k] - logf[j]))
        j = k
    side = "below" if step < 0 else "above"
    raise TrimError(f"{source}: the -3 dB point {side} the peak lies outside the sweep")



class _Tester:
    """The caller's measure(code), each code once, its values checked as they come."""

    def __init__(self, measure, rising):
        self.measure = measure
        self.rising = rising
        self.measured = {}

    def fc(self, code):
        if code not in self.measured:
            self.measured[code] = _checked_fc(code, self.measure(code))
            self._check_monotonic()
        return self.measured[code]

    def _check_monotonic(self):
        points = sorted(self.measured.items())
        for (c1, f1), (c2, f2) in zip(points, points[1:]):
            if (f2 > f1) != self.rising or f2 == f1:
                raise TrimError(f"non-monotonic: code {c1} gives {f1:.6g} MHz but code {c2} "
                                f"gives {f2:.6g} MHz with fc {direction(self.rising)} "
                                f"with the code")


def direction(rising):
    return "rising" if rising else "falling"


def _checked_fc(code, value):
    try:
        fc = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"code {code}: the measurement {value!r} is not a frequency") from None
    if not (math.isfinite(fc) and fc > 0):
        raise TrimError(f"code {code}: measured fc {fc} MHz is not finite and positive")
    return fc


def _checked_positive(name, value):
    if not (isinstance(value, (int, float, np.number)) and math.isfinite(value) and value > 0):
        raise TrimError(f"{name} must be a finite positive number, got {value!r}")
    return float(value)


def _search(tester, aim_mhz, bits):
    if not (isinstance(bits, int) and bits >= 1):
        raise TrimError(f"bits must be a whole number >= 1, got {bits!r}")
    aim = _checked_positive("aim_mhz", aim_mhz)
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if _short_of_or_at_aim(tester.fc(trial), aim, tester.rising):
            code = trial
    low = min(code, (1 << bits) - 2)
    bracket = (low, low + 1)
    nearest = _nearest_in_ratio(bracket, [tester.fc(c) for c in bracket], aim)
    return nearest, bracket


def _short_of_or_at_aim(fc, aim, rising):
    return fc <= aim if rising else fc >= aim


def _nearest_in_ratio(bracket, fcs, aim):
    d_low, d_high = (abs(math.log(f / aim)) for f in fcs)
    return bracket[1] if d_high < d_low - TIE else bracket[0]


def sar_search(measure, aim_mhz, rising=True, bits=4):
    tester = _Tester(measure, rising)
    code, bracket = _search(tester, aim_mhz, bits)
    return {
        "code": code,
        "fc_mhz": tester.measured[code],
        "measured": dict(tester.measured),
        "n_measurements": len(tester.measured),
        "direction": direction(rising),
        "bracket": bracket,
    }



def guard_window(lo_mhz, hi_mhz, drift_lo_pct, drift_hi_pct, supply_err_mv, supply_pct_per_mv):
    lo = _checked_positive("lo_mhz", lo_mhz)
    hi = _checked_positive("hi_mhz", hi_mhz)
    drift_lo, drift_hi, err_mv, pct_per_mv = (
        _checked_finite(name, v) for name, v in (
            ("drift_lo_pct", drift_lo_pct), ("drift_hi_pct", drift_hi_pct),
            ("supply_err_mv", supply_err_mv), ("supply_pct_per_mv", supply_pct_per_mv)))
    if lo >= hi:
        raise TrimError(f"limits {lo:.6g} to {hi:.6g} MHz are not a range")
    if drift_lo > 0 or drift_hi < 0:
        raise TrimError(f"drift_lo_pct ({drift_lo:.6g}) must be <= 0 and drift_hi_pct "
                        f"({drift_hi:.6g}) >= 0")
    e = abs(err_mv * pct_per_mv)
    if drift_lo - e <= -100:
        raise TrimError(f"low drift {drift_lo:.6g} % with supply effect {e:.6g} % reaches -100 %")
    wlo = lo / (1 + (drift_lo - e) / 100)
    whi = hi / (1 + (drift_hi + e) / 100)
    if wlo >= whi:
        raise TrimError(f"empty trim window: {lo:.6g} to {hi:.6g} MHz with drift "
                        f"{drift_lo:.6g} to +{drift_hi:.6g} % and supply effect +-{e:.6g} % "
                        f"needs fc from {wlo:.6g} up to {whi:.6g} MHz")
    return wlo, whi


def _checked_finite(name, value):
    if not (isinstance(value, (int, float, np.number)) and math.isfinite(value)):
        raise TrimError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def window_centre(window):
    wlo, whi = _checked_window(window)
    return math.sqrt(wlo * whi)


def _checked_window(window):
    try:
        wlo, whi = window
    except (TypeError, ValueError):
        raise TrimError(f"window must be a pair (low, high) in MHz, got {window!r}") from None
    wlo, whi = _checked_positive("window low", wlo), _checked_positive("window high", whi)
    if wlo >= whi:
        raise TrimError(f"empty window: {wlo:.6g} to {whi:.6g} MHz")
    return wlo, whi


def _checked_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code < 0:
        raise TrimError(f"code must be a whole number >= 0, got {code!r}")
    return int(code)


def verify(code, fc_mhz, window):
    code = _checked_code(code)
    fc = _checked_positive("fc_mhz", fc_mhz)
    wlo, whi = _checked_window(window)
    margin = min(fc - wlo, whi - fc) / fc * 100.0
    return {"code": code, "fc_mhz": fc, "window": (wlo, whi), "margin_pct": margin,
            "ok": wlo <= fc <= whi}


def trim_die(measure, aim_mhz, window, rising=True, bits=4):
    _checked_window(window)
    tester = _Tester(measure, rising)
    code, bracket = _search(tester, aim_mhz, bits)
    result = verify(code, tester.fc(code), window)
    if not result["ok"]:
        other = bracket[1] if code == bracket[0] else bracket[0]
        alternative = verify(other, tester.fc(other), window)
        if alternative["ok"]:
            result = alternative
    return {
        "code": result["code"],
        "fc_mhz": result["fc_mhz"],
        "verified": result["ok"],
        "margin_pct": result["margin_pct"],
        "n_measurements": len(tester.measured),
        "measured": dict(tester.measured),
        "window": result["window"],
    }


def window_fit_pct(window, fcs):
    """The verify window's width less the largest step between adjacent codes, both in %."""
    wlo, whi = _checked_window(window)
    table, _ = _checked_table(fcs)
    step = max(max(a, b) / min(a, b) for a, b in zip(table, table[1:]))
    return (whi / wlo - step) * 100.0


def rejected_share(fcs, aim_mhz, window, positions=2001, rising=True, bits=4):
    """Share (%) of die positions that trim_die rejects: the table scaled by s, log-uniform
    over every s whose curve reaches the window (window low / fc max to window high / fc min),
    at the middles of `positions` equal steps. 0 when window_fit_pct >= 0."""
    wlo, whi = _checked_window(window)
    table, up = _checked_table(fcs, bits)
    if up != rising:
        raise TrimError(f"the fc table is {direction(up)} with the code, the procedure is "
                        f"asked for {direction(rising)}")
    aim = _checked_positive("aim_mhz", aim_mhz)
    if not wlo <= aim <= whi:
        raise TrimError(f"aim {aim:.6g} MHz lies outside the verify window {wlo:.6g} to "
                        f"{whi:.6g} MHz")
    if isinstance(positions, bool) or not isinstance(positions, int) or positions < 1:
        raise TrimError(f"positions must be a whole number >= 1, got {positions!r}")
    x0, x1 = math.log(wlo / max(table)), math.log(whi / min(table))
    rejected = 0
    for k in range(positions):
        s = math.exp(x0 + (k + 0.5) / positions * (x1 - x0))
        r = trim_die(lambda c, s=s: s * table[c], aim, (wlo, whi), rising=rising, bits=bits)
        rejected += not r["verified"]
    return 100.0 * rejected / positions


def _checked_table(fcs, bits=4):
    """fc at every code, finite, positive and strictly monotonic; (list, rising)."""
    n = 1 << bits
    try:
        table = list(fcs)
    except TypeError:
        raise TrimError(f"fc table must be a list of {n} frequencies, got {fcs!r}") from None
    if len(table) != n:
        raise TrimError(f"fc table holds {len(table)} codes, not {n}")
    table = [_checked_fc(code, v) for code, v in enumerate(table)]
    rising = table[1] > table[0]
    for c, (f1, f2) in enumerate(zip(table, table[1:])):
        if (f2 > f1) != rising or f2 == f1:
            raise TrimError(f"non-monotonic table: code {c} gives {f1:.6g} MHz, code {c + 1} "
                            f"{f2:.6g} MHz, against fc {direction(rising)} from code 0")
    return table, rising


def hold_report(code, fc_trim_mhz, held):
    """Drift at the held code; the worst figures include the trim point itself (0 %)."""
    code = _checked_code(code)
    fc_trim = _checked_positive("fc_trim_mhz", fc_trim_mhz)
    points = _held_points(held)
    missing = [c for c in HOLD_CORNERS if c not in points]
    if missing:
        raise TrimError("held-code record lacks corner(s) " + ", ".join(
            f"{t:g} C {v:g} V" for t, v in missing))
    drift = {p: (fc / fc_trim - 1.0) * 100.0 for p, fc in points.items()}
    return {
        "code": code,
        "fc_trim_mhz": fc_trim,
        "drift_pct": drift,
        "drift_lo_pct": min(0.0, min(drift.values())),
        "drift_hi_pct": max(0.0, max(drift.values())),
    }


def _held_points(held):
    points = {}
    for key, fc in dict(held).items():
        try:
            t, v = (round(float(x), 6) for x in key)
        except (TypeError, ValueError):
            raise TrimError(f"held point {key!r} is not a (temp_c, vdd_v) pair") from None
        if not (isinstance(fc, (int, float, np.number)) and math.isfinite(fc) and fc > 0):
            raise TrimError(f"held fc at {t:g} C {v:g} V is {fc!r}, not a finite positive MHz")
        points[(t, v)] = float(fc)
    return points



def _print_window(args):
    wlo, whi = guard_window(args.lo, args.hi, args.drift_lo, args.drift_hi,
                            args.supply_err_mv, args.supply_pct_per_mv)
    print(f"wlo_mhz = {wlo:.6g}")
    print(f"whi_mhz = {whi:.6g}")
    print(f"centre_mhz = {math.sqrt(wlo * whi):.6g}")
    print(f"width_pct = {(whi / wlo - 1.0) * 100.0:.4f}")
    print(f"supply_pct = {abs(args.supply_err_mv * args.supply_pct_per_mv):.4f}")


def _print_fc(args):
    r = fc_from_ac(*read_ac(args.file), source=args.file)
    print(f"fc_mhz = {r['fc_mhz']:.6g}")
    print(f"gain_db = {r['gain_db']:.4f}")
    print(f"q = {r['q']:.4f}")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m olatune.procedure",
                                 description="Olatune's production trim figures.")
    sub = ap.add_subparsers(dest="command", required=True)
    w = sub.add_parser("window", help="the fc window at 27 C and 1.8 V, guard-banded")
    for name in ("--lo", "--hi", "--drift-lo", "--drift-hi"):
        w.add_argument(name, type=float, required=True)
    w.add_argument("--supply-err-mv", type=float, default=0.0)
    w.add_argument("--supply-pct-per-mv", type=float, default=0.0)
    w.set_defaults(run=_print_window)
    f = sub.add_parser("fc", help="fc, gain and Q of one ngspice AC record")
    f.add_argument("file")
    f.set_defaults(run=_print_fc)
    args = ap.parse_args(argv)
    try:
        args.run(args)
    except TrimError as err:
        print(f"olatune.procedure: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
