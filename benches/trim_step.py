"""Post script of the trim_step bench: prints trim_step.max_step_pct (%).

The schedule is that of benches/trim_step.sp: the run starts from the settling run's end state at
code 0, held FIRST, and code n of the list is set at FIRST + (n-1)*HOLD. In each window the first clk
edge closes the period that holds the change (or the run's start), which is left out, and the whole
periods after it are taken (one at least). R7: the reference current, averaged over each window's whole periods, must be
alive and within 2 % of that of the last window."""
from oscpost import _period, clk_edges, fail, load, mean_period, show, vector

CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32]
FIRST, HOLD = 85e-6, 85e-6
NEIGHBOURS = [(0, 1), (1, 2), (2, 3), (3, 4), (7, 8), (15, 16), (31, 32)]

data = load("trim_step.raw")
t, i_ref = vector(data, "time"), vector(data, "i(vprobe)")
freq, ref = {}, {}
for n, code in enumerate(CODES):
    begin = FIRST + (n - 1) * HOLD if n else 0.0
    edges = clk_edges(data, settle=begin, t_end=FIRST + n * HOLD, min_edges=2)
    try:
        ref[code] = _period.mean_over_periods(t, i_ref, edges, name="i(vprobe)")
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
