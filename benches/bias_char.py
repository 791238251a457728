"""Post script of the bias_char block bench (no row): vz, I_u and block current against supply and
temperature, power-down current, dI_u/dvdd (1.5 to 1.95 V), also for a probe held at V_SD = 0.9 V,
and M4's V_DS and V_DS - V_DSsat at every point.
Values are means over the last 5 % of each run; each running point must be alive (> 2 nA) and
settled (the 10 % before within 2 %).

M4's saturation is read from nets, never from the device (the extracted netlist numbers its devices:
docs/failures.md, 30): V_DS = v(xb.d4) - v(xb.x), and
    V_DSsat = U_T * (2 * sqrt(IC + 1/4) + 3),   IC = I_4 / I_spec4,
the EKV law of the drain's saturation voltage (Binkley, "Tradeoffs and Optimization in Analog CMOS
Design", 2008): in weak inversion the reverse current is exp(-V_DS/U_T) of the forward one, under
2 % from 4 U_T on, and the law tends to 4 U_T there. Kit numbers: M4 (nfet_01v8 26/8, source 80 mV
over its bulk) has I_spec4 = 2.71 / 2.75 / 2.77 uA at 27 / 0 / 70 C, tt (scratch DC sweep of M4
alone: gm*n*U_T/I_D halves at IC = 2, n = 1.41-1.43); M4 carries I_4, about the unit current
(16.7 nA at tt: IC = 0.006), read as I_u through the probe at V_SD = 0.9 V (Mp0, four 12/20 cells as
two strings of two, is one 12/20 copy's W/L; its V_SD is its V_SG, 0.9-1.0 V). At such IC the
IC term is worth 0.3 mV, so one I_spec4 for every corner (the kit moves it by tens of %) changes
nothing that matters. The kit model's own vdsat (BSIM4, about (V_gsteff + 2 U_T)/A_bulk), which the
first benches printed, read 39.6 mV at tt, 27 C: about 1.5 U_T, where the weak-inversion drain
current is still 22 % under saturation; the law here reads 104 mV, so the margins are about 64 mV
below the earlier records for the same V_DS (docs/notes/bias.md), and stricter."""
import os

import numpy as np

from biaspost import ALIVE, SETTLED, fail, load, real, show, tail_mean

K_OVER_Q = 8.617333e-5   # V/K
I_SPEC4 = 2.7e-6         # A, M4's specific current (tt, see above)


def vdsat_law(temp_c: float, i_d: float) -> float:
    """M4's V_DSsat by the EKV law above, at temperature temp_c (C) and drain current i_d (A)."""
    u_t = K_OVER_Q * (temp_c + 273.15)
    return u_t * (2 * np.sqrt(i_d / I_SPEC4 + 0.25) + 3)


try:
    CORNER_TEMP = float(os.environ["SIGNOFF_TEMP"])   # the supply sweep runs at the corner's temperature
except (KeyError, ValueError):
    fail("SIGNOFF_TEMP is not set: the supply points' temperature is unknown")


def point(name: str, temp_c: float, running: bool = True):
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
    point.fixed = -tail_mean(t, real(data, "i(vpr2)"))   # probe at V_SD = 0.9 V (current out of pr2)
    if running:
        vds = tail_mean(t, real(data, "v(xb.d4)") - real(data, "v(xb.x)"))
        point.m4 = (vds, vdsat_law(temp_c, point.fixed))
    return tail_mean(t, real(data, "v(vz)")), i_u, block


for supply in ("1.5", "1.8", "1.95"):
    vz, i_u, block = point(f"bias_char_v{supply}.raw", CORNER_TEMP)
    print(f"# vdd {supply} V: vz {vz:.4f} V, I_u {i_u * 1e9:.3f} nA, block {block * 1e9:.2f} nA")
    show(f"vz_v{supply.replace('.', 'p')}", vz)
    show(f"iu_na_v{supply.replace('.', 'p')}", i_u * 1e9)
    show(f"block_na_v{supply.replace('.', 'p')}", block * 1e9)
    print(f"#   I_u at V_SD = 0.9 V: {point.fixed * 1e9:.3f} nA; M4 V_DS {point.m4[0] * 1e3:.1f} mV, V_DSsat {point.m4[1] * 1e3:.1f} mV")
    show(f"m4_vds_mv_v{supply.replace('.', 'p')}", point.m4[0] * 1e3)
    show(f"m4_vds_margin_mv_v{supply.replace('.', 'p')}", (point.m4[0] - point.m4[1]) * 1e3)
    show(f"iu_fixed_na_v{supply.replace('.', 'p')}", point.fixed * 1e9)
    if supply == "1.5":
        low, low_fixed = i_u, point.fixed
    if supply == "1.95":
        high, high_fixed = i_u, point.fixed
show("diu_dvdd_na_per_v", (high - low) / 0.45 * 1e9)
show("diu_dvdd_pct_per_v", (high - low) / 0.45 / ((high + low) / 2) * 100)
show("diu_fixed_dvdd_pct_per_v", (high_fixed - low_fixed) / 0.45 / ((high_fixed + low_fixed) / 2) * 100)
vz, i_u, block = point("bias_char_pd.raw", CORNER_TEMP, running=False)
print(f"# en low: vz {vz:.4f} V, probe {i_u * 1e9:.4f} nA, block {block * 1e9:.4f} nA")
show("pd_na", abs(block) * 1e9)
show("pd_probe_na", abs(i_u) * 1e9)
for temp in (0, 27, 70):
    vz, i_u, block = point(f"bias_char_t{temp}.raw", temp)
    print(f"# {temp} C: vz {vz:.4f} V, I_u {i_u * 1e9:.3f} nA, block {block * 1e9:.2f} nA, "
          f"M4 V_DS {point.m4[0] * 1e3:.1f} mV, V_DSsat {point.m4[1] * 1e3:.1f} mV")
    show(f"m4_vds_mv_t{temp}", point.m4[0] * 1e3)
    show(f"m4_vds_margin_mv_t{temp}", (point.m4[0] - point.m4[1]) * 1e3)
    show(f"vz_t{temp}", vz)
    show(f"iu_na_t{temp}", i_u * 1e9)
