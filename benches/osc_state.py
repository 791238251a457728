"""Post script of the osc_state bench (no row): prints the settled running state of the oscillator,
from the settling run of benches/osc_state.sp at its last rising crossing of vc through
0.12 V, as the .ic parameters of osc_fixture.inc (ic_* node voltages, icd_* distances below vdd), and ref_drift_pct, how far the reference current
moved from the two whole periods before the last two to the last two. tools/osc_guess.py reads them."""
import numpy as np

from oscpost import _period, clk_edges, fail, load, show, vector

# parameter of osc_fixture.inc -> (node, measured from vdd)
STATE = [
    ("icd_vbp", "v(xosc.vbp)", True), ("ic_vz", "v(xosc.vz)", False),
    ("ic_y", "v(xosc.xbias.y)", False), ("ic_x", "v(xosc.xbias.x)", False),
    ("ic_g3", "v(xosc.xbias.g3)", False), ("ic_s", "v(xosc.xbias.s)", False),
    ("icd_cy", "v(xosc.xbias.cy)", True), ("icd_c3", "v(xosc.xbias.c3)", True),
    ("ic_d4", "v(xosc.xbias.d4)", False), ("icd_vbc", "v(xosc.xcmst.vbc)", True),
    ("ic_ncb", "v(xosc.xcmst.ncb)", False), ("ic_g", "v(xosc.xsteer.g)", False),
    ("ic_vg16", "v(xosc.vg16)", False), ("ic_b", "v(xosc.xvccs.b)", False),
    ("ic_d", "v(xosc.xvccs.d)", False), ("ic_vgx", "v(xosc.xvccs.vgx)", False),
    ("ic_td", "v(xosc.xvccs.td)", False), ("ic_dt", "v(xosc.xbias.dt)", False),
]

data = load("osc_state.raw")
t = vector(data, "time")
vdd = vector(data, "v(vdd)")[-1]
# the state at the last time vc rose through 0.12 V (charging, out high): the phase at which every
# run restarts (osc_fixture.inc, osc_settle.ctl)
vc = vector(data, "v(xosc.vc)")
rising = np.nonzero((vc[:-1] < 0.12) & (vc[1:] >= 0.12))[0]
if rising.size == 0:
    fail("vc never rose through 0.12 V")
k = int(rising[-1])
phase = t[k] + (0.12 - vc[k]) * (t[k + 1] - t[k]) / (vc[k + 1] - vc[k])
for name, node, from_vdd in STATE:
    value = float(np.interp(phase, t, vector(data, node)))
    show(name, (vdd - value) if from_vdd else value)
edges = clk_edges(data, settle=t[-1] - 200e-6, min_edges=5)
try:
    before = _period.mean_over_periods(t, vector(data, "i(vprobe)"), edges[-5:-2], name="i(vprobe)")
    end = _period.mean_over_periods(t, vector(data, "i(vprobe)"), edges[-3:], name="i(vprobe)")
except (_period.MeasureError, ValueError) as error:
    fail(str(error))
if end < 2e-9:
    fail(f"reference current {end * 1e9:.3g} nA at the end: the bias is dead")
print(f"# reference {end * 1e9:.3f} nA over the last two periods")
show("ref_drift_pct", abs(end / before - 1) * 100)
