"""Post script of the bias_loop bench: prints bias_loop.margin_db = -max_f 20*log10|T(f)|.

Reads bias_loop_tran.raw (power-up of the real cell), bias_loop_op.raw (operating point of the cut
copy with its broken side at the transient's final vbp) and bias_loop_ac.raw (T = v(vbpx)/v(vbpt)).
Exits non-zero (no figure) if a file or vector is missing, if the include bias_loop_cut.inc is not the
one loop_cut.py makes from the cell now, or (R7) unless the transient's reference is alive (> 2 nA)
and settled, and the cut copy's reference at its operating point lies within 2 % of it."""
import numpy as np

from biaspost import ALIVE, SETTLED, fail, load, real, settled_end, show
from loop_cut import CELL, OUT, cut

if not OUT.exists() or OUT.read_text() != cut(CELL.read_text()):
    fail("benches/bias_loop_cut.inc is stale: run python3 benches/loop_cut.py")

tran = load("bias_loop_tran.raw", "transient")
t = real(tran, "time")
i_run = settled_end(t, real(tran, "i(vpr)"), "transient")

op = load("bias_loop_op.raw", "operating")
i_op = float(real(op, "i(vprx)")[0])
vbpt = float(real(op, "v(vbpt)")[0])
vbpx = float(real(op, "v(vbpx)")[0])
print(f"# transient: reference {i_run * 1e9:.4f} nA; cut copy at its operating point: {i_op * 1e9:.4f} nA, "
      f"vbpt {vbpt:.5f} V, vbpx {vbpx:.5f} V")
if i_op < ALIVE or abs(i_op / i_run - 1) > SETTLED:
    fail(f"the loop's operating point ({i_op * 1e9:.4g} nA) is not the running one ({i_run * 1e9:.4g} nA)")

ac = load("bias_loop_ac.raw", "ac")
f = real(ac, "frequency")
if f[0] > 1.01 or f[-1] < 0.99e9:
    fail(f"AC sweep covers {f[0]:.3g}-{f[-1]:.3g} Hz, not 1 Hz-1 GHz")
drive = np.asarray(ac["v(vbpt)"], dtype=complex)
gain = np.asarray(ac["v(vbpx)"], dtype=complex) / drive
mag_db = 20 * np.log10(np.abs(gain))
k = int(np.argmax(mag_db))
print(f"# |T| at 1 Hz {mag_db[0]:.3f} dB (phase {np.degrees(np.angle(gain[0])):.1f} deg); "
      f"largest {mag_db[k]:.3f} dB at {f[k]:.4g} Hz")
show("margin_db", -mag_db[k])
