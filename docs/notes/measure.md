# Period extractor `measure/`

What the oscillator benches use to turn an ngspice raw file into edges, periods, a mean
frequency and a mean supply current. Python 3.11 and numpy only.

## What was built

- `measure/raw.py`: `read_raw(path, plot=None)` returns a mapping of vector name (lower case:
  `time`, `v(clk)`, `i(vdd)`) to numpy array. The plot is the last one in the file, the last
  whose Plotname starts with `plot` (`"transient"`), or plot number `plot`. `read_plots(path)`
  gives all plots with title, plotname, flags and names. Lookups also take `clk` for `v(clk)`,
  `vdd#branch` for `i(vdd)`, and the reverse. Reads binary (float64, little endian) and ASCII,
  real and complex (AC), several plots in one file (from `write` or from `ngspice -b -r`). In a
  complex plot the frequency is taken as real: `ngspice -r` leaves its imaginary slot
  uninitialised (values such as 4.7e-310 were seen). `write_raw()` writes one plot in the layout
  ngspice's `write` uses (the tests use it).
- Errors, never a figure: `TruncatedRawError` and `GarbledRawError`, both `RawError`.
  - Truncated: an empty file; the file ends inside a header; fewer points than `No. Points`
    (whole points missing, or part of the last one); an ASCII file that ends inside its last
    number (that number would still parse: ngspice ends every value with a newline, so one
    with no newline after it is refused); and **a run that died**. While `ngspice -b -r`
    runs, the header says `No. Points: 0` (padded), and ngspice corrects it when the run
    ends. A killed run leaves that header with data behind it, which is refused as
    "the run never finished", and so is any plot with no points.
  - Garbled: no `Title:` at the start; a missing `Flags`, `No. Variables` or `No. Points`;
    a non-integer or negative count; flags neither real nor complex; a variable count or
    variable index that does not match its list; no `Binary:`/`Values:` line; a non-numeric
    value or point index; more ASCII values than promised; bytes after a binary plot that are
    not another plot; NaN or inf in `time`; `time` not strictly increasing.
- `measure/period.py`:
  - `edges(t, y, threshold=None, edge="rise", hysteresis=0.0, min_edges=2)` finds the
    threshold crossings in one direction, interpolated linearly between the two samples
    around each one. The default threshold is the middle of the record's min and max.
    `hysteresis` is the full width of a band centred on the threshold. The signal must leave
    the band on the far side to arm the next edge, and each edge is timed at the last
    threshold crossing before the signal left the band. Noise inside the band makes no extra
    edges.
  - `periods(...)` returns `(edge_times, periods)` as numpy arrays.
  - `mean_period(edges)` and `mean_frequency(edges)` cover whole periods, first edge to last.
  - `mean_over_periods(t, x, edges)` is the trapezoid integral of x from the first to the
    last edge (both ends interpolated), divided by that time. Benches use it for idd over
    whole periods. It keeps the sign: `i(vdd)` is negative when vdd delivers current.
  - `TooFewEdgesError` (a `MeasureError`) is raised when fewer than `min_edges` edges are
    found: a flat record, a threshold outside the swing, or too short a run. A `MeasureError`
    is raised for NaN/inf in the signal, a complex signal, or a time vector that does not
    increase.
  - CLI: `python3 -m measure.period FILE.raw VECTOR [--threshold V] [--edge rise|fall]
    [--min-edges N] [--hysteresis V] [--plot NAME]` prints `periods = N`, `period_us = X`
    and `freq_khz = Y`. On any error it exits 1 with `error: <Type>: <message>` on stderr
    and prints nothing on stdout.

Use from a post script (`python3 benches/NAME.py` starts in the project root, but Python
puts `benches/` on the path, not the root):

    import sys; from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from measure import read_raw, periods, mean_frequency, mean_over_periods, MeasureError, RawError

A script that lets the exception escape exits non-zero, as signoff expects.

Cost: a 300 000-point, 3-vector file takes 0.01 s to read in binary and 0.5 s in ASCII.
Edge finding is vectorised (about 4 ms for that record). Benches should write binary.

## How it was tested

`tests/test_measure.py` has 49 cases and takes about 2 s (`HOME` empty, run from any folder).
The files it writes are in `tests/cases/testgen_*` and are rewritten on every run; they are
waveforms, not sources.

- Synthetic square wave: period 30.517578125 us (32.768 kHz), 1 us linear edges, sampled at
  T/97.3 (not a whole number of samples a period). It starts and ends in partial periods.
  Written as binary and as ASCII raw. Both sample points around each 50 % (and 40 %) crossing
  lie on the same ramp, so the edges are exact. The test checks rising and falling edges to
  1e-15 s, and each period and the mean to 1e-6 relative. It repeats with seeded irregular
  time steps.
- Mean current over whole periods for a current that is linear in time, where the trapezoid
  is exact: within 1e-9.
- Hysteresis: a 32.768 kHz sine with ±20 mV seeded noise. At 0 V hysteresis it gives extra
  edges. With a 0.1 V band it gives exactly 11 edges, each within 0.2 us.
- Two plots in one file (transient, then complex AC), both formats: the last plot by
  default, a plot by name or by number, complex values round-trip.
- Truncated files, written from the good one:
    - binary: part of the last point missing; 3 whole points missing; cut in the header;
      a dead-run header
    - ASCII: the last point's values missing; 3 whole points missing; cut inside the last
      number; a dead-run header
    - an empty file
  Each one raises `TruncatedRawError`.
- Garbled files (the failing check was confirmed for each): 10 damages in both formats, 3
  for ASCII only and 1 for binary only (see the list above). Each one raises
  `GarbledRawError`.
- Too few edges: one edge with `min_edges=2`; `min_edges` beyond the record; a flat
  record; a threshold above the swing; one edge passed to `mean_frequency` or
  `mean_over_periods`. Each one raises `TooFewEdgesError`.
- CLI: figures and exit code 0, then non-zero exits with the error's message for too few
  edges, a truncated file, an unknown vector and a missing file.
- Real ngspice (`ngspice -b`, `set num_threads=1`, no kit models): a
  `PULSE(0 1.8 2u 1u 1u 14u 30.517578125u)` source on 1 kOhm, written with `write` as binary
  and as ASCII. The test reads both files and checks:
    - 9 edges, the first at 2.5 us
    - every period within 1e-6 of 30.517578125 us
    - mean `i(v1)` over whole periods within 1e-6 of -1.8 V·15 us/T/1 kOhm
- Real dead run: `ngspice -b -r` on a long transient, killed by its own process id once
  about 20 kB has been written, in both formats. Each file raises `TruncatedRawError`
  ("never finished").
