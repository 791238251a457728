"""Post script of cmst_trnoise: the comparator's decision jitter under a seeded white input noise,
against the noise bench's estimate sigma_t = sqrt(S_I*B)/s with B = 1/(2 t_d).

Reads cmst_trnoise_clean.txt and cmst_trnoise_noisy.txt (wrdata: time, v(clk)) and the deck's echo
of the cycle (tcyc_s, tu_s) from its log. The ideal triangle crosses the upper threshold at
10 us + k*tcyc + tu - 3 us and the lower one 3 us before the end of each cycle (the ramps reverse
3 us after each crossing: benches/cmst_trnoise.sp). t_up and t_down are the clean run's mean delays
from those crossings to clk's falls and rises; each noisy decision is paired with the clean one of
the same cycle, and the rms of their difference is the measured jitter. Prints name = number lines;
exits non-zero on a missing file, a missed or extra decision, or a delay outside its cycle.
"""
import os
import re
import sys

import numpy as np

S_I = 1e-26                  # A^2/Hz, one-sided: 2*NA^2*NT with NA = 0.3162 nA, NT = 50 ns
SLOPE_UP, SLOPE_DN = 0.95e-3, 1.43e-3   # A/s: 0.95 and 1.43 nA/us
TREV = 3e-6                  # the ramps reverse this long after each ideal crossing
NCYC = 60


def fail(message):
    sys.exit(f"error: {message}")


def crossings(t, y, level, direction):
    """Interpolated times where y crosses level rising (+1) or falling (-1)."""
    s = np.sign(y - level)
    idx = np.where((s[1:] != s[:-1]) & (s[1:] * direction > 0))[0]
    return t[idx] + (level - y[idx]) * (t[idx + 1] - t[idx]) / (y[idx + 1] - y[idx])


def echoed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        fail(f"{name} was not echoed by the deck")
    return float(found[-1])


run = os.environ.get("SIGNOFF_DIR")
if not run:
    fail("SIGNOFF_DIR is not set")
log_path = os.path.join(run, "run.log")
if not os.path.isfile(log_path):
    fail(f"{log_path} is missing")
log = open(log_path, errors="replace").read()
tcyc, tu = echoed(log, "tcyc_s"), echoed(log, "tu_s")
top = 10e-6 + np.arange(NCYC) * tcyc + tu - TREV
bottom = 10e-6 + (np.arange(NCYC) + 1) * tcyc - TREV

edges = {}
for name in ("clean", "noisy"):
    path = os.path.join(run, f"cmst_trnoise_{name}.txt")
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or data.shape[0] < 1000:
        fail(f"{path} has an unexpected shape {data.shape}")
    t, clk = data[:, 0], data[:, 1]
    level = 0.5 * float(np.max(clk))
    falls, rises = crossings(t, clk, level, -1), crossings(t, clk, level, +1)
    falls = falls[falls > top[0] - 1e-6]
    rises = rises[rises > bottom[0] - 1e-6]
    if falls.size != NCYC or rises.size != NCYC:
        fail(f"{name}: {falls.size} falls and {rises.size} rises of clk against {NCYC} cycles")
    d_up, d_dn = falls - top, rises - bottom
    if np.any(d_up <= 0) or np.any(d_up >= TREV) or np.any(d_dn <= 0) or np.any(d_dn >= TREV):
        fail(f"{name}: a decision outside its cycle (delays {d_up.min():.3g}..{d_up.max():.3g} s up, "
             f"{d_dn.min():.3g}..{d_dn.max():.3g} s down)")
    edges[name] = (falls, rises)

t_up = float(np.mean(edges["clean"][0] - top))
t_dn = float(np.mean(edges["clean"][1] - bottom))
sigma_top = float(np.std(edges["noisy"][0] - edges["clean"][0], ddof=1))
sigma_bot = float(np.std(edges["noisy"][1] - edges["clean"][1], ddof=1))
est_top = np.sqrt(S_I / (2 * t_up)) / SLOPE_UP
est_bot = np.sqrt(S_I / (2 * t_dn)) / SLOPE_DN
print(f"# {NCYC} cycles of {tcyc * 1e6:.3f} us; clean decisions scatter by "
      f"{np.std(edges['clean'][0] - top) * 1e9:.2f} / {np.std(edges['clean'][1] - bottom) * 1e9:.2f} ns (top / bottom)")
for name, value in (("t_up_us", t_up * 1e6), ("t_down_us", t_dn * 1e6),
                    ("sigma_top_ns", sigma_top * 1e9), ("est_top_ns", est_top * 1e9),
                    ("ratio_top", sigma_top / est_top),
                    ("sigma_bottom_ns", sigma_bot * 1e9), ("est_bottom_ns", est_bot * 1e9),
                    ("ratio_bottom", sigma_bot / est_bot)):
    print(f"{name} = {value:.5g}")
