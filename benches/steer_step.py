"""Post script of steer_step (T6): the step of vc at each turnaround of lahtik_steer.

At each edge of out after 1200 us (the reference settled; ss wakes slowly), a line is fitted to vc over 1-0.05 us
before the edge and over 0.05-0.5 us after it; the step is the after-line minus the before-line at
the edge (short windows, so that the ramp's slow bend is not read as a step). Top turnaround: out falls (charge ends). Bottom: out rises. Also printed: the move of the
sink's gate g over the edge (a stopped sink moved it by tens of mV), the discharge slope's change
from its first 2 us to 6-9 us after the top (the sink's own knee and any recovery of g), and the
block's share of the supply current (the steering block alone takes vdd here, with lahtik_bias and
lahtik_cap).
"""
import numpy as np

from oscpost import fail, load, show, vector

SETTLE = 1200e-6
data = load("steer_step.raw")
t = vector(data, "time")
vc, out, g = vector(data, "v(vc)"), vector(data, "v(out)"), vector(data, "v(xst.g)")
i_ref = vector(data, "i(vprobe)")
vdd = float(np.max(out))
keep = t >= SETTLE
if np.mean(i_ref[keep]) < 2e-9:
    fail("reference dead")
half = (t >= SETTLE) & (t < SETTLE + 0.5 * (t[-1] - SETTLE))
late = t >= SETTLE + 0.5 * (t[-1] - SETTLE)
if abs(np.mean(i_ref[half]) / np.mean(i_ref[late]) - 1) > 0.02:
    fail("reference current not settled over the window")

s = np.sign(out - vdd / 2)
idx = [i for i in np.where(s[1:] != s[:-1])[0] if t[i] > SETTLE and t[i] < t[-1] - 10e-6]
if len(idx) < 4:
    fail(f"{len(idx)} edges of out after {SETTLE * 1e6:.0f} us: the ramps did not run")


def line(a, b):
    k = (t >= a) & (t <= b)
    if np.count_nonzero(k) < 5:
        fail(f"too few points between {a} and {b}")
    return np.polyfit(t[k], vc[k], 1)


top, bot, dg_top, dg_bot, bend = [], [], [], [], []
for i in idx:
    te = t[i] + (vdd / 2 - out[i]) * (t[i + 1] - t[i]) / (out[i + 1] - out[i])
    before, after = line(te - 1e-6, te - 0.05e-6), line(te + 0.05e-6, te + 0.5e-6)
    step = np.polyval(after, te) - np.polyval(before, te)
    dg = np.interp(te + 1e-6, t, g) - np.interp(te - 0.2e-6, t, g)
    if out[i + 1] < out[i]:
        top.append(step)
        dg_top.append(dg)
        bend.append(line(te + 0.3e-6, te + 2.3e-6)[0] / line(te + 6e-6, te + 9e-6)[0] - 1)
    else:
        bot.append(step)
        dg_bot.append(dg)
print(f"# {len(top)} top and {len(bot)} bottom turnarounds after {SETTLE * 1e6:.0f} us, vdd {vdd:.3f} V; "
      f"vc {vc[keep].min():.4f}-{vc[keep].max():.4f} V")
show("step_top_mv", max(abs(x) for x in top) * 1e3)
show("step_bot_mv", max(abs(x) for x in bot) * 1e3)
print(f"# signed steps: top {np.mean(top) * 1e3:+.3f} mV, bottom {np.mean(bot) * 1e3:+.3f} mV")
show("g_move_top_mv", max(abs(x) for x in dg_top) * 1e3)
show("g_move_bot_mv", max(abs(x) for x in dg_bot) * 1e3)
show("discharge_bend_pct", max(abs(x) for x in bend) * 100)
show("i_ref_na", float(np.mean(i_ref[keep])) * 1e9)
