"""Post script of the startup bench: prints startup.settled_period and startup.settled_us.

Run 1 (startup_en.raw) starts from power-down with enable at T_EN and must give at least 40 clk
edges; the settled period is the mean of the whole periods of run 2 (startup_on.raw), an on-state
run from a settling run's end state, independent of the start-up (R7)."""
import numpy as np

from oscpost import RUN_SETTLE, clk_edges, load, mean_period, reference_settled, show

T_EN = 2e-6            # enable edge of run 1 (benches/startup.sp)
MIN_EDGES = 40

run = load("startup_en.raw")
ref = load("startup_on.raw")
edges = clk_edges(run, settle=0.0, min_edges=MIN_EDGES)
ref_edges = clk_edges(ref, settle=RUN_SETTLE, min_edges=3)
reference_settled(run, edges[-11:])
reference_settled(ref, ref_edges, least=1)
settled = mean_period(ref_edges)
periods = np.diff(edges)
bad = np.nonzero(np.abs(periods / settled - 1) > 0.01)[0]
first = int(bad[-1]) + 1 if bad.size else 0      # 0-based index of the first period that stays within 1 %
if first >= len(periods) - 10:
    raise SystemExit("error: the periods never stay within 1 % of the settled period")
print(f"# settled period {settled * 1e6:.4f} us (independent run); first periods: "
      + " ".join(f"{p * 1e6:.3f}" for p in periods[:20]))
show("settled_period", first + 1)
show("settled_us", (edges[first] - T_EN) * 1e6)
