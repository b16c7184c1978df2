"""Post of the cell_thd bench: THD, m/(2 m_q) and two-tone IM3 from the deck's records.

Run from the project's root after each run of benches/cell_thd.sp, with SIGNOFF_DIR set to
the run folder (where the deck wrote cell_thd_par.txt, cell_thd_tone.txt and
cell_thd_2tone.txt with ngspice `wrdata`). Prints `name = number` lines.

THD comes from the project's extractor, olatune.thd.thd_from_record (an FFT over whole
periods). m is read from the 2 fc line of cell A's tail current: for a tone of peak v,
I_SS = I0 + m v^2 sin^2 = I0 + m v^2/2 - (m v^2/2) cos(2 w t), so m = 2 |I(2 fc)| / v^2;
full cancellation of a square-law pair (the transconductor paper, eqs. 30 to 32) has
m = 2 m_q = g_d^2 / (4 I0).
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from olatune.thd import thd_from_record  # noqa: E402

F0 = 10e6          # tone of the THD run
PERIODS = 20       # whole periods analysed (the last 2 us of a 2.2 us record)
V_PEAK = 0.1       # peak differential input of the THD run
F1, F2 = 9.5e6, 10.5e6   # two-tone run: 50 mV peak differential each
FGCD = 0.5e6             # their common period is 2 us (the last 2 us of 2.5 us)


def read_wrdata(path, nvec):
    """Columns of an ngspice wrdata file: (t, y) pairs, one pair per vector."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: record missing (did the simulation run?)")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * nvec:
        raise ValueError(f"{path}: expected {2 * nvec} columns of a record, got {data.shape}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(nvec)]


def uniform_window(t, y, t0, t1, n):
    """The record on a uniform grid of n points over [t0, t1) (whole periods)."""
    if t[0] > t0 or t[-1] < t1 * (1 - 1e-12):
        raise ValueError(f"record covers {t[0]:.3g} to {t[-1]:.3g} s, not {t0:.3g} to {t1:.3g} s")
    tu = t0 + np.arange(n) * (t1 - t0) / n
    return np.interp(tu, t, y)


def line(y, k):
    """Peak amplitude of bin k of a windowless FFT of whole periods."""
    return 2.0 * np.abs(np.fft.rfft(y)[k]) / y.size


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    _, (par,) = read_wrdata(os.path.join(d, "cell_thd_par.txt"), 1)
    gd, i0 = float(par[0]), float(par[1])

    # one tone: built unit, held unit, cell A's tail current
    t, (op, on, hp, hn, itail) = read_wrdata(os.path.join(d, "cell_thd_tone.txt"), 5)
    built = thd_from_record(t, op - on, F0, PERIODS, 9)
    held = thd_from_record(t, hp - hn, F0, PERIODS, 9)
    t1 = t[-1]
    t0 = t1 - PERIODS / F0
    n = 256 * PERIODS
    it = uniform_window(t, itail, t0, t1, n)
    i2f = line(it, 2 * PERIODS)
    m = 2.0 * i2f / V_PEAK ** 2
    m_full = gd ** 2 / (4.0 * i0)

    # two tones: IM3 at 2 f1 - f2 and 2 f2 - f1 against the mean tone
    t, (op, on, hp, hn, _) = read_wrdata(os.path.join(d, "cell_thd_2tone.txt"), 5)
    t1 = t[-1]
    t0 = t1 - 1.0 / FGCD
    n2 = 8192
    k1, k2 = round(F1 / FGCD), round(F2 / FGCD)

    def im3(y):
        yu = uniform_window(t, y, t0, t1, n2)
        tone = 0.5 * (line(yu, k1) + line(yu, k2))
        prod = max(line(yu, 2 * k1 - k2), line(yu, 2 * k2 - k1))
        return 20 * np.log10(prod / tone)

    im3_b, im3_h = im3(op - on), im3(hp - hn)

    out = {
        "improvement_db": held["thd_dbc"] - built["thd_dbc"],
        "thd_built_dbc": built["thd_dbc"],
        "thd_held_dbc": held["thd_dbc"],
        "hd3_built_dbc": built["hd3_dbc"],
        "hd3_held_dbc": held["hd3_dbc"],
        "hd2_built_dbc": built["hd2_dbc"],
        "m_ratio": m / m_full,
        "tail_2fc_na": i2f * 1e9,
        "im3_built_dbc": im3_b,
        "im3_held_dbc": im3_h,
        "im3_improvement_db": im3_h - im3_b,
    }
    for k, v in out.items():
        if not np.isfinite(v):
            raise ValueError(f"{k} is not finite")
        print(f"{k} = {v:.4g}")


if __name__ == "__main__":
    main()
