"""Lahtik period extractor: ngspice raw files in, edges, periods and means out.

    from measure import read_raw, periods, mean_frequency, mean_over_periods
    v = read_raw(run_dir / "osc.raw")            # last plot; or plot="transient"
    e, p = periods(v["time"], v["v(clk)"], min_edges=41)
    f = mean_frequency(e)
    idd = mean_over_periods(v["time"], v["i(vdd)"], e)

A truncated or garbled file raises a RawError, too few edges a
TooFewEdgesError (a MeasureError): never a made-up figure.
"""

from .raw import (
    GarbledRawError,
    RawError,
    RawPlot,
    RawVectors,
    TruncatedRawError,
    read_plots,
    read_raw,
    write_raw,
)

_PERIOD_NAMES = (
    "MeasureError", "TooFewEdgesError", "edges", "periods", "mean_frequency",
    "mean_period", "mean_over_periods", "PeriodResult", "measure_file",
)


def __getattr__(name):
    # measure.period is imported on first use, so that `python3 -m measure.period`
    # does not find it already imported (runpy warns about that).
    if name in _PERIOD_NAMES:
        from . import period
        return getattr(period, name)
    raise AttributeError(f"module 'measure' has no attribute {name!r}")


__all__ = [
    "RawError", "TruncatedRawError", "GarbledRawError", "RawPlot", "RawVectors",
    "read_plots", "read_raw", "write_raw", *_PERIOD_NAMES,
]
