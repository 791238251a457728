"""Post script of the power_down bench: prints power_down.idd_na (magnitude, nA), the mean supply
current over 500-700 us with enable low (from 300 us), less the bench's probe. The run must show clk
edges and a live reference before power-down, and clk low after it."""
import numpy as np

_trapezoid = getattr(np, "trapezoid", None) or np.trapz

from oscpost import clk_edges, fail, load, show, vector

data = load("power_down.raw")
edges = clk_edges(data, settle=100e-6, t_end=300e-6, min_edges=4)
t = vector(data, "time")
i_ref = vector(data, "i(vprobe)")
running = (t > 100e-6) & (t < 300e-6)
if np.mean(i_ref[running]) < 2e-9:
    fail("the reference was dead while the oscillator was enabled")
window = (t >= 500e-6) & (t <= 700e-6)
if np.count_nonzero(window) < 10:
    fail("too few points in the power-down window")
clk = vector(data, "v(clk)")
if np.max(clk[window]) > 0.1:
    fail("clk is not held low with enable low")
idd = -_trapezoid(vector(data, "i(vsup)")[window], t[window]) / (t[window][-1] - t[window][0])
probe = _trapezoid(i_ref[window], t[window]) / (t[window][-1] - t[window][0])
print(f"# {len(edges)} clk edges while enabled; probe {probe * 1e9:.4f} nA with enable low")
show("idd_na", abs(idd - probe) * 1e9)
