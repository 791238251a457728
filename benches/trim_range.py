"""Post script of the trim_range bench: prints trim_range.f_fastest_khz (code 0) and
trim_range.f_slowest_khz (code 63) from the whole periods of the run that starts from the settling
run's end state (benches/trim_range.sp): code 0 from the first clk edge of the run to 75 us, code
63 from the first clk edge after the change at 75 us to 185 us (the periods that hold the run's
start and the change end at those first edges and are left out). R7: the
reference current, averaged over the whole periods of each window, must agree within 2 % between
the two windows (about 100 us apart) and be alive."""
import numpy as np

from oscpost import _period, clk_edges, fail, load, mean_period, show, vector

TCHG = 75e-6
data = load("trim_range.raw")
fast = clk_edges(data, settle=0.0, t_end=TCHG, min_edges=2)
slow = clk_edges(data, settle=TCHG, t_end=185e-6, min_edges=2)
t, i_ref = vector(data, "time"), vector(data, "i(vprobe)")
try:
    i_fast = _period.mean_over_periods(t, i_ref, fast, name="i(vprobe)")
    i_slow = _period.mean_over_periods(t, i_ref, slow, name="i(vprobe)")
except (_period.MeasureError, ValueError) as error:
    fail(str(error))
if min(i_fast, i_slow) < 2e-9:
    fail(f"reference current {min(i_fast, i_slow) * 1e9:.3g} nA: the bias is dead")
if abs(i_fast / i_slow - 1) > 0.02:
    fail(f"reference current not settled: {i_fast * 1e9:.4g} nA at code 0, {i_slow * 1e9:.4g} nA at code 63")
print(f"# reference {i_fast * 1e9:.3f} / {i_slow * 1e9:.3f} nA; {fast.size - 1} and {slow.size - 1} whole periods")
show("f_fastest_khz", 1e-3 / mean_period(fast))
show("f_slowest_khz", 1e-3 / mean_period(slow))
