# Layout: how Lahtik is drawn

`layout/lahtik_layout.tcl` is one Magic Tcl script; `make layout` runs it in batch
(`magic -dnull -noconsole` with the kit's `sky130A.magicrc`) and it writes `build/layout/CELL.mag`
and `CELL.gds` (never committed). Every device comes from the kit's generators
(`magic::gencell sky130::sky130_fd_pr__*`); the script only places them and wires them.

## Scheme of a leaf (drawn so far: lahtik_buf)
- PMOS in a top row (gate contact at the bottom), NMOS in a bottom row (gate contact at the top),
  each device with its own guard ring; columns 0.6 um apart, so rings of different heights never
  overlap (misaligned ring contacts broke licon.2 when they abutted), and one n-well rectangle over
  the PMOS row joins the wells (nwell.2a).
- Between the rows two channels of horizontal metal3 tracks, one a net: the upper one for the PMOS
  row, the lower one for the NMOS row. Each terminal's metal1 pad gets a via1 and a vertical metal2
  line to its net's track in its own channel, with a via2 there. A net used by both rows joins its
  two tracks by a metal2 jumper past the right end. Tracks are 0.36 um wide, as wide as a via2's
  metal3 pad, at 0.7 um pitch (met3.1, met3.2: narrower tracks left notches between pads).
- The rings get metal1 on their channel side (the generator's viagb/viagt) and are tied at their
  left corner to the vdd or vss track.
- Ports are labelled on the upper channel's metal3 tracks at the left end.
- Pad positions come from the generator's geometry for one finger, read off its cells: pads at
  x = +-(L/2 + 0.145) um, the diffusion's centre 0.155 um (NMOS) or 0.18 um (PMOS) from the
  device's origin away from the gate contact, the gate pad 0.275 um (NMOS) or 0.32 um (PMOS)
  beyond the diffusion's edge.

## lahtik_buf
`signoff run signoff/lahtik_buf.toml` (this session, 2026-12-24): DRC clean in Magic and the kit's
KLayout deck, LVS matched in netgen, extracted with capacitance; 713.8 um2 (the channels take most
of it); row buf_clk_edge 3.99 / 9.59 / 4.90 ns at tt / ss / ff (limit 100 ns); the planted layout
fault (`tests/faults/buf_limiter_bypassed.patch`, a source tied to the wrong track) fails LVS.
Picture: `docs/plots/lahtik_buf_layout.png` (tools/layout_png.py from the built GDS).

## Found for the next leaves (not drawn yet)
- A series stack of native segments (M1, M2, M16): the generator with nf = N draws N gates on one
  diffusion; left unconnected, its inner diffusion pads make a series chain, and Magic extracts N
  devices in series. A scratch cell of nf = 10 (nfet_03v3_nvt W 0.42 L 0.9, gate contacts on top,
  one metal1 strap over the ten gate pads, ports on the two end pads, ring tied on metal1) passed
  DRC (Magic and KLayout) and matched `lahtik_bias_nat10` in netgen (a scratch configuration of
  kind analog, this session): 13.2 x 2.8 um, 37.5 um2 for ten segments, a finger pitch of 1.19 um.
  The first cut's 690 native segments would take about 2,600 um2 this way. With diffcov 0 (no
  inner contacts) the chain is the same but the ends lose their contacts too.
- The capacitor array (C0, the 63 trim units and a ring of dummies, common-centroid) and the
  native stacks wait for the blocks of issue 7's section 2 to settle (their sizes change).
