"""Post script of the cap_cv block bench (R1): C at the edges of the window, its slope against V_SG, and the
off-switch leakage into vc (code 0, vc held at 0.15 V, 1.95 V)."""
import numpy as np

from oscpost import fail, load, show, vector

SLEW = 0.6 / 60e-6           # V/s, the ramp of benches/cap_cv.sp
ENDS = {"lo": 0.07, "hi": 0.22}   # the window: bottom held by lahtik_vccs, top under the knee at ss, 0 C, 1.5 V
MID = 0.15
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
for code in (0, 63):
    leak = load(f"cap_leak_{code}.raw")
    t = vector(leak, "time")
    tail = t > 40e-6
    if np.count_nonzero(tail) < 10:
        fail("the leakage run is too short")
    # current from the capacitor into the source that holds vc (leakage into vc), magnitude
    show(f"leak_code{code}_na", abs(float(np.mean(vector(leak, "i(vc)")[tail]))) * 1e9)
