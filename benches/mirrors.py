"""Post script of the mirrors block bench (R6): current ratios against the supply."""
import numpy as np

from oscpost import fail, load, show, vector

LEVELS = {1.8: (750e-6, 800e-6), 1.5: (950e-6, 1000e-6), 1.95: (1150e-6, 1200e-6)}
data = load("mirrors.raw")
t = vector(data, "time")


def mean(name, window):
    keep = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(keep) < 5:
        fail(f"too few points in {window}")
    return float(np.mean(vector(data, name)[keep]))


rows = {}
for vdd, window in LEVELS.items():
    i_ref = mean("i(vprobe)", window)
    if i_ref < 2e-9:
        fail(f"reference dead at {vdd} V")
    i_ch = mean("i(vch)", window)           # current into the 0.2 V source: charge current
    i_dis = -mean("i(vcl)", window)         # current out of it: discharge current
    i_c = -mean("i(vic)", window)           # Ic: the VCCS sinks it from the 0.5 V source on ic
    i_bot = -mean("i(vcb)", window)         # discharge current with vc at 0.08 V
    i_u = mean("i(vpu)", window)            # cascoded unit probe into 0.2 V
    rows[vdd] = dict(ref=i_ref, ch=i_ch, dis=i_dis, ratio=i_dis / i_ch, ic=i_c, ic_ref=i_c / i_ref,
                     iu=i_u, ch_ref=i_ch / i_u, dis_ref=i_dis / i_u, bot=i_bot / i_dis)
    print(f"# {vdd} V: I_ref {i_ref * 1e9:.3f} nA, I_u (cascoded probe) {i_u * 1e9:.3f} nA, I_ch {i_ch * 1e9:.3f} nA, I_dis {i_dis * 1e9:.3f} nA, "
          f"I_dis/I_ch {i_dis / i_ch:.4f}, Ic {i_c * 1e9:.3f} nA, Ic/I_ref {i_c / i_ref:.4f}, "
          f"I_dis(vc 0.08 V)/I_dis(0.2 V) {i_bot / i_dis:.4f}")
for key, label in (("ref", "iref"), ("iu", "iu_cascoded"), ("ch", "ich"), ("dis", "idis"),
                   ("ratio", "dis_over_ch"), ("ch_ref", "ich_over_iu"), ("dis_ref", "idis_over_iu"), ("ic", "ic"),
                   ("ic_ref", "ic_over_iref")):
    show(f"{label}_pct_per_v", abs(rows[1.95][key] / rows[1.5][key] - 1) * 100 / 0.45)
show("ich_na", rows[1.8]["ch"] * 1e9)
show("idis_na", rows[1.8]["dis"] * 1e9)
show("dis_over_ch", rows[1.8]["ratio"])
show("idis_bottom_ratio_min", min(r["bot"] for r in rows.values()))
