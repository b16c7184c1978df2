"""The trim search's pick: the code whose centre frequency lies nearest the target.

Input: the centre frequency fc (MHz) measured at each of the 16 codes 0..15, in any order.
fc may rise or fall with the code, but must be strictly monotonic. A record with a missing,
repeated or extra code, a non-monotonic fc, or a non-finite or non-positive value is refused
with a ValueError naming the fault.

pick_code returns:
  code              the chosen code: the one whose fc is nearest the target in ratio,
                    |ln(fc / target)| least (on a tie, the lower code)
  fc_mhz            fc at the chosen code
  step_pct          the larger step in fc to the codes either side of the chosen one (one side
                    at code 0 or 15), in % of the chosen fc
  range_margin_pct  how far the target lies inside the fc of codes 0 and 15, in % of the
                    target: min(target - fc_low, fc_high - target) / target * 100; negative
                    when the target is outside
  rising            True when fc rises with the code
  direction         "rising" or "falling"

read_record(path) reads a two-column text file: code, fc in MHz ('#' starts a comment).
CLI:  python3 -m olatune.trim FILE [--target 10]  prints `name = value` lines.
"""

import argparse
import math
import os
import sys

import numpy as np

from olatune.records import data_lines

NCODES = 16


def _check(codes, fc_mhz):
    codes = list(codes)
    fc = list(fc_mhz)
    if len(codes) == 0:
        raise ValueError("empty record: no codes")
    if len(codes) != len(fc):
        raise ValueError(f"record has {len(codes)} codes but {len(fc)} frequencies")
    ints = []
    for c in codes:
        try:
            cf = float(c)
        except (TypeError, ValueError):
            raise ValueError(f"code {c!r} is not a number") from None
        if not math.isfinite(cf) or cf != int(cf):
            raise ValueError(f"code {c!r} is not a whole number")
        ints.append(int(cf))
    extra = sorted({c for c in ints if not 0 <= c < NCODES})
    if extra:
        raise ValueError(f"extra code(s) outside 0..{NCODES - 1}: {extra}")
    seen, repeated = set(), set()
    for c in ints:
        (repeated if c in seen else seen).add(c)
    if repeated:
        raise ValueError(f"repeated code(s): {sorted(repeated)}")
    missing = sorted(set(range(NCODES)) - seen)
    if missing:
        raise ValueError(f"missing code(s): {missing}")
    fcs = np.array([float(v) for v in fc])
    bad = [ints[i] for i in range(len(ints)) if not math.isfinite(fcs[i])]
    if bad:
        raise ValueError(f"non-finite fc at code(s) {sorted(bad)}")
    bad = [ints[i] for i in range(len(ints)) if fcs[i] <= 0]
    if bad:
        raise ValueError(f"fc not positive at code(s) {sorted(bad)}")
    order = np.argsort(ints)
    fc_by_code = fcs[order]
    d = np.diff(fc_by_code)
    if np.all(d > 0):
        rising = True
    elif np.all(d < 0):
        rising = False
    else:
        sign = np.sign(d)
        k = next(i for i in range(d.size) if sign[i] == 0 or sign[i] != sign[0])
        raise ValueError(
            f"fc not monotonic in the code: fc({k}) = {fc_by_code[k]:.6g} MHz, "
            f"fc({k + 1}) = {fc_by_code[k + 1]:.6g} MHz, against the trend from code 0")
    return fc_by_code, rising


def pick_code(codes, fc_mhz, target=10.0):
    """Pick the code nearest the target in ratio; see the module's text for the figures."""
    if not (math.isfinite(target) and target > 0):
        raise ValueError(f"target must be a positive frequency, got {target}")
    fc, rising = _check(codes, fc_mhz)
    dist = np.abs(np.log(fc / target))
    code = int(np.argmin(dist))
    steps = [abs(fc[n] - fc[code]) for n in (code - 1, code + 1) if 0 <= n < NCODES]
    step_pct = max(steps) / fc[code] * 100.0
    lo, hi = min(fc[0], fc[-1]), max(fc[0], fc[-1])
    margin = min(target - lo, hi - target) / target * 100.0
    return {
        "code": code,
        "fc_mhz": float(fc[code]),
        "step_pct": float(step_pct),
        "range_margin_pct": float(margin),
        "rising": rising,
        "direction": "rising" if rising else "falling",
    }


def read_record(path):
    """Read (codes, fc_mhz) from a two-column text file: code, fc in MHz."""
    path = os.fspath(path)
    if not os.path.exists(path):
        raise FileNotFoundError(f"trim record not found: {path}")
    codes, fcs = [], []
    for lineno, text in data_lines(path, inline_comments=True):
        fields = text.replace(",", " ").split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{lineno}: expected two columns (code, fc MHz), "
                             f"got {len(fields)}")
        try:
            code, fc = float(fields[0]), float(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{lineno}: not a number in {text!r}") from None
        if not math.isfinite(code) or code != int(code):
            raise ValueError(f"{path}:{lineno}: code {fields[0]!r} is not a whole number")
        codes.append(int(code))
        fcs.append(fc)
    if not codes:
        raise ValueError(f"empty record: {path} holds no codes")
    return codes, fcs


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m olatune.trim",
                                 description="Pick the trim code from fc measured at 16 codes.")
    ap.add_argument("file")
    ap.add_argument("--target", type=float, default=10.0, help="target fc, MHz")
    args = ap.parse_args(argv)
    try:
        r = pick_code(*read_record(args.file), target=args.target)
    except (ValueError, FileNotFoundError) as err:
        print(f"olatune.trim: {err}", file=sys.stderr)
        return 2
    print(f"code = {r['code']}")
    print(f"fc_mhz = {r['fc_mhz']:.6g}")
    print(f"step_pct = {r['step_pct']:.4f}")
    print(f"range_margin_pct = {r['range_margin_pct']:.4f}")
    print(f"rising = {int(r['rising'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
