"""cell_thd post: THD, m/(2 m_q) and two-tone IM3 from the deck's records."""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from olatune.thd import im3_from_record, read_wrdata, thd_from_record  # noqa: E402

F0 = 10e6          # tone of the THD run
PERIODS = 20       # whole periods analysed (the last 2 us of a 2.2 us record)
V_PEAK = 0.1       # peak differential input of the THD run
F1, F2 = 9.5e6, 10.5e6   # two-tone run: 50 mV peak differential each


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    _, par = read_wrdata(os.path.join(d, "cell_thd_par.txt"), 1)
    gd, i0 = float(par[0, 0]), float(par[1, 0])

    # one tone: built unit, held unit, cell A's tail current
    t, y = read_wrdata(os.path.join(d, "cell_thd_tone.txt"), 5)
    op, on, hp, hn, itail = y.T
    built = thd_from_record(t, op - on, F0, PERIODS, 9)
    held = thd_from_record(t, hp - hn, F0, PERIODS, 9)
    # the tail current's line at 2 fc is the first harmonic that the extractor lists
    i2f = thd_from_record(t, itail, F0, PERIODS, 3)["harmonics"][0]
    m = 2.0 * i2f / V_PEAK ** 2
    m_full = gd ** 2 / (4.0 * i0)

    # two tones: IM3 at 2 f1 - f2 and 2 f2 - f1 against the mean tone, over one common
    # period (2 us) at the record's end
    t, y = read_wrdata(os.path.join(d, "cell_thd_2tone.txt"), 5)
    op, on, hp, hn, _ = y.T
    im3_b = im3_from_record(t, op - on, F1, F2)["im3_dbc"]
    im3_h = im3_from_record(t, hp - hn, F1, F2)["im3_dbc"]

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
