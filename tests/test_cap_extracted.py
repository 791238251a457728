"""Tests of tools/cap_extracted.py's reading of the capacitor's cell counts from its schematic.

The lumped netlist's per-cell capacitances are the extraction's totals divided by these counts, so
the tool takes them from spice/lahtik_cap.spice (the one place C0's count is written besides the
layout script's `cap_c0`) and refuses a schematic whose trim bits are not binary or are missing.
The schematic is read from the project; the refused variants are edited copies in memory."""

import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("cap_extracted", ROOT / "tools/cap_extracted.py")
cap_extracted = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cap_extracted)
SCHEMATIC = (ROOT / "spice/lahtik_cap.spice").read_text()


def test_counts_follow_the_schematic():
    groups = cap_extracted.groups_of(SCHEMATIC)
    c0 = int(re.search(r"^xc0 .* m=(\d+)$", SCHEMATIC, re.M).group(1))
    layout = (ROOT / "layout/lahtik_layout.tcl").read_text()
    assert groups == {"c0": c0, **{f"trim{k}": 2 ** k for k in range(6)}}
    # the layout script draws the same C0
    assert int(re.search(r"^set cap_c0\s+(\d+)", layout, re.M).group(1)) == c0


def test_a_bit_that_is_not_binary_is_refused():
    text = re.sub(r"^(xu3 .* lahtik_cap_unit) m=8$", r"\1 m=7", SCHEMATIC, flags=re.M)
    assert text != SCHEMATIC
    with pytest.raises(SystemExit, match="trim3 has 7 cells"):
        cap_extracted.groups_of(text)


def test_a_missing_bit_is_refused():
    text = re.sub(r"^xu5 .*\n", "", SCHEMATIC, flags=re.M)
    assert text != SCHEMATIC
    with pytest.raises(SystemExit, match="expected c0"):
        cap_extracted.groups_of(text)
