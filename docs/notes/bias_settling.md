# lahtik_bias: settling inside the oscillator

Problem (trim run of the whole oscillator, tt, 27 C, 1.8 V): first clk edge about 160 us after en,
then the reference overshoots (18.5 nA) and decays to 16.2 nA with a tail of about 70 us.

## What was found (scratch transients, tt unless said)

Scratch deck: the bias alone with stand-in loads (five 12/20 and two 12/10 pfet_01v8 gates, three
small ones on vbp, drains at 0.9 V; M16's 200 native segments in triode on vz), en at 20 us, 600 us.
It reproduces the oscillator: dead until about 125 us, then 18.2 nA peak, within 1 % at 339 us.

- While the loop is dead the start-up diode Mk charges y and, through Mn1, vz to about 0.65 V
  within a few us; vz then has no pull-down at all (Mn2 mirrors M3, which carries nothing while
  g3 = 0). When the loop wakes (about 125 us, once Mk has dragged the 10 pF of vbp down at the
  ~70 nA the natives take at y), vz is 150 mV high and Mn2's 2 nA brings it down: the overshoot.
- The tail is one mode of tau = 53 us (fits over 220-460 us of the probe current and of vz alike).
  It is set by the load on vbp, not vz: without the vz stand-in load it stays 53 us and
  settling takes 321 us; without the vbp loads the run settles in 149 us (tau about 16 us).
  So it is C_vbp * n * phi_t / (I4 * (1 - T0)) with T0 = 0.52 (margin 5.75 dB): closed-loop
  positive feedback doubles the open-loop time constant of the diode node.
- Approaching the operating point from below is much slower than from above: every kicker tried
  that pulled vbp down early (before Mk had charged vz) left vz and g3 low, and the reference crept
  up over 300-400 us (g3 has about 2 pF of M3/M4/Mn2 gate fed only by Mp3 at I_u/2; vz only by
  what Mpy has left over I2). See docs/failures.md, S2-S4.

## What changed (spice/lahtik_bias.spice)

- Mn2 W 0.5 -> 1 (L = 8): the level-shift current I3/4 -> I3/2 (about 2 -> 4 nA), so vz, left high
  by the start-up diode, comes down twice as fast and the reference lands without its overshoot.
- Mpy W 12 -> 13.5 (9/8 copy): grows the current into y by the 2 nA that Mn2 gained, so I2 (and with
  it the operating point) stays. Cost: about 1.8 nA of supply. y rises by about 22 mV (Mn1 at 4 nA),
  which also takes the start-up diode Mk further off at ff (0.35 -> 0.21 nA).
- benches/bias_loop_cut.inc regenerated (`python3 benches/loop_cut.py`); the hunk of
  tests/faults/cut_startup.patch moved from line 136 to 140 (its text is unchanged).
- New block bench (no row) `bias_settle` (benches/bias_settle.sp, .py, listed in signoff/lahtik.toml):
  the whole oscillator from en, 600 us; prints settle_us (en to the last time the probe current,
  averaged over a sliding window of one clk period, is outside 1 % of its end value; the window ends
  at the time reported, so the figure is conservative by up to one period), overshoot_pct,
  first_clk_us. The raw probe current is not usable without the window: the probe's gate-drain
  capacitance turns the steering's kicks on vbp into spikes of tens of % every period.

## Runs (signoff sim in a scratch copy of the project; schematic, no mismatch)

| bench, corner | before (first cut) | after |
|---|---|---|
| bias_settle tt_27c_1v80: settle_us | 413.9 | 301.6 |
| bias_settle tt: overshoot_pct | 15.1 | 4.0 |
| bias_settle tt: first_clk_us | 158.7 | 160.9 |
| bias_settle tt: end value, vz | 16.149 nA, 0.4964 V | 16.113 nA, 0.4979 V |
| bias_startup tt: current_ratio, kick_na | 0.99993, 1.74e-5 | 0.99993, 1.77e-5 |
| bias_startup ss_0c_1v50 | 1.00000, 6.4e-6 | 1.00000, 6.41e-6 |
| bias_startup ff_70c_1v95 | 1.0001, 0.35 | 0.99991, 0.209 |
| bias_loop margin_db tt / ss / ff | 5.75 / 5.85 / 9.58 | 5.77 / 5.84 / 8.10 |
| block alone, tt (run c of bias_startup, supply minus probe) | I_u 16.14 nA, vz 0.497 V, 40.8 nA | I_u 16.142 nA, vz 0.4984 V, 42.55 nA |
| block alone with stand-in loads, tt, en at 20 us: within 1 % | 339 us | 199 us, peak 16.17 nA (end 16.14) |
| bias_startup tt, run (b) alone (own gates only): within 1 % after en | | 160.6 us |

ff, 70 C, 1.95 V after the change: I_u 19.10 nA, vz 0.449 V (run c). The fault patch, applied to a
copy of this tree: bias_startup tt current_ratio 5.59e-5 (fails, as it must). Not run again at ss/ff.

## Unmet

1. The target (within 1 % by about 150 us after en at tt) is not met: 302 us. What is left is the
   dead time (first current at about 125-150 us), the time Mk takes to pull 10 pF of vbp down at
   the tens of nA the natives take at y. The tail itself (53 us) is the diode node's
   closed-loop pole and cannot move without more current in Mp0 or less loop gain.
2. ss_0c_1v50 and ff_70c_1v95 were not run in the oscillator (bias_settle). In the stand-in deck at
   ss the block with its loads was still dead 400 us after en (vbp still at 0.85 V, Mk carrying
   about 15 nA); the first cut behaves the same there (the change does not touch the start-up
   branch). At ss the 600 us bench would fail its own "settled" check.
3. Power-down current at ff was not rerun (bias_char not run). The change adds no path in power-down
   (Mn2 has g3 and vz both clamped to vss; Mpy's gate and source are both at vdd), but that is an
   argument, not a figure.
4. margin_db at ff fell from 9.58 to 8.10 dB (still above 3); not explained.
