"""Post script of the trim_range bench: prints trim_range.f_fastest_khz (code 0) and
trim_range.f_slowest_khz (code 63), from whole periods over 35-150 us and 190-350 us of the run that
starts from the settling run's end state (benches/trim_range.sp); the reference current must have
settled in both windows (R7)."""
from oscpost import clk_edges, load, mean_period, reference_settled, show

data = load("trim_range.raw")
fast = clk_edges(data, settle=35e-6, t_end=150e-6, min_edges=4)
slow = clk_edges(data, settle=190e-6, t_end=350e-6, min_edges=4)
reference_settled(data, fast)
i_ref = reference_settled(data, slow)
print(f"# reference {i_ref * 1e9:.3f} nA")
show("f_fastest_khz", 1e-3 / mean_period(fast))
show("f_slowest_khz", 1e-3 / mean_period(slow))
