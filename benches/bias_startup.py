"""Post script of the bias_startup bench: prints bias_startup.current_ratio and bias_startup.kick_na.

Reads bias_startup.raw (one transient, three copies of lahtik_bias: (a) supply ramp with en high,
(b) en edge with the supply up, (c) on-state start from .ic). Each reference current is the probe
current i(vpr*) averaged over the last 5 % of the run by the trapezoidal rule (see below).
  current_ratio: the worse of I_a/I_c and I_b/I_c (the one furthest from 1).
  kick_na: |drain current| of the kick device Mkh (the start-up branch: Mkh in series with its
    switches, dt and en) over the last 5 % (trapezoidal average), largest of the three, in nA,
    read on the deck's replicas of Mkh: i(vk*) - i(vk*0), a replica at the cell's own dt and vbp
    less its twin with the gate off (the drain junction's leakage), which must have Mkh's size in
    spice/lahtik_bias.spice or the script fails.
  Also printed (no row): when each of runs a and b came within 1 % of its end value for good.
R7: exits non-zero unless the on-state run (c) is alive (> 2 nA) and settled (its mean over the last
5 % within 2 % of its mean over the 10 % before), so a dead or drifting bias is never a figure."""

import re
from pathlib import Path

import numpy as np

from biaspost import fail, load, real, settled_end, show, tail_mean
from biaspost import tail_average as _tail_average

# the replicas must be Mkh: same device and size as in the cell (a resized kick would else be read
# on the old size)
ROOT = Path(__file__).resolve().parents[1]
CELL = (ROOT / "spice" / "lahtik_bias.spice").read_text()
DECK = (ROOT / "benches" / "bias_startup.sp").read_text()


def _size(pattern: str, text: str, what: str) -> list:
    found = re.findall(pattern, text, flags=re.M | re.I)
    if not found:
        fail(f"{what} not found")
    return found


mkh = _size(r"^xmkh\s+vbp\s+dt\s+ks\s+vss\s+(\S+)\s+w=(\S+)\s+l=(\S+)", CELL, "Mkh in spice/lahtik_bias.spice")
replicas = _size(r"^xk[abc]0?\s+\S+\s+\S+\s+\S+\s+0\s+(\S+)\s+w=(\S+)\s+l=(\S+)", DECK, "the replicas of Mkh in the deck")
if len(replicas) != 6 or any(r != mkh[0] for r in replicas):
    fail(f"the deck's replicas of Mkh {replicas} are not Mkh {mkh[0]}: copy Mkh's size into benches/bias_startup.sp")

data = load("bias_startup.raw", "transient")
t = real(data, "time")
if t[-1] < 500e-6:
    fail(f"the run ended at {t[-1] * 1e6:.1f} us, short of the 500 us that start-up needs")
# Every current is read on a device whose terminals are driven by ideal sources (the probes' gates
# by the buffers e*, their drains by the 0 V sources; the kick's replicas), whose current rings
# from one time point to the next under the trapezoidal rule (biaspost.window_average): after the en
# edge of run b it stays at +-36 % of the probe current to the end of the run in the extracted leaf
# (+-0.08 % on the schematic, tt), and a mean of the points read 0.7 % off (design failures 49).
# So every average here is the trapezoidal one, and the settling curves are taken on the means of
# neighbouring points, where that ringing cancels.


def tail_average(y: np.ndarray) -> float:
    """Trapezoidal mean of y over the last 5 % of the run."""
    return _tail_average(t, y)


current = {run: tail_average(real(data, f"i(vpr{run})")) for run in "abc"}
for run in "abc":
    print(f"# run {run}: reference {current[run] * 1e9:.4f} nA, vz {tail_mean(t, real(data, f'v(vz{run})')):.4f} V, "
          f"vbp {tail_mean(t, real(data, f'v(vbp{run})')):.4f} V")
# (c) is the yardstick: alive, and settled against the window just before the tail (R7)
settled_end(t, real(data, "i(vprc)"), "on-state run")
i_c = current["c"]
ratios = [current["a"] / i_c, current["b"] / i_c]
print(f"# ratios: power-up {ratios[0]:.5f}, enable {ratios[1]:.5f}")
ratio = max(ratios, key=lambda r: abs(r - 1))
# Mkh's replica less its twin with the gate off (the drain junction's leakage, not the branch's)
kicks = [abs(tail_average(real(data, f"i(vk{run})") - real(data, f"i(vk{run}0)"))) for run in "abc"]
print(f"# start-up branch current at the end: " + ", ".join(f"{k * 1e9:.4g} nA" for k in kicks))
t_mid = (t[1:] + t[:-1]) / 2
for run, start in (("a", 0.0), ("b", 20e-6)):
    # means of neighbouring points (the ringing above cancels), on a 0.5 us grid, averaged over 10 us
    y = real(data, f"i(vpr{run})")
    grid = np.arange(start, t[-1], 0.5e-6)
    i = np.convolve(np.interp(grid, t_mid, (y[1:] + y[:-1]) / 2), np.ones(20) / 20, mode="valid")
    ends = grid[19:]
    away = abs(i / current[run] - 1) > 0.01
    last = ends[away][-1] if away.any() else start
    print(f"# run {run}: within 1 % of its end value from {(last - start) * 1e6:.1f} us after its start")
    show(f"settle_us_{run}", (last - start) * 1e6)
show("current_ratio", ratio)
show("kick_na", max(kicks) * 1e9)
