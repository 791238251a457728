"""Post script of the noise block bench (R8): a first estimate of the cycle jitter, from .noise.

Labelled an estimate: it is the design review's two terms, each from a spectrum of this run,
  charge:      each phase integrates the white current noise S_I of its switched current,
               sigma_t^2 = S_I(f_osc) * T_phase / 2 / I_phase^2;
  comparator:  at each threshold the noise current at the comparison, integrated from f_osc to the
               decision bandwidth B = 1 / (2 t_d), over the ramp's slope. The comparison current is Ic
               (the VCCS's .noise) against the reference I2 + out*I1, whose noise is taken as that of
               the steering block's copies of the same units (I1 + I2 at the top, half at the bottom):
               the comparator's own copies are not simulated here. A top crossing moves the end of
               the charge and the start of the discharge, so it is weighted (1/s_up + 1/s_down);
               the two bottom crossings of a period are independent, 1/s_up and 1/s_down.
The period is that of the ramps, C*V_h*(1/I_ch + 1/I_dis), without the comparator's delays.
"""
import numpy as np

from oscpost import fail, load, show, vector

T_DECISION = 1.0e-6    # comparator decision time (cmst_delay at tt: t_up 0.94 us, t_down 0.86 us)

tran = load("noise_tran.raw")
t, i_tran = vector(tran, "time"), vector(tran, "i(vprobe)")
tail = t >= 300e-6
if np.count_nonzero(tail) < 10:
    fail("the start-up transient is shorter than its averaging window")
i_end = float(np.mean(i_tran[tail]))
op = load("noise_op.raw")
i_op = float(np.ravel(vector(op, "i(vprobe2)"))[0])
if i_end < 2e-9 or i_op < 2e-9:
    fail(f"reference dead: {i_end * 1e9:.3g} nA at the end of the transient, {i_op * 1e9:.3g} nA at the op")
if abs(i_op / i_end - 1) > 0.02:
    fail(f"operating point not that of the transient: {i_op * 1e9:.4g} nA against {i_end * 1e9:.4g} nA")
i_ch = float(np.ravel(vector(op, "i(vsst)"))[0])
i_dis = float(np.ravel(vector(op, "i(vssd)"))[0])
if i_ch <= 0 or i_dis <= 0:
    fail(f"switched currents of the wrong sign: I_ch {i_ch:.3g} A, I_dis {i_dis:.3g} A")

dc = load("noise_dc.raw")
vc = np.real(np.asarray(dc["v(v-sweep)"] if "v(v-sweep)" in dc else dc[next(iter(dc))], dtype=complex))
ic = np.real(np.asarray(vector(dc, "i(vsic)")))
if not np.all(np.diff(ic) > 0):
    fail("Ic does not rise monotonically with vc over the sweep")
vc_hi, vc_lo = float(np.interp(i_ch, ic, vc)), float(np.interp(i_ch / 2, ic, vc))
g = np.gradient(ic, vc)
g_hi, g_lo = float(np.interp(vc_hi, vc, g)), float(np.interp(vc_lo, vc, g))

cap = load("noise_cap.raw")
freq_c = float(np.real(np.ravel(np.asarray(cap["frequency"]))[0]))
c = float(np.abs(np.ravel(np.asarray(cap["i(vcc)"]))[0])) / (2 * np.pi * freq_c)

v_h = vc_hi - vc_lo
t_ch, t_dis = c * v_h / i_ch, c * v_h / i_dis
period = t_ch + t_dis
f_osc = 1 / period
band = 0.5 / T_DECISION


def spectrum(name):
    data = load(name)
    f = np.real(np.asarray(data["frequency"], dtype=complex))
    s = np.real(np.asarray(data["onoise_spectrum"], dtype=complex)) ** 2   # A^2/Hz (1 V/A)
    return f, s


def integrate(f, s, lo, hi):
    keep = (f >= lo) & (f <= hi)
    if np.count_nonzero(keep) < 5:
        fail(f"too few noise points between {lo:.3g} and {hi:.3g} Hz")
    return float(np.trapezoid(s[keep], f[keep]))


f, s_ic_hi = spectrum("noise_vccs_hi.raw")
_, s_ic_lo = spectrum("noise_vccs_lo.raw")
_, s_ch = spectrum("noise_ch.raw")
_, s_dis = spectrum("noise_dis.raw")
s_ch_fosc = float(np.interp(f_osc, f, s_ch))
s_dis_fosc = float(np.interp(f_osc, f, s_dis))

# charge term
var_charge = s_ch_fosc * t_ch / 2 / i_ch ** 2 + s_dis_fosc * t_dis / 2 / i_dis ** 2
# comparator term
var_i_hi = integrate(f, s_ic_hi + s_ch, f_osc, band)
var_i_lo = integrate(f, s_ic_lo + s_ch / 2, f_osc, band)
s_up, s_down = i_ch / c, i_dis / c
var_cmp = (var_i_hi / g_hi ** 2) * (1 / s_up + 1 / s_down) ** 2 + (var_i_lo / g_lo ** 2) * (1 / s_up ** 2 + 1 / s_down ** 2)

print(f"# reference {i_op * 1e9:.3f} nA (transient {i_end * 1e9:.3f} nA); I_ch {i_ch * 1e9:.3f} nA, I_dis {i_dis * 1e9:.3f} nA")
print(f"# C {c * 1e12:.4f} pF at code 28; Ic thresholds at vc {vc_lo:.4f} and {vc_hi:.4f} V (V_h {v_h * 1e3:.1f} mV), "
      f"g {g_lo * 1e9:.1f} and {g_hi * 1e9:.1f} nA/V")
print(f"# ramp period {period * 1e6:.3f} us (no delays); band {f_osc / 1e3:.2f} kHz to {band / 1e3:.0f} kHz")
print(f"# S_I at f_osc: charge {np.sqrt(s_ch_fosc) * 1e15:.2f} fA/rtHz, discharge {np.sqrt(s_dis_fosc) * 1e15:.2f} fA/rtHz")
print(f"# comparison noise: {np.sqrt(var_i_hi) * 1e12:.2f} pA rms at the top, {np.sqrt(var_i_lo) * 1e12:.2f} pA at the bottom")
print("# estimate, not the model: the comparator's own copies and its delays are not in it")
show("ic_noise_top_pa", np.sqrt(var_i_hi) * 1e12)
show("jitter_charge_pct", np.sqrt(var_charge) / period * 100)
show("jitter_cmp_pct", np.sqrt(var_cmp) / period * 100)
show("jitter_pct", np.sqrt(var_charge + var_cmp) / period * 100)
