# lahtik_bias: second cut (Revision 2: T4, T5, T8 and the fourth corner)

`spice/lahtik_bias.spice`, ports `vdd vss en vz vbp` (unchanged). Figures are from `signoff sim
signoff/lahtik.toml BENCH --corner C` in the branch's worktree (schematic), except where a scratch run
is named. Sections below "First cut" are the first cut's record.

## Sizing

**M4's headroom (T8, fourth corner).** M4 must stay saturated for any current the loop can carry,
or V_x need not be phi_t ln(J K0) and a second state satisfies the loop. The first cut set
d4 = vz - V_GS(Mc4) with an lvt Mc4: at ff, 0 C, 1.5 V vz is lowest (0.404 V, natives fastest) while
the lvt V_GS is not, so V_DS4 = 50 mV (2.1 phi_t) when running and 0.34 mV in the stuck state
(0.53 nA, vz 0.092 V; scratch transient of the first cut, failures B11). The cure is a cascode whose
V_GS tracks vz: a native stack on vz, so d4 = (vz - V_T,nat) - (V_GS,c4 - V_T,nat), a difference of
two overdrives of the same device. Kit numbers (scratch DC sweep of one 10-segment group, source at
0.25 V): at the gate voltages of the running state a group carries 105 nA (tt, 0.50 V), 53 nA (ff 0 C,
0.40 V), 60 nA (ss 0 C, 0.56 V), 170 nA (ff 70 C, 0.45 V); three groups in series at I4 put d4 at
0.25-0.30 V. Window: d4 > x + 4 phi_t (about 0.17 V) and d4 < vbp - 0.1 V, vbp being lowest at
1.5 V (0.48 V ss 0 C, 0.49 V ff 0 C). In weak inversion (low currents) d4 tends to
n phi_t ln(S_c4/S_nat), positive because Mc4 (30 segments) is far wider than the self-cascode (460),
so M4 keeps headroom as the loop starts. No current of its own.

**Mismatch of V_x (T4).** Measured split (bias_mismatch, tt, 40 samples, scratch cells): first cut
sigma(V_x) 0.916 mV on 68.6 mV (1.33 %); M3 area x6.25 alone: 0.464 mV; J mirror area x4 alone:
0.836 mV. So M3 is about 0.86 mV, the rest (J mirror, M4, copies) about 0.3-0.4 mV. Fix: M3 two 5/20
in series (S = 1/8, 200 um^2, about 0.25 mV): K0 = 26, V_x rises to 80 mV (M3 nears moderate
inversion; 12 mV rather than n phi_t ln 2); Mp0 four and Mp3 two 12/20 cells in series strings,
each cell's bulk at its source (same W/L, four times the area); Mn2 follows M3 (two 2.5/20). The
natives were re-ratioed to keep vz: M2 40 -> 37 groups (N1 stays 9): vz 0.497 V, I_u 16.7 nA (tt).
Kit limit: nfet_01v8 and pfet_01v8 are binned to L = 20 um, so longer devices are strings.

**Start-up (T5, speed with 15 pF on vbp).** The first cut's diode kick into y is bounded by what the
natives take at y (5-8 nA at ss), so 15 pF of copy gates need milliseconds (B12). The kick is now a
current from vbp to vss (Mkh, W=1 L=20, gate at the flag dt: about 0.24 uA at ss, 0 C, 1.5 V), and a
short PMOS copy Mbo pushes about 8x I3 into g3 (about 3 pF of gate, else fed by I3 alone). The flag:
Mpd (1.5/20, I4/8) pulls dt up, Mnd (2.5/20 copy of M3, about I3 = I4/2) pulls it down; at the
operating point Mnd sinks four times what Mpd sources and dt sits at a few mV, so the kick's series
switches are off. dt falls only once the NMOS side (g3, behind the slow c3 and g3 nodes) carries its
share of what the PMOS side carries: the two halves of the loop agree. Mlat latches dt low; en low
clears it (xcdt); at power-up 100 um^2 of PMOS gate (xcdc) carries dt up with the supply (B15).
Current at the operating point: Mpd's I4/8 (about 2 nA). Leftover of the kick: Mkh off behind two
switches: 1e-5 nA (tt) to 2.3e-4 nA (ff 70 C, 1.95 V).

What the flag does not do: it tests that the loop's halves agree, not the level of the current; a
stable low-current state would pass it. The low state is removed at its cause (M4's headroom), not
by the flag. Once dt has latched, a later collapse of the reference is not restarted until en falls.

## Native segment W = 1.26 um (process spread of the frequency, issue 7): recorded attempt, not merged

Built and measured on a branch; the netlist is kept as `docs/notes/lahtik_bias_w126_attempt1.spice`
and `spice/lahtik_bias.spice` keeps the W = 0.42 natives. Why it was not merged: lahtik_vccs and
lahtik_cap sizing note, section 8 ("Status").

The oscillator's untrimmed frequency spread 1.42 from ss to ff (run A) against a trim of about 1.39.
Split (f_split, 27 C, 1.8 V; lahtik_vccs and lahtik_cap sizing note, "Process spread of the ramps"):
C and V_h are flat over process, so f goes as I_u, and I_u moved 13.65 / 16.10 / 18.78 nA (ss / tt /
ff, 1.376) because M1 and M2 were W = 0.42 natives: the kit moves a native's width by -/+45 nm
(sw_activecd, both sides), 11 % of the 0.40 um effective width, and its length by 1.4 %; current at
a fixed overdrive moves 1.42 from ss to ff at W = 0.42, 1.18 at W = 1, 1.12 at W = 2 (scratch deck,
one segment). Change: every native of the block (M1, M2, Mc4) and the VCCS's M16 on one W = 1.26
L = 0.9 segment, W/L kept: M1 29 groups of ten (was 9 of W = 0.42), M2 119 (37), Mc4 9 (3); M1 and
M2 7 % longer than three times the old stacks, since a W = 1.26 segment carries 12 % more current a
square. Above W = 1 um the native's threshold no longer depends on W (vth 36 / 69 / 3 mV at tt / ss /
ff against 62 / 115 / 12 at W = 0.42) and its temperature law does not change (vth -1.0 mV/K at every
W), so vz still carries M16's threshold. Nothing else changed (M3/M4, the mirrors, the start-up, the
cascodes): the ports, the branch currents and V_x are the same.

f_split (27 C, 1.8 V, tt / ss / ff): I_u 16.14 / 15.15 / 17.18 nA (**1.134** from ss to ff, was 1.376);
vz 0.448 / 0.482 / 0.414 V (was 0.497 / 0.556 / 0.442: the wide segment's vth is 26 mV lower); the
reference's overdrive vz - vth 412 / 414 / 410 mV (was 435 / 441 / 430).

Costs: 1,570 native segments instead of 490 (1,780 um^2 of gate instead of 185), about 4 pF more on
vz, which only Mn2 (I3/2) pulls down. The reference settles more slowly and the power-up run at tt
crawls again (B14's symptom): bias_startup took about 21 minutes of wall time at tt and bias_loop 12.5
minutes (about 2 minutes before; 1-4 minutes at the other corners on a loaded machine): from
about 0.1 us into the power-up the steps fall to about 1 ns (scratch copy of the tt deck, 30 us in
150 s). Not diagnosed (failures, V10); the W = 1.26 segment sits in the kit's bin for W = 1-4 um.

| bench, figure (schematic) | limit | tt_27c_1v80 | ss_0c_1v50 | ff_70c_1v95 | ff_0c_1v50 |
|---|---|---|---|---|---|
| bias_startup.current_ratio | 0.99-1.01 | 1.00212 | 1.00024 | 1.00049 | 1.00006 |
| bias_startup.kick_na | max 1 | 1.26e-5 | 1.02e-6 | 2.30e-4 | 3.16e-6 |
| bias_startup.settle_us_a / _b (us) | (about 300) | 608.5 / 595 | 554.5 / 552.5 | 609 / 621.5 | 522 / 517 |
| (second cut, W = 0.42) | | 404 / 399 | 459 / 450 | 369 / 361 | 359 / 350 |
| bias_loop.margin_db | min 3 | 5.88 | 5.82 | 6.03 | 5.76 |
| (second cut) | | 5.83 | 5.79 | 5.96 | 5.76 |

bias_char (`signoff sim signoff/lahtik.toml bias_char --corner C`; supply sweep at the corner's
temperature, temperature sweep at the corner's supply):

| corner | dI_u/dvdd, V_SD fixed | M4 V_DS - V_DSsat at 1.5 V / at 0 C (mV) | vz (V) at 0 / 27 / 70 C | I_u (nA) at 0 / 27 / 70 C | block, 1.8 V | power-down |
|---|---|---|---|---|---|---|
| tt_27c_1v80 | 0.29 %/V (was 0.32) | 165 / 155 | 0.446 / 0.449 / 0.459 | 16.64 / 16.76 / 17.32 | 54.6 nA | 0.060 nA |
| ss_0c_1v50 | 0.67 %/V (was 0.44); 0.27 %/V settled | 155 / 155 | 0.479 / 0.482 / 0.492 | 15.17 / 15.30 / 15.86 | 50.7 nA | 0.036 nA |
| ff_70c_1v95 | 0.11 %/V (was 0.23) | 182 / 155 | 0.411 / 0.415 / 0.424 | 17.92 / 18.04 / 18.65 | 60.3 nA | 0.120 nA |
| ff_0c_1v50 | 0.32 %/V (was 0.37) | 153 / 153 | 0.410 / 0.414 / 0.424 | 17.17 / 17.34 / 18.01 | 57.7 nA | 0.055 nA |

bias_char's points are 600 us transients; at ss, 0 C the new reference is not settled by then (it
starts with the kick and settles in about 550 us): the same bench with 1500 us points (scratch copy,
only the transient's length changed) gives 15.588 / 15.603 / 15.607 nA at 1.5 / 1.8 / 1.95 V, **0.27 %/V**
(the block limit 0.4 %/V met; the second cut's 0.44 %/V was probably the same artefact in part). The
bench's points need about 1 ms now (not changed here: not this block's bench). I_u between the two
extreme corners as run (ff, 70 C, 1.95 V against ss, 0 C, 1.5 V): 18.65/15.17 = 1.23 (second cut
20.14/13.69 = 1.47).


## Native segment W = 0.84 um at 0.8 of the W/L (third attempt at the spread): in the product

Built and measured on a branch, then drawn again and merged (2026-12-25): spice/lahtik_bias.spice is
this netlist. Figures and cost: lahtik_vccs and lahtik_cap sizing note, section 9; the drawing:
docs/notes/layout.md, lahtik_bias. For this block: M1, M2 and Mc4 on a
W = 0.84 L = 0.9 segment (the kit's wide native bin: V_th 35 / 69 / 0.4 mV at tt / ss / ff, 27 C, the
W >= 1 um values; beta 1.08 from ss to ff on one segment against 1.41 at W = 0.42), M1 140 and M2 590
segments (0.8 of the second cut's W/L at twice the width; N1/N2 14/59), Mc4 60 (the same W/L), and K0
17.8 (M4 17.8/8) to hold I_u: 16.21 / 14.84 / 17.66 nA at tt / ss / ff, 27 C, 1.8 V (1.189 from ss to
ff; second cut 1.376), V_x 68 mV, vz 0.388 / 0.424 / 0.353 V, the overdrive at x 273 mV at every
corner (f_split). M4's V_DS 0.15-0.19 V over the four corners (second cut 0.18-0.23); bias_startup
met at ss_0c_1v50 and ff_0c_1v50 (0.9986, 1.0001), settling 40-80 us later (vz carries 1.8 pF of
native gate); the block's own benches run 57-81 % longer (790 native segments against 490).

## Runs (second cut, schematic)

| bench, figure | limit | tt_27c_1v80 | ss_0c_1v50 | ff_70c_1v95 | ff_0c_1v50 |
|---|---|---|---|---|---|
| bias_startup.current_ratio | 0.99-1.01 | 1.00031 | 1.00026 | 1.00001 | 1.00001 |
| bias_startup.kick_na | max 1 | 1.26e-5 | 1.02e-6 | 2.30e-4 | 3.16e-6 |
| bias_startup.settle_us_a (power-up, within 1 %) | (about 300) | 404 | 459 | 369 | 359 |
| bias_startup.settle_us_b (from en, within 1 %) | (about 300) | 399 | 450 | 361 | 350 |
| bias_loop.margin_db | min 3 | 5.83 | 5.79 | 5.96 | 5.76 |

bias_startup carries ten 12/20 gates (about 15 pF) on each vbp besides the block's own; probes'
drains at vss (B14). First cut at ff_0c_1v50: current_ratio 0.034.

bias_char (on-state start with the kick, 600 us a point), tt_27c_1v80:

| | 1.5 V | 1.8 V | 1.95 V |
|---|---|---|---|
| vz (V) | 0.4960 | 0.4973 | 0.4974 |
| I_u, V_SD 0.9 V fixed (nA) | 16.66 | 16.68 | 16.68 |
| M4 V_DS - V_DSsat (mV) | 160 | 162 | 162 |
| block current (nA) | 54.2 | 54.4 | 54.4 |

dI_u/dvdd at fixed V_SD: **0.32 %/V** (tt; limit 0.4; first cut 0.50). Through the uncascoded probe
into 0.9 V: 8.99 %/V (the probe's own Early effect). Temperature (1.8 V): vz 0.4931 / 0.4973 /
0.5077 V, I_u 16.63 / 16.68 / 17.09 nA, M4 margin 151 / 162 / 180 mV at 0 / 27 / 70 C. Power-down
0.044 nA (tt).

bias_char at the other corners (supply sweep at the corner's temperature; temperature sweep at the
corner's supply):

| corner | dI_u/dvdd, V_SD fixed | M4 V_DS - V_DSsat (mV), 1.5 / 1.8 / 1.95 V | at 0 / 27 / 70 C | vz (V) at 0 / 27 / 70 C | I_u (nA) at 0 / 27 / 70 C | block, 1.8 V | power-down |
|---|---|---|---|---|---|---|---|
| tt_27c_1v80 | 0.32 %/V | 160 / 162 / 162 | 151 / 162 / 180 | 0.493 / 0.497 / 0.508 | 16.63 / 16.68 / 17.09 | 54.4 nA | 0.044 nA |
| ff_70c_1v95 | 0.23 %/V (first cut 8.8) | 179 / 181 / 181 | 153 / 163 / 181 | 0.438 / 0.442 / 0.452 | 19.64 / 19.68 / 20.14 | 65.1 nA | 0.080 nA |
| ff_0c_1v50 | 0.37 %/V | 151 / 153 / 153 | 151 / 161 / 179 | 0.437 / 0.441 / 0.451 | 18.82 / 18.92 / 19.44 | 63.1 nA | 0.037 nA |
| ss_0c_1v50 | **0.44 %/V** (unmet; first cut 0.45) | 148 / 150 / 150 | 148 / 159 / 178 | 0.549 / 0.555 / 0.567 | 13.69 / 13.76 / 14.15 | 45.8 nA | 0.032 nA |

M4's margin is lowest at 0 C (about 150 mV, 6 phi_t above the model's V_DSsat); the first cut had
V_DS4 = 58 mV in all at ff, 0 C, 1.8 V. (Since 2026-12-25 bias_char reads M4's V_DS from the nets d4
and x and its V_DSsat from the EKV law, about 4 U_T, not the kit model's vdsat of about 1.5 U_T: the
same V_DS gives margins about 60 mV lower, 89-108 mV at the four corners; docs/notes/layout.md,
lahtik_bias.)

bias_mismatch, tt_27c_1v80, 40 samples (`signoff sim signoff/lahtik.toml bias_mismatch --corner
tt_27c_1v80 --samples 40`): sigma(V_x) 0.378 mV on a mean of 80.22 mV,
**sigma(V_x)/V_x = 0.47 %** (limit 0.5 %; first cut 1.33 %); sigma(I_u)/I_u 1.85 % (mean 16.26 nA, through
the 12/20 probe at V_SD 0.5 V, whose own mismatch is in it); sigma(vz) 4.2 mV. One transient of
300 us a sample, about 1 s of simulation each.

## Unmet or open (second cut)

1. Block current 54.4 nA at tt against the 45 nA budget (first cut 42.6 nA): not split yet. Suspects:
   Mpd (I4/8, about 2 nA) and the composite Mp0's current against a single 12/20 unit copy.
2. Start-up: within 1 % 350-460 us after en or power-up with 15 pF on vbp, against about 300 us.
   The wake is fast (the kick brings vbp down within about 30 us at ss); the tail is the diode
   node's closed-loop pole, tau = C_vbp n phi_t / (I4 (1 - T0)), about 100 us with about 25 pF.
   Levers: less loop gain T0, more current in Mp0, a kick that lands nearer the operating point.
3. The kick overshoots at tt and ff (the probe current peaks several tens of times its end value
   for some tens of us): Mkh is a plain long NMOS at V_GS = vdd.
4. bias_char at ss, 0 C: I_u at fixed V_SD moves 0.44 %/V (limit 0.4 %/V), about as in the first
   cut (0.45): the kick's leftover was not the cause at ss; I_u rises 0.42 nA from 1.5 to 1.8 V and
   0.004 nA above. Not yet traced (candidates: Mcy/Mc3 headroom at 1.5 V, ss, where vbp is 0.48 V).
5. Not run: bias_settle (the whole oscillator with the extra 15 pF), the fault at ss/ff, plots.
6. Node names inside lahtik_bias changed: see the hand-back list in the commit message.

# lahtik_bias: first cut (record)

Zero-Vt self-biased current source of Lahtik, `spice/lahtik_bias.spice`, ports `vdd vss en vz vbp`.
Every figure below was measured with the benches in `benches/`, run through
`signoff sim` with a scratch configuration of this block alone on the schematic (no layout, no mismatch).

## What was built

- **Self-cascode of natives**, one gate vz: M1 (triode, 90 segments, W/L 0.42/81) from s to x,
  M2 (saturated, 400 segments, 0.42/360) from x to y; every segment is M16's W=0.42 L=0.9
  nfet_03v3_nvt, so vz sets the same inversion level in M1/M2 and in the VCCS's M16.
- **PTAT pair** of standard NMOS in weak inversion: M3 (diode, 2/8, fed I_u/2 by Mp3) and M4
  (26/8, K0 = 13, source at x, drain to the PMOS diode): V_x = phi_t ln(J K0), measured x = 68.6 mV
  at tt. With one gate on M1/M2, V_x fixes the inversion level, so I goes as the native's specific
  current, mu Cox phi_t^2. M4 carries I_u from the diode Mp0 (12/20, like every unit copy).
- **Level shift**: Mn1 (standard NMOS diode, 4/2) from y to vz, fed ~2 nA by Mn2 (copy of M3):
  y = vz + 0.46 V (0.958 V at tt), so M2 has about 0.9 V of V_DS and saturates.
- **Cascodes** (added for supply rejection, failures.md entry 7): lvt PMOS Mcy, Mc3 on the copies
  into y and g3, gates at vbp (no bias branch); lvt NMOS Mc4 on M4, gate at vz (a gate: vz keeps
  no DC load).
- **Start-up**: Mk, an lvt NMOS diode from vbp into y through the switch Mks. It conducts only while
  y < vbp - V_T (zero-current state: y low, vbp at vdd) and its current is bounded by what the
  natives take at y, so it does not overshoot (an unbounded kicker made the loop relax: entry 3).
- **Power-down** (en low): Msw opens the native branch, Mks the start-up branch; vz, y, g3, cy, c3
  clamped to vss; vbp and d4 to vdd; x and s held through the natives from y. Every lvt cascode is
  left at V_DS = 0 (entry 10).

Block current at tt, 27 C, 1.8 V: **40.8 nA** (budget 45): Mp0 16.2 nA + Mpy 15.7 nA + Mp3 8.9 nA.

## Rows (bias_startup, bias_loop), schematic

| figure | limit | tt_27c_1v80 | ss_0c_1v50 | ff_70c_1v95 |
|---|---|---|---|---|
| bias_startup.current_ratio | 0.99 to 1.01 | 0.99993 | 1.00000 | 1.0001 |
| bias_startup.kick_na | max 1 nA | 1.7e-5 | 6.4e-6 | 0.35 |
| bias_loop.margin_db | min 3 dB | 5.75 | 5.85 | 9.58 |


- Start-up (docs/plots/bias_startup.png): from the supply ramp the reference is within 1 % after
  about 150 us (tt), 550 us (ss), 120 us (ff); from the en edge at 20 us, about 455 us at ss.
  The bench runs 1 ms with three copies of the block in one transient; one tt run took 15 s of wall
  time with the kit load (measured once, before the cascodes were added): the three transients
  together are within the ~10 s a transient aim only on average.
- Loop (docs/plots/bias_loop.png): |T| is largest at DC (-5.75 dB at tt) and falls from about
  10 kHz; no peaking anywhere up to 1 GHz. The operating point of the cut copy matched the transient's
  reference to 0.003 % or better at every corner.
- Planted fault `tests/faults/cut_startup.patch` (comments out Mks, the start-up branch's switch):
  current_ratio 5.6e-5 (tt), 4.3e-5 (ss), 9.9e-5 (ff): outside 0.99-1.01 at every corner
  (run on a patched copy of the project with signoff sim).

## Block bench bias_char (no row; on-state start, 600 us a point, gear integration)

I_u: the probe of osc_fixture.inc (12/20 copy into 0.9 V). "I_u, V_SD 0.9": a second probe held
at V_SD = 0.9 V, which removes the probe copy's own Early effect.

| tt | vz (V) | I_u (nA) | I_u, V_SD 0.9 (nA) | block (nA) |
|---|---|---|---|---|
| 0 C, 1.8 V | 0.488 | 15.78 | | |
| 27 C, 1.8 V | 0.497 | 16.14 | 16.14 | 40.76 |
| 70 C, 1.8 V | 0.511 | 16.73 | | |
| 27 C, 1.5 V | 0.496 | 15.70 | 16.11 | 40.64 |
| 27 C, 1.95 V | 0.497 | 16.36 | 16.15 | 40.79 |

dI_u/dvdd from 1.5 to 1.95 V (tt): **1.48 nA/V, 9.2 %/V** through the fixture's uncascoded probe;
**0.50 %/V** at fixed V_SD (the reference itself). ss, 0 C: 9.99 %/V and 0.45 %/V.
ff, 70 C: 16.5 %/V and 8.8 %/V (see doubts).

Other corners (corner's temperature, 1.8 V unless said): ss, 0 C: vz 0.563 V (1.5 V), I_u 13.88 nA
at 1.5 V, block 36.0 nA; ff, 70 C: vz 0.451 V, I_u 19.39 nA at 1.95 V, block 48.4 nA at 1.95 V.

**Power-down current** (en low, transient, mean of the last 5 %): 0.025 nA (tt), 0.020 nA (ss),
**0.056 nA at ff, 70 C, 1.95 V**.

## Unmet or doubtful

1. vz and I_u move with process: vz 0.563 V (ss, 0 C) and 0.451 V (ff, 70 C), outside 0.5 +- 0.05 V;
   I_u 13.9 nA (ss, 1.5 V) and 19.4 nA (ff, 1.95 V), outside 14-18 nA. The targets are met at tt only.
2. At ff, 70 C, I_u rises 3.7 % from 1.8 to 1.95 V (fixed-V_SD probe), flat from 1.5 to 1.8 V. Likely
   cause, not proven: the start-up diode's leftover (0.35 nA into y at 1.95 V, growing with vbp - y,
   i.e. with vdd). The same leftover is the thinnest margin of the rows (1 nA limit).
3. Start-up at ss takes about 0.55 ms with only the bias's own gates on vbp; in the oscillator vbp
   carries the steer and cmst copies too, so the top-level start-up will be slower.
4. bias_loop cuts a generated copy of the cell (benches/bias_loop_cut.inc, made by loop_cut.py; the
   post script refuses a stale copy). Once the cell is drawn, the cut copy is still the schematic.
5. The kick is read as Mk's drain current, `@m.xbX.xmk.msky130_fd_pr__nfet_01v8_lvt[id]`: that needs
   the schematic's device names (signoff renumbers devices in an extracted netlist).
6. The PTAT pair sets the current through V_x of about 70 mV; the current goes roughly as
   2 dV_x/V_x, so a 1.5 mV offset of M3/M4 (16 and 208 um^2) would move I_u by about 4 %. No mismatch
   was run. M3 is small (16 um^2) for that job.
7. Mks's reported drain current in the enable run at ff read 3 nA while Mk carried 0.02 nA
   (failures.md entry 4): not explained.
