"""Post script of cmst_track: the decision's delay against the ramp it ends (design review round 2, T2).

Columns of cmst_track.txt (wrdata: time, value pairs): out, vc, iu (1 V = 1 nA), i(vsic) (Ic, A), i(vsup),
vg16 (the second attempt's run also wrote vt, its V_trip node, which this cut's comparator lacks).

For each whole cycle in the window (the last 150 us): the levels of vc where Ic crosses the nominal
thresholds I_u and 2 I_u on the up ramp (mid-ramp: at out's edges Ic at the pin has spikes), the up
ramp's time between those levels (T_up), the down ramp's (T_down), the delay from vc's crossing of the
upper level to out's fall (t_up) and from its crossing of the lower level to out's rise (t_down). The delay that enters the period is
    weighted = 5/3*t_up + 5/2*t_down      (K = 4, K_I = 1: (1 + I_ch/I_dis), (1 + I_dis/I_ch))
and its share of the ideal period T_ramp = T_up + T_down is printed in %, with the period itself.
Exits non-zero if out has too few edges or I_u moves more than 1 % over the window (not settled).
"""
import os
import sys

import numpy as np


def crossings(t, y, level, direction):
    s = np.sign(y - level)
    idx = np.where((s[1:] != s[:-1]) & (s[1:] * direction > 0))[0]
    return np.array([t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]) for i in idx])


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run, "cmst_track.txt")
    if not os.path.isfile(path):
        sys.exit(f"cmst_track.py: {path} is missing")
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] < 12 or d.shape[0] < 100:
        sys.exit(f"cmst_track.py: {path} has an unexpected shape {d.shape}")
    t = d[:, 0]
    out, vc, iu, ic, isup, vg16 = (d[:, k] for k in (1, 3, 5, 7, 9, 11))
    ic = 1e9 * ic  # nA
    vdd_est = float(np.max(out))
    w = t > t[-1] - 150e-6
    tw = t[w]
    i_u = iu[w]
    # medians: the probe's gate follows vbp, which is kicked at out's edges
    q = len(i_u) // 4
    drift = (np.median(i_u[-q:]) - np.median(i_u[:q])) / np.median(i_u)
    print(f"iu_na = {np.median(i_u):.3f}")
    print(f"iu_drift_pct = {100 * drift:.3f}")
    if abs(drift) > 0.01:
        sys.exit("cmst_track.py: I_u moved more than 1 % over the window (reference not settled)")
    iu_m = float(np.median(i_u))
    fall = crossings(tw, out[w], vdd_est / 2, -1)
    rise = crossings(tw, out[w], vdd_est / 2, +1)
    up_lo = crossings(tw, ic[w], iu_m, +1)
    up_hi = crossings(tw, ic[w], 2 * iu_m, +1)
    dn_hi = crossings(tw, ic[w], 2 * iu_m, -1)
    dn_lo = crossings(tw, ic[w], iu_m, -1)
    rows = []
    # The nominal thresholds are taken on vc, which is smooth: on each up ramp, vc where Ic crosses
    # I_u and 2 I_u (mid-ramp, away from out's edges, where Ic at the pin has spikes and a short
    # dip as the pin's level steps); then the times vc crosses those levels on both ramps.
    vcw = vc[w]
    for k in range(len(rise) - 1):
        r0, r1 = rise[k], rise[k + 1]
        f = fall[(fall > r0) & (fall < r1)]
        if len(f) != 1:
            continue
        f = f[0]
        # the upper crossing late in the ramp (2 us or more after out's rise), the lower one the
        # last before it by 2 us or more, and both clear of out's edges
        b = up_hi[(up_hi > r0 + 2e-6) & (up_hi < f - 0.1e-6)]
        if len(b) < 1:
            continue
        a = up_lo[(up_lo > r0 + 0.1e-6) & (up_lo < b[0] - 2e-6)]
        if len(a) < 1:
            continue
        v_hi = float(np.interp(b[0], tw, vcw))
        v_lo = float(np.interp(a[-1], tw, vcw))
        seg = (tw > r0) & (tw < r1)
        ts, vs = tw[seg], vcw[seg]
        u_lo = crossings(ts, vs, v_lo, +1)
        u_hi = crossings(ts, vs, v_hi, +1)
        d_hi = crossings(ts, vs, v_hi, -1)
        d_lo = crossings(ts, vs, v_lo, -1)
        u_lo, u_hi = u_lo[u_lo < f], u_hi[u_hi < f]
        d_hi, d_lo = d_hi[d_hi > f], d_lo[d_lo > f]
        if min(len(u_lo), len(u_hi), len(d_hi), len(d_lo)) < 1:
            continue
        t_up = f - u_hi[-1]
        t_dn = r1 - d_lo[-1]
        T_up = u_hi[-1] - u_lo[-1]
        T_dn = d_lo[-1] - d_hi[0]
        rows.append((r1 - r0, t_up, t_dn, T_up, T_dn, v_hi - v_lo))
    if len(rows) < 2:
        sys.exit(f"cmst_track.py: only {len(rows)} whole cycles in the window")
    r = np.array(rows)
    period, t_up, t_dn, T_up, T_dn, v_h = r.mean(axis=0)
    weighted = 5 / 3 * t_up + 5 / 2 * t_dn
    print(f"cycles = {len(rows)}")
    print(f"period_us = {1e6 * period:.4f}")
    print(f"period_spread_ns = {1e9 * (r[:, 0].max() - r[:, 0].min()):.2f}")
    print(f"t_up_us = {1e6 * t_up:.4f}")
    print(f"t_down_us = {1e6 * t_dn:.4f}")
    print(f"T_up_us = {1e6 * T_up:.4f}")
    print(f"T_down_us = {1e6 * T_dn:.4f}")
    print(f"t_up_over_T_up_pct = {100 * t_up / T_up:.3f}")
    print(f"t_down_over_T_down_pct = {100 * t_dn / T_dn:.3f}")
    print(f"weighted_us = {1e6 * weighted:.4f}")
    print(f"weighted_over_tramp_pct = {100 * weighted / (T_up + T_dn):.3f}")
    print(f"vh_v = {v_h:.4f}")
    print(f"vc_min_v = {vc[w].min():.4f}")
    print(f"vc_max_v = {vc[w].max():.4f}")
    print(f"vg16_v = {vg16[w].mean():.4f}")


if __name__ == "__main__":
    main()
