"""Post script of vh_mismatch: V_h of lahtik_vccs at ideal thresholds I_u and 2 I_u (I_u = 15.58 nA)."""
import numpy as np

from oscpost import fail, load, show, vector

I_U = 15.58e-9
d = load("vh_mismatch.raw")
t = vector(d, "time")
ramp = t > 12e-6
vc, ic = vector(d, "v(vc)")[ramp], -vector(d, "i(vic)")[ramp]
if ic[0] > I_U or ic[-1] < 2 * I_U:
    fail(f"Ic does not cross {I_U * 1e9:.2f} and {2 * I_U * 1e9:.2f} nA on the ramp")
lo, hi = float(np.interp(I_U, ic, vc)), float(np.interp(2 * I_U, ic, vc))
show("vh_mv", (hi - lo) * 1e3)
show("bottom_v", lo)
show("vg16_v", float(np.interp(lo, vc, vector(d, "v(vg16)")[ramp])))
show("b_v", float(np.interp(lo, vc, vector(d, "v(xv.b)")[ramp])))
