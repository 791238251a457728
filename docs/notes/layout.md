# Layout: how Lahtik is drawn

`layout/lahtik_layout.tcl` is one Magic Tcl script; `make layout` runs it in batch
(`magic -dnull -noconsole` with the kit's `sky130A.magicrc`) and it writes `build/layout/CELL.mag`
and `CELL.gds` (never committed) for lahtik_cap, lahtik_steer and lahtik_buf; `make layout
LEAVES="lahtik_cap"` draws only the leaves named. Every device comes from the kit's generators
(`magic::gencell sky130::sky130_fd_pr__*`), run once for each kind of device, further copies
being instances of its cell (`getcell`: the capacitor's 825 devices took 85 s with a generator
call each, 6 s for all three leaves this way); the script only places them and wires them.

## Scheme of a leaf (lahtik_buf; the other leaves generalise it, below)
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

## Bands: the scheme for any leaf
lahtik_cap and lahtik_steer are drawn by one generalisation of lahtik_buf's scheme in the same
script (`band`, `row`, `finish`): a band is an upper row (gate contacts at the bottom), the upper
row's channel of metal3 tracks, the lower row's channel and the lower row (gate contacts at the
top), with an optional second upper row under the first (the capacitor's ties); a device is
placed by its centre. A terminal whose net has no track in its own row's
channel runs straight on to the other channel's track; a net marked "-" is wired by the leaf
itself. After the bands, each net that has tracks in more than one channel gets a vertical metal2
spine past the right end (a via2 at each of its tracks), and each port a label at the right end
of its first track; each track reaches only from its first via2 to its last (its spine's), so a
net's wiring grows with its own reach, not with the leaf's width. Devices shorter than L = 0.45 um (lahtik_steer's xsa, xsk, xsr) have their
drain's via1 on a metal1 stub 0.45 um away from the gate and both lines jogged to 0.4 um from the
gate's centre, and the gate's via1 0.05 um further from the diffusion (met1.2; docs/failures.md,
entry 18).

## lahtik_cap
Matching scheme: one array of self-contained cells, 9 rows x 23 columns (207 places: C0's 142
cells, the 63 units, two spare places as dummies) inside a ring of dummy cells, 11 x 25 cells in
all. The bit-0 cell sits at the centre; every other cell is paired with its mirror through the
centre, so each group's centroid (C0's and each bit's) is the array's centre exactly. The pairs,
taken in row order over the upper half, are dealt to C0, the bits 1-5 and the spares by largest
deficit, so each group has its share of every stretch of the array (the plan is printed in
build/layout.log). The counts and sizes are Tcl variables at the top of the script
(`cap_c0`, `cap_bits`, `cap_rows`, the three W/L pairs): a change of C0 is one number there, and
the columns, the plan and the dummies follow.

A cell is one column of a band: the capacitor (pfet_01v8_lvt W=3 L=1, upper row), its tie right
under it (pfet_01v8_hvt W=0.42 L=1, a second upper row in the same n-well; in a C0 cell and in a
dummy a tied-off dummy tie, so every cell's surroundings are the same) and its switch (nfet_01v8
W=0.42 L=1, lower row), all three on one vertical line through the capacitor's gate contact: the
tie's and the switch's drain pads stand on it. The cell's gate node is its own, that metal2 line
(capacitor's gate, a unit's tie drain, the switch's drain). Only vc, the six trim bits and the
rails run on tracks; vc's track has an empty slot either side. The capacitor's source and drain
and the tie's source go up to their rings on metal1 (a dummy tie's drain too, passing under the
gate line without a via); the tie's and the switch's gates share one line to their trim track.
Every device has its own guard ring (n-tap rings in one n-well over the two upper rows, p-tap rings
in the lower row), tied to vdd or vss; the capacitor's ring at its right corner, clear of the tie.
Dummies have every terminal at a rail (capacitor and tie at vdd, switch at vss). The pitch is
3.7 um a column and about 16.9 um a band.

The first drawing joined each group's gates on a track per band and per group across the whole
array: a group's wiring then did not scale with its size (bit 0, one 27.5 fF cell, had a 160 um
track in each band it used) and the extracted C was 21 % over the schematic's at code 0 with a span
of 1.492 against 1.438 (entry 21). With self-contained cells every cell carries the same wiring and
the binary weights stay binary; the schematic (spice/lahtik_cap.spice) now says the same thing, a
subcircuit per cell kind (`lahtik_cap_c0`, `lahtik_cap_unit`) instanced with m=, with the same
devices, sizes and nets within a cell as the second cut; its C at vc is unchanged (4.039 and
5.809 pF at tt, `signoff sim signoff/lahtik_cap.toml cap_c --corner tt_27c_1v80 --schematic`,
this session, the same as the second cut's netlist). The dummies are not in the schematic: every
terminal of a dummy is at a rail and none touches vc, so they change the capacitance at vc by
0 F (netgen drops such devices).

Checked (`signoff run signoff/lahtik_cap.toml`, this session): DRC clean in Magic and the kit's
KLayout deck, LVS matched in netgen, extracted with capacitance; area 18,211 um2 (98.2 x 185.5 um,
11 x 25 cells: 66 um2 a cell for a 3 um2 gate; the guard rings and the channels take most of it).
Extracted at tt (bench cap_c: vc held at 0.15 V, 1 V AC at 10 kHz): C = 4.656 pF at code 0 and
6.576 pF at code 63, against the schematic's 4.039 and 5.809 pF: +15.3 % and +13.2 %. The rise is
wiring: about 0.35 pF on vc's tracks and lines (the same at every code) and about 2.7 fF on each
cell's own gate node (2.6-3.0 fF by band; 1.7 fF of it to vdd: the gate contact and its fringe to
the source and drain metal, which the device model does not hold), so a unit is 30.5 fF extracted
against 28.1 fF, the span 1.412 (schematic 1.438) and the first step 0.65 % (schematic 0.70 %).
The rows hold C to the schematic's +12.8..+17.8 % (code 0) and +10.7..+15.7 % (code 63).
Consequence for the oscillator: C0 of about 122 cells gives back 4.04 pF at code 0 (a trial with
`cap_c0` set to 121, this session, in a scratch copy: a 9 x 21 array, DRC clean, LVS matched
against the schematic with m=121, extracted 3.993 and 5.912 pF, first step 0.76 %, span 1.48).
With both leaves extracted at C0 = 142 (a scratch copy of signoff/lahtik.toml with their layout
keys, `signoff sim ... trim --corner tt_27c_1v80`, this session) the trim search ends at code 0,
2.09 % slow (schematic: code 25, 0.063 %), so C0 must come down before the capacitor's layout key
goes in. That choice is the capacitor's owner's; the array follows by one number (`cap_c0` at the top of
the script), and the rows' windows, in pF, follow the schematic's new values. Earlier drawings of this session: a track a group (entry 21: +21 %, span 1.492), the tie
beside the capacitor (6.1 um a column, 26,963 um2, +19.7 %), tracks the leaf's whole width
(18,418 um2, +16.8 %). The planted fault
(`tests/faults/cap_trim_bit_slip.patch`, bit 3's trim net typed as trim2) fails LVS.
Picture: `docs/plots/lahtik_cap_layout.png`.

## lahtik_steer
Matching scheme: the three cascoded PMOS copies I1, Ir and I2 (pfet_01v8 W=12 L=20) stand in the
order D 1 r 2 D in the upper row, with their lvt cascodes (W=4 L=1) in the same order D 1 r 2 D
beside them: a linear gradient then cancels in I_ch = I1 + I2, and Ir, which sets K*I1, is their
mean. Each copy is one W=12 finger, as in the schematic and as lahtik_bias's diode: two W=6 fingers
a copy (the order D 1 2 r r 2 1 D, fully common-centroid) gave 13 % more current, since the kit's
models bin on the finger's width (entry 20). The sink's diode and its four copies (nfet_01v8 W=4
L=10) stand D k k d k k D in the lower row (the diode at the four copies' centroid); the switches,
the follower (nfet_03v3_nvt, one W=0.5 L=0.9 segment), the inverters and the clamps follow in the
lower row, the two small PMOS in the upper. Dummies have gate, source and drain at their rail
(netgen drops them; lahtik_steer's schematic is unchanged). Each device has its own guard ring.
Tracks: out and outb (full swings at each turnaround) stand next to their own rows with a rail
between them (out, vdd, outb in the upper channel; outb, vss, out in the lower), vc apart with an
empty slot either side, and the spines are ordered vc, the rest, out, outb with an empty slot
after vc and before each of out and outb. Each track reaches only as far as its own vias. In the
first drawing (tracks the leaf's whole width, nets in the order they came) out carried 64 fF,
node a 66 fF, vc lay next to outb and the sink's gate g took 14.6 fF from outb: with both leaves
extracted the oscillator's period at code 32 rose 18 % more than the capacitor alone explains
(entry 24). Now out carries 14.6 fF (2.6 fF of it to outb), a 16.8 fF (4.4 fF to g), vc 16 fF,
and vc's and g's couplings to out and outb are under 1 fF; the period at code 32 with both leaves
extracted reads 36.71 us against 31.61 us on the schematic (+16.1 %: the capacitor about +14 %,
this leaf 2-3 %).

Checked (`signoff run signoff/lahtik_steer.toml`, this session): SIGNOFF PASS. DRC clean in Magic
and KLayout, LVS matched, extracted with capacitance; area 5,857.9 um2 (139.5 x 42.0 um, the two
channels' tracks take half of it). Bench steer_ratio (tt; vbp from a 12/20 diode on 16 nA, vc held
at 0.15 V): I_ch 30.902 nA, I_dis 44.096 nA, ratio 1.4270 extracted, the same as the
schematic to four digits; the rows hold the ratio and I_ch to the schematic's +-1 %. The planted
fault (`tests/faults/steer_copy_finger_swapped.patch`, I2's drain on I1's cascode node) fails LVS.
Picture: `docs/plots/lahtik_steer_layout.png`.

## Found for the next leaves (not drawn yet)
- A series stack of native segments (M1, M2, M16): the generator with nf = N draws N gates on one
  diffusion; left unconnected, its inner diffusion pads make a series chain, and Magic extracts N
  devices in series. A scratch cell of nf = 10 (nfet_03v3_nvt W 0.42 L 0.9, gate contacts on top,
  one metal1 strap over the ten gate pads, ports on the two end pads, ring tied on metal1) passed
  DRC (Magic and KLayout) and matched `lahtik_bias_nat10` in netgen (a scratch configuration of
  kind analog, this session): 13.2 x 2.8 um, 37.5 um2 for ten segments, a finger pitch of 1.19 um.
  The first cut's 690 native segments would take about 2,600 um2 this way. With diffcov 0 (no
  inner contacts) the chain is the same but the ends lose their contacts too.
- The native stacks wait for the blocks of issue 7's section 2 to settle (their sizes change).
