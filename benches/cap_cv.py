"""Post script of the cap_cv block bench (R1): C at the ends of the swing and its slope against V_SG."""
import numpy as np

from oscpost import fail, load, show, vector

SLEW = 0.6 / 60e-6           # V/s, the ramp of benches/cap_cv.sp
ENDS = {"lo": 0.05, "hi": 0.35}
MID = 0.2
cap = {}
for name, vdd in (("1v50", 1.5), ("1v95", 1.95)):
    data = load(f"cap_cv_{name}.raw")
    vc, c = vector(data, "v(vc)"), -vector(data, "i(vc)") / SLEW
    keep = (vc > 0.02) & (vc < 0.58)
    if np.count_nonzero(keep) < 100:
        fail("too few points on the ramp")
    vc, c = vc[keep], c[keep]
    fit = np.polynomial.Polynomial.fit(vc, c, 4)
    for end, v in ENDS.items():
        value = fit(v)
        # V_SG = vdd - vc, so dC/dV_SG = -dC/dvc
        slope = -fit.deriv()(v) / value * 100
        show(f"c_{end}_{name}_pf", value * 1e12)
        show(f"slope_{end}_{name}_pct_per_v", abs(slope))
    cap[vdd] = fit(MID)
show("supply_change_pct_per_v", abs(cap[1.95] / cap[1.5] - 1) * 100 / 0.45)
