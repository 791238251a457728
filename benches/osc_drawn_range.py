"""Post script of osc_drawn_range: the drawn whole's frequency at one trim code (benches/osc_drawn_range.sp).

Prints osc_drawn_range.f_khz, the mean of the last four whole periods of the run, and
osc_drawn_range.last_ratio (the last period over that mean: how settled the window is). Exits
unless four whole periods lie after 100 us (the settling) and the reference probe is alive and
settled over them (R7's check)."""
import numpy as np

from oscpost import clk_edges, load, mean_period, reference_settled, show

data = load("osc_drawn_range.raw")
every = clk_edges(data, settle=100e-6, min_edges=5)
edges = every[-5:]
period = mean_period(edges)
i_ref = reference_settled(data, edges)
print(f"# whole periods after 100 us (us): {np.round(np.diff(every) * 1e6, 3)}")
print(f"# the last four, {edges[0] * 1e6:.2f} to {edges[-1] * 1e6:.2f} us; reference {i_ref * 1e9:.3f} nA")
show("f_khz", 1e-3 / period)
show("last_ratio", (edges[-1] - edges[-2]) / period)
