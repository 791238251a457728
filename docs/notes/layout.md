# Layout: how Lahtik is drawn

`layout/lahtik_layout.tcl` is one Magic Tcl script; `make layout` runs it in batch
(`magic -dnull -noconsole` with the kit's `sky130A.magicrc`) and it writes `build/layout/CELL.mag`
and `CELL.gds` (never committed) for lahtik_cap, lahtik_steer, lahtik_buf, lahtik_bias and lahtik_vccs; `make
layout LEAVES="lahtik_cap"` draws only the leaves named. Every device comes from the kit's generators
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
Matching scheme: one array of self-contained cells, 9 rows x 21 columns (189 places: C0's 112
cells, the 63 units, fourteen spare places as dummies) inside a ring of dummy cells, 11 x 23 cells in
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
the script), and the rows' windows, in pF, follow the schematic's new values.

**C0 = 112 cells.** `cap_c0` is 112 and spice/lahtik_cap.spice holds m=112, so the array is
9 x 21 (175 active places and 14 spares) in its dummy ring, the footprint of the 122-cell array
(`signoff run signoff/lahtik_cap.toml -j 1`, 2026-12-26: SIGNOFF PASS, 16,838 um2, DRC clean in Magic and KLayout, LVS matched, the planted fault caught). cap_c at tt (same day): 3.191 /
4.961 pF on the schematic, 3.716 / 5.635 pF extracted (+16.5 / +13.6 %; the rows' windows are
those rises +-2.5 points), so the drawn first step is 0.82 % of C and the span 1.516. C0 sets where
the trim range sits; 112 set it on the drawn whole, whose top wiring slows it against the
extracted leaves under the schematic top, so that its fastest code at ss and its slowest at ff
cover three mismatch sigma (drawn_trim_covers_high / _low, signoff/lahtik_osc.toml; design
failures 52, 54), while the leaves' slowest code at ff still does (trim_covers_low). Earlier drawings: a track a group (entry 21: +21 %, span 1.492), the tie
beside the capacitor (6.1 um a column, 26,963 um2, +19.7 %), tracks the leaf's whole width
(18,418 um2, +16.8 %). The planted fault (`tests/faults/cap_trim_bit_slip.patch`, bit 3's trim
net typed as trim2) fails LVS.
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

## lahtik_bias
Drawn by the bands of lahtik_cap and lahtik_steer, with two additions to the script: a device may
be a native series stack (one generator cell of NF fingers, `::dev_nf`), and a pfet may stand in a
well of its own tied to its source (`::own_well`, `::ring_net`). Seven bands, 196.5 x 114.7 um,
**22,538 um2** (`signoff run signoff/lahtik_bias_drawn.toml -j 1`, figure lahtik_bias.area_um2,
2026-12-25), for the netlist of the W = 0.84 natives (spice/lahtik_bias.spice: M1 140, M2 590 and
Mc4 60 segments of W = 0.84 L = 0.9, M4 17.8/8; docs/notes/vccs_cap.md, section 9). The drawing of
the W = 0.42 netlist (M1 90, M2 370, Mc4 30 segments, M4 26/8) was 184.2 x 131.3 um, 24,185 um2.
What moved: the five native stacks are 142-150 fingers (170-180 um) instead of 92-95 (111-114 um),
wider than band 2's upper row (167.5 um), so the leaf is 12.3 um wider; M4 is 8.2 um shorter, and
so is band 1; and each native band (no upper row) now has its first track 0.4 um under the row
above it and its stack 0.5 um under its last track (0.9 + 1.2 um and 0.9 um before: only rings
and diffusions stand over those tracks, nothing on metal2 or metal3), 1.7 um less a band, 5.5 um
in all. Mc4's stack (62 fingers, 75 um) stays in band 2's lower row.

Matching scheme:
- The native self-cascode: one band a stack, five stacks centred on one vertical line, M1 (140
  segments, x to s) in the middle and M2 (590 segments, y to x) as four stacks of 147, 148, 148
  and 147 segments, two above M1 and two below in that order, so the centroids of M1 and M2
  coincide in both directions and each sees the same gradient. Mc4 (M4's cascode, 60 segments)
  is a sixth stack, in the lower row of band 2. A stack is the generator's nfet_03v3_nvt W=0.84
  L=0.9 with NF = N + 2 fingers on one diffusion, gate contacts on top (the segment of
  `lahtik_bias_nat10`, ten of which make a group in the netlist: the groups are not drawn as
  such, the chain is the same): its inner diffusion pads are left open, so Magic extracts N + 2
  devices in series; the active gates are joined by a metal1 strap over their contacts; the two
  end fingers are dummies, each with its gate, its outer pad and the pad inside it on one node
  (metal1 from the end pad over the end gate's contact, a metal2 stub to the inner pad, which is
  the stack's terminal), so every active segment has a poly neighbour on both sides and the dummy
  carries nothing (netgen drops a device whose terminals are all on one net). The chain between
  stacks runs on the channels' tracks and a spine a node past the right end (the bands' own
  wiring).
- The J mirror: the strings' upper cells (source at vdd, 12/20) stand D 0a 3a 0c D in band 1's
  upper row, Mp3's cell at the centroid of Mp0's two, and the lower cells 0b 3b 0d right under
  them in band 2, each in a well of its own tied to its source (p0a, p3a, p0c: bulk at source as
  in the schematic), 2.4 um from any other well (nwell.2a), with a dummy 12/20 in a vdd well at
  each end. J = 1/2 then holds under a linear gradient across the row.
- M3/M4: band 1's lower row stands D 3a 2a 4 2b 3b D (nfet_01v8 5/20 dummies at vss): M3's two
  cells and M3's copy Mn2's two either side of M4 (17.8/8, one finger as in the schematic: the kit
  bins on the finger's width), so M3's centroid and M4's coincide; Mnd (M3's copy into the flag)
  follows.
- Dummies are tied off whole (gate, source and drain on one net) and are not in the schematic
  (netgen drops them; spice/lahtik_bias.spice is unchanged).
- Guard rings: every device and every native stack has its own generator ring (n-tap rings in
  the n-wells, p-tap rings for the nfets), tied at its channel-side corner to vdd or vss, an own
  well's ring to its source net.
- Ports vdd, vss, en, vz, vbp labelled on their metal3 tracks.

Checked (`signoff run signoff/lahtik_bias_drawn.toml -j 1`, 2026-12-25, 34 s): SIGNOFF PASS. DRC
clean in Magic and the kit's KLayout deck, LVS matched in netgen against spice/lahtik_bias.spice
(826 devices: all 790 native segments and the 36 others; 5 ports), extracted with capacitance
(1,898 fF of wiring). Row (bench bias_drawn: the leaf alone, en rising at 5 us, I_u into a 12/20
copy at V_SD 0.5 V, mean over 500-600 us, tt): I_u 16.216 nA extracted against 16.210 nA on the
schematic (+0.04 %, row +-2 %), vz 0.38837 V against 0.38834 V (row +-5 mV); the schematic's
figures are `signoff sim signoff/lahtik_bias_drawn.toml bias_drawn --corner tt_27c_1v80
--schematic` (22 s), and the rows are now centred on them (they were the W = 0.42 design's
16.103 nA and 0.49724 V; the tolerances are unchanged). The planted fault
(`tests/faults/bias_mirror_dummy_active.patch`, the J mirror's right dummy tied as a fifth cell
of Mp0) fails LVS (xmp0a and xmp0c W=24 against 12). Extracted wiring: vz carries 542 fF (372 fF
of it to vss: the poly between each of the 790 native gates and its contact, and the straps),
vbp 193 fF, g3 119 fF (the W = 0.42 drawing: 368, 192, 126 fF).

With signoff/lahtik.toml as it is (lahtik_bias keyed to this drawing), one run each, 2026-12-25:
`signoff sim signoff/lahtik.toml bias_startup --corner tt_27c_1v80` (54 s): current_ratio 1.00012
(row bias_reaches_operating_point 0.99-1.01, met), settle_us_a / _b 452 / 486 us (power-up /
enable), kick_na 1.259e-5 nA (row bias_startup_disconnects, met); section 9's schematic run of the
same netlist read 1.0001 and 472 / 464 us (205.5 s), the W = 0.42 drawing 1.00003 and 418 / 409.5 us.
`signoff sim signoff/lahtik.toml bias_char --corner ss_0c_1v50` (41 s): vz 0.42451 / 0.42491 /
0.42502 V and I_u 14.922 / 15.371 / 15.593 nA at 1.5 / 1.8 / 1.95 V (15.354 / 15.371 / 15.377 nA at
fixed V_SD, 0.328 %/V), block current 49.72 / 49.82 / 49.85 nA, M4's V_DS 154.4 / 155.1 / 155.3 mV,
V_DS - V_DSsat 60.0 / 61.8 / 66.1 mV at 0 / 27 / 70 C, power-down 0.040 nA (the W = 0.42 drawing at
ss, 1.8 V: vz 0.55150 V, I_u 14.118 nA at V_SD 0.9 V, block 45.81 nA, V_DS 185.9 mV, margin 89.1 /
94.4 / 104.3 mV, 0.467 %/V). M4's margin falls by about 30 mV with vz (d4 = vz - V_GS(Mc4)); V_DS
stays over 0.15 V (6 phi_t), as section 9 sized it. The block current at ss is over the bias's
45 nA budget, as the W = 0.42 design's was at tt (54.40 nA; signoff/pending, bias_budget). Not run
on this drawing: the other corners, the --schematic twins, bias_loop, bias_mismatch and the
oscillator's benches.

The figures and the table below, down to the area paragraph, are the record of the W = 0.42
drawing (its netlist, before section 9 of docs/notes/vccs_cap.md); they were not run again for
this drawing except where the paragraph above says so.

**Keyed (this session, 2026-12-25):** `layout = "build/layout/lahtik_bias.gds"` stands under
lahtik_bias in signoff/lahtik.toml, so every bench of the oscillator simulates the extracted leaf.
No bias bench names a device of the cell any more (the extracted netlist numbers its devices:
design failures 30): bias_char reads M4's V_DS as v(xb.d4) - v(xb.x) and takes V_DSsat from the EKV
law U_T (2 sqrt(IC + 1/4) + 3) (about 4 U_T here, 104 mV at 27 C) instead of the kit model's vdsat
(39.6 mV at tt, 27 C), so its margins read about 64 mV lower than the earlier records for the same
V_DS; bias_startup reads the kick on bench replicas of Mkh at the cell's nets dt and vbp, less a
twin with its gate off (the drain junction's leakage). On the way, every current of bias_startup
and bias_loop is now averaged by the trapezoidal rule: the probes' currents ring from one time
point to the next under the trapezoidal rule, up to +-99 % in the extracted leaf, and the means of
the points had read the enable run 0.7 % low (design failures 49). The slower start from enable
that the scratch runs below found on the extracted leaf was that ringing, not vz's wiring.

Extracted against schematic, the same benches, one run each (`signoff sim signoff/lahtik.toml
BENCH --corner C`, and the same with `--schematic`, 2026-12-25, in this order of corners: tt_27c_1v80,
ss_0c_1v50, ff_70c_1v95, ff_0c_1v50):

| figure | tt | ss | ff_70c_1v95 | ff_0c_1v50 |
|---|---|---|---|---|
| bias_startup.current_ratio | 1.00003 (1.00003) | 1.00029 (1.00024) | 1.00001 (1.00000) | 1.00001 (1.00001) |
| bias_startup.kick_na | 1.259e-5 (1.259e-5) | 1.024e-6 (1.029e-6) | 2.300e-4 (2.300e-4) | 3.157e-6 (3.157e-6) |
| bias_startup.settle_us_a / _b | 418 / 409.5 (409 / 402) | 473.5 / 458.5 (459 / 449.5) | 375.5 / 367 (368.5 / 363) | 369 / 354.5 (358.5 / 349.5) |
| bias_loop.margin_db | 5.8353 (5.8346) | 5.7953 (5.7948) | 5.9602 (5.9606) | 5.7570 (5.7566) |
| bias_char I_u, V_SD 0.9 V, 1.8 V (nA) | 16.685 (16.680) | 14.118 (14.113) | 19.910 (19.912) | 19.380 (19.376) |
| bias_char vz, 1.8 V (V) | 0.49726 (0.49725) | 0.55150 (0.55149) | 0.45154 (0.45152) | 0.43816 (0.43815) |
| bias_char block, 1.8 V (nA) | 54.40 (54.38) | 45.81 (45.80) | 65.04 (65.05) | 63.11 (63.09) |
| bias_char M4 V_DS, 1.5 / 1.8 / 1.95 V (mV) | 199.6 / 201.4 / 201.7 (same) | 183.5 / 185.9 / 186.2 (same) | 224.7 / 226.1 / 226.4 (same) | 186.6 / 188.6 / 188.9 (same) |
| bias_char M4 V_DS - V_DSsat at 0 / 27 / 70 C (mV) | 92.9 / 97.6 / 106.7 (same) | 89.1 / 94.4 / 104.3 (same) | 94.4 / 99.0 / 107.7 (same) | 92.1 / 97.0 / 106.0 (same) |
| bias_char dI_u/dvdd, V_SD fixed (%/V) | 0.339 (0.319) | 0.467 (0.443) | 0.247 (0.230) | 0.392 (0.374) |
| bias_char power-down (nA) | 0.041 (0.044) | 0.028 (0.032) | 0.076 (0.080) | 0.034 (0.037) |

The extracted figures are the schematic's to within 0.04 % (currents, vz, V_DS), 5e-5 in the
current ratio and 0.5 % in the kick. Three differ more. The settling from a start takes 4-15 us
(1-3 %) longer: the wiring's capacitance (vz 368 fF, vbp 192 fF, g3 126 fF) on nodes that small
currents charge. I_u's supply sensitivity at fixed V_SD is about 0.02 %/V
higher at every corner: I_u moves about 1.5 pA more from 1.5 to 1.95 V, the size of a junction's
leakage, and the power-down current, all junction leakage, is 2.5-4 pA lower; the extracted devices carry the drawn diffusions' areas and
perimeters, not the schematic's estimates; not traced further. At ss the extracted 0.467 %/V is
further over the bias's 0.4 %/V block figure (signoff/pending, bias_budget). bias_loop's loop gain
is that of its cut copy, made from the schematic (benches/bias_loop_cut.inc): with the key in, the
running cell whose operating point the cut copy must match is the extracted one, but the extracted
wiring is not in T(f). |T| is largest at DC (1 Hz) at every corner, with no peaking, so the
capacitance moves only its roll-off. A scratch cut of the extracted
netlist (the same rule, the diode's cells found by their drains on vbp; the tt run's run.sp with
that cut in place of the committed one) gave 5.8347 dB at tt, its -3 dB point at about 9 kHz
against about 10 kHz (the sweep's 20 points a decade). Cutting the extracted netlist in the bench
itself (a command bench on $SIGNOFF_NETLIST) is not done. The transient's reference now agrees
with the cut copy's operating point to 0.01 % (it read up to 1.95 % apart at ss, the R7 check's
limit being 2 %, before the trapezoidal means of design failures 49).

Mismatch (`signoff sim signoff/lahtik.toml bias_mismatch --corner tt_27c_1v80 --samples 200 -j 1`,
and with `--schematic`; each netlist draws its own devices' samples, so the two compare only as
statistics, each sigma +-5 %): sigma(V_x)/V_x 0.464 % extracted against 0.477 %, sigma(I_u)/I_u
2.04 % against 1.94 %, sigma(vz) 4.96 mV against 4.42 mV. With 40 samples the extracted read
0.527 % for V_x (the schematic 0.471 %, as recorded): sampling, as the 200 show. The vz and I_u
differences are within about 1.6 of their standard errors; not traced further.

The oscillator with the drawn bias (the key in, lahtik_cmst still schematic; 2026-12-25):
`signoff sim signoff/lahtik.toml trim --corner tt_27c_1v80` ends at code 10, 0.047 % (32.7525 kHz,
period 30.532 us; run D with the bias schematic: code 10, 0.052 %); `signoff sim signoff/lahtik.toml
startup --corner ss_0c_1v50` settles in period 12 at 405.6 us (run D: 12, 409.3 us). The planted
fault tests/faults/cut_startup.patch is now in the drawing too (Mks's gate on enb in both, and
`build = "make layout LEAVES=lahtik_bias"`): in `signoff run signoff/lahtik.toml --only faults -j 1`
the patched copy was drawn again, extracted with Mks's gate on enb, and bias_reaches_operating_point
failed at all four corners (current_ratio 7.4e-5 to 1.5e-4); the run's clean half, which runs the
whole specification on an unpatched copy, was stopped after 6 minutes (it is CI's work), so the
faults check itself did not finish here.

The record before the key (scratch runs of the earlier session, a copy of signoff/lahtik.toml with
the key and copies of the benches with the extracted device names X173 and X393): bias_char I_u
at fixed V_SD 16.685 nA (schematic 16.68), M4's V_DS - V_DSsat by the kit's vdsat 161.9 mV (161.9);
bias_startup current_ratio 0.9930 at tt, 0.99683 at ss, 1.00449 at ff_0c_1v50, 1.00559 at
ff_70c_1v95 and settle_us_b 520.5 us at tt: the point means of design failures 49.
Area: the four drawn leaves take 48,970 um2 (cap 18,211, bias 24,185, steer 5,858, buf 714)
against the whole oscillator's target of 0.04 mm2, before lahtik_vccs and lahtik_cmst. In
lahtik_bias the channels and spines take most of it, and band 1's lower row is as tall as M4
(26 um wide, 27.4 um tall) while its other cells are 6.4 um tall: about 3,000 um2 beside M4 is
empty. Not tried here: the native stacks two to a band (upper and lower row), M4 beside the
native stacks.
In the W = 0.84 drawing (22,538 um2) M4 is 9.4 um wide and 19.4 um tall, so about 2,000 um2
beside it is empty; the native stacks (180 um) overhang band 2's upper row by 6.2 um on each side,
which leaves about 1,100 um2 empty beside bands 1 and 2. Estimated and not drawn: two stacks a band (about 900 um2 less, but M1
alone in the middle band would stand about 2 um off M2's centroid, and a third stack split to
correct it costs the saving in tracks).
Picture: `docs/plots/lahtik_bias_layout.png` (the W = 0.84 drawing; `/opt/eda/bin/python3
tools/layout_png.py build/layout/lahtik_bias.gds docs/plots/lahtik_bias_layout.png`, 2026-12-25).

## lahtik_vccs
Drawn by the bands (four of them), with two additions to the script: a native stack may have no
dummy end fingers (`::nat_plain`, its strap `nat_strap`: s and d are its end pads), and `finish`
may name internal nets by a label that is not a port (`tag`). This drawing is of the W = 0.84
netlist (spice/lahtik_vccs.spice, attempt 3 of the process spread, docs/notes/vccs_cap.md section
9): M16 one string of 170 W = 0.84 L = 0.9 segments (drawn first at 180, then placed: design
failures 51), Mg's sink two nfet_01v8 1/10 in series. The area is the same at 170 and 180.
**10,369 um2** (96.3 x 107.7 um; `signoff run signoff/lahtik_vccs.toml -j 1`, figure
lahtik_vccs.area_um2, 2026-12-25), against 13,399 um2 (99.1 x 135.3 um) for the W = 0.42
drawing's eight stacks of two strings. Picture: `docs/plots/lahtik_vccs_layout.png`
(tools/layout_png.py from the built GDS).

Why the matching, from the circuit (spice/lahtik_vccs.spice, docs/notes/vccs_cap.md):
- **Mf against Mg** sets vg16 - b: b = -V_GS,f(I_f) and vg16 = vgx - V_GS,g, so a threshold
  difference between them goes one to one into M16's overdrive, and g16 moves about 0.5 % a mV of
  it (the lowered overdrive), so V_h and the frequency do too. Their area gives sigma of about 1 mV
  (vh_mismatch's table); a gradient across strings drawn apart would add a systematic offset of the
  same order that no trim of a single part tracks over temperature. **M13 is their replica**: the
  bottom of the swing is I2/g16 + V_GS13(I2) - V_GS,f(I_f), so M13 against Mf sets the level of vc
  (and with it the capacitor's window), and the native's threshold cancels only if they match.
  Drawn: the six W=6 strings (two a device, eight L=0.9 segments each on one diffusion) in a 2 x 3
  array, **f 13 g over g 13 f**, columns aligned: Mf's, Mg's and M13's centroids all sit at the
  array's centre, so a linear gradient in x or y cancels in both differences. A one-finger W=6
  native dummy (every terminal at vss) stands at each end of both rows, so every string has a
  native string's ring on both sides. (Unchanged from the W = 0.42 drawing.)
- **M16** (one string of 180 W=0.84 segments) sets g16, thus V_h. Its segment count is one number
  at the top of `draw_vccs` (`m16_segs`), because the frequency is placed by it after the drawing
  (160 to 180, a multiple of ten or not). The string is folded into the fewest stacks no wider than
  band 1's upper row (85.1 um: at most 68 segments a stack), so three for any count from 160 to 180,
  their counts differing by one at most (60 / 60 / 60 at 180; 55 / 55 / 55 at 165; 58 / 58 / 57 at
  173), each with a dummy finger at either end (tied as in lahtik_bias), all centred on one
  vertical line: band 3's upper and lower rows and band 4's lower row. The stacks are turned in
  turn (s on the left of the first, its joint to the second on the right of both, the second's
  joint to the third on the left of both), so each joint's lines stand at one end. One string has
  no partner to match: a linear gradient moves its segments about their mean, and g16 is the value
  at the stacks' centre; every active segment has poly on both sides.
- **Load mirror xla/xlb** (4/16): side by side in band 1's upper row; their mismatch enters the
  pair's shift as n*phi_t*dI/I. **The pair xma (std 32/8) and xmb (lvt 8/8)**: different devices
  that cannot be interleaved, so side by side in band 1's lower row with the same orientation
  (every device of a row is drawn the same way up): a gradient or an orientation-dependent implant
  shift reaches both alike. **The copies of vbp xif and xpt** (I_f and the tail, 3/20 each) side by
  side in band 1's upper row; the tail mirror xtt/xtd side by side.

Layout: band 1 holds the PMOS (xif xpt xla xlb xifc xip) over xma xmb xtt xtd xms xgs2 xgs (Mg's
sink, 1/10 each); xma is one W=32 finger as in the schematic (the kit bins on the finger's width),
34 um tall, so that row is mostly empty beside the short devices. Band 2 is the replica array, with
the switch, the inverter and the clamps after it in its lower row (the first drawing had them beside
xma in band 1: 112.8 um wide, 15,712 um2). M13's two strings stand in one column, so their s, vc and
ic lines share an x: the lower string's lines run on to the upper channel's tracks, and vc and ic
have one short track each and no spine. Bands 3-4 are M16 (the W = 0.42 drawing took four bands
for its eight stacks: 27.6 um of height less). The benches' internal nets are labelled on their
first track (b, d, vgx, td, s, p, da, gd, fc, enb, gsm), so the extracted netlist keeps those names
(xosc.xvccs.b ... in osc_fixture.inc, osc_settle.ctl, osc_state.py; xv.b in vh_mismatch and
vccs_drawn).

Checked (`signoff run signoff/lahtik_vccs.toml -j 1`, 2026-12-25, m16_segs 180; again at 170, the
product's, after the rows moved to its schematic figures: SIGNOFF PASS, V_h 94.59 mV schematic): **SIGNOFF PASS**.
DRC clean in Magic and the kit's KLayout deck, LVS matched in netgen (257 devices a side: M16's 180
and the replicas' 48 native segments as series chains; the dummies, all terminals on one net,
dropped), extracted with capacitance (668 fF of wiring in all, 909 fF in the W = 0.42 drawing:
vg16 170 fF (330), the poly between M16's 180 gates and their contact and the straps; b 64 (73),
vgx 78, td 55, d 56, s 32 (47), gd 37, vc 18.7, ic 5.1 fF). Row vccs_drawn (benches/vccs_drawn.sp,
the leaf alone, vz and vbp ideal at the W = 0.84 reference's tt values 0.38834 / 0.83491 V, vc on a
0.05 mV/us ramp, tt): V_h **101.369 mV** extracted against 101.382 mV on the schematic (row +-1 %),
vg16 - b **339.095 mV** against 339.084 mV (row +-1 mV). The planted fault
(`tests/faults/vccs_replica_string_slip.patch`, Mf's second string's drain on gd; its hunk moved to
today's lines) fails LVS. With m16_segs 165 and 173 (scratch draws, `make layout
LEAVES=lahtik_vccs`, `signoff run signoff/lahtik_vccs.toml --only drc -j 1`, 2026-12-25) the
leaf is DRC-clean in both decks and keeps its area (the stacks are narrower than band 1); LVS then
finds the count it was given (221 native segments at 173 against the netlist's 228), as it should
until spice/ is set to the same count.

In the loop (trim_range, nominal, 27 C, 1.8 V, `signoff sim build/scratch/vccsw_{drawn,sch}.toml
trim_range --corner C --samples 0 --at vdd=1.8 --at temp=27`, copies of signoff/lahtik.toml without
lahtik_bias's layout key (the W = 0.84 reference as schematic), the second without this leaf's too;
2026-12-25): the drawn leaf makes the loop slower, code 0 / 63 at tt 36.547 / 26.516 kHz against
38.117 / 27.251 (-4.12 / -2.70 %), at ss_0c_1v50 33.124 / 24.166 against 34.643 / 24.963 (-4.38 /
-3.19 %): about what the W = 0.42 drawing took (below), though this one has 27 % less wiring
capacitance and half of vg16's. ss's code 0 then falls under 34.9 kHz: the level (m16_segs, about
15 segments fewer) is to be set against the drawn leaf (design failures 51). Not run with this
drawing: trim, trim_range with mismatch, the other oscillator benches.

The W = 0.42 drawing, in the oscillator (`signoff sim signoff/lahtik.toml trim --corner
tt_27c_1v80`, 2026-12-25, the leaf's layout key in signoff/lahtik.toml, lahtik_steer and
lahtik_buf extracted as before): the search ended at **code 10, 0.131 %** from 32.768 kHz (32.811
kHz, period 30.478 us), against code 18 and 0.023 % with the schematic; the first drawing gave
code 3 (0.041 %). So that drawn leaf took 8 codes of the trim's range (about 4 % of frequency), on
top of what the capacitor's drawing will take (its C +15 %, above).
The period at code 32, from the first step of the trim search (scratch runs of the same deck,
tt, 27 C, 1.8 V, with the vccs subcircuit swapped): schematic 32.72 us; first drawing 34.72 us
(+6.1 %); the W = 0.42 drawing 34.03 us (+4.0 %). Of the first drawing's 6.1 %: the W=6 dummy end
fingers of the replica strings 2 points (each a 25 fF MOS capacitor on its string's end node, two
of them on ic; removed: the replicas now have no dummy fingers, their edges are the same for all
six strings), wiring 1.9 points (ic's then 29 fF among it), and 1.6 points that the extracted leaf
without any wiring or dummy still shows (33.24 us): the schematic's natives carry ad/as/pd/ps of
unshared diffusions (0.12 um2 / 1.42 um a side at W = 0.42, 1.74 / 12.58 at W = 6) while the stacks
share theirs (0.061 / 0.71, 0.87 / 6.29); the schematic with the drawn values (scratch) gave 33.25
us. That part is the schematic's to take up (its owner's file; spice/lahtik_vccs.spice is unchanged
here; its W = 0.84 segments still carry unshared values, 0.24 um2 / 2.26 um a side).

The W = 0.42 leaf alone on a faster ramp (vh_mismatch's 2 mV/us, the same deck as vccs_drawn
otherwise) showed why the row is taken on a slow one: M16's gate capacitance, driven by the ramp of
s, outran Mg's 0.65 nA sink and lifted vg16 by about 6 mV on the schematic (V_h 105.25 mV against
110.63 mV at DC), and the first drawing's wiring moved that by another 1 mV (104.31 mV). Not rerun
with the W = 0.84 leaf.

Area: this leaf 10,369 um2 (the leaves' sum and the whole's in the lahtik_osc section below are
those with the W = 0.42 drawing, 13,399 um2: lahtik_osc not drawn again here). In this leaf the channels and spines take about half;
band 1's lower row beside xma (about 2,000 um2) is empty. Not tried: xma drawn turned (the script
places devices upright only), M16's stacks in that empty corner beside xma (they would need lines
of their own past band 1's short devices: not the bands' scheme).

## lahtik_cmst
Drawn by the bands of the other leaves (`draw_cmst` in the script, a block of its own), revision 2
of the comparator (40 devices, spice/lahtik_cmst.spice). Three bands, 96.0 x 76.7 um, **7,353.6
um2** (`signoff run signoff/lahtik_cmst.toml -j 1`, figure lahtik_cmst.area_um2, 2026-12-25).
Picture: `docs/plots/lahtik_cmst_layout.png`.

Why this drawing: the input's decision time goes as (C_ic*C_a*dV_a/(gm1*slope))^(1/3), and the
logic's edges as C*dV/I, so every fF of wiring on a, b, outi, out and ic is time
(docs/notes/cmst_buf.md, "Revision 2"); the previous drawing (a PMOS row of the whole leaf over
its NMOS row, 47 track slots between them, the nets of both rows joined by jumpers in a gap)
put 15.6 fF on a.

- **Band 1 holds every device of the decision and the logic**, left to right in the order of
  their nets, so that each of a, b, outi, out and ic reaches only across its own devices. Upper
  row (PMOS): the lvt cascodes of the unit copies D 1 2 D (the copies' drains p1 and ic on their
  inner side), the follower xfp, stage 1's load xp1s (its drain a next to xfp's gate), xfe,
  stage 2's xbpu and xp2s (their b pads facing), then stage 3 and 4 with the starve sources beside
  the devices they feed (xp3 xp3s xp3e xp4s xp4 xk1 xk1s). Lower row (NMOS): xicpd, the follower
  xfn right under xfp (the two followers on one vertical line, their ic and a lines the same
  length), xn1, xapd, stage 2's xn2 (a four devices, 8.6 um), the steering switches xs1a, xs1b
  and the dummy diode, then the logic's NMOS with their starve devices. Band 2 is the unit copies
  (below), band 3 the bias chain (vbc, ncb, enb).
- **Band 1's channels: the nets of both rows nearest the rows, the static nets in the middle.**
  a, b, ic, outi, out, p1 and fd have a track in each channel, in the slot next to its row (a
  with b and out in the upper channel's first slot, a with out in the lower channel's last), so
  each terminal's line is 1-2 um long; the two tracks of a net are joined by one metal2 jumper
  across the middle (`jumper`: at the x that adds the least track, 0.14 um clear of every other
  net's line and pad; a's stands under xp1s's long gate, on xn1's drain line, 5 um from ic's:
  stage 1 multiplies an a-ic capacitance, entry 38). The static nets (vdd, vss, vbp, vbc, pc1,
  pc2, en, enb, ncb) are crossed by nothing but these seven jumpers, and join the other bands by
  spines past the right end. The layout log prints the jumpers' x and the rows' distance
  (12.6 um between a's tracks).
- **Shared slots** (an extension of `tracks` and `finish`: "p|q" in a channel's list): nets
  whose spans along the row do not meet share a slot; `via2` records each net's own reach, and
  `finish` refuses two nets of a slot closer than 0.3 um (met3.2). Upper channel: a|b|out,
  ic|fd|outi, p1|p3|p4|k1; lower: p1|dm|n3a|n3|n4|k2, ic|outi, b|fd, a|out. The local nets of
  two neighbours (p3, p4, k1, n3, n3a, n4, k2, dm) so take no slot of their own.
- Band 2: the unit copies I1 and I2 (pfet_01v8 W=12 L=20) D 1 2 D with a tied-off 12/20 dummy
  at each end, as before; their drains pc1 and pc2 reach band 1's cascodes by spines.

Matching, and why (unchanged by the redraw):
- The thresholds are I1 + I2 and I2 (out falls when the current sunk from ic rises above I1 + I2,
  and rises when it falls below I2), so the ratio of the two cascoded unit copies from vbp sets the
  hysteresis, and the copies against lahtik_bias's diode and the VCCS's copies set both
  thresholds. Each copy is one W=12 finger as in the schematic: the kit's models bin on the
  finger's width, and two W=6 fingers carry 13 % more (entry 20; here the planted fault). Two
  one-finger devices cannot share a centroid in a row: D 1 2 D gives both the same neighbours and
  dummies, wiring of the same kind (pc1 and pc2 on neighbouring tracks and spines: DC nodes) and a
  pair symmetric about its centre; a linear gradient along the row cancels in I1 + I2 (the upper
  threshold, to first order) and moves I2 (the lower one) by half of the gradient across one
  pitch (22.0 um). The cascodes stand D 1 2 D the same (their mismatch is divided by the
  cascode's gain). Dummies have every terminal at vdd (netgen drops them).
- Internal nets are labelled on their first track (vbc, ncb, b, a, enb, cbm, pc1, pc2, p1, dm, fd,
  p3, p4, outi, n3, n3a, n4, k1, k2), so the extracted netlist keeps them (the oscillator's
  benches set and read xcmst.vbc, xcmst.ncb and xcmst.b).
- vg16 is a labelled metal3 pad of its own at the left edge, touching nothing: the schematic's port
  is not connected inside this revision either, so netgen matches two pins with no devices.

Checked (`signoff run signoff/lahtik_cmst.toml -j 1`, 2026-12-25): **SIGNOFF PASS**. DRC clean in
Magic and the kit's KLayout deck, LVS matched in netgen, extracted with capacitance; thresholds
(bench cmst_thresholds, tt) ith_hi 30.793 nA and ith_lo 15.268 nA extracted, against the
schematic's 30.757 / 15.291 nA (rows +-1 %); the planted fault (`tests/faults/cmst_unit_split_fingers.patch`,
I2 drawn as two W=6 fingers; remade for this drawing, the old one applied only with fuzz) fails
cmst_threshold_low at 17.32 nA; LVS matches it (the parallel fingers merge).

Extracted wiring (fF, all of each net's capacitance in the leaf's netlist), previous drawing ->
this one: **a 15.6 -> 7.75, b 16.2 -> 9.32, outi 18.4 -> 14.4, out 12.2 -> 6.72, ic 18.9 ->
9.68**, p1 26.8 -> 9.10, fd 18.5 -> 5.74; a-ic 1.98 -> 1.12 fF. enb rose 33.9 -> 54.5 fF (27.7 fF
of it to en: their tracks side by side in band 3 and their spines; static nets, moved only at
enable).

The comparator's edges with this wiring (`signoff sim build/scratch/lahtik_cmstkey.toml cmst_delay
--corner tt_27c_1v80`, a scratch copy of signoff/lahtik.toml with `layout =
"build/layout/lahtik_cmst.gds"` under lahtik_cmst, lahtik_buf extracted as in the configuration,
2026-12-25), against the schematic's 1.749 / 1.355 us (`signoff sim signoff/lahtik.toml
cmst_delay --corner tt_27c_1v80 --schematic`, docs/notes/cmst_buf.md):

| drawing | t_up (us) | t_down (us) | i_cmst (nA) |
|---|---|---|---|
| previous (one PMOS row over one NMOS row, 47 slots) | 3.114 | 2.961 | 81.2 |
| band 1, nets of both rows nearest the rows, jumpers across (this drawing) | **2.659** | **2.407** | 79.9 |
| this drawing without the extracted C of a, b, ic, outi, out, p1, fd (scratch) | 1.741 | 1.356 | 78.4 |

The rest of the extraction costs nothing: the remaining 0.9 / 1.05 us are these seven nets'
wiring, a's most (without a's 8 fF alone, in the second drawing: 1.889 / 1.891 us; its 1.4 fF to
ic alone cost 0.155 us of t_up, as much as its 3.5 fF to vss). The trim bench with the same
scratch configuration (`signoff sim build/scratch/lahtik_cmstkey.toml trim --corner tt_27c_1v80`,
2026-12-25) ends at **code 8, 0.255 %** from 32.768 kHz (the previous drawing: code 0, 3.25 % slow;
the schematic comparator, `signoff sim signoff/lahtik.toml trim --corner
tt_27c_1v80` the same day: code 30, 0.015 %). So the trim now has the drawn comparator in range
(its layout key could go into signoff/lahtik.toml; not done here, that file is the lead's), but
the drawn comparator still takes 22 codes, about 15 % of the period, against the schematic's.
Not tried: left spines for the cascodes' static nets (vbc, pc1, pc2) and a slot shared by two
static nets spined on opposite ends, which would take about five slots (3.5 um) off every
jumper; the logic's tall starve devices (xn4s, W=12) make band 1's lower row 13 um tall, which
costs area, not wiring.

## The native stacks: the way they are drawn
- A series stack of native segments (M1, M2, Mc4 in lahtik_bias; M16 in lahtik_vccs): the generator with nf = N draws N gates on one
  diffusion; left unconnected, its inner diffusion pads make a series chain, and Magic extracts N
  devices in series. A scratch cell of nf = 10 (nfet_03v3_nvt W 0.42 L 0.9, gate contacts on top,
  one metal1 strap over the ten gate pads, ports on the two end pads, ring tied on metal1) passed
  DRC (Magic and KLayout) and matched `lahtik_bias_nat10` in netgen (a scratch configuration of
  kind analog, an earlier session): 13.2 x 2.8 um, 37.5 um2 for ten segments, a finger pitch of
  1.19 um. In lahtik_bias the same cell, at W 0.84, runs to 150 fingers (180 um) with a dummy
  finger at each end (95 fingers, 113 um, in the W = 0.42 drawing). With diffcov 0 (no inner contacts) the chain is the same but the ends lose their
  contacts too.
- Not drawn yet: none of the leaves; lahtik_osc, the whole, is assembled from them (its section below).

## lahtik_osc: the whole, assembled from its leaves
`draw_osc` (layout/lahtik_layout.tcl) loads each drawn leaf's cell, reads its bounding box and its
ports (`port first`/`next`, `findlabel`), and places the six leaves in two rows about a channel of
metal3 lines, one a net. Each leaf port's own metal3 track runs on past its leaf's nearer side
edge to a via3 in the gap beside the leaf (a leaf's tracks each have a height of their own, so the
run crosses no other net's metal3), and a metal4 line runs from there into the channel onto its
net's line. The leaves use no metal above metal3, so the metal4 lines cross them freely; the
script refuses two metal4 lines closer than 0.7 um where their heights overlap. Ports of the top
(vdd, vss, en, trim0-trim5, clk) are labelled on their channel lines; the inner nets (vz, vbp, vc,
ic, vg16, out) carry labels, so the extracted netlist keeps their names. The generator's device
cells are written with each leaf (`writeall`), so that its .mag loads whole. No router: each net's
wiring is this one fixed pattern.

Placement, and why: the leaves' ports stand near their tops, so a leaf in the lower row (its top at
the channel) has metal4 lines a few um long, and a leaf in the upper row drawn upright would have
lines as long as its own height. The comparator's input ic and its output out slow the decision
and the logic with every fF (design failures 40, 45, 48; at ss, code 0, each fF on ic takes 0.18 %
off the frequency, vc's 0.02 % and out's 0.018 %: design failures 54), so the lower row holds
lahtik_vccs, lahtik_cmst, lahtik_buf and lahtik_steer in that order, with **lahtik_vccs and
lahtik_steer mirrored** (`osc_flip`: Magic's `sideways`, about the leaf's bounding box; their
ports read at llx + urx - x): vccs's ic port stands at its M13 array, 25 um from its left edge and
71 um below its top, and steer's out at its right end; mirrored, each faces the comparator or the
buffer across one gap. **lahtik_cmst and lahtik_cap are upside down** (`osc_invert`: `upsidedown`,
ports at lly + ury - y). **ic is a bridge** (`osc_bridge`): one metal4 line from a via3 on vccs's ic
port to one on cmst's, across the gap at one height, with no channel line; cmst, upside down, has
its ic port 61 um below its top and is dropped 9 um, so the two ports stand level (the lower row's
depth stays vccs's). out goes straight up (`osc_direct`): a via3 on the port's own track at its
label and a metal4 line to the channel, with no metal3 run to the leaf's side. The upper row holds
the capacitor, upside down so that vc's port faces the channel (upright, vc's metal4 line ran 176
um beside the capacitor's vdd, vss and trim lines), and the reference (static nets). In the
channel, out and clk stand apart from vc with the rails between them, vc has an empty slot either
side and out two; every channel line reaches only from its first via3 to its last.

Wiring of the whole on the period's nets (fF, the whole's extracted netlist, `signoff run
signoff/lahtik_osc.toml -j 1 --only pex`, 2026-12-25; each net's capacitance, its leaves' part
included):

| whole | ic | out | vc | vg16 | clk |
|---|---|---|---|---|---|
| previous leaf, leaves upright in the order vccs cmst steer buf | 71.8 | 74.0 | 472.9 | 339.5 | 57.4 |
| this leaf, the same draw_osc | 44.5 | 72.6 | 467.4 | - | - |
| this leaf, vccs and steer mirrored, vccs cmst buf steer, ic and out straight up | 29.7 | 56.1 | 436.5 | 358.1 | 40.9 |
| the same, C0 115 (the sum of the extracted netlist's capacitors on each net, `signoff extract signoff/lahtik_osc.toml lahtik_osc`, 2026-12-26; in brackets the top's own part: the whole's sum less the six leaves' own extractions) | 29.7 (15.0) | 56.1 (16.9) | 428.3 (84.0) | 193.6 (27.7) | 40.6 (23.3) |
| cap and cmst upside down, ic a metal4 bridge, slots beside vc, C0 112 (the same sum, 2026-12-26) | **19.5 (4.8)** | 61.9 (22.7) | **383.4 (42.0)** | 194.9 (29.0) | 40.5 (23.2) |

Of out's 56.1 fF about 29 fF are inside the leaves (the comparator's 6.7, the steering leaf's
14.6, the buffer's input 7.9 to its n1); vg16 (M16's gate, a DC node held by its replica) gains
19 fF, mostly 13.8 fF to vbp, its neighbour in the channel, whose line now runs beside it across
the mirrored vccs. The metal4 check (no two metal4 lines closer than 0.7 um where their heights
overlap) holds with the straight lines.

Checked (`signoff run signoff/lahtik_osc.toml -j 1`, 2026-12-25, this drawing): DRC clean in Magic
and the kit's KLayout deck, LVS of the flattened whole matched, extracted with capacitance, the
planted fault caught; area **146,020 um2** (155,970 with the first assembly; the comparator leaf is
96 um wide instead of 130); SIGNOFF OPEN on its one row: osc_drawn (the extracted
whole from enable, tt, code 17) reads **30.18 kHz** (mean of 4 whole periods after 480 us), against
27.32 kHz with the previous drawing of the comparator and the previous assembly, row 32.113-33.423
kHz: still 7.9 % slow at code 17. The row's code is the schematic's trim result; the whole
drawn needs a lower code (the trim bench with only the comparator, capacitor, vccs, steering leaf
and buffer extracted ends at code 8, above).

With every leaf keyed in signoff/lahtik.toml (W = 0.42 natives) the trim bench ends at code 8 and
the whole there reads **31.75 kHz**; with the W = 0.84 natives drawn again (lahtik_bias 22,538 um2,
lahtik_vccs 10,369 um2, M16 at 170 segments) the trim ends at code 24 (0.071 %) and the whole there
reads **31.75 kHz** again (`signoff run signoff/lahtik_osc.toml -j 1`, 2026-12-25: DRC, LVS,
extraction and the planted fault pass; area **133,540 um2**, the leaves 63,671 um2): the top's wiring
takes 3.2 % off, against the row's 2 %. With C0 at 115 cells (design failures 52) the leaves' tt
trim code was 31 and the whole there read 31.78 kHz (`signoff sim signoff/lahtik_osc.toml osc_drawn
--corner tt_27c_1v80`, 2026-12-25), and the whole's fastest code at ss fell short of its three
mismatch sigma (design failures 54). This drawing (the capacitor and the comparator upside down, ic
a metal4 bridge, slots beside vc; C0 at 112 cells): DRC clean in Magic and KLayout, LVS matched,
extracted, the planted fault caught (`signoff run signoff/lahtik_osc.toml --only drc,lvs,pex,faults
-j 1`, 2026-12-26; area **133,220 um2**); the leaves' tt trim code is 34 and the whole there reads
**32.40 kHz** (run N, the README's): the top's wiring takes 1.3 % off, inside the row's 2 %. The
trim search on the whole (drawn_freq_after_trim) and its range against 16 mismatch samples at ss's
code 0 and ff's code 63 (drawn_trim_covers_high / _low) are met (figures in the README).

The first assembly (leaves upright in the order vccs cmst steer buf, every port run to a side gap;
`signoff run signoff/lahtik_osc.toml -j 2`, 2026-12-25, the comparator's first cut): DRC clean in Magic and the kit's
KLayout deck, LVS of the flattened whole matched in netgen against spice/lahtik_osc.spice with the
leaves' schematics, extracted with capacitance; area 155,970 um2 (bounding box of the two rows, 2.3
times the leaves' own 69,290 um2: cap 16,838, bias 24,185, vccs 13,399, cmst 8,296, steer 5,858,
buf 714; the rows' heights differ, 185 um for
the capacitor against 39 um for the steering leaf; against the 0.04 mm2 target). The planted fault
(`tests/faults/osc_buf_input_on_clk.patch`, the buffer's input strapped to the clk line) fails LVS.
Extracted wiring of the whole on the nets that set the period: vc 473 fF, ic 72 fF, out 74 fF, vg16
340 fF. The row (bench osc_drawn: the extracted whole from enable at tt, code 17, mean of the whole
periods after 480 us): **23.38 kHz**, 28.6 % under 32.768 kHz (row 32.768 kHz +-2 %): not met. The
same with the channel's lines at 0.7 um and no slots: 22.35 kHz (ic 99 fF, out 91 fF); with the
capacitor and the vccs in the upper row and the comparator at the right end of the lower: 21.84
kHz (ic 126 fF, out 100 fF). The drawn comparator alone takes the loop 11.6 % slow (design failures 40),
the drawn vccs 4 % (design failures 34); the rest is the top's wiring on ic and out and on the
comparator's own nodes. The fix is the comparator's: stages that drive their wiring (its third
attempt at the tracking decision is recorded in docs/notes/cmst_buf.md). With revision 2 of the
comparator and its previous drawing the row read 27.32 kHz at code 17 (design failures 40).
