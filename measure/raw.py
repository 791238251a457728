"""Reader (and a small writer) for ngspice raw files, binary and ASCII.

Layout of one plot, as ngspice writes it (`write`, or `ngspice -b -r FILE`):

    Title: ...
    Date: ...
    Plotname: Transient Analysis
    Flags: real                       (or complex)
    No. Variables: 3
    No. Points: 676                   (padded with blanks by `-r`)
    Variables:
    <tab>0<tab>time<tab>time
    <tab>1<tab>v(clk)<tab>voltage
    ...
    Binary:                           (then points of float64, little endian,
                                       one per variable; complex: re, im)
    Values:                           (or text: point index, then one value a
                                       token, complex as "re,im")

Several plots follow each other in one file. While `ngspice -b -r` runs, the
header says "No. Points: 0" and is patched when the run ends, so a run that
died leaves a header promising no points with data behind it: that is refused
as truncated, like a file that ends inside its points.

The reader never guesses: a file that cannot be read whole and consistent
raises TruncatedRawError or GarbledRawError (both RawError), never a figure.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

__all__ = [
    "RawError",
    "TruncatedRawError",
    "GarbledRawError",
    "RawPlot",
    "RawVectors",
    "read_plots",
    "read_raw",
    "write_raw",
]


class RawError(Exception):
    """A raw file that cannot give trustworthy vectors."""


class TruncatedRawError(RawError):
    """The file ends before the points its header promises (the run died)."""


class GarbledRawError(RawError):
    """The header or the values cannot be parsed, or they contradict each other."""


class RawVectors(dict):
    """Vector name (lower case) -> numpy array, for one plot.

    Lookups are case-insensitive and know ngspice's two spellings:
    `v(x)` <-> `x` and `i(x)` <-> `x#branch`.
    """

    def __init__(self, *args, plotname: str = "", title: str = "", **kwargs):
        super().__init__(*args, **kwargs)
        self.plotname = plotname
        self.title = title

    def _aliases(self, key: str):
        k = key.lower()
        yield k
        m = re.fullmatch(r"v\((.+)\)", k)
        if m:
            yield m.group(1)
        m = re.fullmatch(r"i\((.+)\)", k)
        if m:
            yield m.group(1) + "#branch"
        if k.endswith("#branch"):
            yield "i(" + k[: -len("#branch")] + ")"
        if "(" not in k and "#" not in k:
            yield "v(" + k + ")"

    def _find(self, key):
        if not isinstance(key, str):
            return None
        for k in self._aliases(key):
            if dict.__contains__(self, k):
                return k
        return None

    def __missing__(self, key):
        k = self._find(key)
        if k is None:
            raise KeyError(
                f"no vector {key!r} in plot {self.plotname!r}; "
                f"vectors: {', '.join(self.keys())}"
            )
        return dict.__getitem__(self, k)

    def __contains__(self, key):
        return self._find(key) is not None

    def get(self, key, default=None):
        k = self._find(key)
        return default if k is None else dict.__getitem__(self, k)


@dataclass
class RawPlot:
    title: str
    date: str
    plotname: str
    flags: str
    names: list[str]
    types: list[str]
    npoints: int
    vectors: RawVectors = field(repr=False)

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags.split()


# --------------------------------------------------------------------------
# header

_REQUIRED = ("flags", "no. variables", "no. points")


def _parse_int(value: str, what: str, offset: int) -> int:
    try:
        n = int(value.strip())
    except ValueError:
        raise GarbledRawError(f"{what} is not an integer: {value.strip()!r} (byte {offset})") from None
    if n < 0:
        raise GarbledRawError(f"{what} is negative: {n} (byte {offset})")
    return n


def _parse_header(data: bytes, pos: int):
    """Parse one header from `pos`; return (fields, names, types, kind, data_pos)."""
    fields: dict[str, str] = {}
    names: list[str] = []
    types: list[str] = []
    in_vars = False
    start = pos
    while True:
        nl = data.find(b"\n", pos)
        if nl < 0:
            # No Binary:/Values: line: either cut inside the header or not a raw file.
            if any(k in fields for k in _REQUIRED) or in_vars:
                raise TruncatedRawError(
                    f"file ends inside the header of the plot at byte {start} "
                    "(no 'Binary:' or 'Values:' line)"
                )
            raise GarbledRawError(f"no raw-file header at byte {start}")
        try:
            line = data[pos:nl].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise GarbledRawError(f"non-text byte in the header at byte {pos}") from None
        line_pos = pos
        pos = nl + 1
        stripped = line.strip()
        if stripped in ("Binary:", "Values:"):
            kind = "binary" if stripped == "Binary:" else "ascii"
            break
        if in_vars and line[:1] in ("\t", " ") and stripped:
            parts = stripped.split()
            if len(parts) < 3:
                raise GarbledRawError(f"bad variable line {stripped!r} (byte {line_pos})")
            idx = _parse_int(parts[0], "variable index", line_pos)
            if idx != len(names):
                raise GarbledRawError(
                    f"variable index {idx} where {len(names)} was due (byte {line_pos})"
                )
            names.append(parts[1].lower())
            types.append(parts[2].lower())
            continue
        if not stripped:
            continue
        key, sep, value = line.partition(":")
        if not sep:
            raise GarbledRawError(f"header line without a field name: {line!r} (byte {line_pos})")
        key = key.strip().lower()
        in_vars = key == "variables"
        if key == "variables":
            if value.strip():
                raise GarbledRawError(f"unexpected text after 'Variables:' (byte {line_pos})")
            continue
        if key in fields and key in _REQUIRED:
            raise GarbledRawError(f"field {key!r} given twice (byte {line_pos})")
        fields[key] = value.strip()

    for k in _REQUIRED:
        if k not in fields:
            raise GarbledRawError(f"header of the plot at byte {start} has no {k!r} field")
    nvars = _parse_int(fields["no. variables"], "'No. Variables'", start)
    npoints = _parse_int(fields["no. points"], "'No. Points'", start)
    flags = fields["flags"].lower().split()
    if ("real" in flags) == ("complex" in flags):
        raise GarbledRawError(f"'Flags: {fields['flags']}' is neither real nor complex")
    if nvars == 0:
        raise GarbledRawError(f"plot at byte {start} has no variables")
    if len(names) != nvars:
        raise GarbledRawError(
            f"header says {nvars} variables but lists {len(names)} (plot at byte {start})"
        )
    if len(set(names)) != len(names):
        raise GarbledRawError(f"a variable is listed twice (plot at byte {start})")
    return fields, names, types, kind, pos, nvars, npoints


# --------------------------------------------------------------------------
# values

_TITLE = re.compile(rb"[ \t\r\n]*Title:")


def _find_title(data: bytes, pos: int) -> int:
    """Start of the next line that begins with 'Title:' (after blanks), or the end."""
    p = pos
    while True:
        k = data.find(b"Title:", p)
        if k < 0:
            return len(data)
        line = max(data.rfind(b"\n", pos, k) + 1, pos)
        if not data[line:k].strip(b" \t"):
            return line
        p = k + 1


def _next_is_plot_or_end(data: bytes, pos: int) -> bool:
    return not data[pos:].strip() or _TITLE.match(data, pos) is not None


def _read_binary(data, pos, nvars, npoints, is_complex, start):
    width = 2 * nvars if is_complex else nvars
    need = 8 * width * npoints
    have = len(data) - pos
    if have < need:
        full = have // (8 * width)
        partial = " and part of one more" if have % (8 * width) else ""
        raise TruncatedRawError(
            f"binary plot at byte {start} promises {npoints} points; "
            f"the file holds {full}{partial}"
        )
    arr = np.frombuffer(data, dtype="<f8", count=width * npoints, offset=pos)
    arr = arr.reshape(npoints, width)
    end = pos + need
    if is_complex:
        arr = arr[:, 0::2] + 1j * arr[:, 1::2]
    return arr.T.copy(), end


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf(?:inity)?)"


def _read_ascii(data, pos, nvars, npoints, is_complex, start):
    # Points are tokens: an integer index, then nvars values ("re,im" if complex).
    # The plot ends after its last point, at the next "Title:" or the end of file.
    stop = _find_title(data, pos)
    try:
        text = data[pos:stop].decode("ascii")
    except UnicodeDecodeError:
        raise GarbledRawError(f"non-text byte in the values of the plot at byte {start}") from None
    tokens = text.split()
    per = nvars + 1
    need = per * npoints
    if len(tokens) < need:
        full = len(tokens) // per
        partial = " and part of one more" if len(tokens) % per else ""
        raise TruncatedRawError(
            f"ASCII plot at byte {start} promises {npoints} points; the file holds {full}{partial}"
        )
    if len(tokens) > need:
        raise GarbledRawError(
            f"ASCII plot at byte {start} promises {npoints} points but holds "
            f"{len(tokens) - need} more values"
        )
    # The last value must end with its newline: a file cut inside the last
    # number still parses as a (wrong) number.
    if npoints and not text.endswith(("\n", "\r")):
        raise TruncatedRawError(
            f"ASCII plot at byte {start} ends inside its last value (no final newline)"
        )
    if not is_complex and "_" not in text:
        # fast path for real plots: every token through float(), then checks
        try:
            flat = np.fromiter(map(float, tokens), dtype=np.float64, count=need)
        except ValueError:
            flat = None
        if flat is not None and all(s.isdigit() for s in tokens[0::per]):
            grid = flat.reshape(npoints, per)
            bad = np.flatnonzero(grid[:, 0] != np.arange(npoints))
            if bad.size:
                k = int(bad[0])
                raise GarbledRawError(
                    f"point index {tokens[k * per]} where {k} was due (plot at byte {start})"
                )
            return grid[:, 1:].T.copy(), stop
    grid = np.array(tokens, dtype=str).reshape(npoints, per)
    idx = grid[:, 0]
    try:
        if not np.all(np.char.isdigit(idx)):
            raise ValueError
        idx_num = idx.astype(np.int64)
    except ValueError:
        bad = next(s for s in idx if not s.isdigit())
        raise GarbledRawError(f"point index {bad!r} is not an integer (plot at byte {start})") from None
    if not np.array_equal(idx_num, np.arange(npoints)):
        k = int(np.flatnonzero(idx_num != np.arange(npoints))[0])
        raise GarbledRawError(
            f"point index {idx_num[k]} where {k} was due (plot at byte {start})"
        )
    vals = grid[:, 1:].T  # (nvars, npoints)
    if is_complex:
        parts = np.char.partition(vals, ",")
        ok = np.all(parts[..., 1] == ",")
        re_s, im_s = parts[..., 0], parts[..., 2]
    else:
        ok, re_s, im_s = True, vals, None
    try:
        if not ok:
            raise ValueError
        out = _to_float(re_s)
        if is_complex:
            out = out + 1j * _to_float(im_s)
    except ValueError:
        num = re.compile(_NUM, re.IGNORECASE)

        def good(s):
            if not is_complex:
                return num.fullmatch(s)
            r, sep, i = s.partition(",")
            return sep and num.fullmatch(r) and num.fullmatch(i)

        j, i = next((j, i) for j in range(nvars) for i in range(npoints) if not good(vals[j, i]))
        raise GarbledRawError(
            f"value {vals[j, i]!r} of variable {j} at point {i} is not a "
            f"{'complex ' if is_complex else ''}number (plot at byte {start})"
        ) from None
    return out, stop


def _to_float(a):
    """Text to float64; ValueError on anything but plain numbers (incl. nan, inf)."""
    # numpy's own parser; it refuses Python-only spellings like "1_0"
    if np.any(np.char.find(a, "_") >= 0):
        raise ValueError
    return a.astype(np.float64)


# --------------------------------------------------------------------------
# public API


def read_plots(path) -> list[RawPlot]:
    """Every plot of an ngspice raw file, in file order."""
    path = Path(path)
    data = path.read_bytes()
    if not data.strip():
        raise TruncatedRawError(f"{path}: empty file")
    plots: list[RawPlot] = []
    pos = 0
    while True:
        m = _TITLE.match(data, pos)
        if m is None:
            if plots and not data[pos:].strip():
                break
            if not plots:
                raise GarbledRawError(f"{path}: does not begin with 'Title:'")
            raise GarbledRawError(
                f"{path}: unreadable data after the plot ending at byte {pos}"
            )
        start = m.end() - len(b"Title:")
        try:
            fields, names, types, kind, dpos, nvars, npoints = _parse_header(data, start)
        except RawError as e:
            raise type(e)(f"{path}: {e}") from None
        flags = fields["flags"].lower()
        is_complex = "complex" in flags.split()
        try:
            if kind == "binary":
                arr, end = _read_binary(data, dpos, nvars, npoints, is_complex, start)
                if not _next_is_plot_or_end(data, end):
                    if npoints == 0:
                        raise TruncatedRawError(
                            f"binary plot at byte {start} says 'No. Points: 0' with "
                            f"{len(data) - end} bytes of data behind it: the run "
                            "never finished"
                        )
                    raise GarbledRawError(
                        f"binary plot at byte {start} is followed by "
                        f"{len(data) - end} bytes that are not a plot"
                    )
            else:
                if npoints == 0 and data[dpos:].strip() and not _next_is_plot_or_end(data, dpos):
                    raise TruncatedRawError(
                        f"ASCII plot at byte {start} says 'No. Points: 0' with data "
                        "behind it: the run never finished"
                    )
                arr, end = _read_ascii(data, dpos, nvars, npoints, is_complex, start)
            if npoints == 0:
                raise TruncatedRawError(
                    f"plot at byte {start} holds no points: the run never finished"
                )
            _check_scale(names, arr, start)
        except RawError as e:
            raise type(e)(f"{path}: {e}") from None
        vectors = RawVectors(
            plotname=fields.get("plotname", ""), title=fields.get("title", "")
        )
        for j, name in enumerate(names):
            v = arr[j]
            if is_complex and j == 0:
                # The scale (frequency) is real; ngspice -r writes its imaginary
                # slot uninitialised (values like 4.7e-310 seen), so it is dropped.
                v = v.real.copy()
            vectors[name] = v
        plots.append(
            RawPlot(
                title=fields.get("title", ""),
                date=fields.get("date", ""),
                plotname=fields.get("plotname", ""),
                flags=flags,
                names=names,
                types=types,
                npoints=npoints,
                vectors=vectors,
            )
        )
        pos = end
        if not data[pos:].strip():
            break
    return plots


def _check_scale(names, arr, start):
    if names[0] != "time":
        return
    t = np.asarray(arr[0])
    if np.iscomplexobj(t):
        raise GarbledRawError(f"time is complex (plot at byte {start})")
    bad = np.flatnonzero(~np.isfinite(t))
    if bad.size:
        raise GarbledRawError(f"time is {t[bad[0]]} at point {bad[0]} (plot at byte {start})")
    steps = np.diff(t)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        i = int(bad[0])
        raise GarbledRawError(
            f"time does not increase at point {i + 1}: {float(t[i])!r} then {float(t[i + 1])!r} "
            f"(plot at byte {start})"
        )


def read_raw(path, plot: str | int | None = None) -> RawVectors:
    """Vectors of one plot: the last one, or the last whose Plotname starts
    with `plot` (case-insensitive, e.g. "transient"), or plot number `plot`."""
    plots = read_plots(path)
    if plot is None:
        return plots[-1].vectors
    if isinstance(plot, int):
        try:
            return plots[plot].vectors
        except IndexError:
            raise KeyError(f"{path}: plot {plot} of {len(plots)}") from None
    want = plot.lower()
    hits = [p for p in plots if p.plotname.lower().startswith(want)]
    if not hits:
        raise KeyError(
            f"{path}: no plot named {plot!r}; plots: "
            + ", ".join(repr(p.plotname) for p in plots)
        )
    return hits[-1].vectors


def write_raw(
    path,
    vectors: dict,
    binary: bool = True,
    title: str = "written by measure.raw",
    plotname: str = "Transient Analysis",
    append: bool = False,
) -> None:
    """Write one plot in ngspice's own layout (as its `write` command does).

    `vectors` maps names to equal-length arrays; the first is the scale.
    A complex array anywhere makes a complex plot.
    """
    names = list(vectors)
    cols = [np.asarray(vectors[n]) for n in names]
    n = len(cols[0])
    if any(len(c) != n for c in cols):
        raise ValueError("vectors of unequal length")
    is_complex = any(np.iscomplexobj(c) for c in cols)

    def vtype(name):
        lname = name.lower()
        if lname == "time":
            return "time"
        if lname == "frequency":
            return "frequency"
        if lname.startswith("i(") or lname.endswith("#branch"):
            return "current"
        return "voltage"

    head = [
        f"Title: {title}",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {n}",
        "Variables:",
    ]
    head += [f"\t{i}\t{name}\t{vtype(name)}" for i, name in enumerate(names)]
    head.append("Binary:" if binary else "Values:")
    out = ("\n".join(head) + "\n").encode("ascii")
    if binary:
        if is_complex:
            m = np.empty((n, 2 * len(names)), dtype="<f8")
            for j, c in enumerate(cols):
                c = c.astype(complex)
                m[:, 2 * j] = c.real
                m[:, 2 * j + 1] = c.imag
        else:
            m = np.column_stack([c.astype("<f8") for c in cols])
        out += np.ascontiguousarray(m, dtype="<f8").tobytes()
    else:
        lines = []
        for i in range(n):
            for j, c in enumerate(cols):
                if is_complex:
                    z = complex(c[i])
                    s = f"{z.real:.15e},{z.imag:.15e}"
                else:
                    s = f"{float(c[i]):.15e}"
                lines.append(f" {i}\t{s}" if j == 0 else f"\t{s}")
            lines.append("")
        out += ("\n".join(lines) + "\n").encode("ascii")
    with open(path, "ab" if append else "wb") as f:
        f.write(out)
