"""Post script of osc_drawn_trim: the trim search on the drawn whole oscillator (benches/osc_drawn_trim.sp).

Reads the run (osc_drawn_trim.raw) and the codes with the times at which each took effect
(osc_drawn_trim_codes.raw). In every window after code 32's (which only starts the search, 450 us
from enable), the first rising clk edge closes the period that held the switch and the second the
guard period; the two whole periods after it are the code's period, and the reference current over
them must be alive and settled (R7). Prints osc_drawn_trim.code (the code nearest 32.768 kHz),
osc_drawn_trim.f_khz (its frequency) and osc_drawn_trim.error_pct (magnitude, %). Exits unless
every window holds four rising edges."""
import numpy as np

from oscpost import T_TARGET, clk_edges, fail, load, reference_settled, show, vector

data = load("osc_drawn_trim.raw")
plan = load("osc_drawn_trim_codes.raw")
codes = [int(round(float(c))) for c in np.ravel(np.real(vector(plan, "codes")))]
starts = [float(t) for t in np.ravel(np.real(vector(plan, "starts")))]
if len(codes) != len(starts) or len(codes) < 3:
    fail(f"the search wrote {len(codes)} codes and {len(starts)} switch times: code 32 and at least two more expected")
t_end = float(vector(data, "time")[-1])
found = []
for k in range(1, len(codes)):
    stop = starts[k + 1] if k + 1 < len(codes) else t_end
    edges = clk_edges(data, settle=starts[k], t_end=stop, min_edges=4)[1:4]
    period = float(np.mean(np.diff(edges)))
    i_ref = reference_settled(data, edges, least=1)
    print(f"# code {codes[k]}: from {starts[k] * 1e6:.2f} us, periods {np.diff(edges) * 1e6} us, "
          f"{1e-3 / period:.4f} kHz, reference {i_ref * 1e9:.3f} nA")
    found.append((abs(T_TARGET / period - 1), codes[k], period))
error, code, period = min(found)
show("code", code)
show("f_khz", 1e-3 / period)
show("error_pct", error * 100)
