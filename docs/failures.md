# Design failures met, with cause and fix

Each entry: what failed, in which run, its cause, and the fix (or that it is still open).

## 1. VCCS: Ic far above its range, M16 out of triode (issue 2, scratch DC sweep of lahtik_vccs, tt)
A wide native follower M13 (W=4 L=0.9) with a 60-segment M16 at vz = 0.5 V gave Ic = 69 nA at
vc = 0 and only 100 nA at vc = 0.1 V: the native's V_GS at 16-32 nA is about -0.1 V, so node s sat
0.1 V above vc, and M16 (pinch-off near 0.3 V at vz = 0.5 V) was near saturation over the swing.
Fix: M13 a 4-segment stack (W/L = 0.42/3.6), whose V_GS is +20 to +100 mV, and M16 200 segments
(W/L = 0.42/180): Ic = 16 nA at vc = 0.12 V and 32 nA at vc = 0.30 V at vz = 0.5 V (tt).

## 2. VCCS: the diode node of M14 lagged vc by several microseconds (issue 2, scratch oscillator runs with a stand-in bias, tt)
M14 and M15 (W=12 L=20 each, sized for sigma_I near 1 %) put about 4 pF on node d, against a
transconductance of Ic/(n*phi_t): a time constant of about 6 us at 20 nA. Ic lagged vc, and vc
overshot both thresholds (vc 0.04-0.39 V against 0.12-0.30 V from the DC sweep); the period at
code 32 was 41.3 us, of which about 12 us were delays. A smaller M14/M15 cut it (W=6: 34.5 us,
W=4: 32.2 us) but at the cost of matching (W=4: sigma of the copy ratio near 2.4 %).
Fix: no mirror at all. M13's drain is the pin ic and sinks Ic straight from the comparator's
input; the comparator sources its reference I2 + out*I1 from cascoded unit copies (its NMOS
mirrors went too). This removes the lag, one mismatch term of sensitivity 1 (the Ic copy) and the
comparator's two NMOS mirrors. Scratch run after the fix: vc 0.10-0.30 V, 29.4 us at code 32.

## 3. Comparator: the cascode bias latched off (issue 2, first oscillator run with the real comparator, tt)
vbc, the gate of the units' lvt cascodes, came from a copy of nd2, the diode fed through those
same cascodes. With en low vbc is pulled to vdd, so at en's rise the cascodes were off, nd2 had no
current and vbc stayed at vdd: a zero-current state of its own. The comparator's bench had not
shown it because its operating point came from `.op`, which found the live state. vc ramped to vdd
and clk never moved.
Fix: vbc from a separate uncascoded copy of vbp into its own diode (ncb).

## 4. Comparator: out chattered at the lower threshold with the real VCCS on ic (issue 2, scratch oscillator run, tt)
The stage-1/follower loop (stage 1's output a, the follower back to ic) rang across the dead zone
after the kick of the I1 switch, and out rose, fell and rose again within 0.8 us; with the bench's
ideal input (10 fF on ic) it had not. Fix: about 8 fF of lvt gate on a (W=1 L=1), which puts the
loop's unity gain below the follower's pole; no chatter in the scratch runs since.

## 5. Steering: the K*I1 sink coupled into its own gate at every closing (issue 2, scratch oscillator run, tt)
The sink, open during the charge phase, fell into triode with its drain at vss; at each closing
its channel charge moved the 16 nA, 1.6 pF diode node g by about 40 mV, which took about 3 us to
recover: the discharge ramp was curved (three times the current at its start).
Fix: while open, the sink is fed from vdd through a small PMOS switch (xsd), so it stays
saturated; the jump on g fell to 8 mV, recovered in about 2 us. Cost: about 40 nA of supply
current (K*I1 during the charge phase). A cascoded sink with a dummy path near vc's level is the
cheaper fix for the next issue.

## 6. Benches: the default reltol made the period 0.8 % short (issue 2, scratch oscillator runs, tt)
At reltol 1e-3 the period at code 32 was 29.13 us with 0.6 % spread from cycle to cycle (tmax
0.02 us); at reltol 1e-4 it is 29.36 us for tmax 0.02, 0.05 and 0.1 us alike, spread 0.15 %.
Fix: `.option reltol=1e-4` in the benches' fixture.

## 7. trim_range: the slowest code's window was too short at ss (CI run of issue 2, ss_0c_1v50, sample 37)
The code-63 window of 150 us held only 3 rising clk edges for a slow sample at ss (25.6 kHz mean,
39 us a period), fewer than the 4 the reference check needs, so that sample gave no figure and the
rows trim_covers_low/high were not measured at ss. Fix: the window runs to 420 us (200 us, five
periods at 25 kHz). Rerun: the `signoff sim` run at ss (40 samples) and the last CI run of issue 2 gave every sample a figure (ss: slowest 27.11 kHz at mean + 3 sigma, fastest 34.37 kHz at mean - 3 sigma).

## 8. Trim reach at ff falls short at 3 sigma (CI run of issue 2, trim_range, 40 samples a corner)
The frequency's mismatch sigma is about 2.3 % at every corner (tt 0.59 kHz at 28.5 kHz), so at ff the
slowest code's mean + 3 sigma is 33.10 kHz, above 32.768 kHz (trim_covers_low unmet at ff; the second
review's target, 31.5 kHz, is missed at ff as well). Open: split the sigma into its terms (unit copies,
the K*I1 sink's 4/10 NMOS copies, M13, the comparator's copies) and size the largest, or widen the
span; listed in signoff/pending.

## 9. trim_step read 0.925 % at ss (CI run of issue 2, ss_0c_1v50; again in a `signoff sim` run of this session)
The step 2-3, not a carry, read 0.925 % between neighbours of 0.66 and 0.57 %. The reference was
not the cause: its current, averaged over each period, held within 0.02 % through the schedule.
Cause: the measured run stepped at most 0.1 us, and about one period in twenty came out 0.5 %
short (its high phase 0.13-0.15 us short, at a steady threshold): at code 2 one such period in the
180 us window lowered the window's mean by about 0.1 %, and code 1's window had one too. The same
deck at 0.02 us (scratch runs, ss, codes 0-3, 1000 us) gave every period within 0.04 % of its
code's mean and steps of 0.70, 0.68 and 0.72 %. Fix: the measured run of trim_step steps at most
0.02 us. Seen on the way: the scratch runs read the kit without signoff's compatibility mode
(`hs a`), and there vz sat 1 mV lower and the period 0.5 % longer than in signoff's run of the same
deck; scratch figures are compared only with scratch figures.

## 10. Benches: every node written to the raw files, and CI ran out of disk (CI run of issue 2, second)
The second `.ci/run` stopped after 2190 s with "No space left on device" in the spec check. The
measurement decks listed their vectors with a control `save`, but `alterparam` and `reset` re-read
the deck and drop that list, so every run after the first reset wrote all 3205 vectors (device
internals too): 135-157 MB a raw file, about 300 MB a trim_range sample, 44 GB for the first CI run's
build folder. Shown on a three-line deck (a control `save`, `alterparam`, `reset`: 2, then 4
vectors; a `.save` card: 2 and 2). Fix: the seven decks that reset (cap_cv, startup, supply,
temp_drift, trim, trim_range, trim_step; temp_drift_k06 regenerated) list their vectors in a `.save`
card; a trim_range raw file is now about 0.7 MB.

## 11. Steering: a sink that stops moves its own gate (revision 2, scratch runs of lahtik_steer with an ideal Schmitt, tt, 1.5-1.95 V)
To drop the first cut's 40 nA feed (entry 5), the K*I1 sink was stopped during the charge: by a
source switch (five 16/4 copies, I1 never steered), then by a drain switch (four 4/10 copies, k left
to fall). Both moved the sink's gate g at every turnaround, by -69/+21 mV (source) and +34/-19 mV
(drain), and bent the following ramp (discharge slope -27.7 V/ms at its start against -15.4 V/ms
later); other sizes (16/4, 4/4, 2/2) moved g by 9-27 mV. Cause: the charge the copies' gates hold
changes with their state, and g, a 16 nA diode, gives K times that charge to vc before it recovers,
whatever its capacitance. Fix: the sink never stops; it is steered between vc and r, the source of a
native follower of vc, which feeds it while vc charges (K*I1 for about 0.59 of the period, about
37 nA at tt). g then moves under 1.6 mV at tt (steer_step). The steering block stays over its 60 nA
budget (docs/notes/steer.md, "Current").

## 12. Steering: the park switch's channel charge stepped vc (revision 2, steer_step and scratch, tt, 1.95 V)
With xsr (the sink's switch to r) at W=0.84 L=0.5, vc stepped down 0.5-1.2 mV at the top turnaround,
more at 1.95 than at 1.5 V. Cause: as out falls, xsr's channel charge (about 4 fC) lands on k and r
(k dipped from 225 to 144 mV), and xsk then refills k from vc. Fix: xsr W=0.42 L=0.15, xsk W=0.42
L=0.18 (the size of xsa, so that the charges the two switches on vc move at a turnaround cancel):
top step 0.00-0.09 mV at tt (scratch). Left: C_k*(vc - r), the follower's V_GS times about 20 fF,
0.87-0.95 mV at ss, 0 C (the native's V_GS at 64 nA is about +100 mV there) and 0.46-0.54 mV at
ff, 70 C (-63 mV). Second fix: the follower W=0.42 -> 0.5, which centres that spread: 0.55-0.59 mV at
ss, 0 C and 0.31-0.59 mV at ff, 70 C, 0.14-0.21 mV at tt (steer_step, window 0.12/0.29 V). Still open
at ss and ff, 70 C by about 0.1 mV: the native's V_GS spread (about 150 mV over the corners) times
C_k; a smaller C_k (shared drains of the sink copies in the layout) or a better replica is next.

## 13. steer_step read the ramp's bend as a step (revision 2, first runs of the bench, tt)
Lines fitted over 3-0.2 us before and 0.3-2.3 us after each edge gave a top step of 0.5-1.2 mV where
the waveform showed 0.26 mV in the first 20 ns: the discharge is 7 % steeper in its first 2 us
(docs/notes/steer.md, item 5), and the back-extrapolated line carries that. Fix: fits over 1-0.05 us
before and 0.05-0.5 us after the edge; the bend is printed as a figure of its own.

## 14. Block benches started the first cut's reference too briefly at ss (revision 2, mirrors and steer_step, ss_0c_1v50)
mirrors read "reference dead at 1.8 V" at ss (its first level ended at 300 us), and steer_step at
ss, 1.5 V read "reference not settled" after a 700 us run: the first cut's lahtik_bias wakes after
about 0.55 ms at ss (entry B2). Fix: mirrors' first level runs to 800 us, steer_step settles 1200 us.
The reference's wake-up itself is lahtik_bias's (architecture, Revision 2, "Start-up and settling").

# lahtik_bias (first cut; the block's own runs, docs/notes/bias.md)


## B1. First sizing: I_u 24 nA and vz 0.60 V instead of 16 nA and 0.5 V (scratch transient, tt)
With K0 = S4/S3 = 19 the reference ran at I_u = 24.3 nA, vz = 0.604 V, block about 60 nA.
Cause: the hand estimate took the native as weaker than it is; a 40-segment stack (W/L 0.42/36)
at V_G = 0.5 V already carries 207 nA saturated (tt), so the inversion level set by V_x was too high.
Fix: V_x lowered through K0: M4 W 38 -> 21 (I_u 14.8 nA, vz 0.480 V) -> 24 (K0 = 12):
I_u 16.8 nA, vz 0.509 V, block 43.1 nA.

## B2. Start-up too weak at ss (scratch transient, ss, 0 C, 1.5 V)
Mk as a W=0.42 L=2 (then W=2 L=1) nfet_01v8 diode from vbp into y: started in 200 us at tt but was
still below 3 nA after 600 us at ss. Cause: the kick into y is bounded by what M2 and Mn1 take at y,
and at vz near 0.33 V (ss, cold) the natives take only about 3 nA, which discharges the 6-7 pF of
PMOS gates on vbp slowly. Fix: Mk an nfet_01v8_lvt W=4 L=0.5 (lower V_T, more current at the same
drive): ss now within 1 % after about 0.55 ms; what is left in Mk is 0.02 nA at ff, 70 C.
Open: 0.55 ms is with only the bias's own gates on vbp; the oscillator adds the steer and cmst
copies, so start-up from the top will be slower (the startup bench will show it).

## B3. Kicker from a dead-state detector made the loop relax (scratch transient, tt)
Tried: a starved inverter on y driving an NMOS that pulls vbp to vss with about a uA. It pushed vz to
1 V and y to vdd, then oscillated (supply current changing sign run to run). Cause: the kick turns the
mirror on hard, vz (about 1 pF of native gates) is then discharged only by Mn2's few nA, the natives
pull y low while vz stays high, the detector sees y low and kicks again. Fix: back to the
self-limiting diode kicker (entry 2), whose current is bounded by what the natives take at y.

## B4. The start-up current read in the series switch Mks gave 3 nA at ff (bias_startup, ff_70c_1v95)
Run (b) (enable edge) read 3.06 nA in Mks's [id] while Mk itself carried 0.02 nA; ks sat 14 uV below
y for the whole run, in runs (a) and (c) not. Cause: not found (Mk is the only device feeding ks).
Fix for the bench: kick_na reads Mk's own drain current. The planted fault therefore comments out
Mks (which opens the branch) and keeps Mk: a device that is gone cannot be saved, and the failed
`save` voids the run (an ngspice error is no catch).

## B5. Power-down current read as 10.7 nA at ff, and negative at tt (bias_char, trap integration)
The supply current of the power-down run jumped between about +510 and -510 nA from one time point
to the next; the mean over the tail was then -0.3 nA (tt) or -10.7 nA (ff). Cause: trapezoidal
ringing, not the circuit. Fix: bias_char runs with method=gear. Before the cause was found I had
moved the y and g3 clamps to vdd on a wrong diagnosis (gate-induced drain leakage of the copies);
that stalled the enable start at ss (entry 8) and was undone.

## B6. Nutmeg: loop variables (bias_char)
`option temp=$temp` in a foreach loop fails ("bad type given for option temp"), and
`write bias_char_v$supply.raw` reads a variable named `supply.raw`. Fix: the loops are unrolled.

## B7. Supply sensitivity of I_u: 3.9 nA/V, 23 %/V (bias_char, tt)
Cause, found by a scratch run at 1.5 and 1.95 V: the copies Mpy (into y) and Mp3 (into M3) moved
against the diode Mp0 with vdd - y and vdd - g3 (ratios 0.958 -> 0.994 and 0.560 -> 0.573), and M4,
whose drain was vbp, gains 5.6 % over 0.5 V of V_DS in the kit model (L=8 and L=16 alike, so not a
short-channel effect that length cures). Fix: lvt PMOS cascodes Mcy, Mc3 with their gates at vbp,
and an lvt NMOS cascode Mc4 on M4 with its gate at vz; K0 retrimmed (M4 W 24 -> 26). The diode's
current then moved 0.3 % from 1.5 to 1.95 V (scratch run). What bias_char reports for I_u now is
mostly the probe's own Early effect: the probe (the fixture's 12/20 copy into 0.9 V) is not
cascoded, and its V_SD moves with vdd; the oscillator's copies are cascoded where they set T.
bias_char now reads 9.2 %/V through the fixture's probe and 0.50 %/V through a probe held at
V_SD = 0.9 V (tt); 8.8 %/V at ff, 70 C for the latter (notes/bias.md, doubt 2).

## B8. Enable start stalled at ss with y clamped to vdd (bias_startup, ss_0c_1v50)
Run (b) stayed at vbp 0.71 V, vz 0.15 V, 0.16 nA for the whole 1 ms: current_ratio 0.0117.
Cause: the start-up diode Mk acts only while y is below vbp - V_T; with y held at vdd in power-down
it starts the enable run switched off, and y falls only through the natives. Fix: y (and g3) are
clamped to vss again; the cascode nodes cy and c3 are clamped to vdd, d4 to vss.

## B9. Start-up device not off enough at ff after lowering y (bias_startup, ff_70c_1v95)
With Mn1 W=8 L=1 (to give the cascode Mcy headroom) y fell to about 0.9 V and Mk kept 0.64 nA at
ff, 70 C, 1.95 V against the 1 nA row. Fix: Mn1 W=4 L=2 (y about 50 mV higher): 0.35 nA.
Still the thinnest margin of the block (about 3x); a standard-Vt Mk would give more, at the cost of
a slower start at ss (entry 2).

## B10. Power-down current 7.5 nA at ff, 70 C, 1.95 V (bias_char, gear)
With y and g3 clamped to vss and the cascode nodes cy, c3 to vdd, the low-Vt cascodes Mcy and Mc3
sat at V_GS = 0 with the whole supply across them and leaked 3.95 and 3.18 nA; the lvt NMOS cascode
Mc4 (gate vz = 0, d4 clamped to vss, drain vbp at vdd) leaked 0.32 nA (scratch run listing each
device's current). Fix: every lvt cascode is left at V_DS = 0 in power-down: cy and c3 clamped to
vss (with y and g3), d4 to vdd (with vbp). The same scratch run then gave 0.056 nA for the block.
(Entry 5's first guess, leakage of the wide copies, was wrong; the leak was in the cascodes.)

# lahtik_bias: settling inside the oscillator (docs/notes/bias_settling.md)

## S1. Reference overshoot of 15 % and a 55 us tail after start-up in the oscillator (bias_settle, tt)
With the oscillator's loads the reference woke at about 150 us, overshot to 18.5 nA and was not
within 1 % until 414 us after en. Cause: the start-up diode Mk charges vz through Mn1 to about 0.65 V
while the loop is still dead, and nothing pulls vz down until M3 conducts; then only Mn2, at 2 nA,
against about 1.5 pF of native gate. Fix: Mn2 W 0.5 -> 1 (4 nA), Mpy 12 -> 13.5 so that I2 stays:
overshoot 4 %, within 1 % at 302 us; operating point unchanged within 0.3 %. Open: the dead time.

## S2. Kicker gated by g3 held vbp on a slow ramp (scratch transient, stand-in loads, tt)
Tried: a pfet_01v8 (W=1 L=1) from vbp to vss with its gate at g3, on while vbp - g3 > |V_T|. It
pulled vbp to 0.94 V at once, but then held vbp at about g3 + |V_T| while g3 (about 2 pF of M3, M4
and Mn2 gate) charged from Mp3's 1-2 nA: 2.8 nA for 150 us, not settled at 600 us.
Cause: g3 is a slow node from below, and the kicker's floor followed it. Dropped.

## S3. Dead-state detector and kicker approached from below, slower than before (scratch, tt)
Tried: a 1.5/20 copy of vbp charging a node dd (clamped to vss in power-down), and a PMOS kicker with
its gate at dd from vbp to vss or into g3; the kick ends once the copy has charged dd. vbp reached
0.90-0.92 V within 20 us, but vz stayed at 0.23-0.3 V and the reference crept from 3-6 nA up to
16 nA over 300-500 us. Cause: the kick came before Mk had charged vz, and from below vz is charged
only by what Mpy has left over I2 (about 1 nA). Dropped.

## S4. Kicker sequenced after vz (series lvt NMOS with its gate at vz) still came from below (scratch, tt)
Same detector, the kicker (pfet_01v8, then pfet_01v8_lvt) in series with an lvt NMOS gated by vz so
that it starts once vz is up: within 1 % at 341 us (std) and 321 us (lvt) against 199 us without a
kicker. Cause: vz was only at 0.51 V when the kick started, g3 then charged slowly and the Mn2 pull
on vz took vz to 0.42-0.44 V: the approach was again from below. At ss the stand-in with the
first cut's start-up was still dead at 400 us (not improved here). Open.

# lahtik_bias, second cut (docs/notes/bias.md, "Second cut")

## B11. Second stable state at ff, 0 C, 1.5 V: 0.53 nA instead of 15.7 nA (bias_startup, ff_0c_1v50)
Power-up and enable both settled at 0.53 nA (current_ratio 0.034, vz 0.092 V). The stuck state's
nodes (scratch transient of the first cut, ff_0c_1v50): vz 0.092 V, x 10.0 mV, d4 10.4 mV, so M4 had
V_DS = 0.34 mV (deep triode) and the lvt cascode Mc4 (gate vz, V_GS 0.08 V) set the current; the
start-up diode Mk was off (y 0.39 V above vbp - V_T). The running state there had V_DS4 = 50 mV
(2.1 phi_t). Cause: d4 = vz - V_GS(lvt), and an lvt V_GS does not follow the natives' vz, which is
lowest at ff and cold; once M4 leaves saturation, V_x no longer has to be phi_t ln(J K0) and a
low-current state satisfies the loop. Fix: Mc4 is a native stack (30 segments) with its gate at vz,
so d4 = vz - V_GS(native) is a difference of two natives' overdrives: 0.26-0.30 V at the four
corners (V_DS4 0.18-0.23 V). bias_startup ff_0c_1v50 then gave current_ratio 1.00003 with the
first cut's start-up (scratch copy), 1.00001 with the second cut's.

## B12. Start-up with 15 pF on vbp: the first cut's diode kick took milliseconds at ss (scratch bias_startup with ten 12/20 loads, ss_0c_1v50)
With the oscillator's copy gates modelled as ten 12/20 gates on vbp, the diode kicker Mk (into y,
bounded by what the natives take there, 5-8 nA at ss) had moved vbp from 1.5 to 0.6 V after 1 ms;
the enable run ended at 1.55 nA (current_ratio 0.11). Also, g3 (about 3 pF of M3, M4, Mn2 gate
after the mismatch fix) was still at 0 V 150 us after vbp had been kicked down: it is charged by
I3 alone. Fix: a kick Mkh of a few hundred nA from vbp to vss and a copy Mbo of the PMOS side's
current into g3, both on while the flag dt is high; dt falls when Mnd (copy of M3) outruns Mpd (copy
of vbp), and is latched. ss: reached and within 1 % 452 us after en (was: dead after 1 ms).

## B13. W=0.42 L=20 nfet_01v8 gave NaN at zero bias (scratch bias_startup, ss_0c_1v50)
The power-up run (all nodes at 0 V) stopped with "Transient op failed, timestep too small", every
node voltage NaN. The kick device was nfet_01v8 W=0.42 L=20; W=1 L=20 runs. Fix: Mkh W=1 L=20.

## B14. The power-up run crawled at tt (scratch bias_startup, tt_27c_1v80: 0.5 us of transient in 50 s)
The probes' drains were held at 0.9 V while the supply ramps from 0 V, which forward-biases each
probe's drain junction (0.45 mA from the 0.9 V source at t = 0); with the native cascode Mc4 the
first microsecond took thousands of rejected steps. Fix: the probes of bias_startup and bias_loop
have their drains at vss (the ratio of the runs does not depend on it); the tt run then takes about
110 s.

## B15. A one-shot flag without a power-up default killed the power-up run (scratch bias_startup, ss_0c_1v50)
dt (high = kick) rose only to 0.35 V with the supply ramp: its only tie to vdd was a 4 um^2 PMOS gate,
against the kick device's 20 um^2 gate to vss. Fix: 100 um^2 of PMOS gate from dt to vdd (xcdc).
Earlier forms of the detector on the same runs: a replica of the diode kicker whose source sat at y
(dt could not fall below y, so the inverter read about 0.55 V); a sneak path vbp - Mk - switches -
replica - dt clamp (8 uA in power-down); an unlatched flag (the tt run did not finish).

## B16. bias_char's points started dead with the flag latched (bias_char, tt_27c_1v80)
With .ic vbp 0.85 V (and dt free, then dt = 0) the 1.5 V point fell to 0.144 nA and stayed: once dt is
low nothing restarts the kick, and the post script refused the run (R7). Fix for the bench: every
point starts with dt high, i.e. as a start-up with the kick. The circuit keeps the limitation: a
collapse of the reference after dt has latched is not restarted until en falls (notes/bias.md).

## B17. I_u at fixed V_SD still moves 0.44 %/V at ss, 0 C (bias_char, ss_0c_1v50; limit 0.4 %/V)
The kick is cut by two off switches (leftover 1e-6 nA at ss), so T5's suspect is not the cause
there; the rise is between 1.5 and 1.8 V (0.42 nA), flat above. Open: not traced.
# lahtik_vccs and lahtik_cap, Revision 2 (docs/notes/vccs_cap.md)

## V1. With V_h = 0.1 V the swing left the window at every corner (scratch study, bias live, tt/ss/ff)
M16 at vss and the first cut's M13: vc_lo = I2/g16 + V_GS13(I2) followed the native's threshold and
fell about 1 mV/K: bottom 0.10 V (tt, 0 C) to 0.035 V (tt, 70 C), top 0.26 V at ss, 0 C, and at
ff Ic was above I_u already at vc = 0.02 V (no lower turnaround). Cause: the follower's V_GS spans
0.11 V from ss, 0 C to ff, 70 C, as wide as the window. Fix: M16's source on b, a flipped follower
whose native Mf is a replica of M13 at I_u/4, and Mg (a third replica) lifting vg16 by b: bottom
0.081-0.102 V and top 0.181-0.214 V at every corner and 0-70 C (g16_temp).

## V2. DC sweeps with the self-biased reference in the deck took minutes a point (scratch study, tt)
Every point of `dc vc` went through gmin stepping: the reference (multiple states) was part of the
DC problem. Fix: no DC analysis; the bias runs live in a transient and vc is ramped at 1 mV/us
after it has settled (g16_temp, and R7 holds by construction).

## V3. First flipped-follower version overcompensated: f_r -27 % / +13 % at 0 / 70 C (scratch study2, tt)
V_h came out 152 mV instead of 0.1 V. Cause: Mg's body effect (source near 0.45 V against Mf's
0.1 V) and M16's own (source at b) added about 0.06 V to the intended 0.10 V shift, so M16 sat at
an effective shift of about 0.17 V, past the flat point. Fix: the pair's lvt device at a quarter
of the std device's W/L (-n*phi_t*ln 4) and Mg at an eighth of Mf's current, then M16 lengthened
to 110 segments (scratch study3, study4: five variants at tt, ss, ff, ff_0c_1v50).

## V4. sigma of V_h 2.5 % from the VCCS alone (vh_mismatch, tt, 40 samples) - partly fixed
2.69 mV on 107 mV; vg16 sigma 2.9 mV. Cause: the lowered overdrive raises g16's sensitivity to
every offset in its gate path (the std/lvt pair at 64 and 16 um^2, the 2/8 PMOS mirror, Mg/Mf)
and to M16's own threshold (110 W=0.42 segments, about 2 mV). Fix, in three steps (vh_mismatch each):
the OTA's devices at four times the area, 2.63 mV; Mf, Mg and M13 at four times (two strings of
eight W=6 segments), 1.71 mV; M16 as two parallel strings of 220 segments, 1.00 mV (1.0 %).
Still above the "well under 1 %" wanted; the temperature law moved about a point with the larger
M16 (tt f_r 1.6 -> 2.4 %) and was not retuned.

## C1. Leakage into vc read 0.29-0.37 nA at every corner (cap_cv, code 0, first cut's ties)
Mostly the simulator: gmin (1e-12 S) across every junction gives about 1.8 pA a device at 1.8 V.
With gmin 1e-15 a pfet_01v8 tie 0.42/1 still leaked 1.2 pA at ss, 0 C and 0.8 pA at ff, 70 C
(0.42/4: 2.6 and 0.2 pA; the kit's model does not follow temperature as subthreshold does).
Fix: C0 cells without ties (never off), hvt ties (0.65-0.8 pA) on the units, the leakage run at
gmin 1e-15: 0.02-0.04 nA at every corner (limit 0.1 nA).

## C2. C-V flatness far from 1 %/V at 1.5 V (cap_cv, every corner) - open
(1/C)dC/dV_SG at the window's edges is 6-11 %/V at 1.5 V and 3-5 %/V at 1.95 V; C moves 3-4 %/V
between the supplies. Cause: the lvt channel is only 0.5-0.65 V above |V_t| at 1.5 V (ss, 0 C), and
the switches' n+ junctions at vc add about 2 %/V; removing the first cut's C0 ties (their p+
junctions offset part of it: 1.25 %/V against 3.6 %/V at ff, 1.95 V, vc = 0.07 V) made it worse.
Open: a p+/n-well junction at vc sized against the switches' junctions, or a switch with smaller
junctions; the 1 %/V target is not reachable by the lvt gate alone at 1.5 V.

## V5. temp_drift 3.26 % at tt after the mismatch resizing (temp_drift, tt_27c_1v80; 1.39 % before)
With M16 four times larger (440 segments) and the OTA and replicas four times larger, the ramps'
law moved toward under-compensation (g16_temp, tt: -0.2 / -2.4 % against -0.9 / -1.6 %), and the
first cut's comparator adds about +2.7 % at 0 C, so the oscillator reads +2.50 / -3.26 % at 0 / 70 C.
Cause: the law was set on the smaller M16 and not retuned (longer strings change M16's V_DS
share and body term). Open: retune Mg/Mf's current ratio (8 -> about 6), then temp_drift at every
corner, after the tracking comparator lands. Retuned to a sixth (built): ramps -0.8 / -1.9 % at tt,
temp_drift 3.14 % (+2.32 / -3.14 %): most of what is left at tt is the first cut's comparator and C.

V6-V10 are the first attempt at the process spread (W = 1.26 natives), built on a branch and recorded,
not merged (lahtik_vccs and lahtik_cap sizing note, section 8, "Status").

## V6. The untrimmed frequency spread 1.42 over process, wider than the trim (run A; f_split, 27 C, 1.8 V)
Run A (whole oscillator, code 0): 31.7 kHz at ss, 45.0 kHz at ff; the ramps alone 35.0 / 47.5 kHz
(f_split, 1.357), against a trim span of about 1.39 and a need of about 1.10. Cause (f_split's
split): C and V_h are flat over process (C 4.157 pF at every corner; V_h 1.014, since I_u/g16
cancels), so f_r goes as I_u, and I_u (1.376) and g16 (1.356) share the beta of the W = 0.42 native
segment, which spreads 1.42 from ss to ff: the kit moves a native's width by -/+45 nm (sw_activecd,
both sides), 11 % of a 0.40 um effective width, and its length by 1.4 %. The threshold levers
(std/lvt, Mg/Mf, M16's body at b) move the overdrive by 3-8 mV only, and moving it more breaks the
temperature law at ss and ff. Fix tried (attempt 1): the reference's natives and M16 on one W = 1.26 segment (beta
1.16 from ss to ff; same threshold as any native above 1 um), W/L kept: f_r ratio 1.071 (f_split),
temperature law re-set with Mg at I_u/20 (ramps within 1.9 % at every corner, g16_temp), sigma(V_h)
0.92 % (vh_mismatch). Cost: 1,080 more native segments, the reference about 100-170 us slower to
settle (bias_startup). The trim itself is not changed. Recorded, not merged: it doubles the
oscillator's computing time and the power-up crawls (V10); lahtik_vccs and lahtik_cap sizing note,
section 8, "Status".

## V7. M16 shortened to 36 groups (to bring V_h back to 113 mV) left the ramps under-compensated (g16_temp, scratch, four corners)
tt +0.24 / -2.13 %, ss +0.50 / -2.42 % at 0 / 70 C against -0.49 / -1.55 and -0.16 / -1.90 with 38
groups. Cause: M16's V_DS/2 and the body term along the string are part of its overdrive, so its
length is part of the temperature law, not only of V_h. Kept at 38 groups (V_h 118 mV at tt).

## V8. Block benches read a reference still moving after 400-600 us (f_split, g16_temp: ss, 0 C)
With the W = 1.26 natives vz carries about 4 pF more gate and is pulled down only by Mn2 (I3/2):
from the old guessed state (vz 0.58 V) vz still moved 1.3-2.8 mV in the 50 us before the ramp, and
0.5 mV at ss, 0 C after 600 us from a guess at tt's 0.45 V. Fix: the guess set to the new reference's
tt state and 1000 us of settling in both benches (0.5 mV check kept). The oscillator benches'
shared guess (osc_guess.ctl: vz 0.499 V) is the second cut's; it is not changed here (not this
block's file): the new values are in the hand-back.

## V9. signoff sim refused f_split's own temperature, and took "vdd=1.8,temp=27" as a sweep
A deck that sets `option temp=27` at a corner of another temperature is refused ("take out its own
temperature"); `--at vdd=1.8,temp=27` is a sweep of vdd. Fix: no temperature in the deck and
`--at vdd=1.8 --at temp=27` on the command line (trim_range too, at ss and ff).

## V10. The reference's power-up runs crawl at tt with the W = 1.26 natives (bias_startup, bias_loop, tt_27c_1v80) - open
bias_startup took about 21 minutes and bias_loop 12.5 minutes of wall time at tt (about 2 minutes
with the W = 0.42 natives; 1-4 minutes at ss, ff and ff_0c). A scratch copy of the tt deck cut to
30 us ran 150 s: from about 0.1 us into the supply ramp the time step falls to about 1 ns. Figures
are met (current_ratio 1.0021, margin 5.88 dB) but both benches break the 3-minute budget at tt.
Not diagnosed; leads: the kit's native bin for W = 1-4 um (where W = 1.26 falls) near zero supply,
or B14's mechanism (a junction forward-biased during the ramp) on the larger stacks.

V11-V17 are the third attempt at the process spread (every native on a W = 0.84 segment), built on a
branch and recorded, not merged (lahtik_vccs and lahtik_cap sizing note, section 9, "Status").

## V11. g16_temp could not read a W = 0.84 reference (g16_temp, all four corners, scratch variant of attempt 3)
At 70 C vz was still moving 0.6 mV over the 50 us before the ramp (400 us of settling from vz 0.58 V;
the reference settles at 0.39-0.43 V), and the first cut's VCCS, whose M16 has its gate at vz, no
longer reached 2 I_u on the ramp, which stopped the post. Cause: the bench's settle and guess were the
W = 0.42 reference's (V8 fixed f_split only). Fix: 1000 us from vz 0.47 V, and the first cut's figures
printed only where its Ic crosses both thresholds; main's netlists read +0.74 / -2.53 % at tt in the new
bench (+0.77 / -2.54 % before).

## V12. f_split failed on main's netlists: "no writable vector found" (f_split, tt_27c_1v80)
The save list named the first attempt's stacks (M16's group xm16a38, M1's xm1_29), which main's
netlists lack, and ngspice refused the write. A missing instance can also read 0 without a word: M16
of 18 groups gave its segment at b a vth of 0. Fix: M1's segment at x (xm1_1.xs1, in every stack) for
the reference's overdrive, and M16's segment at b read from xm16a22 (two strings of 22 groups) or
xm16a18 (one string of 18), the post taking xm16a22 where it exists.

## V13. M16 alone on W = 0.84 spread V_h 1.35 over process and broke the temperature law (f_split, g16_temp, scratch variant B1)
With the reference on W = 0.42: f_r ff/ss 1.021, but V_h 80 / 108 mV at ss / ff, the bottom of the
swing 0.071 V at ss, 0 C (the sink needs 0.08 V), and the ramps moved 5.7 / 6.7 / 4.0 / 3.6 % over
0-70 C at tt / ss / ff / ff_0c_1v50. Cause: the W = 0.84 segment's threshold is 27.6 / 45.9 / 11.5 mV
below the W = 0.42 one's, so M16's overdrive gains 46 mV at ss and 12 at ff: it cancels the beta spread
through g16 and moves the law's operating point by corner. Fix: the reference on the same segment.

## V14. Every native on W = 0.84 at the same W/L left ss's code 0 at 34.1 kHz (trim_range, ss_0c_1v50 at 27 C, 1.8 V, scratch variant A0c)
Ramps 1.138, loop 1.214, but ss's code 0 under the 34.9 kHz bound (ff's code 63 29.5 kHz, 1.4 kHz of
margin), and the reference needed 980 segments (1,249 in the oscillator). Cause: the level (V_h 108 mV
with I_u held at 16.1 nA by K0) sat low, and the same W/L at twice the width doubles the segments.
Fix: the reference at 0.8 of its W/L (K0 17.8) and M16 one string of 180 segments: ss 35.56 kHz, ff
30.36 kHz, 1,019 segments.

## V15. trim_range at ss 20-33 % slower with 4 % more native segments (trim_range, ss_0c_1v50 at 27 C, 1.8 V, main and attempt in turn) - open
49.0-52.6 s against 58.6-65.7 s a run (ff: 60.0 against 63.4 s). Cause (ngspice's rusage on a scratch
copy of the deck): the same load time an iteration, more iterations: the windows are fixed in time and
the oscillator at ss now runs 17 % faster, so each holds 17 % more edges; a settle repeated from the
settled state still took 25 % more, so the guessed state is not the cause. Open: it follows from
raising ss's frequency, which the rows need. Since then each measuring run's window ends where its own
periods do (benches/osc_window.ctl), so a faster oscillator simulates a shorter window.

## V16. The std/lvt pair's tail out of saturation at ff, 0 C, 1.5 V with the W = 0.84 reference (scratch operating point) - open
The tail node p sits at 27 mV (main 83 mV): vz is 0.354 V there and the std input device takes about
0.33 V. The tail (2/8, weak inversion) carries about 70 % of I_u/4; the law is little moved (the shift
is at equal current in both devices; g16_temp at ff_0c_1v50 -2.04 / +0.29 %), but the OTA has no
headroom there. Open: a wider std input device (lower V_GS) moves D and the law with it; not tried.

## V17. With the W = 0.84 natives the loop's mismatch spread at ff is 3.4 %, and trim_covers_low is missed (trim_range, ff_70c_1v95 at 27 C, 1.8 V, 40 samples) - open
Code 63: 30.51 kHz mean, sigma 1.03 kHz (3.36 %), mean + 3 sigma 33.59 kHz against 32.768; code 0
sigma 4.11 %. At ss the same netlists give 1.77 % (mean - 3 sigma 33.61 kHz, trim_covers_high met).
Not one outlier (2.98 % without the highest sample). Cause not found: candidates are the std/lvt pair's
tail with little headroom at ff (V16), and the reference's lower V_x (68 mV against 80: each mV of
M3/M4 offset moves I_u more). Main's netlists were not run in the same 40-sample bench (run D, extracted
VCCS: about 2.4 % at ff). Open: vh_mismatch and bias_mismatch at ff on this netlist, to split it.
With every leaf drawn and M16 at 170 segments (`signoff sim signoff/lahtik.toml trim_range --corner
ff_70c_1v95 --samples 40 -j 3`, 2026-12-25) the same bench read sigma 0.496 kHz on 29.47 kHz at code
63 (1.7 %), mean + 3 sigma 30.96 kHz: trim_covers_low met. Why the schematic leaves read twice the
sigma was not traced.

# Issue 7: benches, CI and layout

## 15. CI took 59 minutes against 30 (CI run of issue 2)
Cause: every oscillator bench settled the reference for 700 us before measuring, ran 260 us a
measurement, the start-up bench ran two 2.5 ms transients, and trim_step one of 3.15 ms at a
0.02 us step; trim_range's 120 runs were most of it. The oscillator simulates at about 0.12 to
0.2 s per microsecond of simulated time whatever tmax is (scratch runs, tt: 2870 points in 200 us,
about 9 ms a point; the timestep is set by the circuit's own edges, and KLU or gear did not help),
so the cost is the simulated time. Fix: one settling block (benches/osc_settle.ctl), one guessed
state (osc_guess.ctl), one trim-search step (trim_predict.ctl) and one .save card (osc_fixture.inc)
for every bench; settles of 100-200 us; windows of two to four whole periods; the start-up bench
runs once from enable (40 clk edges) against a short on-state run; trim_step runs only the codes
that bound a step. A `reltol` of 3e-4 made the periods scatter by 1 % (scratch run, tt) and stays
at 1e-4.

## 16. Short settles leave the first cut's reference drifting (this issue's scratch runs, tt)
After a 150 us settle from the guessed state, trim_step's code-0 periods rose 24.55 -> 24.63 us over
its window and the 0-1 step read 0.83 % (0.71 % in issue 2's CI after 700 us). Cause: the first cut's
reference settles with one slow mode of about 53 us (the copy gates on vbp against the loop's
positive feedback; docs/notes/bias_settling.md), so 150 us leaves about 6 % of the guess's error.
Fix: the bias of this issue settles faster (its note); the benches' settles are sized to it.

## 17. Layout: guard rings of different heights abutted, and a notch between via pads (lahtik_buf, signoff DRC)
Abutting the generator's devices by their boxes merged rings of different heights whose contacts
did not line up (licon.2, 4 places); a via2's metal3 pad wider than its 0.3 um track left notches
between neighbouring pads (met3.2, 36 places); a via2's metal2 pad of 0.38 um square came within
0.135 um of a neighbouring gate line (met2.2, 128 places); separate n-wells of the PMOS row stood
closer than 1.27 um (nwell.2a). Fix: columns 0.6 um apart with one n-well over the PMOS row,
tracks as wide as the pads (0.36 um), via2's metal2 extended along its line only.

## 18. Layout: a short device's gate via came within 0.115 um of its pads (lahtik_steer, signoff DRC)
The three devices under L = 0.45 um (xsa, xsk L=0.18, xsr L=0.15) failed met1.2 in 12 places
(KLayout) and 60 (Magic): the gate's via1 pad (0.32 um) overhung the source and drain pads' metal1,
0.115 um below it, and the drain's via, moved away from the gate on a 0.17 um metal1 stub, left a
notch against the pad's own 0.23 um metal1. Cause: at L = 0.15 the pads stand 0.44 um apart, too
close for two via1 side by side or for a line beside the gate's via. Fix: the drain's via 0.45 um
away from the gate on a stub as wide as the pad, both lines jogged to 0.4 um from the gate's
centre, the gate's via 0.05 um further from the diffusion.

## 19. Layout: Magic refused a second dummy at the first one's place (lahtik_steer, make layout)
"Can't place a cell on an exact copy of itself": every device was first placed at (0, 0) and then
moved, and the two identical dummies met there. Fix: each device is first placed near its own
centre.

## 20. Steering copies split into two W=6 fingers carried 13 % more current (steer_ratio, tt, extracted)
Drawn as D 1 2 r r 2 1 D with two W=6 L=20 fingers a copy, the leaf matched in LVS (parallel
fingers merge) but I_ch read 34.95 nA extracted against 30.90 nA on the schematic (the ratio the
same, 1.427). Cause: the kit's models bin on the finger's width; two W=6 fingers are not one W=12
device, and lahtik_bias's diode is one W=12 finger. Fix: each copy one W=12 finger, as in the
schematic, in the order D 1 r 2 D (a linear gradient cancels in I1 + I2, Ir their mean); the row
steer_charge_current holds I_ch to the schematic's +-1 %.

## 21. Capacitor array with a track a group: extracted C 21 % over, binary weights broken (cap_c, tt, extracted)
The first lahtik_cap joined each group's gate node on a metal3 track in every band where the group
had a cell, the tracks running the array's width to spines at the right. Extracted: 4.904 pF at
code 0 and 7.319 pF at code 63 against 4.039 and 5.809 pF (span 1.492 against 1.438). Cause:
metal3 tracks 0.34 um apart couple about 0.1 fF/um; a group's track was as long as the array
whatever the group's size (bit 0, one 27.5 fF cell, had 160 um of it), and g0's tracks alone
carried about 0.4 pF. Fix: self-contained cells (each cell's gate node its own: one metal2 line
from the capacitor's gate through its tie's drain to its switch's drain); only vc, the trim bits
and the rails on tracks, vc's with an empty slot either side. The schematic says the same, one
subcircuit per cell kind with m=.

## 22. m= on a subcircuit instance gave one cell (cap_c, tt, schematic)
With the schematic in cell subcircuits (xc0 ... lahtik_cap_c0 m=142) C read 0.0306 pF at code 0:
ngspice-45 multiplies an instance's m= into the devices of its subcircuit only where they carry an
m of their own, and the kit's devices are subcircuits themselves (scratch deck: m=3 gave one
device's capacitance, three with m=1 inside). Fix: every device inside a cell has m=1; netgen
expands the instance's m= as it flattens.

## 23. Extracted capacitor 17 % over the schematic at code 0 (cap_c, tt, extracted; open)
With self-contained cells, the tie beside the capacitor: 4.835 pF at code 0 and 6.795 pF at code 63
(schematic 4.039 and 5.809), a unit 31.1 fF against 28.1 fF. Cause: about 0.35 pF of wiring on vc
and 3.3 fF on each cell's gate node (the gate contact and its fringe to the source and drain metal,
which the device model does not hold, the line to the switch, the strap to the tie). Taking the
capacitor's source and drain to its ring on metal1 instead of metal2 lines beside the gate's line
gained 0.5 %; the tie moved under the capacitor, its drain on the gate's line (no strap, 3.7 um a
column against 6.1, area 26,963 -> 18,418 um2), gave 4.716 and 6.639 pF (+16.8 %, +14.3 %); tracks
that reach only as far as their own vias (entry 24) gave 4.656 and 6.576 pF (+15.3 %, +13.2 %), a
unit 30.5 fF, about 2.7 fF a cell. Not fixed here: C0 of about 122 cells gives back 4.04 pF at
code 0 (a trial at 121: 3.993 and 5.912 pF extracted, first step 0.76 %, span 1.48); that is the
capacitor's owner's choice, and the array follows by one number. With both leaves extracted at
C0 = 142 (a scratch copy of signoff/lahtik.toml with their layout keys, trim at tt, this session)
the search ends at code 0, 2.09 % slow (schematic: code 25, 0.063 %). The rows cap_c0 and cap_c63 hold the extracted C to this rise.

## 24. The drawn lahtik_steer slowed the oscillator by 18 % (trim bench at code 32, tt, both leaves extracted; scratch configuration)
With lahtik_cap and lahtik_steer extracted (a scratch copy of signoff/lahtik.toml with their layout
keys, `signoff sim ... trim --corner tt_27c_1v80`), the period at code 32 read 42.36 us against
31.61 us with both schematic, and 35.99 us with only the capacitor extracted: the steering leaf
added about 18 % though its DC currents were the schematic's to four digits (steer_ratio). Cause:
its tracks ran the leaf's whole width in the order the nets came: out carried 64 fF (30 fF of it to
outb, which swings the other way, so it counts twice), against a few fF of gates on the schematic,
and lahtik_cmst drives out from a stage starved to about 30 nA (about 1 us an edge for each 15 fF);
node a carried 66 fF against about 3 fF; vc lay next to outb (15 fF) and the sink's gate g took
14.6 fF from outb. Fix: each track reaches only from its first via to its last (a net's wiring
follows its own reach), out and outb next to their rows with a rail between them, vc apart with an
empty slot either side, the spines ordered vc, the rest, out, outb with empty slots: out 14.6 fF
(2.6 fF to outb), a 16.8 fF, vc 16 fF, g to outb under 1 fF. The period at code 32 then read
37.32 us (both extracted; out and outb still side by side at that run) and 36.71 us with out and
outb apart (+16.1 %): the capacitor alone accounts for about +14 % (its C at code 32, 5.63 against
4.94 pF), the steering leaf for the last 2-3 %.

## 25. Settles from the typical state left the reference 4 % off at 0 C and 1.3 % off at ss (temp_drift, supply, startup in run A; trim and trim_range scratch runs of this session)
Run A gave no figure for temp_drift at tt and ss, supply at ss and ff_0c_1v50, and the start-up
on-state run at ff: the reference had not settled after the 100 us settle. Every settling run
started from one guessed state, the end of a settle at tt, 27 C. Cause: the PMOS gate voltage vbp
that carries I_u to every copy moves about 50 mV from 27 to 0 C (vdd - vbp 0.965 V at 27 C, 1.017 V
at 0 C; osc_state at tt), so from the 27 C state the copies start at about 40 % of their current and
the reference creeps up from below for more than 300 us (scratch settle at tt, 0 C: 7.2 nA at the
start, 16.0 nA after 300 us); at ss, 27 C the reference still moved 1.6 % over the three periods
after a 100 us settle (trim, ss: 13.53 -> 13.75 nA). A longer settle only at the cost of CI time.
Fix: benches/osc_guess.ctl holds one state a process (tt, ss, ff) and temperature (0, 27, 70 C),
generated by tools/osc_guess.py from two 300 us settles of the osc_state bench each, and picked by
the run's process (the kit's vth0 shift, read in the fixture) and the settle's temperature; the
settling run itself runs at reltol 1e-3 (0.14 against 0.23 s of computing per simulated us).

## 26. The first period after each restart came out 1.3 % long (trim_range, tt, scratch runs of this session)
With the measured windows shortened to the periods right after a restart (.ic from a settling
run's end), the first period read 27.0 us against 26.65 us for the next three at code 0, and the
probe current 1.4 % low in it. Cause: the settling run's end state was taken at its last time
point, at whatever phase the oscillator was in, while every run restarts at vc = 0.12 V charging
with out high; M16's gate vg16, driven by a follower at I_u/24 and coupled to M16's channel, was
restarted 28 mV above its value at that phase (0.567 against 0.539 V) and took about two periods to
come back (vgx and d of the VCCS likewise). Fix: osc_settle.ctl feeds back the state at the
settling run's last rising crossing of vc through 0.12 V, the phase of the restart.

## 27. Settling runs at reltol 1e-3 settled to the wrong state (temp_drift, tt, scratch runs of this session)
To make the settling runs cheaper (0.14 against 0.23 s of computing per simulated us) they ran at
reltol 1e-3, the measured runs at 1e-4. At 0 and 70 C the measured periods then still drifted
0.75-0.8 % over three periods (29.73 -> 29.51 us at 0 C), the reference creeping up from 16.52 nA
with a time constant of about 65 us. Cause: at 1e-3 the oscillator's periods scatter by about 4 %
from cycle to cycle (osc_state at tt, 0 C: 28.66-30.97 us), and the kicks that each edge gives vbp
and vz average to a different state: the settled reference sat about 0.5 % off its state at 1e-4.
Fix: every run at 1e-4 again, settling runs included; the guessed states regenerated at 1e-4.

## 28. Restarts fell into the comparator's other state at random (temp_drift, supply, tt and ss, scratch runs of this session)
After a settling run, some measured runs began with a glitch: out fell 1.5 us after the restart,
vc was discharged to 0.088 V and the first periods came out 0.7, 0.2 and 0.07 % long (temp_drift at
tt: 31.91, 31.75, 31.70 us against 31.68 us), while the settling run itself, from the same
state, had none. Cause: every run restarts at vc = 0.12 V with out high, inside the hysteresis,
where the comparator has two DC solutions (b high with I1 into ic, or b low with I1 parked);
.ic held out but not the comparator's decision node b, so the operating point at t = 0 took either,
and out followed b at once. Fix: osc_fixture.inc holds b high with out (an .ic on the decision node
of lahtik_cmst, renamed with the comparator when it changes).

## 29. trim_step read 1.03 % at ss, and code 32 faster than code 31 (trim_step, ss_0c_1v50 at 27 C, 1.8 V, scratch run of this session)
With the codes switched inside one run and one whole period taken a code (85 us a code), the step
15-16 read 1.029 % and 31-32 came out reversed (-0.15 %), while two periods of code 15 differed
by 0.7 %. Cause: a trim group switched on while running dumps the charge of its cells' gates,
held at vdd by their ties while off, into vc: 16 cells of about 23 fF at 1.7 V are about 0.6 pC
against C*V_h of about 0.5 pC, so vc is thrown far below the window and the oscillator and the
nodes coupled to vc need several periods to recover; the static trim of the product never does
this. Fix: trim_step restarts a run for each code from the settling run's end state, where the
operating point solves the cells' gates with vc, and takes the whole period after the one that
holds the restart.

## 30. bias_char and bias_startup failed on the extracted lahtik_bias (bias_char, tt_27c_1v80, scratch configuration with the leaf's layout key) - mended
The run ended with "Error during 'write': no writable vector found" at every point, and no figure.
Cause: both benches save an operating-point vector of one device by its schematic name
(`@m.xb.xm4.msky130_fd_pr__nfet_01v8[vds]`, `[vdsat]`; `@m.xba.xmkh...[id]`); the extracted netlist
keeps the schematic's net names but numbers its devices (X0 ... X543: M4 is X173, Mkh X393), and
one missing vector in a `save` list makes ngspice write nothing. Fix: no bias bench names a device
of the cell. bias_char takes M4's V_DS as v(xb.d4) - v(xb.x) (both nets kept; the same figure as
[vds] to 0.01 mV) and its V_DSsat from the EKV law U_T (2 sqrt(IC + 1/4) + 3), about 4 U_T in weak
inversion, with IC from I_u and M4's specific current (2.7 uA, a scratch gm/I_D sweep of M4 in the
kit; benches/bias_char.py): the kit model's vdsat was 1.5 U_T, so the margins read about 64 mV
lower than before for the same V_DS. bias_startup reads the kick on bench replicas of Mkh (its
device and size, checked against the cell by the post script) at the cell's own dt and vbp, less a
twin with its gate off that carries the drain junction's leakage: the same figure as [id] at all
four corners (1.26e-5, 1.02e-6, 2.30e-4, 3.16e-6 nA). The planted fault cut_startup now patches the
drawing too (Mks's gate on enb in both, `build = "make layout LEAVES=lahtik_bias"`): a schematic-only
patch leaves the extracted leaf, which the benches simulate, as it was. lahtik_bias's layout key is
in signoff/lahtik.toml (docs/notes/layout.md, lahtik_bias).

## 31. The drawn bias's vz row was refused: its reason read "as above" (signoff validate, lahtik_bias_drawn)
signoff refused the configuration: "the row bias_drawn_vz leaves corners out, so it needs a
reason". Cause: a row measured at one corner needs its own reason, and "as above" was not taken as
one. Fix: the reason says why (vz is set by the natives' geometry; its corners are lahtik_bias's
rows in signoff/lahtik.toml).

## 32. trim_range gave no figure for 4 of its first ss samples: one clk edge at code 63 (CI run of commit 5d03ca2, ss_0c_1v50 at 27 C, 1.8 V)
With the code switched from 0 to 63 inside one run at 75 us, the window 75-185 us held a single
rising clk edge in samples 3, 8, 9 and 16 at ss. Cause: as in "trim_step read 1.03 % at ss", the 63
trim cells switched on while running dump their gates' charge into vc (about 2.3 pC against
C*V_h of about 0.5 pC), and the
period that holds the change stretched past the window; the extracted lahtik_steer had also made
the loop about 3 % slower. Fix: code 0 and code 63 each restart from the settling run's end state
(75 and 105 us), as trim_step does.

## 33. CI still over 30 minutes: the loop's cost is its device evaluations, and every cheaper setting moved the period (scratch runs of this session, tt, 27 C, 1.8 V)
Third attempt at the CI budget (the first cut's CI 59 minutes, the second session's cuts 49, run B
43.5). Measured on trim_range's nominal deck at tt (`signoff sim ... trim_range --corner
tt_27c_1v80 --samples 0`, 54 s alone on the machine: 280 us simulated) and on its 150-us settle
(tmax 0.1 us, eight variants side by side, `rusage all`): 6,783 circuit equations for 1,136
devices (the kit's models add their internal nodes), 4.7 Newton iterations an accepted time point,
a fifth to a third of the points rejected by truncation error, and 73 % of the time in loading the
devices (about 1.8 ms an iteration, alone). So the cost is the simulated time times the device count, as entry 15
found, and what was left to try was the settings and the windows:
- Options (time against the base's 37.3 s, the two first whole periods against 27.696 / 27.688 us):
  itl4 = 40 identical (no step fails on Newton); vntol 1e-5 -7 %, periods +0.03 / +0.05 %; abstol
  1e-11 -6 %; gmin 1e-11 -7 %, +0.62 / +0.16 %; chgtol 1e-13 -21 %, +0.21 / +0.27 %; trtol 20 -22 %,
  +1.00 / +0.33 %; gear +3 %; bypass = 1 (run alone afterwards, so its time is not comparable) moved the periods
  -0.20 / -0.09 %.
  None kept: each that saves time moves the period by more than the 0.03 % that two successive
  periods agree to.
- tmax 1 us in the measuring runs: 2,016 time points instead of 3,355 but the same time (56 against
  54 s: more iterations a point), and f 0.42 / 0.49 % high at codes 0 / 63. Not kept.
- Ending each run at the clk edge it needs (ngspice `stop when` breakpoints, resumed at each edge):
  50 against 54 s, but code 0 read 36.151 against 36.096 kHz (+0.15 %): the resume at the first
  edge perturbs the period that starts there. Not kept.
- Restarting in the discharge (vc falling through 0.15 V, out and b low) so that the first edge
  comes after 0.25 of a period instead of 0.85: windows of 50 and 65 us instead of 75 and 105, 48 s,
  but code 0 read 36.205 kHz (+0.30 %) and code 63 26.529 (-0.10 %) against the validated restart
  (entry 26). Not kept; the charging-phase restart stays.
- Kept: the drawn leaves' configurations run on one core each beside the oscillator's (Makefile,
  target signoff) instead of after it (lahtik_buf alone with -j 1: 24 s).
What is left is the loop's device count (about 980 native segments: M16's 440 and the reference's
490); fewer segments change the design (mismatch area, the reference's W/L), so ci_time stays in
the pending list with the final CI run's figure.
## 34. The drawn lahtik_vccs slowed the oscillator by 6.1 % (trim, tt_27c_1v80, the leaf's layout key in signoff/lahtik.toml; scratch runs of the same deck)
The first drawing, extracted in the oscillator, moved the trim code from 18 to 3 (0.041 %): the
period at code 32 read 34.72 us against 32.72 us with the schematic, though the leaf's own DC
figures were the schematic's (V_h and vg16 - b within 0.1 %). Cause, by swapping the vccs subcircuit
in copies of the deck (first step of the trim search, code 32): the replicas' W=6 dummy end fingers
(gate, source and drain on the string's end node) are 25 fF MOS capacitors, two of them on ic, the
comparator's input, and two each on s, b, d, vg16 and gd: 2 points (34.02 us without them); wiring
1.9 points (34.08 us without any wiring capacitance; ic then 29 fF, with a track in both of band 2's
channels and a spine); and 1.6 points that the leaf without wiring or dummies still shows (33.24
us): the schematic's natives carry ad/as/pd/ps of unshared diffusions, the stacks share theirs (the
schematic with the drawn values: 33.25 us). Fix: the replica strings have no dummy fingers (all six
alike, so their edges shift M13, Mf and Mg together); M13's two strings stand in one column and the
lower one's lines run on to the upper channel, so vc and ic have one short track and no spine (ic
5.1 fF). Period at code 32 34.03 us (+4.0 %); the trim search ends at code 10, 0.131 % (`signoff sim signoff/lahtik.toml trim --corner
tt_27c_1v80`; schematic: code 18, 0.023 %). Open: the 1.6 points of the junction
geometry (the schematic's values are its owner's to change), and about 2 points of wiring (vg16
carries 240 fF to vss, the poly of M16's 440 gates).

## 35. vccs_drawn on a 2 mV/us ramp judged the ramp, not the drawing (first runs of the bench, tt, schematic and extracted)
On vh_mismatch's ramp the extracted V_h read 104.31 mV against the schematic's 105.25 (-0.9 %,
inside a 1 % row by 0.1 mV), and a run ten times slower read 110.07 mV. Cause: M16's gate
capacitance, driven by the ramp of s, outruns Mg's 0.65 nA sink, so vg16 sits about 6 mV above its
DC value (g16 about 0.5 % a mV), and the wiring at vg16, s and b moves that lift. Fix: the row is
taken on a 0.05 mV/us ramp (V_h 110.51 mV on the schematic, within 0.3 % of DC); the lift itself is
the circuit's (it is in vh_mismatch too, and in the oscillator, whose ramps are faster).

## 36. vccs_drawn as a DC sweep took 375 s in signoff's run (signoff run signoff/lahtik_vccs.toml, tt)
The same deck and netlist ran in 5 s by hand; in signoff's run each of the 801 points started
gmin stepping. Fix: the slow ramp (6 s in signoff's run).

## 37. The first drawing of lahtik_vccs was 15,712 um2 (signoff run signoff/lahtik_vccs.toml)
xma, one W=32 finger as in the schematic, makes band 1's lower row 34 um tall, and the switch, the
inverter and the six clamps stood beside it, so the leaf was 112.8 um wide for a 78 um row of PMOS
above. Fix: those devices follow the replica array in band 2's lower row: 99.1 um wide, 13,399 um2.
The area beside xma (about 2,000 um2) is still empty.
## 38. Layout: the drawn comparator's thresholds read 31.97 / 14.40 nA against 30.76 / 15.28 nA (cmst_thresholds, tt, extracted, first drawings of lahtik_cmst)
LVS matched and the devices' sizes were the schematic's, yet on the coarse ramp (0.2 nA/us) out
fell 1.3 nA late and rose 0.9 nA late, and the bench's fine window (+-0.5 nA about the coarse
value) began past the threshold, so the fine run read the step. The same netlist without its
capacitors gave the schematic's figures. Cause: stage 1's output a carried 27-32 fF (its load
xp1s and xfe sat at the far end of the row from the ic side, so a's and fd's tracks ran the
leaf's width to their spines), and a crossed the followers' dead zone about 6 us late on the
coarse ramp. With those devices moved beside the ic side a carried 22.8 fF but 4.4 fF of it to
ic (its track next to ic's empty slot; the stage-1 loop multiplies an a-ic capacitance by its
gain), and the coarse threshold was still 1.3 nA late. Fix: a's and fd's devices beside the ic
side, a between static nets (a-ic 2.0 fF, a 17.5 fF in the final drawing); the bench's fine ramps
start 1.5 nA on the near side of the coarse value.
Extracted now 30.851 / 15.223 nA (+0.31 / -0.44 %).

## 39. cmst_thresholds read the upper threshold as the lower one on the schematic (tt, schematic)
With the fine window widened, one schematic run printed ith_lo_na = 30.757 (ratio 1.0000), and a
second run of the same deck with more vectors saved printed 15.293. Cause: at 0.01 nA/us out came
back up through vdd/2 for a moment right after its fall at the upper threshold (the decision is
marginal on so slow a ramp, and the two runs' time steps differed), and `rise=1 td=1u` took that
glitch. Fix: the lower threshold is looked for from the lower ramp's start (td = 64 us coarse,
216 us fine); the upper one is the first fall.

## 40. With the drawn lahtik_cmst the trim ends at code 0, 11.6 % slow (trim and cmst_delay, tt, scratch configuration with its layout key) - partly fixed (revision 2: entries 42-45)
With the extracted comparator (build/scratch copy of signoff/lahtik.toml with lahtik_cmst's layout
key, `signoff sim ... trim --corner tt_27c_1v80`) the trim ended at code 0, 18.8 % slow (first
drawing with spines, 8,632 um2) and 11.61 % slow with the final drawing (period 34.53 us at code 0,
39.94 us at code 32), against code 18 and 0.023 % on the schematic. The comparator's block bench
(cmst_delay, same key) reads t_up 3.16 us and t_down 3.53 us against 1.29 and 1.09 us on the
schematic, i_cmst 77.3 against 72.6 nA, and i_buf 17.6 against 6.0 nA (out's slow edges through the
buffer). Cause: the first cut's stages are starved (stage 1 about 11 nA with 8 fF of compensation
on a, stage 2 24 nA, the logic about 30 nA) and sized for gate loads of a few fF, while any drawing
puts 12-20 fF of wiring on each of a, b, outi and out (a channel track to each row and a line
across the channels). Without the extracted capacitance of a, b, outi, out, ic, p1 and fd (a scratch
copy of the extracted run) the delays are 1.22 / 1.17 us, so the rest of the extraction is not the
cause; a costs about 70 ns of t_up a fF. Layout attempts, each a drawing of this session: tracks
the leaf's width (b 45, outi 50, out 32 fF; b-outi 18.7 fF side by side), empty slots beside the
full-swing tracks (b 27, outi 25 fF), all the NMOS in one row with the logic beside the ic side
and a, b, outi, out joined by jumpers in a gap instead of spines past the right end (a 17.5, b
16.2, outi 18.4, out 12.2 fF): t_up 3.77 -> 3.16 us, t_down 4.45 -> 3.53 us. Not fixed: the
comparator's sizes must allow for its wiring (the schematic's owner's choice: stage 2 and the logic
faster, a's compensation counted with its wiring), and the schematic benches should carry an
estimate of it. lahtik_cmst's layout key stays out of signoff/lahtik.toml until then.
Revision 2 (docs/notes/cmst_buf.md, "Revision 2: stages sized for their wiring"): the logic
starved at hundreds of nA, no compensation capacitor, stage 1 at 13 nA. With it the trim (same
scratch configuration, tt) ends at code 0, 3.25 % slow (37.43 / 31.54 us at code 32 / 0), and the
whole drawn reads 27.32 kHz at code 17 (osc_drawn, row 32.113-33.423 kHz). Still open: entry 45.

## 41. The comparator's thresholds rows were refused: a reason read "as above" (signoff validate, lahtik_cmst)
The same slip as entry 31, on the second row of signoff/lahtik_cmst.toml. Fix: each row gives its
own reason.

## 42. Revision 2: the keeper held outi and out stuck low (scratch triangle of lahtik_cmst, tt, schematic)
With stages 3 and 4 starved by L = 0.5 devices, the keeper's sources scaled with them (1/1 from
vbp, 1.5/1 from ncb) held outi high and out low after the first decision: out fell once and never
rose (one fall, no rise, i_buf 0.7 nA). Cause: ncb is the weaker bias, so stage 3's NMOS path
(6/0.5 from ncb) did not overdrive a 1/1 PMOS keeper source from vbp. Fix: keeper sources 1/8
(vbp) and 1.5/4 (ncb), about a tenth of stage 3.

## 43. Revision 2: a native deficit follower stopped the comparator at ff, 70 C (scratch triangle, ff_70c_1v95)
An nfet_03v3_nvt follower (0.42/0.9) in place of the lvt NMOS follower narrows the dead zone
(a's high level ic + 0.1 V instead of ic + 0.3-0.45 V): t_down 0.49 us against 1.33 us at tt on the
scratch triangle with the whole's loads. At ff, 70 C, 1.95 V out never switched. Cause: the native
conducts at V_GS = -0.35 V (a held at ic less the PMOS follower's V_SG), so it sourced nA into
ic in the excess state and moved both thresholds out of the ramp. Fix: the lvt follower stays.

## 44. Revision 2: a common-gate device before the comparison node gained little (scratch triangle, tt, the whole's loads)
A common-gate NMOS (2/1) between the port ic and an inner node icx takes the port's 91 fF off the
node that integrates the ramp (the cascode's lag is C*n*U_T/Ic = 0.1-0.25 us). t_up fell by
0.5 us in the whole, t_down by 0.05 us. With its gate from a replica diode stacked on ncb the port
stays at 0.44 V, but the device's V_DS is then 0.04 V (triode); with its gate at 0.75-0.8 V the
port drops to 0.27-0.30 V, a new operating point for the VCCS's M13. Cause: the integrating node
keeps 20 fF of its own, and the input's time goes as the cube root of C_ic. Not built.

## 45. Revision 2: the drawn leaf still 78 % / 119 % slower than its schematic (cmst_delay, tt, schematic and extracted) - open
With the whole's 72 / 74 fF on ic / out on the bench, the schematic reads t_up 1.75 us and t_down
1.36 us, the extracted leaf 3.11 / 2.96 us (aim: within about 10 %). Cause: (1) the input: its
time goes as (C_ic*C_a)^(1/3), and the drawing multiplies C_ic*C_a by about 6 (a 4 -> 19.6 fF,
ic 87 -> 106 fF): 1.4 -> 2.8 us to a's crossing; (2) stage 2: b's 16 fF of wiring on its 24 nA
load adds 0.6 us to t_down. Not fixed: a's and b's wiring in the drawing (their tracks reach from
the ic side to the logic across the gap) and stage 2's load (48 nA would halve (2) for about
+12 nA of average current, over the budget with this revision's 78-81 nA).
## 46. Redraw of lahtik_cmst: a still 11.2 fF and a-ic up from 1.98 to 2.46 fF (signoff run signoff/lahtik_cmst.toml, tt, first redraw)
The first redraw put the decision and the logic in one band and gave each net of both rows (a, b,
ic, outi, out, p1, fd) one pair of tracks at the boundary of the two channels, with the static
nets (vdd, vbp, vbc, pc1, pc2, en, enb, vss, ncb and the local nets) nearest the rows: a 11.2, b
11.9, outi 17.1, out 8.7, ic 11.3 fF (from 15.6, 16.2, 18.4, 12.2, 18.9), and a-ic 2.46 fF.
Cause: every line of a net of both rows crossed all the static slots of its channel (9 above,
5 below: 8-9 um a line, 45 um of metal2 on a), and the follower xfp's ic and a lines, 0.395 um
apart, ran side by side the whole way. Fix: those nets' tracks next to their rows (lines of
1-2 um), the static nets in the middle, one metal2 jumper a net across it (a 8.0, a-ic 1.40 fF),
and a's jumper moved under xp1s, away from ic's jumper and the followers' ic lines (a 7.75, a-ic
1.12 fF).

## 47. Redraw of lahtik_cmst: DRC met2.2 and via2.2 at the jumpers (signoff run signoff/lahtik_cmst.toml, drc)
12 metal2 spacings and 2 via2 spacings at x = 11.2 and 13.7 um. Cause: the jumper's placement
kept clear of other nets' lines only, and put ic's and fd's jumpers 0.25 um from a line of their
own net, whose via2 pads then stood too close without merging. Fix: a net's own lines count too,
except the one the jumper stands on (the same x).

## 48. The drawn comparator still 52 % / 78 % slower than its schematic (cmst_delay, tt, scratch configuration with its layout key) - open
After the redraw (entries 46, 47) cmst_delay reads t_up 2.659 us and t_down 2.407 us against the
schematic's 1.749 / 1.355 us (the previous drawing: 3.114 / 2.961 us); the trim ends at code 8,
0.255 % (previous: code 0, 3.25 % slow; the schematic comparator, same configuration otherwise:
code 30, 0.015 %, so the drawn comparator still takes 22 codes, about 15 % of the period). Cause: the seven nets' remaining wiring, a's most:
without the extracted C of a, b, ic, outi, out, p1 and fd the drawn leaf reads 1.741 / 1.356 us,
and without a's alone 1.889 / 1.891 us (a scratch copy of the run). a's 7.75 fF are its jumper
across the 12.6 um between the rows, two tracks, six via stacks and the devices' own contacts,
against about 4 fF of gates. Not fixed: fewer static slots between the rows (left spines for
vbc, pc1, pc2; static nets spined on opposite ends sharing a slot: about 3.5 um off every
jumper) is the next step in the drawing; the rest is the schematic's (entry 45).

## 49. On the extracted bias, bias_startup read the enable run 0.7 % low and the kick at 0.73 nA (bias_startup, tt_27c_1v80, extracted, this session's first runs with the layout key)
current_ratio read 0.99302 (schematic 1.00004), settle_us_b 521 us (402) and kick_na 0.7305 nA
against 1.26e-5 nA on the schematic, all from run b (the en edge at 20 us); runs a and c agreed to
1e-4. Cause: numerical, not the circuit. Each current is read on a device whose terminals are
driven by ideal sources (the probe's gate by the buffer e*, its drain by a 0 V source; the kick's
replicas), and a capacitance between two ideal sources keeps, under the trapezoidal rule, an
undamped current that changes sign at every time point: after the en edge it stayed at +-36 % of
the probe current to the end of the run in the extracted leaf (+-0.08 % on the schematic), and
+-37 nA in the kick's replica. A mean over the last 51 points kept 0.7 % of it. The extracted
leaf's earlier scratch runs (docs/notes/layout.md: current_ratio 0.9930 and settle_us_b 520.5 us,
put down to vz's wiring) had the same cause, and at ff the point means read 1.0056 (ff_70c_1v95)
and 1.0045 (ff_0c_1v50), half the row's margin. Fix (benches/bias_startup.py): every average is
the trapezoidal one, whose integral of such a current is C times the voltage's change, and the
settling curves are taken on the means of neighbouring points: extracted 1.00003 / 1.00029 /
1.00001 / 1.00001 at tt / ss / ff_70c_1v95 / ff_0c_1v50 against the schematic's 1.00003 / 1.00024 /
1.00000 / 1.00001, settle_us_b 409.5 us at tt (402), kick_na 1.259e-5 nA in every run. bias_loop
had the same trap: its transient's probe rang by up to +-99 % on the extracted leaf, and the
reference it compares with the cut copy's operating point read 1.95 % high at ss (R7 allows 2 %);
biaspost.settled_end now takes trapezoidal means (bias_loop, bias_startup's R7 check and
bias_mismatch's I_u), and the two agree to 0.01 %. The schematic's bias_mismatch figures did not
move (sigma(I_u)/I_u 1.853 %, 40 samples at tt, as recorded).

## 50. Redraw of lahtik_bias on W = 0.84 natives: the planted fault cut_startup applied only with fuzz 2 (`patch --dry-run -p1 < tests/faults/cut_startup.patch`, 2026-12-25)
After draw_bias was changed for the W = 0.84 netlist (M1 140, M2 590, Mc4 60 segments, M4 17.8/8),
the patch's first hunk (Mks's gate on enb in the drawing) still applied, but only with fuzz 2 at an
offset of 94 lines: its leading context was Mc4's old line ({xmc4 ... 0.42 0.9 ... 32}). A fault
patch that applies by fuzz may land on a line it was not written for, or fail where the patch is
applied strictly. Cause: the fault's context names a line of the drawing that the redraw changed.
Fix: the patch remade for the same slip from the new script and netlist (its statement unchanged),
and it now applies with no offset or fuzz. The leaf's own fault (bias_mirror_dummy_active) touches
band 1's upper row, which did not change, and applies as it was (offset only).
## 51. The drawn W = 0.84 lahtik_vccs makes the loop 4.1-4.4 % slower at code 0 (trim_range, nominal, 27 C, 1.8 V, tt and ss, scratch configurations) - level set
With M16 one string of 180 W = 0.84 segments drawn in three stacks (the leaf's own rows met: V_h
101.369 mV extracted against 101.382 mV, vg16 - b 339.095 against 339.084 mV), the loop with the
extracted leaf against the schematic one, everything else the same (`signoff sim
build/scratch/vccsw_{drawn,sch}.toml trim_range --corner C --samples 0 --at vdd=1.8 --at temp=27`,
copies of signoff/lahtik.toml with lahtik_bias's layout key dropped, and lahtik_vccs's too for the
schematic run; 2026-12-25): tt code 0 / 63 36.547 / 26.516 kHz against 38.117 / 27.251 (-4.12 /
-2.70 %); ss_0c_1v50 33.124 / 24.166 against 34.643 / 24.963 (-4.38 / -3.19 %). At ss code 0 is
then under the 34.9 kHz that freq_after_trim needs. Cause: not split here; the W = 0.42 drawing
showed the same size (design failures 34: wiring, and the stacks' shared diffusions against the
schematic's unshared ad/as/pd/ps), and this drawing has less wiring (668 fF against 909, vg16 170
fF against 330). Fix (open): the level is set by M16's count after the drawing, as planned in the
vccs_cap note (section 9): one group of ten moves f about 3.5 %, so about 15 segments fewer
(`m16_segs` at the top of draw_vccs and spice/lahtik_vccs.spice together; 165 draws DRC-clean).
Set, with every leaf drawn (the same bench on signoff/lahtik.toml, nominal): 163 segments gave ss's
code 0 34.47 kHz and ff's code 63 30.76 kHz, which ff's three sigma would take over 32.768 kHz;
170 give 33.64 (ss, code 0) and, with 40 samples at ff, code 63's mean + 3 sigma 30.96 kHz
(trim_covers_low met, sigma 1.7 %). ss's code 0 stays short of its three sigma (trim_covers_high,
signoff/pending).

## 52. The drawn whole could not be trimmed at ss: its fastest code 1.95 % slow (osc_drawn_trim, ss_0c_1v50, 27 C, 1.8 V)
The trim search on the extracted whole lahtik_osc (benches/osc_drawn_trim.sp, `signoff sim
signoff/lahtik_osc.toml osc_drawn_trim --corner C --at vdd=1.8 --at temp=27`, 2026-12-25) ended at
code 0, 32.13 kHz, at ss: no code within 0.5 % of 32.768 kHz; tt 0.204 % (code 17), ff 0.0016 %
(code 36). freq_after_trim had read 0.294 % at ss, but its bench, like every row of
signoff/lahtik.toml, simulates the extracted leaves under the schematic top, which leave out the
top's wiring; the one bench on the drawn whole (osc_drawn) ran at tt, at a fixed code, against
2 %. Cause: the trim range was centred on the leaves, and the top's wiring (out, ic, vg16 and the
comparator's nets) makes the drawn whole 3-4.5 % slower, for which ss's fast end had no room.
Fix: the row drawn_freq_after_trim (signoff/lahtik_osc.toml) runs the trim search on the drawn
whole at tt, ss and ff; C0 cut from 122 to 115 cells (the array keeps its 9 x 21 footprint, first
step 0.80 % of C, span 1.504 as drawn), which moves the whole range up about 4 % at code 0 and 3 %
at code 63, so ss's fast end has room for the top's wiring while ff's slowest code keeps its three
sigma inside (trim_covers_low). The same bench after the cut: tt 0.155 % (code 24), ss 0.238 %
(code 4), ff 0.182 % (code 43). The top's wiring itself is left as drawn (osc_drawn_frequency,
signoff/pending).

## 53. The first trim search on the drawn whole ended one to two codes off at tt (osc_drawn_trim, tt_27c_1v80, 27 C, 1.8 V)
Its fit T = a + b*code went through code 32's period, taken before 450 us, and the first guessed
code's: before the cut of C0 it predicted 15.7 where the target lay near 17.3 (slope 0.109 against
about 0.17 us a code), and after it 20.4 where the target lay near 24.7; one extra code beyond the
pair did not reach it (code 23, 0.91 % off; `signoff sim signoff/lahtik_osc.toml osc_drawn_trim
--corner tt_27c_1v80 --at vdd=1.8 --at temp=27`, 2026-12-25). Cause: at 400-450 us the reference
is still coming down from its start-up overshoot (16.9-17.1 nA against 16.79 settled), so code 32's
period is short by about 1.5 %, which the fit reads as slope. Fix: code 32 only starts the search;
the fit goes through two later codes (each guessed from the last one's period), and the code
nearest its point runs with its neighbour on the target's side: tt 0.155 % at code 24, with the
codes run (28, 26, 25, 24) holding the target between 25 and 24.

## 54. The drawn whole's fastest code did not cover ss at minus three sigma (osc_drawn_range, ss_0c_1v50, code 0, 27 C, 1.8 V, 16 samples)
trim_covers_high was met on the leaves (ss code 0, mean - 3 sigma 33.08 kHz, run L), but the
trim_range bench runs the extracted leaves under the schematic top, without the top's wiring. On
the flat extracted whole (benches/osc_drawn_range.sp, `signoff sim signoff/lahtik_osc.toml
osc_drawn_range --corner ss_0c_1v50 --at vdd=1.8 --at temp=27 --at code=0`, 2026-12-26) code 0
read 33.48 kHz nominal against the leaves' 35.08. Cause, split on the leaves (trim_range nominal at
ss with the top's added capacitance to vss on one net at a time, scratch copies of the schematic
top): ic's 15 fF took 2.7 %, vc's 84 fF 1.7 %, out's 17 fF 0.3 %, all of the top's nets together
4.8 % (33.39 kHz, the whole's figure). The upright capacitor in the upper row ran vc's metal4 line
176 um beside its vdd, vss and trim lines; ic went up 82 um from vccs's port and 26 um from cmst's
to a channel line. Fix, in the top's drawing (layout/lahtik_layout.tcl, draw_osc): the capacitor
upside down (vc's port faces the channel), ic a metal4 bridge from vccs's port to cmst's (cmst
upside down and dropped 9 um so that the ports stand level; no channel line), empty slots beside
vc's channel line: the top's share on ic 15.0 -> 4.8 fF, on vc 84 -> 42 fF (out 16.9 -> 22.7 fF:
cmst's out now stands low in its leaf). Code 0 then read 34.24 kHz (ic's bridge on metal3 in the
ports' track slots, 5.7 fF) and 34.36 kHz (on metal4); with 16 samples on the first of these mean
- 3 sigma was 32.19 kHz (sigma 2.10 %), still short. The leaves' own margin at the other end
(ff's code 63, mean + 3 sigma 32.17 kHz, 1.9 %) bounds how far the whole range may move up, so C0
went from 115 to 112 cells: the whole's code 0 at ss mean - 3 sigma 33.27 kHz (mean 35.22, sigma
1.85 %) and its code 63 at ff mean + 3 sigma 32.32 kHz (16 samples each); the leaves' code 63 at ff
32.61 kHz (40 samples, `signoff sim signoff/lahtik.toml trim_range --corner ff_70c_1v95 --at
vdd=1.8 --at temp=27 --samples 40`). The rows drawn_trim_covers_high and drawn_trim_covers_low
(signoff/lahtik_osc.toml) judge the whole at both ends.

## 55. The trim search on the drawn whole ended 0.74 % off at tt after C0's cut (osc_drawn_trim, tt_27c_1v80, 27 C, 1.8 V)
With C0 at 112 cells the search ran codes 34 and 33 first (code 32's period guessed 34, and 34's
guessed 33), so its fit went through two neighbouring codes: 30.796 and 30.746 us, a slope of 0.05
us a code against about 0.19, because the reference still came down from 16.88 to 16.81 nA between
the two windows (450-720 us). The fit put 32.768 kHz at code 28.4; codes 28 and 29 ran (33.31 and
33.18 kHz), and the nearest of the four codes run was 33, 0.744 % off (`signoff sim
signoff/lahtik_osc.toml osc_drawn_trim --corner tt_27c_1v80 --at vdd=1.8 --at temp=27`,
2026-12-26). The design was not the cause: at code 34 the whole reads 32.40 kHz after 480 us
(osc_drawn). Fix, in the bench: the fit's second code stands at least four codes from the first
(towards the target), so the drift is a fraction of the span: tt 0.194 % at code 31 (codes 34, 30,
32, 31 run), ss 0.128 % (code 11), ff 0.146 % (code 50), same command, same day.

# lahtik_cmst tracking decision, first attempt (docs/notes/cmst_buf.md)

## D1. Tracking decision: cmst_delay found no threshold, the bias had not started (cmst_delay, tt, first run on the real lahtik_bias)
With the real lahtik_bias in place of the ideal 16 nA diode, vz sat at 0.25 V and the unit copies
carried a few nA for the whole 110 us run: b and out stayed low and no threshold was met.
Cause: the reference's start-up from its power-down state takes hundreds of us (S1-S4 above).
Fix: the deck starts the bias from the oscillator's guessed running state at tt (.ic from
osc_guess.ctl's values); the figures still drift while vz settles from 0.58 to 0.50 V (open: a
settling transient before the measured ones, as the oscillator benches do).

## D2. Tracking decision: the vd/vt compare added 1.35 us to the designed 1.10 us (scratch run of cmst_delay's triangle, tt)
The integrator ran as sized (vd rose 65 mV/us, crossed vt 1.10 us after arming), but y reached
z's threshold 1.35 us later; the loop (trim, tt) ran at a 40 us period against 30.5 us, and trim's
measure window found too few edges. Cause: a 4/4 PMOS pair on 8 nA into about 5 fF on y, driving a
standard NMOS: the decision time sqrt(2*C_y*V_th/(g_m*s)) at s = 65 mV/us is about 0.8-1.3 us, and
it does not track. Fix: pair 2/2 on one unit, mirror 1/2, z's NMOS lvt (about 0.3 us on paper),
and C_d 3 -> 2 cells, so that each crossing costs about what the first cut's did.

## D3. With the decision in the loop, trim ran out of range: 3.70 % slow at code 0 (trim, tt_27c_1v80, C_d 2 cells)
The loop oscillated (37.06 us at code 32, 31.77 us at code 1) but the trim search ended at code 0,
3.70 % slow. Cause: each crossing cost about 1.1 us after arming (integrator 0.65 us, compare 0.45
us) on top of the fast comparison, and the overshoot of vc during it weighs 5/3 and 5/2 in T; the
capacitor's C0 (142 cells) leaves no room for it. Fix: C_d one cell (integrator about 0.33 us);
the lasting fix is a pre-threshold (the decision starts before the threshold) or a smaller C0.

# lahtik_cmst tracking decision, second attempt (lahtik_cmst note; recorded, not merged)

## D4. b chattered at the pre-threshold and each chatter restarted the integration (scratch run of cmst_delay's coarse ramp, tt)
With the reference switched by out, nothing gave b hysteresis: on the 0.2 nA/us ramp the stage-1/follower
loop limit-cycled across its dead zone (a 0.44-0.85 V, period about 3 us) and rst re-armed and reset vd
each time; the reset switch (0.42/0.5, no dummy) also moved vd by -19 mV when it opened, against a
V_trip of 38 mV. Fix: a unit fraction steered into ic by b (hysteresis of the sign), an arming latch
(rsti through a foot on z) so that a late chatter cannot restart the integration, a 0.42/0.3 reset
switch with a half-area dummy on rsti, and C_d of three cells.

## D5. The hysteresis copy gave 5 nA instead of 1 nA (scratch operating point, tt)
A 0.75/20 PMOS copy of the 12/20 unit carried 5.1 nA: the narrow-width effect of the kit's pfet at
W < 1 um. Fix: four 3/20 in series (3/80); it gives 2.1 nA (still twice the drawn ratio), kept, since h
is a unit fraction either way and the pre-thresholds were set with it in place.

## D6. i_cmst 98-104 nA against 70 nA (cmst_delay, tt)
Split by device currents (gear; with trap the per-device currents rang and their sum read 134 nA):
the trip fought the arming path for about 70 ns at some uA at each trip (xprz against a/out while out
turned: about 15 nA of the mean), and the first cut's bias chain (14 nA), stage 1 (11 nA) and the 1/20
loads were kept. Fix: every rst pull-down through a foot gated by z (the complement of xprz), the ncb
chain and the compare's tail at a quarter unit, 1/40 loads: 66.4 nA.

## D7. With stage 1 at 2.8 nA, a slewed for 2.5 us and ic fell to 0.18 V (scratch run of cmst_delay's triangle, tt)
b arms the integrator only once stage 1's load has slewed a across the followers' dead zone; at 2.8 nA
that took 2.5 us after the pre-threshold, and meanwhile the deficit came out of ic's capacitance (ic
0.45 to 0.18 V, below what the VCCS's follower needs). Fix: 5.5 nA (1/20), lvt cascode on vbc.

## D8. The integrator tripped on the excess, 0.4 nA before the crossing (cmst_delay, coarse ramp, tt)
Both follower currents fed vd; an early arming (a glitch of a on the ramp) let the excess, the wrong
sign for that phase, integrate to a false trip; and the slow-ramp threshold was then not found at all
in its window. Fix: each follower current reaches vd only in the phase that waits for it (the excess
through a switch on outi, the deficit's copy through a switch on outi and one on rst).

## D9. cmst_track: branch currents rang, and I_u had not settled at 0 and 70 C (cmst_track, tt)
With trap the probe and Ic sense currents alternated by tens of nA from step to step (the ideal steering
took them up); and from the tt guess, with the loop running at once, I_u still moved 18 % / 9 % over the
window at 0 / 70 C. Fix: gear in that deck; 400 us of settling with the loop held still (no edges, long
steps), then 200 us of loop; the post script checks I_u's drift (medians: vbp is kicked at the edges).

## D10. Supply and temperature: the decision's share does not track (cmst_track, tt, 1.5-1.95 V and 0-70 C) - open
The delay that enters T, over the ramp time, moved 10.05 / 9.48 / 9.31 % at 1.5 / 1.8 / 1.95 V (1.6 %/V of T
against 0.2 %/V; 2.1 %/V before the stage-1 load and the deficit copy were cascoded) and 10.13 / 9.48 /
7.77 % at 0 / 27 / 70 C (2.4 points against 0.3). Cause, from the internal timeline at 1.5 and 1.95 V:
the vd/vt compare takes 0.9 us of the 1.6 us upper delay and does not track (a 5 nA pair on a vd that
moves 60-110 mV/us), and most of the tracked integration's charge is not the ramp's: the ic node gives
up about 1.5-2 fC when the followers swap (ic steps 0.33 to 0.46 V), against C_d*V_trip of 3 fC, and
the deficit mirror is dead for about 0.3 us after arming. Tried on a copy, not kept: a faster compare
(tail 8.7 nA, smaller NMOS mirror) 2.7 %/V; a reset switch matched to its dummy's overlaps 2.0 %/V.
Not fixed in this attempt (see the note's "Next").

## D11. cmst_delay failed at tt 1.95 V, ss_0c_1v50 and ff_70c_1v95 (cmst_delay, stand-in bias, vg16 at 0.56 V) - open
At tt, 1.95 V out rose again right after the upper trip on the coarse ramp (c_lo 30.64 nA, above
c_hi), so the slow-ramp window missed the lower threshold; at ss the triangle lost a fall of out; at ff
the slow-ramp lower threshold read 13.1 nA (below I_u) and out rose before it on the triangle. The loop
bench (cmst_track, real bias and vg16) ran at all three. Likely cause (not proven): the arming latch
keeps the integrator armed after a glitch of b, and the charge the ic node gives up when the
followers swap (Q_ic, about half of C_d*V_trip) can then carry vd to the trip; the stand-in's fixed
vg16 (0.56 V against 0.536 V at ss and 0.597 V at ff in the loop) moves V_trip too. Open.

# lahtik_cmst tracking decision, third attempt (lahtik_cmst note; recorded)

## D12. The replica's source r0 rang after each reset, and the lower decision tripped before I_u (cmst_track, tt, first run of the attempt)
cmst_track found no whole cycle. Internal nodes: r0 (the flipped follower that replicates b) swung
0.09-0.14 V with a period of about 4.5 us after each trip, because the reset puts C_d's charge
(about 2.5 fC) into r0 and the follower's loop (Ms_r lvt 2/8, gate dr) had two poles of similar
frequency (dr and r0 with the stack's distributed capacitance); and with the second attempt's
pre-threshold copies (15.45/20 and 4.7/20) the lower decision tripped before Ic came down to I_u,
so the bench found no lower crossing. Fix: Ms_r 4/8 and one lvt gate cell on dr (dr dominant; r0
0.117 / 0.121 V before the upper / lower arming at tt), I2 + d_dn 13.45/20 and I1 - d_up - d_dn 6.7/20.

## D13. Steering the deficit copy by its cascode gates disturbed vbc (scratch ramp bench of lahtik_cmst alone, tt, 1.95 V)
To keep the mirror's nodes still at arming, its output was steered between vd and vss by two cascodes
whose gates were switched between vbc and vdd. At 1.95 V the first arming left both gates near vdd,
ic fell to 0.12 V and out stopped. Cause: vbc is a diode node fed by about 0.6 nA; the gate charge
(about 1 V on two gates) went into it and lifted it, and every cascoded copy of the block lost its
current. Fix: back to the second attempt's gating in the copy's source (xmcs on rst); a steered copy
needs its own low-impedance cascode bias.

## D14. vd's step at arming followed vdd: 8 mV at 1.5 V, 12-17 mV at 1.95 V (scratch ramp bench, tt)
A third to a half of V_trip (31 mV), larger at the higher supply: the integration at 1.95 V was 0.15 us
shorter, the main supply term of the first runs (0.98 %/V in cmst_track). Cause: the reset switch
(0.84/0.3 to r0) and its dummy (0.42/0.3 on rsti) did not balance: the switch leaves less than half of
its channel on vd, the dummy takes its whole channel from vd, and both scale with vdd - V_th. Fix:
dummy 0.42/0.15 (its overlaps still equal the switch's vd side): 2.5 / 4 mV on the upper decision at
1.5 / 1.95 V, 4.4 / 9 mV on the lower one; cmst_track 0.94 %/V, then 0.61 %/V with the faster z node.
Partly fixed: the lower decision's step still doubles over the range.

## D15. A cross-coupled load on the compare pair made the decision slower (scratch ramp bench, tt)
Meant to regenerate at the pair: diode loads with cross-coupled NMOS 0.42/1.2 against 0.42/1.5 diodes
(positive feedback 1.25). vd = vt to z went from 0.62 to 0.92-1.0 us. Cause: the latch's hysteresis
has to be crossed by vd, whose slope at the trip is only about 0.1 V/us; regeneration then is quick
but starts late. Fix: back to the mirror load, with the regeneration taken from z (a PMOS on z pulls y
up while armed) and a smaller z node (lvt 0.42/0.15 pull-down, every gate on z at L = 0.15): 0.49 us.

## D16. The compare does not track over process: 0.64 / 0.48 / 0.26 us at ss / tt / ff (cmst_track) - open
The decision's share of the ramp is 14.8 / 12.8 / 8.2 % at ss_0c_1v50 / tt / ff_70c_1v95 (the first cut's
comparator: 11.9 / 14.9 / 18.8 %, which narrows the untrimmed spread; this one widens it). The replica
holds V_trip/V_h at 0.30-0.31 at all three, and the integration follows T; the compare does not: it is
the time for the pair's differential current (gm times vd's slope times t) to charge y to the lvt
pull-down's V_th, about sqrt(2*C_y*V_th/(gm*S)), which follows V_th,lvt and C_y, not C*V_h/I_u, and it
is about 40 % of each decision. It also carries the temperature term (1.7 points over 0-70 C: the delay
falls 6 % while T_ramp rises 8 %). Not fixed: a compare that is itself a ratio, or one whose time is a
small part of the decision at vd's 0.1 V/us, was not found within the block's current (82 nA already,
against 70).

## D17. startup gave no value at tt: the periods wander by up to 1.8 % (startup, tt_27c_1v80, this netlist) - open
The oscillator starts and reaches its period in about 12 periods, but from then on the periods go
30.06-30.98 us around the settled 30.430 us (independent run: 30.370 / 30.535 / 30.386 us), so the bench
never sees ten periods in a row within 1 %. The first cut's comparator meets the row. cmst_track, with
ideal steering, does not show it (tt: four periods 30.625-30.655 us; period spread 60-130 ns over the
corners), so the wander needs the real steering, and its cause was not found. Seen in cmst_track and
possibly part of it: the replica has not settled between decisions (r0 at arming 0.110-0.111 V before
the upper decision, 0.116-0.117 V before the lower one; vt - r0 36.7-37.7 and 35.0-36.2 mV). Not fixed.
