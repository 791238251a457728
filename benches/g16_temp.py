"""Post script of the g16_temp block bench: the ramp's frequency against temperature, and its split.

For each temperature (0, 27, 70 C) and for the VCCS under test and the first cut's:
  V_h = vc(Ic = 2 I_u) - vc(Ic = I_u), the bottom and top of the swing (vc at those currents),
  g16 = I_u / (V_DS16 at 2 I_u - V_DS16 at I_u), C = mean of i/(dv/dt) over the swing,
  f_r = 6 I_u / (5 C V_h), the frequency of the ramps alone (K = 4, K_I = 1, no comparator delays).
Prints the change of f_r, g16/C, I_u, V_h and C from 27 C (%), so the compensation is seen without
the comparator, and the terms of the first cut's drift (only where the first cut's Ic crosses both
thresholds). Exits non-zero if the bias is not settled before the ramp (vz over 900-950 us against
950-1000 us, 0.5 mV) or the VCCS under test does not cross a threshold.
"""
import numpy as np

from oscpost import fail, load, show, vector

SLEW = 0.4 / 400e-6
TEMPS = (0, 27, 70)


def thresholds(vc, ic, i_u, name):
    if ic[0] > i_u or ic[-1] < 2 * i_u:
        if name == "fc":
            return None
        fail(f"{name}: Ic does not cross I_u and 2 I_u on the ramp ({ic[0] * 1e9:.3g} to {ic[-1] * 1e9:.3g} nA)")
    return float(np.interp(i_u, ic, vc)), float(np.interp(2 * i_u, ic, vc))


res = {}
for temp in TEMPS:
    d = load(f"g16_temp_{temp}.raw")
    t = vector(d, "time")
    a, b, ramp = (t > 900e-6) & (t < 950e-6), (t > 950e-6) & (t < 1000e-6), t > 1010e-6
    vz = vector(d, "v(vz)")
    if abs(np.mean(vz[a]) - np.mean(vz[b])) > 0.5e-3 or np.mean(vz[b]) < 0.2:
        fail(f"{temp} C: the bias is not settled before the ramp (vz {np.mean(vz[a]):.4f}, {np.mean(vz[b]):.4f} V)")
    i_u = float(np.mean(vector(d, "i(vprobe)")[b]))
    vc = vector(d, "v(vc)")[ramp]
    cap = -vector(d, "i(vc)")[ramp] / SLEW
    r = {"i_vccs": float(np.mean(vector(d, "i(vsv)")[b])), "i_u": i_u, "vz": float(np.mean(vz[b])), "vg16": float(np.mean(vector(d, "v(vg16)")[b]))}
    for key, src, s_node, b_node in (("new", "i(vic)", "v(xv.s)", "v(xv.b)"), ("fc", "i(vicf)", "v(xfc.s)", None)):
        ic = -vector(d, src)[ramp]
        th = thresholds(vc, ic, i_u, key)
        if th is None:
            r[key] = None
            continue
        lo, hi = th
        vds = vector(d, s_node)[ramp] - (vector(d, b_node)[ramp] if b_node else 0.0)
        g16 = i_u / (float(np.interp(hi, vc, vds)) - float(np.interp(lo, vc, vds)))
        swing = (vc >= lo) & (vc <= hi)
        c = float(np.mean(cap[swing]))
        r[key] = {"lo": lo, "hi": hi, "vh": hi - lo, "g16": g16, "c": c, "fr": 6 * i_u / (5 * c * (hi - lo))}
    r["b"] = float(np.interp(r["new"]["lo"], vc, vector(d, "v(xv.b)")[ramp]))
    res[temp] = r
    print(f"# {temp} C: vz {r['vz']:.4f} V, vg16 {r['vg16']:.4f} V, b {r['b']:.4f} V, I_u {i_u * 1e9:.3f} nA; "
          f"new: vc {r['new']['lo']:.4f}-{r['new']['hi']:.4f} V, g16 {r['new']['g16'] * 1e9:.1f} nS, C {r['new']['c'] * 1e12:.3f} pF, "
          f"f_r {r['new']['fr'] * 1e-3:.3f} kHz; first cut: " + (f"vc {r['fc']['lo']:.4f}-{r['fc']['hi']:.4f} V, g16 {r['fc']['g16'] * 1e9:.1f} nS, "
          f"f_r {r['fc']['fr'] * 1e-3:.3f} kHz" if r['fc'] else "Ic does not reach 2 I_u on the ramp"))


FC = all(res[t]["fc"] for t in TEMPS)


def change(get, temp):
    return (get(res[temp]) / get(res[27]) - 1) * 100


for temp in TEMPS:
    n = res[temp]["new"]
    show(f"vh_{temp}_mv", n["vh"] * 1e3)
    show(f"bottom_{temp}_v", n["lo"])
    show(f"top_{temp}_v", n["hi"])
    show(f"g16_{temp}_ns", n["g16"] * 1e9)
    show(f"c_{temp}_pf", n["c"] * 1e12)
    show(f"g16_over_c_{temp}_per_us", n["g16"] / n["c"] * 1e-6)
for temp in (0, 70):
    show(f"fr_change_{temp}_pct", change(lambda r: r["new"]["fr"], temp))
    show(f"g16c_change_{temp}_pct", change(lambda r: r["new"]["g16"] / r["new"]["c"], temp))
    show(f"iu_change_{temp}_pct", change(lambda r: r["i_u"], temp))
    show(f"vh_change_{temp}_pct", change(lambda r: r["new"]["vh"], temp))
    show(f"c_change_{temp}_pct", change(lambda r: r["new"]["c"], temp))
    if FC:
        show(f"fc_fr_change_{temp}_pct", change(lambda r: r["fc"]["fr"], temp))
        show(f"fc_g16_change_{temp}_pct", change(lambda r: r["fc"]["g16"], temp))
show("i_vccs_27_na", res[27]["i_vccs"] * 1e9)
show("fr_max_change_pct", max(abs(change(lambda r: r["new"]["fr"], t)) for t in (0, 70)))
if FC:
    show("fc_fr_max_change_pct", max(abs(change(lambda r: r["fc"]["fr"], t)) for t in (0, 70)))
