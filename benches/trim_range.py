"""Post script of the trim_range bench: prints trim_range.f_fastest_khz (code 0) and
trim_range.f_slowest_khz (code 63), each from the whole periods of its run (benches/trim_range.sp),
restarted from the settling run's end state: the first clk edge closes the period that holds the
restart, which is left out. R7: the reference current, averaged over the whole periods of each
run, must be alive and agree within 2 % between the two runs."""
from oscpost import _period, clk_edges, fail, load, mean_period, show, vector

freq, ref, periods = {}, {}, {}
for code in (0, 63):
    data = load(f"trim_range_c{code}.raw")
    edges = clk_edges(data, settle=0.0, min_edges=2)
    try:
        ref[code] = _period.mean_over_periods(vector(data, "time"), vector(data, "i(vprobe)"), edges,
                                              name="i(vprobe)")
    except (_period.MeasureError, ValueError) as error:
        fail(str(error))
    freq[code], periods[code] = 1.0 / mean_period(edges), edges.size - 1
if min(ref.values()) < 2e-9:
    fail(f"reference current {min(ref.values()) * 1e9:.3g} nA: the bias is dead")
if abs(ref[0] / ref[63] - 1) > 0.02:
    fail(f"reference current not settled: {ref[0] * 1e9:.4g} nA at code 0, {ref[63] * 1e9:.4g} nA at code 63")
print(f"# reference {ref[0] * 1e9:.3f} / {ref[63] * 1e9:.3f} nA; {periods[0]} and {periods[63]} whole periods")
show("f_fastest_khz", freq[0] * 1e-3)
show("f_slowest_khz", freq[63] * 1e-3)
