"""Post script of f_split: the ramps' frequency at 27 C, 1.8 V and its terms, for one process corner.

vc at Ic = I_u and 2 I_u (the thresholds I2 and I1 + I2, K_I = 1) gives V_h, the bottom and top of the
swing; g16 = I_u / (V_DS16 at 2 I_u - at I_u); M13's term = V_h - I_u/g16; C = mean i/(dv/dt) over the
swing (code 0); f_r = 6 I_u / (5 C V_h). Overdrives are V_GS - vth of one native segment (the model's
own vth, body effect included): M16's segment at b (source b) and at s, the reference's M1 segment at
x (its drain end, where M2's source sits: names that every stack has, xm16a22, a18 or a17 ending at b and
xm1_1 starting at x). Exits non-zero if the bias has not settled before the ramp (0.5 mV on vz).
"""
import numpy as np

from oscpost import fail, load, show, vector

SLEW = 0.4 / 400e-6
d = load("f_split.raw")
t = vector(d, "time")
a, b, ramp = (t > 900e-6) & (t < 950e-6), (t > 950e-6) & (t < 1000e-6), t > 1010e-6
vz = vector(d, "v(vz)")
if abs(np.mean(vz[a]) - np.mean(vz[b])) > 0.5e-3 or np.mean(vz[b]) < 0.2:
    fail(f"the bias is not settled before the ramp (vz {np.mean(vz[a]):.4f}, {np.mean(vz[b]):.4f} V)")


def at_b(name):
    return float(np.mean(vector(d, name)[b]))


def dev(path, par):
    return f"@m.{path}[{par}]"


i_u = at_b("i(vprobe)")
vc = vector(d, "v(vc)")[ramp]
ic = -vector(d, "i(vic)")[ramp]
if ic[0] > i_u or ic[-1] < 2 * i_u:
    fail("Ic does not cross I_u and 2 I_u on the ramp")
lo, hi = float(np.interp(i_u, ic, vc)), float(np.interp(2 * i_u, ic, vc))
vds = vector(d, "v(xv.s)")[ramp] - vector(d, "v(xv.b)")[ramp]
vds_lo, vds_hi = float(np.interp(lo, vc, vds)), float(np.interp(hi, vc, vds))
g16 = i_u / (vds_hi - vds_lo)
cap = -vector(d, "i(vc)")[ramp] / SLEW
c0 = float(np.mean(cap[(vc >= lo) & (vc <= hi)]))
vh = hi - lo
fr = 6 * i_u / (5 * c0 * vh)


def on_ramp(name, v):
    return float(np.interp(v, vc, vector(d, name)[ramp]))


mid = 0.5 * (lo + hi)
bb = on_ramp("v(xv.b)", mid)
vg16 = at_b("v(vg16)")
vgx = at_b("v(xv.vgx)")
# M16's segment at b: the last segment of its last group (22 groups in two strings, or 18 in one); the
# instance that the netlist lacks reads 0
vth16b = [on_ramp(dev(f"xv.xm16a{g}.xs10.msky130_fd_pr__nfet_03v3_nvt", "vth"), mid) for g in (22, 18, 17)]
vth16b = next((v for v in vth16b if v != 0), 0.0)
if vth16b == 0:
    fail("no segment of M16 at b among xm16a22, xm16a18, xm16a17: the string's length changed")
vth16s = on_ramp(dev("xv.xm16a1.xs1.msky130_fd_pr__nfet_03v3_nvt", "vth"), mid)
vth16m = on_ramp(dev("xv.xm16a12.xs1.msky130_fd_pr__nfet_03v3_nvt", "vth"), mid)
vthref = at_b(dev("xbias.xm1_1.xs1.msky130_fd_pr__nfet_03v3_nvt", "vth"))
vsref = at_b("v(xbias.x)")
vthf = on_ramp(dev("xv.xmf.xsa8.msky130_fd_pr__nfet_03v3_nvt", "vth"), mid)
vthg = at_b(dev("xv.xmg.xsa8.msky130_fd_pr__nfet_03v3_nvt", "vth"))
vth13 = on_ramp(dev("xv.xm13.xsa8.msky130_fd_pr__nfet_03v3_nvt", "vth"), mid)
vtha = at_b(dev("xv.xma.msky130_fd_pr__nfet_01v8", "vth"))
vthb = at_b(dev("xv.xmb.msky130_fd_pr__nfet_01v8_lvt", "vth"))
vtcap = on_ramp(dev("xcap.xc0.msky130_fd_pr__pfet_01v8_lvt", "vth"), mid)
ov16 = vg16 - bb - vth16b
vds_mid = 0.5 * (vds_lo + vds_hi)
show("fr_khz", fr * 1e-3)
show("iu_na", i_u * 1e9)
show("g16_ns", g16 * 1e9)
show("vh_mv", vh * 1e3)
show("iu_over_g16_mv", i_u / g16 * 1e3)
show("m13_term_mv", (vh - i_u / g16) * 1e3)
show("c0_pf", c0 * 1e12)
show("g16_over_c_per_us", g16 / c0 * 1e-6)
show("bottom_v", lo)
show("top_v", hi)
show("vz_v", at_b("v(vz)"))
show("vbp_v", at_b("v(vbp)"))
show("ref_overdrive_mv", (at_b("v(vz)") - vsref - vthref) * 1e3)
show("ref_vth_mv", vthref * 1e3)
show("vth16_at_b_mv", vth16b * 1e3)
show("vth16_mid_mv", vth16m * 1e3)
show("vth16_at_s_mv", vth16s * 1e3)
show("b_v", bb)
show("m16_overdrive_mv", ov16 * 1e3)
show("m16_beta_ua_v2", g16 / (ov16 - 0.5 * vds_mid) * 1e6)
show("vds16_mid_mv", vds_mid * 1e3)
show("pair_shift_mv", (at_b("v(vz)") - vgx) * 1e3)
show("vth_std_minus_lvt_mv", (vtha - vthb) * 1e3)
show("mg_offset_mv", (vg16 - vgx - bb) * 1e3)
show("vth_mf_mv", vthf * 1e3)
show("vth_mg_mv", vthg * 1e3)
show("vth_m13_mv", vth13 * 1e3)
show("cap_vt_mv", vtcap * 1e3)
