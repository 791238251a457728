"""Post script of the bias_char block bench (no row): vz, I_u and block current against supply and
temperature, power-down current, dI_u/dvdd (1.5 to 1.95 V), also for a probe held at V_SD = 0.9 V,
and M4's V_DS - V_DSsat at every point.
Values are means over the last 5 % of each run; each running point must be alive (> 2 nA) and
settled (the 10 % before within 2 %)."""
import numpy as np

from biaspost import ALIVE, SETTLED, fail, load, real, show, tail_mean


def _dev(data, what: str):
    """An operating-point quantity of M4 over the run (ngspice writes saved @ vectors as i(...))."""
    name = f"@m.xb.xm4.msky130_fd_pr__nfet_01v8[{what}]"
    return real(data, f"i({name})" if f"i({name})" in data else name)


def point(name: str, running: bool = True):
    data = load(name, "transient")
    t = real(data, "time")
    i_u = tail_mean(t, real(data, "i(vpr)"))
    if running:
        if i_u < ALIVE:
            fail(f"{name}: reference {i_u * 1e9:.3g} nA, the bias is dead")
        before = (t >= t[-1] - 0.15 * (t[-1] - t[0])) & (t < t[-1] - 0.05 * (t[-1] - t[0]))
        if abs(np.mean(real(data, "i(vpr)")[before]) / i_u - 1) > SETTLED:
            fail(f"{name}: reference not settled")
    block = -tail_mean(t, real(data, "i(vs)"))   # the probes have their own supply
    if running:
        vds = tail_mean(t, _dev(data, "vds"))
        vdsat = tail_mean(t, _dev(data, "vdsat"))
        point.m4 = (vds, vdsat)
    point.fixed = -tail_mean(t, real(data, "i(vpr2)"))   # probe at V_SD = 0.9 V (current out of pr2)
    return tail_mean(t, real(data, "v(vz)")), i_u, block


for supply in ("1.5", "1.8", "1.95"):
    vz, i_u, block = point(f"bias_char_v{supply}.raw")
    print(f"# vdd {supply} V: vz {vz:.4f} V, I_u {i_u * 1e9:.3f} nA, block {block * 1e9:.2f} nA")
    show(f"vz_v{supply.replace('.', 'p')}", vz)
    show(f"iu_na_v{supply.replace('.', 'p')}", i_u * 1e9)
    show(f"block_na_v{supply.replace('.', 'p')}", block * 1e9)
    print(f"#   I_u at V_SD = 0.9 V: {point.fixed * 1e9:.3f} nA; M4 V_DS {point.m4[0] * 1e3:.1f} mV, V_DSsat {point.m4[1] * 1e3:.1f} mV")
    show(f"m4_vds_margin_mv_v{supply.replace('.', 'p')}", (point.m4[0] - point.m4[1]) * 1e3)
    show(f"iu_fixed_na_v{supply.replace('.', 'p')}", point.fixed * 1e9)
    if supply == "1.5":
        low, low_fixed = i_u, point.fixed
    if supply == "1.95":
        high, high_fixed = i_u, point.fixed
show("diu_dvdd_na_per_v", (high - low) / 0.45 * 1e9)
show("diu_dvdd_pct_per_v", (high - low) / 0.45 / ((high + low) / 2) * 100)
show("diu_fixed_dvdd_pct_per_v", (high_fixed - low_fixed) / 0.45 / ((high_fixed + low_fixed) / 2) * 100)
vz, i_u, block = point("bias_char_pd.raw", running=False)
print(f"# en low: vz {vz:.4f} V, probe {i_u * 1e9:.4f} nA, block {block * 1e9:.4f} nA")
show("pd_na", abs(block) * 1e9)
show("pd_probe_na", abs(i_u) * 1e9)
for temp in (0, 27, 70):
    vz, i_u, block = point(f"bias_char_t{temp}.raw")
    print(f"# {temp} C: vz {vz:.4f} V, I_u {i_u * 1e9:.3f} nA, block {block * 1e9:.2f} nA, "
          f"M4 V_DS {point.m4[0] * 1e3:.1f} mV, V_DSsat {point.m4[1] * 1e3:.1f} mV")
    show(f"m4_vds_margin_mv_t{temp}", (point.m4[0] - point.m4[1]) * 1e3)
    show(f"vz_t{temp}", vz)
    show(f"iu_na_t{temp}", i_u * 1e9)
