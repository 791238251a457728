"""Shared reading of the oscillator benches' raw files (post scripts import this).

Every figure comes from a raw file that the deck wrote in $SIGNOFF_DIR, through the period extractor
in measure/. Anything missing, unreadable or short of edges ends the script with a non-zero exit and
no figure (a check that can't run fails).

R7 (design review): the operating point of every measurement is the end of a start-up transient, and
the reference current must have settled: the mean of the probe current i(vprobe) over the window of
whole periods must lie within 2 % of its mean over the last whole periods (a tenth, at least two), and be above 2 nA (a dead
bias is an error, never a figure).
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import raw as _raw  # noqa: E402
from measure import period as _period  # noqa: E402

F_TARGET = 32768.0
T_TARGET = 1.0 / F_TARGET
SETTLE = 200e-6       # whole periods are taken after this time in a run from power-down
RUN_SETTLE = 5e-6     # ... and in a run that starts from a settling run's end state (.ic, osc_fixture.inc):
                      # the period that holds the start is left out (clk_edges below)
MIN_EDGES = 4         # a run with fewer rising clk edges after SETTLE is an error


def fail(message: str) -> None:
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def folder() -> Path:
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        fail("SIGNOFF_DIR is not set")
    return Path(name)


def load(name: str):
    path = folder() / name
    if not path.exists():
        fail(f"{path} is missing")
    try:
        return _raw.read_raw(path)
    except _raw.RawError as error:
        fail(f"{path}: {error}")


def vector(data, name: str) -> np.ndarray:
    try:
        return np.real(np.asarray(data[name], dtype=complex)) if np.iscomplexobj(data[name]) else np.asarray(data[name], dtype=float)
    except KeyError:
        fail(f"vector {name} is not in the raw file")


def clk_edges(data, settle: float = SETTLE, t_end: float | None = None, min_edges: int = MIN_EDGES):
    """Rising clk edges between settle and t_end, at half the supply."""
    t, clk = vector(data, "time"), vector(data, "v(clk)")
    vdd = float(np.max(clk)) if clk.size else 0.0
    if vdd < 0.5:
        fail("clk never rises: the oscillator did not run")
    keep = (t >= settle) & (t <= (t_end if t_end is not None else t[-1]))
    try:
        return _period.edges(t[keep], clk[keep], threshold=vdd / 2, edge="rise", hysteresis=0.1 * vdd,
                             min_edges=min_edges, name="v(clk)")
    except (_period.MeasureError, ValueError) as error:
        fail(str(error))


def mean_period(edge_times) -> float:
    return float(_period.mean_period(edge_times))


def reference_settled(data, edge_times, least: int = 2) -> float:
    """The probe current over the measured window; exits unless it is alive and settled (R7).

    Both means are taken over whole periods (the probe's gate follows vbp, whose small kicks at
    each edge give displacement spikes that only cancel over whole periods): the window's, and that
    of its last periods (a tenth of them, at least `least`: two, or one in a window of two periods)."""
    t, i_ref = vector(data, "time"), vector(data, "i(vprobe)")  # current into the 0.9 V source
    edge_times = np.asarray(edge_times, dtype=float)
    last = max(least, int(np.ceil(0.1 * (edge_times.size - 1))))
    if edge_times.size < last + 2:
        fail(f"{edge_times.size} clk edges: too few to compare the reference current with its end")
    try:
        window = _period.mean_over_periods(t, i_ref, edge_times, name="i(vprobe)")
        end = _period.mean_over_periods(t, i_ref, edge_times[-(last + 1):], name="i(vprobe)")
    except (_period.MeasureError, ValueError) as error:
        fail(str(error))
    if end < 2e-9:
        fail(f"reference current {end * 1e9:.3g} nA over the last periods: the bias is dead")
    if abs(window / end - 1) > 0.02:
        fail(f"reference current not settled: {window * 1e9:.4g} nA over the window, {end * 1e9:.4g} nA "
             f"over its last {last} periods")
    return window


def period_of(name: str, settle: float = SETTLE, t_end: float | None = None, min_edges: int = MIN_EDGES,
              least: int = 2):
    """(mean period, reference current, raw data, edges) of one raw file."""
    data = load(name)
    edge_times = clk_edges(data, settle, t_end, min_edges=min_edges)
    return mean_period(edge_times), reference_settled(data, edge_times, least=least), data, edge_times


def run_period(name: str):
    """period_of for a run that starts from a settling run's end state: the two whole periods after
    the first clk edge past RUN_SETTLE, the reference over them against that over the last one."""
    return period_of(name, settle=RUN_SETTLE, min_edges=3, least=1)


def codes(name: str, count: int) -> list[int]:
    """The trim codes a deck wrote (a vector of its own plot, `setplot new` then `compose`)."""
    data = load(name)
    if "codes" not in data:
        fail(f"{name} holds no vector codes")
    values = np.ravel(np.real(np.asarray(data["codes"])))
    if values.size != count:
        fail(f"{name} holds {values.size} codes, {count} expected")
    return [int(round(float(x))) for x in values]


def show(name: str, value: float) -> None:
    print(f"{name} = {value:.6g}")
