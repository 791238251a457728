"""Post script of the current bench: prints current.idd_na, the mean supply current over whole
periods after 400 us (the probe's current is not counted: it is the bench's), and each block's."""
import numpy as np

from oscpost import clk_edges, fail, load, reference_settled, show, vector
from measure.period import mean_over_periods

data = load("current.raw")
edges = clk_edges(data, settle=400e-6)
i_ref = reference_settled(data, edges)
t = vector(data, "time")
# the supply's current less the probe's, which the bench adds
total = -mean_over_periods(t, vector(data, "i(vsup)"), edges) - i_ref
blocks = {}
for block in ("bias", "steer", "cap", "vccs", "cmst", "buf"):
    blocks[block] = mean_over_periods(t, vector(data, f"i(va{block})"), edges)
    show(f"idd_{block}_na", abs(blocks[block]) * 1e9)
if abs(sum(blocks.values()) - total) > 0.02 * abs(total):
    fail(f"block currents add up to {sum(blocks.values()) * 1e9:.2f} nA, the supply gives {total * 1e9:.2f} nA")
print(f"# reference {i_ref * 1e9:.3f} nA, frequency {1e-3 * (len(edges) - 1) / (edges[-1] - edges[0]):.4f} kHz")
show("idd_na", abs(total) * 1e9)
