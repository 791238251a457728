"""Post script of the bias_mismatch block bench (no row): V_x, I_u and vz of one mismatch sample.

Reads bias_mismatch.raw (on-state start, 300 us). Values are means over the last 5 % of the run; the
reference must be alive (> 2 nA) and settled (R7: the 10 % before within 2 %), or no figure is
printed. signoff's --samples run gives one line of each figure a sample; sigma over the samples is
taken by signoff (statistic) or from spec/values.csv."""
from biaspost import fail, load, real, settled_end, show, tail_mean

data = load("bias_mismatch.raw", "transient")
t = real(data, "time")
i_u = settled_end(t, -real(data, "i(vpr)"), "reference")   # vpr is from vdd to the drain
v_x = tail_mean(t, real(data, "v(xb.x)") - real(data, "v(xb.s)"))
if v_x <= 0:
    fail(f"V_x = {v_x * 1e3:.3g} mV: the pair is not at its operating point")
show("vx_mv", v_x * 1e3)
show("iu_na", i_u * 1e9)
show("vz", tail_mean(t, real(data, "v(vz)")))
