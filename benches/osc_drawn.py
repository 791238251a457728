"""Post script of osc_drawn: the drawn whole oscillator's frequency at the leaves' tt trim code (34), tt (benches/osc_drawn.sp).

Prints osc_drawn.f_khz (mean over the whole periods after 480 us) and osc_drawn.last_ratio (the last
whole period over that mean: how settled the window is). Exits unless at least three whole periods
lie in the window."""
from oscpost import clk_edges, load, mean_period, show

data = load("osc_drawn.raw")
edges = clk_edges(data, settle=480e-6, min_edges=4)
period = mean_period(edges)
print(f"# {edges.size - 1} whole periods after 480 us, from {edges[0] * 1e6:.2f} to {edges[-1] * 1e6:.2f} us")
show("f_khz", 1e-3 / period)
show("last_ratio", (edges[-1] - edges[-2]) / period)
