# lahtik_steer, revision 2: sizing note

Findings answered: design review round 2, T6 (charge moved at the turnarounds, the sink's feed),
T7 (the sink's saturation at the bottom of the swing), first review R6 (supply in the current
ratios). Ports unchanged: `vdd vss en vbp out vc`.

## What the block must do

    out high (charge):    I_ch  = I1 + I2       = 2 I_u  into vc
    out low (discharge):  I_dis = K*I1 - I2     = 3 I_u  out of vc      (K = 4, K_I = 1)

with I_ch and I_dis each moving at most 0.2 %/V with vdd (mirrors bench), a step of vc at each
turnaround of at most 0.5 mV at 1.5 and 1.95 V (steer_step bench), and the K*I1 sink saturated for vc
down to 0.08 V at every corner. Budget 60 nA at tt.

## Mechanisms and their numbers

Kit numbers below are from scratch operating points and DC sweeps of the netlist with a stand-in
vbp (a 12/20 diode on an ideal 16 nA), plain ngspice on the combined models; the bench figures that
follow them are `signoff sim` runs.

**1. Cascoded copies.** I1, I2 and the sink's reference are the 12/20 unit (240 µm², σ_I about 1 %
in weak inversion) with a pfet_01v8_lvt W=4 L=1 cascode whose gate is vbp itself, the trick that
lahtik_bias already uses (Mcy, Mc3): the copy then sits at V_SD = V_SG(unit) − V_SG(lvt). At tt,
1.8 V the copy's drain is at 1.238 V, V_SD = 0.56 V (near the 0.5 V of the comparator's cascoded
copies, so the ratios between blocks hold), and the cascode keeps about 0.9 V of headroom at
1.5 V over vc ≤ 0.4 V. Authority: the copy's V_SD moves only by the cascode's drain swing over its
intrinsic gain; measured I_ch flat within 0.03 % over vc = 0.06–0.40 V (tt, 1.8 V: 30.906 to
30.890 nA). No bias branch, so no current and no second zero-current state. Spread: the cascode's
V_SG at ss, 0 °C is the largest (lvt |Vt| 0.74 V); the copy keeps V_SD ≥ 0.4 V there (bench).

**2. Nothing that sets a current ever stops.** The first cut stopped nothing either, but parked
the open sink at vdd (xsd) and I1's node at vss. Revision 2 steers I1 between vc and a dummy lvt
NMOS diode dm (W=4 L=1 at 16 nA: 0.313 / 0.335 / 0.291 V at tt / ss / ff, 27 °C, inside vc's
window), and the sink between vc and r, the source of a native follower whose gate is vc (one
nfet_03v3_nvt segment; at W=0.42 L=0.9 its V_GS at 64 nA was +10 mV at tt, 27 °C, about +100 mV
at ss, 0 °C and −63 mV at ff, 70 °C; W=0.5 centres that spread on 0, item 3). The sink's drain therefore never leaves vc's level by more than that, its
gate g sees no change of state, and the sink's current is drawn from vdd only through the follower
while vc charges.

*Why not stop the sink (the budget's way)?* Two scratch runs stopped it: by its drain (k open, the
first cut without xsd) and by its source (a series switch to vss). Either moved g by 24–69 mV at
every turnaround and bent the next ramp by tens of % (docs/failures.md, 11). Size did not help
(W/L 16/4, 8/8, 4/4, 2/2 all moved g by 9–34 mV): the charge the copies' gates hold changes with
their state, and g integrates K times that charge into vc whatever its capacitance. A sink that
never stops needs its current during the charge from somewhere: from vc (sources raised by K*I1:
6 units in all, about 96 nA) or from a replica node fed from vdd (K*I1 times the charge's share of
the period, about 0.6: about 37 nA). The second is the cheaper; it is what the first cut paid too,
but from a node at the replica's level instead of vdd.

**3. Charge moved at a turnaround.** Each switch on vc is W=0.42 (channel about 0.5–0.64 fF:
0.6–0.8 fC at 1.2 V of drive, 0.2–0.3 mV on 3.1 pF). xsa (I1 into vc, gate out) and xsk (the sink
onto vc, gate outb) are the same size, so at each turnaround the charge one takes from vc the other
gives back. xsr, which joins the sink to r, is W=0.42 L=0.15: its channel charge at turn-off lands
on k and is then drawn from vc (at W=0.84 L=0.5 it dipped k by 80 mV: docs/failures.md, 12). What
is left is C_k·(vc − r), k's capacitance (about 20 fF: four drains, overlaps, two switches) times
the follower's V_GS: with W=0.42 about 0.3 mV at tt, 0.87–0.95 mV at ss, 0 °C and 0.46–0.54 mV
at ff, 70 °C (steer_step, window 0.10–0.25 V). The follower's width sets where that spread is
centred: W=0.5 makes ss and ff about equal and opposite (scratch at 1.95 V: −0.39 and +0.52 mV;
bench figures in steer_figures.md). It does not depend on vdd (the follower's V_GS moves a few mV
over 1.5–1.95 V).

**4. The sink at the bottom of the swing.** Diode and sink copies: nfet_01v8 W=4 L=10 (40 µm²
each, σ_I about 1.5 % by the NMOS rule), weak inversion at 16 nA (tt, 27 °C: V_GS 0.458 V,
model V_th 0.527 V, V_DSsat 42 mV). In the kit's model a copy is saturated (V_DS > V_DSsat) for vc
down to 0.08 V, but weak inversion has no flat saturation: the reverse current goes as
exp(−V_DS/φt), 4.6 % of the forward at 80 mV and 27 °C, 6.6 % at 70 °C. DC sweep (tt, 1.8 V): the
discharge current is 42.1 nA at vc = 0.08 V, 43.1 at 0.10, 44.6 at 0.20, 45.3 at 0.30 V. No sizing
changes that by more than a few tenths of a % (W/L 4/10, 8/8, 16/4, 2/8, 4/20, 8/16, 16/16, 2/16
all gave 14.9 nA at 0.08 V against 15.6 nA at 0.2 V; scratch sweep), and a cascode needs more V_DS,
not less. It is the same at every vdd, so it does not enter the supply row; it enters the
temperature row through φt, about 1 % of I_dis between 0 and 70 °C at vc = 0.08 V. The bottom of
the swing is the VCCS's; at 0.12 V or higher the sink is within 2 % of its value at 0.2 V.

**5. The ramp's bend.** The discharge is 7–10 % steeper in its first 2 µs than 6–9 µs later
(steer_step, every corner). About 2–3 % is the sink's V_DS (item 4) as vc falls; the rest is g
following vc through the copies' gate-drain capacitance while g recovers slowly (its capacitance
against a diode of 16 nA: scratch, g falls 2.6 mV over a discharge at tt, 1.95 V). Both scale
with dvc/dt ∝ I/C, and neither depends on vdd; they move I_dis by a fixed few % (trimmed).

## Current

I1 + I2 + the sink's reference: 3 I_u (46.6 nA at tt) always; the follower: K*I1 while out is high
(about 0.59 of the period at K = 4, K_I = 1): about 37 nA. About 84 nA at tt, against the 60 nA
budget and the first cut's 97.3 nA. Inside 60 nA the sink must stop during the charge, and a sink
that stops moves its gate (item 2): the budget is not met, and the jitter lever "I_u raised about
1.4× by removing the sink's feed" is not available (the feed is 37 nA, not free). Meeting both needs
another current plan (for instance steering at half scale, I_ch = I_u, I_dis = 1.5 I_u: 48 nA, with C
halved and the charge term of the jitter up by √2), which is the lead's call since it moves C and
the shared numbers.

## Power-down

vbp at vdd (every copy off); vc, g, r, c1, c2, cr pulled to vss (each lvt cascode left at V_DS = 0:
an lvt device at V_GS = 0 with the supply across it leaks nA at ff, 70 °C, lahtik_bias B10); the
native follower's branch opened by a standard-Vt series switch (xfe, gate en); out held low by
lahtik_cmst, so xsr is open and xsk, xsb on (k and a at vc = vss).

## Benches

- `steer_step` (new): lahtik_bias, lahtik_steer, lahtik_cap at code 28, an ideal Schmitt at 0.10 and
  0.25 V; step of vc at each turnaround, the move of g, the discharge bend. Run:
  `signoff sim signoff/lahtik.toml steer_step --corner NAME --at vdd=1.5,1.95`.
- `mirrors` (extended): I_ch, I_dis, their ratio against vdd, each also against a cascoded unit probe
  (the steering block's own part), and I_dis at vc = 0.08 V against 0.2 V. Run:
  `signoff sim signoff/lahtik.toml mirrors --corner NAME`.

Figures: the tables in docs/notes/steer_figures.md (runs of this revision).
