"""Post script of the bias_settle bench (block bench, no row): how fast the reference settles inside
the whole oscillator after the enable edge.

Reads bias_settle.raw. The probe current i(vprobe) is averaged over a sliding window of one clk
period (the mean of the last ten periods): the steering kicks vbp at every clk edge, and the probe's
gate-drain capacitance turns each kick into a spike of tens of % in the raw current, which a window of
one whole period cancels once the oscillator runs. The end value is the mean over the last two periods.
  settle_us: from en (2 us) to the last time the smoothed current lies outside 1 % of the end value
  overshoot_pct: largest excursion of the smoothed current above the end value, in %
  first_clk_us: from en to the first rising clk edge
Exits non-zero unless the end value is alive (> 2 nA) and flat (its means over the last two periods and the
two before agree within 0.5 %), so an unsettled run gives no figure."""
import numpy as np

from biaspost import ALIVE, fail, load, real, show

T_EN = 2e-6

data = load("bias_settle.raw", "transient")
t = real(data, "time")
i = -real(data, "i(vprobe)") if np.mean(real(data, "i(vprobe)")[-50:]) < 0 else real(data, "i(vprobe)")
clk = real(data, "v(clk)")
vdd = float(np.max(clk))
up = np.nonzero((clk[1:] > vdd / 2) & (clk[:-1] <= vdd / 2))[0]
if up.size < 12:
    fail(f"only {up.size} rising clk edges: the oscillator did not run long enough")
edges = t[up] + (vdd / 2 - clk[up]) / (clk[up + 1] - clk[up]) * (t[up + 1] - t[up])
WINDOW = float(np.mean(np.diff(edges[-11:])))
TAIL = 2 * WINDOW
grid = np.arange(T_EN, t[-1], 0.1e-6)
ig = np.interp(grid, t, i)
n = int(round(WINDOW / 0.1e-6))
smooth = np.convolve(ig, np.ones(n) / n, mode="valid")
ts = grid[n - 1:]                                        # window ends at ts
end = float(np.mean(ig[grid >= t[-1] - TAIL]))
prev = float(np.mean(ig[(grid >= t[-1] - 2 * TAIL) & (grid < t[-1] - TAIL)]))
if end < ALIVE:
    fail(f"reference {end * 1e9:.3g} nA at the end: the bias is dead")
if abs(prev / end - 1) > 0.005:
    fail(f"not settled at the end of the run: {prev * 1e9:.4g} nA, then {end * 1e9:.4g} nA")
out = np.nonzero(np.abs(smooth / end - 1) > 0.01)[0]
settle = (ts[out[-1]] - T_EN) if out.size else 0.0
first = edges[0] - T_EN
vz = real(data, "v(xosc.vz)")
print(f"# end value {end * 1e9:.4f} nA (two periods before {prev * 1e9:.4f} nA), period {WINDOW * 1e6:.3f} us, vz {np.mean(vz[t >= t[-1] - TAIL]):.4f} V, "
      f"supply {-np.mean(real(data, 'i(vsup)')[t >= t[-1] - TAIL]) * 1e9:.1f} nA")
for tt in (50e-6, 100e-6, 150e-6, 200e-6, 300e-6, 400e-6):
    k = np.searchsorted(ts, T_EN + tt)
    if k < ts.size:
        print(f"#   {tt * 1e6:.0f} us after en: {smooth[k] * 1e9:.4f} nA ({(smooth[k] / end - 1) * 100:+.2f} %)")
show("settle_us", settle * 1e6)
show("overshoot_pct", max(0.0, (float(np.max(smooth)) / end - 1) * 100))
show("first_clk_us", first * 1e6)
