"""Writes the drawn lahtik_cap's extracted netlist in the schematic's form, for the oscillator's benches.

Magic's extraction of the drawn capacitor (build/extracted/lahtik_cap.spice, `signoff extract
signoff/lahtik_cap.toml lahtik_cap`) holds each of its cells (C0's and the 63 units) as separate
devices, with the ring of dummies and spare places (346 devices whose terminals all sit on one rail,
C0 at 112 cells) and 1,354 wiring capacitors: in the oscillator that is some 760 devices where the
schematic has 20, and every oscillator bench ran about 1.7 times slower (trim_range at ff,
2026-12-25, C0 at 122 cells). This script keeps the schematic's devices
(spice/lahtik_cap.spice: one subcircuit a cell kind, instanced with m=) and adds the extraction's
capacitance, summed so that nothing the oscillator sees is lost:
  - each cell's own gate node g: its capacitance to vc, and to every static net (vdd, vss, the trim
    lines: each is held by a source in every bench, so a capacitor to any of them acts as one to
    vss), averaged over C0's cells and over the 63 units, inside each cell kind's subcircuit: C0's
    total and the units' total are the extraction's;
  - vc's capacitance to every static net, summed into one capacitor to vss;
  - every capacitor between two static nets, as extracted (it changes no run; it is kept so that
    the file holds the extraction's capacitance whole).
Dropped: the dummies (no current, and no capacitance to any other net) and the couplings from one
cell's g to another's (5 fF in all, added to each g's static part). The cells' own devices keep
the schematic's sizes and junction areas (Magic's match them: 0.1218 um2 for the switch's and the
tie's drains).
Writes build/extracted/lahtik_cap_lumped.spice (a build file, never committed: `make extracted`).
Usage: python3 tools/cap_extracted.py [MAGIC_NETLIST] [OUT]"""
from __future__ import annotations

import re
import sys
from collections import defaultdict
from pathlib import Path

STATIC = {"vdd", "vss", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5"}
TOP = STATIC | {"vc"}
BITS = [f"trim{k}" for k in range(6)]


def groups_of(schematic: str) -> dict[str, int]:
    """Cells of each group as the schematic instances them: C0's (xc0 ... lahtik_cap_c0 m=N) and each
    trim bit's (xuK vdd vss vc trimK lahtik_cap_unit m=N), which must be 2^K."""
    found: dict[str, int] = {}
    for line in schematic.splitlines():
        w = line.split()
        if len(w) >= 6 and w[0] == "xc0" and w[4] == "lahtik_cap_c0" and re.fullmatch(r"m=\d+", w[5]):
            found["c0"] = int(w[5][2:])
        elif len(w) >= 7 and re.fullmatch(r"xu[0-5]", w[0]) and w[5] == "lahtik_cap_unit" and re.fullmatch(r"m=\d+", w[6]):
            found[w[4]] = int(w[6][2:])
    if set(found) != {"c0", *BITS}:
        raise SystemExit(f"cap_extracted.py: the schematic instances {sorted(found)}, expected c0 and {BITS}")
    for k, bit in enumerate(BITS):
        if found[bit] != 2 ** k:
            raise SystemExit(f"cap_extracted.py: {bit} has {found[bit]} cells in the schematic, expected {2 ** k}")
    return found


def value(text: str) -> float:
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
    m = re.fullmatch(r"([-+0-9.eE]+)([fpna]?)", text.strip().lower())
    if not m:
        raise SystemExit(f"cap_extracted.py: unreadable value {text!r}")
    return float(m.group(1)) * scale.get(m.group(2), 1.0)


def main() -> int:
    src = Path(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/lahtik_cap.spice")
    out = Path(sys.argv[2] if len(sys.argv) > 2 else "build/extracted/lahtik_cap_lumped.spice")
    schematic = Path("spice/lahtik_cap.spice").read_text()
    GROUPS = groups_of(schematic)
    N_C0 = GROUPS["c0"]
    if not src.is_file():
        raise SystemExit(f"cap_extracted.py: {src} is missing (run `signoff extract signoff/lahtik_cap.toml lahtik_cap`)")
    group_of: dict[str, str] = {}
    caps: list[tuple[str, str, float]] = []
    devices = 0
    for line in src.read_text().splitlines():
        w = line.split()
        if not w or w[0].startswith("*") or w[0].startswith("."):
            continue
        if w[0][0] in "Xx":
            devices += 1
            d, g, s = w[1], w[2], w[3]
            # a switch joins a cell's gate node to vc: its gate is vdd (C0) or the cell's trim bit
            if "nfet_01v8" in line and "vc" in (d, s) and g in ("vdd",) + tuple(GROUPS):
                node = s if d == "vc" else d
                if node not in TOP:
                    group_of[node] = "c0" if g == "vdd" else g
        elif w[0][0] in "Cc":
            caps.append((w[1], w[2], value(w[3])))
    count = defaultdict(int)
    for group in group_of.values():
        count[group] += 1
    if dict(count) != GROUPS:
        raise SystemExit(f"cap_extracted.py: cells by group {dict(count)}, expected {GROUPS}")
    to_vc, to_static = defaultdict(float), defaultdict(float)
    vc_static, static_pairs, total, unknown = 0.0, [], 0.0, []
    for a, b, c in caps:
        total += c
        ga, gb = group_of.get(a), group_of.get(b)
        if ga and gb:                            # one cell's g to another's
            to_static[ga] += c / 2
            to_static[gb] += c / 2
        elif ga or gb:
            group, other = (ga, b) if ga else (gb, a)
            if other == "vc":
                to_vc[group] += c
            elif other in STATIC:
                to_static[group] += c
            else:
                unknown.append((a, b))
        elif {a, b} <= TOP:
            if "vc" in (a, b):
                vc_static += c
            else:
                static_pairs.append((a, b, c))
        else:
            unknown.append((a, b))
    if unknown:
        raise SystemExit(f"cap_extracted.py: {len(unknown)} capacitors on nets of no cell, e.g. {unknown[:3]}")
    kept = sum(to_vc.values()) + sum(to_static.values()) + vc_static + sum(c for _, _, c in static_pairs)

    body = schematic
    # each cell kind's subcircuit takes its gate node's capacitance, as numbers (signoff reads every
    # capacitor's value): C0's mean over its N_C0 cells, and the units' mean over all 63 (the bits'
    # own means differ by at most 0.09 fF in 30.5: a code's C moves by under 0.03 %)
    units = [g for g in GROUPS if g != "c0"]
    unit_vc = sum(to_vc[g] for g in units) / 63
    unit_static = sum(to_static[g] for g in units) / 63
    for name, ports, cv, cs in (("lahtik_cap_c0", "vdd vss vc", to_vc["c0"] / N_C0, to_static["c0"] / N_C0),
                                ("lahtik_cap_unit", "vdd vss vc t", unit_vc, unit_static)):
        head_line = f".subckt {name} {ports}\n"
        if head_line not in body:
            raise SystemExit(f"cap_extracted.py: no {head_line.strip()!r} in the schematic")
        body = body.replace(head_line, head_line + f"cgv g vc {cv:.6e} m=1\ncgs g vss {cs:.6e} m=1\n")
    wiring = [f"cvc vc vss {vc_static:.6e}"] + [f"cw{k} {a} {b} {c:.6e}" for k, (a, b, c) in enumerate(static_pairs)]
    body, hits = re.subn(r"^(\.ends lahtik_cap)\s*$", "\n".join(wiring) + r"\n\1", body, flags=re.M)
    if hits != 1:
        raise SystemExit("cap_extracted.py: no .ends lahtik_cap in the schematic")
    head = (f"* GENERATED by tools/cap_extracted.py from {src} (Magic's extraction of the drawn lahtik_cap):\n"
            f"* the schematic's devices with the extraction's capacitance, {kept * 1e15:.1f} of its {total * 1e15:.1f} fF\n"
            f"* ({devices} extracted devices, {len(caps)} capacitors). Do not edit; `make extracted` writes it.\n")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(head + body)
    spread = [to_static[g] / GROUPS[g] * 1e15 for g in units]
    print(f"cap_extracted: {out}: C0 cells g to vc {to_vc['c0'] / N_C0 * 1e15:.3f} fF, to static nets "
          f"{to_static['c0'] / N_C0 * 1e15:.3f} fF a cell; units {unit_vc * 1e15:.3f} / {unit_static * 1e15:.3f} fF "
          f"(bits {min(spread):.3f}-{max(spread):.3f}); vc to static nets {vc_static * 1e15:.1f} fF; "
          f"{kept * 1e15:.1f} of {total * 1e15:.1f} fF kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
