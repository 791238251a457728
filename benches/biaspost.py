"""Shared reading of the bias benches' raw files (bias_startup.py and bias_loop.py import this).

Every figure comes from a raw file that the deck wrote in $SIGNOFF_DIR, read by measure/raw.py.
Anything missing or unreadable ends the script with a non-zero exit and no figure."""
from __future__ import annotations

import numpy as np

from oscpost import fail, folder, show  # noqa: F401  (show is re-exported to the bias post scripts)
from measure import raw as _raw  # noqa: E402  (oscpost puts the project's root on the path)

ALIVE = 2e-9     # a reference current below this is a dead bias (R7)
SETTLED = 0.02   # the operating point's current must be within this of the running transient's


def load(name: str, plot: str | int | None = None):
    """Vectors of one plot of a raw file in the run folder (the last plot by default)."""
    path = folder() / name
    if not path.exists():
        fail(f"{path} is missing")
    try:
        return _raw.read_raw(path, plot)
    except (_raw.RawError, KeyError) as error:
        fail(f"{path}: {error}")


def vector(data, name: str) -> np.ndarray:
    try:
        values = data[name]
    except KeyError:
        fail(f"vector {name} is not in the raw file")
    return np.asarray(values)


def real(data, name: str) -> np.ndarray:
    return np.real(vector(data, name)).astype(float)


def tail_mean(t: np.ndarray, y: np.ndarray, share: float = 0.05) -> float:
    """Mean of y's points over the last `share` of the run."""
    keep = t >= t[-1] - share * (t[-1] - t[0])
    if np.count_nonzero(keep) < 3:
        fail("too few points at the end of the run")
    return float(np.mean(y[keep]))


_trapezoid = getattr(np, "trapezoid", None) or np.trapz


def window_average(t: np.ndarray, y: np.ndarray, keep: np.ndarray) -> float:
    """Trapezoidal mean of y over the points `keep` (a window of the run).

    The bias benches read currents through devices whose terminals are driven by ideal sources (a
    probe's gate by a buffer of vbp, its drain by a 0 V source), and under the trapezoidal rule a
    capacitance between two ideal sources keeps an undamped current that changes sign at every
    time point: up to +-99 % of the probe current in the extracted lahtik_bias (bias_loop, ss), and
    a mean of the points kept up to 1.9 % of it (design failures 49). The trapezoidal integral of
    such a current is C times the voltage's change, so this mean holds the circuit's current."""
    if np.count_nonzero(keep) < 3:
        fail("too few points in the window")
    tk = t[keep]
    return float(_trapezoid(y[keep], tk) / (tk[-1] - tk[0]))


def tail_average(t: np.ndarray, y: np.ndarray, share: float = 0.05) -> float:
    """Trapezoidal mean of y over the last `share` of the run (window_average)."""
    return window_average(t, y, t >= t[-1] - share * (t[-1] - t[0]))


def settled_end(t: np.ndarray, y: np.ndarray, what: str) -> float:
    """The reference current at the end of a transient (tail_average), after R7's two checks: it is
    alive, and the window just before the tail (15 % to 5 % from the end) is within SETTLED of it."""
    end = tail_average(t, y)
    if end < ALIVE:
        fail(f"{what}: reference {end * 1e9:.3g} nA at the end of the transient, the bias is dead")
    before = (t >= t[-1] - 0.15 * (t[-1] - t[0])) & (t < t[-1] - 0.05 * (t[-1] - t[0]))
    earlier = window_average(t, y, before)
    if abs(earlier / end - 1) > SETTLED:
        fail(f"{what} not settled: {earlier * 1e9:.4g} nA before, {end * 1e9:.4g} nA at the end")
    return end
