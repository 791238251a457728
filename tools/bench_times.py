"""Prints how long each bench took in a `signoff run` or `signoff sim` folder, for the CI log.

Each run folder (one bench at one corner, or one mismatch sample) holds the deck signoff wrote
(run.sp) and the logs it wrote after; a run's time is the span of its files' modification times.
This reads times only: it judges nothing (the figures and verdicts are signoff's own).
Usage: python3 tools/bench_times.py build/signoff/lahtik"""
from __future__ import annotations

import re
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(run: Path) -> float:
    stamps = [f.stat().st_mtime for f in run.iterdir() if f.is_file()]
    return max(stamps) - min(stamps)


def main(top: Path) -> int:
    runs = sorted(p.parent for p in top.rglob("run.sp"))
    if not runs:
        print(f"bench times: no run folder under {top}", file=sys.stderr)
        return 1
    table: dict[tuple[str, str], list[float]] = defaultdict(list)
    for run in runs:
        parts = run.relative_to(top).parts
        # spec/BENCH/POINT, where a mismatch sample's POINT ends in _sample_N: samples add up
        key = ("/".join(parts[:-1]), re.sub(r"_sample_\d+$", "", parts[-1]))
        table[key].append(run_seconds(run))
    print(f"bench times under {top} (seconds; several runs: longest run and their sum)")
    for (bench, corner), times in sorted(table.items()):
        if len(times) == 1:
            print(f"  {bench:40s} {corner:14s} {times[0]:8.1f}")
        else:
            print(f"  {bench:40s} {corner:14s} {max(times):8.1f} longest of {len(times)}, {sum(times):8.1f} in all")
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/lahtik")))
