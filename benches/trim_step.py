"""Post script of the trim_step bench: prints trim_step.max_step_pct (%).

Reads the runs of benches/trim_step.sp, one a code, each restarted from the settling run's end
state: the first clk edge closes the period that holds the restart, and the whole periods after it
are taken (one at least). R7: the reference current, averaged over each run's whole periods, must
be alive and within 2 % of that of the last run."""
from oscpost import _period, clk_edges, fail, load, mean_period, show, vector

CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32]
NEIGHBOURS = [(0, 1), (1, 2), (2, 3), (3, 4), (7, 8), (15, 16), (31, 32)]

freq, ref = {}, {}
for code in CODES:
    data = load(f"trim_step_c{code}.raw")
    edges = clk_edges(data, settle=0.0, min_edges=2)
    try:
        ref[code] = _period.mean_over_periods(vector(data, "time"), vector(data, "i(vprobe)"), edges,
                                              name="i(vprobe)")
    except (_period.MeasureError, ValueError) as error:
        fail(str(error))
    freq[code] = 1.0 / mean_period(edges)
    print(f"# code {code}: {freq[code] * 1e-3:.4f} kHz over {edges.size - 1} whole periods, reference {ref[code] * 1e9:.3f} nA")
last = ref[CODES[-1]]
if min(ref.values()) < 2e-9:
    fail("the reference current fell below 2 nA: the bias is dead")
for code, value in ref.items():
    if abs(value / last - 1) > 0.02:
        fail(f"reference current not settled: {value * 1e9:.4g} nA at code {code}, {last * 1e9:.4g} nA at the end")
steps = {pair: abs(freq[pair[0]] / freq[pair[1]] - 1) * 100 for pair in NEIGHBOURS}
for (a, b), step in steps.items():
    print(f"# step {a}-{b}: {step:.3f} %")
show("max_step_pct", max(steps.values()))
