"""Draws the two plots of docs/notes/bias.md from the run folders that `make rows` left in build/:
docs/plots/bias_startup.png (reference current of the three start-up runs, each corner) and
docs/plots/bias_loop.png (|T(f)| of the cut loop, each corner). Exits non-zero if a run is missing."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import raw  # noqa: E402

CORNERS = ["tt_27c_1v80", "ss_0c_1v50", "ff_70c_1v95"]


def run(bench, corner, name, plot):
    path = ROOT / "build" / "signoff" / f"{bench}_{corner}" / "spec" / bench / corner / name
    if not path.exists():
        sys.exit(f"error: {path} is missing (run make rows first)")
    return raw.read_raw(path, plot)


fig, axes = plt.subplots(1, 3, figsize=(10, 3), sharey=True)
for ax, corner in zip(axes, CORNERS):
    d = run("bias_startup", corner, "bias_startup.raw", "transient")
    t = np.real(d["time"]) * 1e6
    for r, label in zip("abc", ["supply ramp", "en edge", "on-state start"]):
        ax.plot(t, np.real(d[f"i(vpr{r})"]) * 1e9, label=label)
    ax.set_title(corner, fontsize=9)
    ax.set_xlabel("time (us)")
axes[0].set_ylabel("I_u (nA)")
# clipped: while the supply ramps from 0, the probe's drain (held at 0.9 V) forward-biases its
# junction to the n-well for a few us (mA); that is the bench's probe, not the block
axes[0].set_ylim(-2, 25)
axes[0].legend(fontsize=7)
fig.tight_layout()
fig.savefig(ROOT / "docs" / "plots" / "bias_startup.png", dpi=80)

fig, ax = plt.subplots(figsize=(5, 3))
for corner in CORNERS:
    d = run("bias_loop", corner, "bias_loop_ac.raw", "ac")
    f = np.real(d["frequency"])
    gain = np.asarray(d["v(vbpx)"], dtype=complex) / np.asarray(d["v(vbpt)"], dtype=complex)
    ax.semilogx(f, 20 * np.log10(np.abs(gain)), label=corner)
ax.set_xlabel("frequency (Hz)")
ax.set_ylabel("|T| (dB)")
ax.grid(True, which="both", lw=0.3)
ax.legend(fontsize=7)
fig.tight_layout()
fig.savefig(ROOT / "docs" / "plots" / "bias_loop.png", dpi=80)
