"""Edges, periods, mean frequency and mean current over whole periods.

An edge is a crossing of the threshold in one direction, timed by linear
interpolation between the two samples around it:

    t_edge = t[k] + (thr - y[k]) / (y[k+1] - y[k]) * (t[k+1] - t[k])

with y[k] < thr <= y[k+1] for a rising edge (mirror for a falling one).

Hysteresis (full band width h, centred on the threshold) keeps noise near the
threshold from making extra edges: the signal must go below thr - h/2 to arm
a rising edge and above thr + h/2 to make it; the edge is timed at the last
threshold crossing before it left the band. With h = 0 every crossing counts.

Whole periods run from the first chosen edge to the last, so a partial
first or last period never enters a mean.

CLI:
    python3 -m measure.period FILE.raw VECTOR [--threshold V] [--edge rise|fall]
                              [--min-edges N] [--hysteresis V] [--plot NAME]
prints `periods = N`, `period_us = X`, `freq_khz = Y`; exits 1 with the
error's message on any error.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from .raw import RawError, read_raw

__all__ = [
    "MeasureError",
    "TooFewEdgesError",
    "edges",
    "periods",
    "mean_frequency",
    "mean_period",
    "mean_over_periods",
    "PeriodResult",
    "measure_file",
    "main",
]


class MeasureError(Exception):
    """A record that cannot give the figure asked for."""


class TooFewEdgesError(MeasureError):
    """Fewer edges than the measurement needs."""


def _check_record(t, y, name="signal"):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y)
    if np.iscomplexobj(y):
        raise MeasureError(f"{name} is complex: edges need a real transient")
    y = y.astype(float)
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasureError(f"time and {name} differ in shape: {t.shape} and {y.shape}")
    if t.size < 2:
        raise TooFewEdgesError(f"{name} has {t.size} samples")
    if not np.all(np.isfinite(t)):
        raise MeasureError("time holds NaN or inf")
    if not np.all(np.isfinite(y)):
        k = int(np.flatnonzero(~np.isfinite(y))[0])
        raise MeasureError(f"{name} is {y[k]} at t = {t[k]:.9g} s")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, y


def edges(t, y, threshold=None, edge="rise", hysteresis=0.0, min_edges=2, name="signal"):
    """Times of the threshold crossings of `y` in one direction.

    threshold: default the middle of the record's min and max.
    edge: "rise" or "fall".
    hysteresis: full band width around the threshold (same unit as y).
    min_edges: raise TooFewEdgesError when fewer edges are found.
    """
    t, y = _check_record(t, y, name)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")
    lo_y, hi_y = float(y.min()), float(y.max())
    thr = 0.5 * (lo_y + hi_y) if threshold is None else float(threshold)
    if edge == "fall":  # a falling edge of y is a rising edge of -y
        y, thr = -y, -thr
    lo, hi = thr - 0.5 * hysteresis, thr + 0.5 * hysteresis

    # Schmitt state: -1 below the band, +1 above it, held inside it.
    state = np.zeros(y.size, dtype=np.int8)
    state[y < lo] = -1
    state[(y > hi) if hysteresis > 0 else (y >= thr)] = 1
    known = np.flatnonzero(state)
    if known.size == 0:
        found = np.empty(0)
    else:
        held = state[known]
        # events: first sample of each +1 run that follows a -1 run
        up = known[1:][(held[1:] == 1) & (held[:-1] == -1)]
        # upward threshold crossings: y[k] < thr <= y[k+1]
        cross = np.flatnonzero((y[:-1] < thr) & (y[1:] >= thr))
        # each event is timed at the last crossing before it
        k = cross[np.searchsorted(cross, up, side="left") - 1] if up.size else cross[:0]
        y0, y1 = y[k], y[k + 1]
        found = t[k] + (thr - y0) / (y1 - y0) * (t[k + 1] - t[k])
    if found.size < min_edges:
        shown = -thr if edge == "fall" else thr
        raise TooFewEdgesError(
            f"{name}: {found.size} {'rising' if edge == 'rise' else 'falling'} edge(s) "
            f"at {shown:.6g} (record {lo_y:.6g} to {hi_y:.6g}, "
            f"{t[0]:.6g} s to {t[-1]:.6g} s); at least {min_edges} needed"
        )
    return found


def periods(t, y, threshold=None, edge="rise", hysteresis=0.0, min_edges=2, name="signal"):
    """(edge times, periods) as numpy arrays; at least max(min_edges, 2) edges."""
    e = edges(t, y, threshold, edge, hysteresis, max(int(min_edges), 2), name)
    return e, np.diff(e)


def _whole(edge_times):
    e = np.asarray(edge_times, dtype=float)
    if e.ndim != 1 or e.size < 2:
        raise TooFewEdgesError(f"{e.size} edge(s): a whole period needs 2")
    if np.any(np.diff(e) <= 0):
        raise MeasureError("edge times do not increase")
    return e


def mean_period(edge_times) -> float:
    """Mean period over whole periods: (last - first) / (edges - 1)."""
    e = _whole(edge_times)
    return float((e[-1] - e[0]) / (e.size - 1))


def mean_frequency(edge_times) -> float:
    """Mean frequency over whole periods: (edges - 1) / (last - first)."""
    return 1.0 / mean_period(edge_times)


def mean_over_periods(t, x, edge_times, name="signal") -> float:
    """Mean of x (e.g. a supply current) over whole periods: the trapezoid
    integral from the first to the last edge (ends interpolated) / that time."""
    t, x = _check_record(t, x, name)
    e = _whole(edge_times)
    a, b = float(e[0]), float(e[-1])
    if a < t[0] or b > t[-1]:
        raise MeasureError(f"edges {a:.9g} s to {b:.9g} s lie outside the record of {name}")
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    xx = np.concatenate(([np.interp(a, t, x)], x[inside], [np.interp(b, t, x)]))
    integral = float(np.sum(0.5 * (xx[1:] + xx[:-1]) * np.diff(tt)))
    return integral / (b - a)


@dataclass
class PeriodResult:
    edges: np.ndarray
    periods: np.ndarray

    @property
    def count(self) -> int:
        return int(self.periods.size)

    @property
    def period(self) -> float:
        return mean_period(self.edges)

    @property
    def frequency(self) -> float:
        return mean_frequency(self.edges)


def measure_file(path, vector, threshold=None, edge="rise", hysteresis=0.0,
                 min_edges=2, plot=None) -> PeriodResult:
    """Periods of one vector of a raw file's transient plot."""
    vec = read_raw(path, plot)
    if "time" not in vec:
        raise MeasureError(f"{path}: plot {vec.plotname!r} has no time vector")
    if vector not in vec:
        raise MeasureError(
            f"{path}: no vector {vector!r} in plot {vec.plotname!r}; "
            f"vectors: {', '.join(vec.keys())}"
        )
    e, p = periods(vec["time"], vec[vector], threshold, edge, hysteresis, min_edges,
                   name=vector.lower())
    return PeriodResult(e, p)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(
        prog="python3 -m measure.period",
        description="Periods of one vector of an ngspice raw file (binary or ASCII).",
    )
    ap.add_argument("raw", help="ngspice raw file")
    ap.add_argument("vector", help="vector name, e.g. v(clk)")
    ap.add_argument("--threshold", type=float, default=None,
                    help="threshold (default: middle of the record's min and max)")
    ap.add_argument("--edge", choices=("rise", "fall"), default="rise")
    ap.add_argument("--min-edges", type=int, default=2)
    ap.add_argument("--hysteresis", type=float, default=0.0,
                    help="full width of the band around the threshold")
    ap.add_argument("--plot", default=None,
                    help="plot name prefix (default: the last plot of the file)")
    args = ap.parse_args(argv)
    try:
        r = measure_file(args.raw, args.vector, args.threshold, args.edge,
                         args.hysteresis, args.min_edges, args.plot)
        print(f"periods = {r.count}")
        print(f"period_us = {r.period * 1e6:.12g}")
        print(f"freq_khz = {r.frequency * 1e-3:.12g}")
    except (RawError, MeasureError, OSError, KeyError, ValueError) as e:
        msg = e.args[0] if isinstance(e, KeyError) and e.args else e
        print(f"error: {type(e).__name__}: {msg}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
