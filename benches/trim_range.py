"""Post script of the trim_range bench: prints trim_range.f_fastest_khz (code 0) and
trim_range.f_slowest_khz (code 63), from the whole periods (two at least) over 35-135 us and
170-320 us of the run that starts from the settling run's end state (benches/trim_range.sp); the
reference current must have settled in both windows (R7: the window against its last period)."""
from oscpost import clk_edges, load, mean_period, reference_settled, show

data = load("trim_range.raw")
fast = clk_edges(data, settle=35e-6, t_end=135e-6, min_edges=3)
slow = clk_edges(data, settle=170e-6, t_end=320e-6, min_edges=3)
reference_settled(data, fast, least=1)
i_ref = reference_settled(data, slow, least=1)
print(f"# reference {i_ref * 1e9:.3f} nA; {fast.size - 1} and {slow.size - 1} whole periods")
show("f_fastest_khz", 1e-3 / mean_period(fast))
show("f_slowest_khz", 1e-3 / mean_period(slow))
