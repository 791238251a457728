"""Post script of cmst_delay: per-cycle delays, their spread, clk duty and the ic window,
from the waveform the deck wrote (cmst_delay.txt in the run folder).

Columns of cmst_delay.txt (wrdata: time, value pairs): iref (1 V = 1 nA), hth, lth, out, clk, ic.
Prints name = number lines; exits non-zero if the file is missing or short of edges.
"""
import os
import sys

import numpy as np


def crossings(t, y, level, direction):
    """Interpolated times where y crosses level going up (+1) or down (-1)."""
    s = np.sign(y - level)
    idx = np.where((s[1:] != s[:-1]) & (s[1:] * direction > 0))[0]
    return np.array([t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]) for i in idx])


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run, "cmst_delay.txt")
    if not os.path.isfile(path):
        sys.exit(f"cmst_delay.py: {path} is missing")
    try:
        d = np.loadtxt(path)
    except ValueError as err:
        sys.exit(f"cmst_delay.py: {path} is unreadable: {err}")
    if d.ndim != 2 or d.shape[1] < 12 or d.shape[0] < 100:
        sys.exit(f"cmst_delay.py: {path} has an unexpected shape {d.shape}")
    t = d[:, 0]
    iref, hth, lth, out, clk, ic = (d[:, k] for k in (1, 3, 5, 7, 9, 11))
    vdd = float(np.max(out))
    ihi, ilo = float(hth[0]), float(lth[0])
    en_low = t[-1] - 10e-6  # the deck ends with 10 us of power-down
    run_t = t < en_low

    th = crossings(t[run_t], iref[run_t], ihi, +1)
    tl = crossings(t[run_t], iref[run_t], ilo, -1)
    of = crossings(t[run_t], out[run_t], vdd / 2, -1)
    orr = crossings(t[run_t], out[run_t], vdd / 2, +1)
    if len(th) < 3 or len(tl) < 3 or len(of) != len(th) or len(orr) != len(tl):
        sys.exit(f"cmst_delay.py: edges do not pair up: {len(th)} up ramps, {len(of)} falls of out, "
                 f"{len(tl)} down ramps, {len(orr)} rises of out")
    up = [f - h for h, f in zip(th, of)]
    dn = [r - l for l, r in zip(tl, orr)]
    if min(up) <= 0 or min(dn) <= 0:
        sys.exit("cmst_delay.py: out moved before its threshold was crossed")
    print(f"t_up_max_us = {1e6 * max(up):.4f}")
    print(f"t_down_max_us = {1e6 * max(dn):.4f}")
    print(f"t_up_spread_ns = {1e9 * (max(up) - min(up)):.2f}")
    print(f"t_down_spread_ns = {1e9 * (max(dn) - min(dn)):.2f}")

    # clk duty over whole periods (rise to rise), after the first period
    cr = crossings(t[run_t], clk[run_t], vdd / 2, +1)
    cf = crossings(t[run_t], clk[run_t], vdd / 2, -1)
    if len(cr) < 2:
        sys.exit("cmst_delay.py: fewer than two rising clk edges")
    p0, p1 = cr[-2], cr[-1]
    fall = cf[(cf > p0) & (cf < p1)]
    if len(fall) != 1:
        sys.exit("cmst_delay.py: clk has not exactly one falling edge in its last period")
    print(f"clk_high_pct = {100 * (fall[0] - p0) / (p1 - p0):.2f}")

    # ic pin window over the cycles, and clk in power-down
    win = (t > th[0]) & (t < th[-1])
    print(f"ic_pin_min_v = {ic[win].min():.4f}")
    print(f"ic_pin_max_v = {ic[win].max():.4f}")
    pd = t > en_low + 5e-6
    print(f"clk_pd_max_v = {abs(clk[pd]).max():.3e}")


if __name__ == "__main__":
    main()
