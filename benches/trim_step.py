"""Post script of the trim_step bench: prints trim_step.max_step_pct (%).

The schedule is that of benches/trim_step.sp: the run starts from the settling run's end state at
code 0, held FIRST, and code n of the list is set at FIRST + (n-1)*HOLD. Whole periods (two at least) are taken from
SETTLE after each change (and after the run's start) to the next change, and the reference current
must have settled in each window (R7: the window against its last period)."""
from oscpost import clk_edges, load, mean_period, reference_settled, show

CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32]
FIRST, HOLD, SETTLE = 150e-6, 130e-6, 35e-6
NEIGHBOURS = [(0, 1), (1, 2), (2, 3), (3, 4), (7, 8), (15, 16), (31, 32)]

data = load("trim_step.raw")
freq = {}
for n, code in enumerate(CODES):
    begin = FIRST + (n - 1) * HOLD if n else 0.0
    edges = clk_edges(data, settle=begin + SETTLE, t_end=FIRST + n * HOLD, min_edges=3)
    reference_settled(data, edges, least=1)
    freq[code] = 1.0 / mean_period(edges)
    print(f"# code {code}: {freq[code] * 1e-3:.4f} kHz")
steps = {pair: abs(freq[pair[0]] / freq[pair[1]] - 1) * 100 for pair in NEIGHBOURS}
for (a, b), step in steps.items():
    print(f"# step {a}-{b}: {step:.3f} %")
show("max_step_pct", max(steps.values()))
