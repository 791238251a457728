# lahtik_cmst and lahtik_buf: first cut

## What was built
- `spice/lahtik_cmst.spice` (`vdd vss en vbp ic out`). Traff / Banks–Toumazou-type current comparator.
  The input node ic is held at one NMOS V_GS (about 0.5 V at every vdd) by a common-source stage
  (xn1, 11 nA load from vbp) with two low-Vt followers from its output a back to ic (nfet_01v8_lvt
  supplies a deficit, pfet_01v8_lvt takes an excess). Stage 2 (xn2, 24 nA load) makes a full-swing b.
  Starved logic gives outi = nand(en, b), outb and out (32–38 nA starve sources, only on edges), with a
  starved keeper from outb onto outi. Reference sunk from ic: I2 + out·I1 from two unit PMOS copies
  (12/20, separate instances) with lvt cascodes (gate vbc from a 2.3 nA diode branch, unit V_SD about 0.5 V)
  into 3/10 NMOS diodes and separate 3/10 mirrors. I1 is switched by a low-Vt PMOS (n-well at ic) whose
  gate is b. Power-down: nd1, nd2, a, ic to vss, follower path opened from vdd, b and out high, outb low.
- `spice/lahtik_buf.spice` (`vdd vss en in clk`): nand(in, en) limited by 0.42/8 series devices (the cell
  has no vbp port, so the first stage is limited by geometry, not starved from vbp), then 0.42/2, 0.42/0.5 and a
  1/0.5 + 0.5/0.5 driver. clk = in AND en; clk low in power-down.
- `benches/cmst_delay.sp` + `.py`. Bias stand-in: a diode-connected unit PMOS on an ideal 16 nA sink
  (with a switch that pulls vbp to vdd while en is low). ic: ideal current (B source), 10 fF on ic for
  the VCCS's output. Three transients in one run: coarse ramps (0.2 nA/µs) → slow ramps (0.01 nA/µs,
  ±0.5 nA windows) give ith_hi_na, ith_lo_na → a triangle up at 0.85 nA/µs and down at 1.3 nA/µs that reverses
  2 µs after the ideal input crosses the threshold met, three cycles, then 10 µs of power-down.
  t_up/t_down = out through vdd/2 minus the ideal input's crossing of the measured threshold (mean of 3).
  The post script prints per-cycle max and spread, clk duty, ic window, clk in power-down, and exits non-zero
  if the edges of out do not pair up with the ramps (chatter). Temperature echo: `vsg_bias_v` (V_SG of the stand-in's diode).

## Figures (signoff sim, schematic, one run each)
| run | t_up µs | t_down µs | ith_hi nA | ith_lo nA | i_cmst nA | i_buf nA | clk rise/fall ns | ic pin V | pd nA |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 C 1.8 V | 0.944 | 0.862 | 30.76 | 15.32 | 66.6 | 6.0 | 17.8/16.8 | 0.28–0.55 | 0.29 |
| ss 0 C 1.5 V | 0.928 | 1.004 | 30.19 | 15.03 | 64.5 | 5.0 | 22.6/14.6 | 0.40–0.65 | 0.22 |
| ff 70 C 1.95 V | 1.029 | 1.033 | 31.29 | 15.64 | 69.0 | 7.6 | 17.5/16.8 | 0.18–0.46 | 0.36 |

Delay table at tt (mean of 3 cycles; vsg_bias_v 1.015 / 0.962 / 0.879 V at 0 / 27 / 70 C shows the temperature acted):

| tt | t_up µs | t_down µs |
|---|---|---|
| 1.5 V, 27 C | 0.854 | 0.785 |
| 1.8 V, 27 C | 0.944 | 0.862 |
| 1.95 V, 27 C | 1.072 | 0.907 |
| 1.8 V, 0 C | 0.932 | 0.870 |
| 1.8 V, 70 C | 0.956 | 1.016 |

clk duty 60.3–60.9 % high everywhere. out held at vdd and clk at 0 in power-down at every corner.

## Open points
- Delays move about 0.5 µs/V with vdd (t_up +0.22 µs from 1.5 to 1.95 V) and t_down by +0.15 µs from 0 to 70 C.
  These feed the supply and temperature rows through (1 + ratio) factors; model them from this table.
- At 70 C (tt and ff) the three cycles differ by 0.14–0.55 µs (t_*_spread_ns): cause not found yet.
- ff 70 C: ic dips to 0.18 V for a moment when I1 switches on (charge of nsw); the brief asks ≥ 0.2 V.
- i_cmst is 66.6 nA against 70 nA: little margin. Stage 2's load (24 nA while b is low) is the place to cut.
- Thresholds are 30.8/15.3 nA, 3.9 % under 2·16/16 nA: the cascoded copies run at V_SD ≈ 0.5 V,
  the bench's stand-in diode at 0.96 V, and a 12/20 PMOS changes by about 8.6 %/V of V_SD in weak inversion.
  lahtik_bias must define I_u at the copies' V_SD (cascoded diode), or every block's ratio shifts with it.
- The slow-ramp thresholds include 0.01 nA/µs × the delay at that slope (estimated < 0.1 nA).
- lahtik_buf has no vbp port; its first stage is limited by 0.42/8 devices. Adding vbp would make it truly starved.
- Not done: mismatch samples, .noise of the comparator (jitter term), extraction.

## Failures met (cause → fix)
1. Stage 1 as a starved inverter (current sources on both sides): no gain (the input devices were degenerated
   by the sources), ic at 0.95 V and the NMOS follower out of headroom at 1.5 V → common-source stage with
   a PMOS load, ic at one V_GS.
2. Standard-Vt PMOS follower could not take the excess with ic at 0.5 V (its gate would go below vss) → lvt followers.
3. Uncascoded unit copies: 8.6 %/V of V_SD (and 13 %/V for the NMOS mirrors) → lvt cascodes on the units;
   ic held at about the NMOS diode voltage.
4. Cascode bias from one standard PMOS left the units 65 mV of V_SD (14 nA) → lvt cascode device.
5. Out chattered at the upper threshold (the Traff loop rings across its dead zone while out is slow):
   (a) lahtik_buf's first stage used 0.42/20 input devices, about 0.13 pF on out → small input devices plus
   separate long limiters; (b) an NMOS I1 switch on outi dumped channel charge into ic against the decision →
   a low-Vt PMOS switch on b, whose kicks help the decision on both edges.
6. 0.42/20 devices (both types) fail the BSIM4 model check at ss (Pclm < 0) → 0.42/8 limiters, two 0.42/10 in series for vbc.
7. lahtik_buf drew 30 nA in power-down at ff 70 C (leakage of a 1/0.15 PMOS driver) → l = 0.5 in the last two stages (0.01 nA).
8. At tt 1.95 V out glitched for 12 ns after its fall (slow starved edges of outi/outb wobbling) → starved keeper from outb onto outi.

# Revision 2 (issue 7): lahtik_cmst

## What changed, and what did not
- Port `vg16` added: `lahtik_cmst vdd vss en vbp vg16 ic out` (the gate of M16, for the tracking
  decision's replica of V_h). It is not connected inside this revision: **the tracking decision is
  not built.** The comparator is the first cut's, so its delays, thresholds and jitter are the
  first cut's figures above. cmst_delay feeds vg16 from a 0.39 V source (vz − 0.11 V at tt);
  lahtik_osc feeds it from a stand-in, max(vz − 0.11 V, 0), until lahtik_vccs makes it.
- Runs with the new port (schematic, tt, this revision): cmst_delay t_up 1.29 us (max of 3 1.35),
  t_down max 1.09 us, thresholds 30.75/15.30 nA, clk 60.9 % high, ic 0.218-0.589 V, clk in
  power-down 28 nV (the first cut's comparator, as expected); noise bench 0.456 % (charge 0.076 %,
  comparator 0.450 %).
- Done in this revision: the jitter sum on paper (below) and the sizing of the decision (below),
  so that the netlist can follow them. Not done: the netlist of the decision, the noise bench's
  terms at tt, the seeded transient-noise run, cmst_delay's t_d/T_ramp against vdd and temperature.

## Jitter sum on paper (tt, 27 °C, 1.8 V)

Per crossing σ_t = √(S_I·B)/s_I, B = 1/(2·t_d), s_I = I1/T_phase (the slope of Ic: 0.95 nA/µs up,
1.43 nA/µs down at I_u = 16 nA and T = 30.5 µs, ramps 0.92 of T split 3:2). Weights of the second
review, case 3: σ_T² = S_top·B·(1/s_up + 1/s_dn)² + S_bot·B·(1/s_up² + 1/s_dn²) + (charge term)².
Spectra at the comparison (white, one-sided):

| term | S_I at the top | at the bottom |
|---|---|---|
| the copies of the reference | 2q·(I1 + I2)·f_si | 2q·I2·f_si |
| M16's channel | 4kT·g16 = 2q·I1·(2φt/V_h) | same |
| M13 (follower degenerated by M16) | 2q·Ic·(g16/(g16 + g_m13))², about 0.15² | about 0.27² |
| the decision's own device (hand estimate, I_dec about 10 nA) | 2q·I_dec·f_si | same |
| charge currents, in quadrature | 0.07 % at I_u = 16 nA (first cut's noise bench) × √(16 nA/I_u) × √f_si | |

f_si = 1 in weak inversion, 0.23 for strong-inversion long-L stacks at V_ov ≈ 0.3 V.
Per term, in % rms of the period (`python3 docs/notes/jitter_sum.py`):

| case | copies | M16 | M13 | decision | comparator | charge | total |
|---|---|---|---|---|---|---|---|
| A: first cut, t_d 1 µs, weak inversion, V_h 0.1 V | 0.462 | 0.258 | 0.084 | 0.284 | 0.606 | 0.070 | 0.610 |
| B: tracking decision of 6 µs only | 0.189 | 0.105 | 0.034 | 0.116 | 0.248 | 0.070 | 0.257 |
| C: B + strong-inversion stacks, V_h 0.2 V, I_u 16 nA | 0.090 | 0.075 | 0.034 | 0.056 | 0.134 | 0.034 | 0.138 |
| D: C + I_u 22.4 nA (every lever of the review) | 0.076 | 0.063 | 0.029 | 0.040 | 0.111 | 0.028 | 0.114 |
| E: C with a 10 µs decision | 0.070 | 0.058 | 0.027 | 0.043 | 0.104 | 0.034 | 0.109 |
| F: D with a 10 µs decision | 0.059 | 0.049 | 0.022 | 0.031 | 0.086 | 0.028 | 0.090 |

Case A agrees in size with the first cut's noise bench (0.48 %, which left out the decision and
the comparator's copies). Reading: every lever the review names (case D) gives about 0.11 %, not
0.1 %; 0.1 % needs a decision of about 10 µs a crossing as well (case F), a third of the period, and
the I_u raise, which this revision's steering block cannot give (its sink's feed stays: notes/steer.md,
"Current"); without it (case E) the sum is 0.109 %. Not in the sum, and to be measured by the noise
bench: the reference's noise on vbp (common to every copy, filtered by vbp's pole of a few tens of
kHz, partly correlated between the comparison and the charge currents; it can add a term the size
of the copies'), and flicker noise, which weighs more as B falls. On paper, then, 0.1 % is not
reached within 330 nA with this architecture's levers alone; the row stands unmet until the noise
bench and a transient-noise run measure the built decision.

### Transient-noise check of the estimate's band (block bench cmst_trnoise)
`signoff sim signoff/lahtik.toml cmst_trnoise --corner tt_27c_1v80` (2026-12-25, the first cut's
comparator, stand-in bias, reltol 1e-4): an ideal triangle of Ic with the loop's slopes at tt
(0.95 nA/us up, 1.43 nA/us down), 60 cycles, once clean and once with a white current of
1e-26 A^2/Hz added to Ic by a trnoise source (samples every 50 ns, rndseed 11); each noisy decision
is paired with the clean one of its cycle (decisions read on clk; out itself, a starved stage, can
pause near mid-rail for tens of ns).

| crossing | t_d (clean) | rms jitter | estimate sqrt(S_I/(2 t_d))/s | ratio | clean scatter |
|---|---|---|---|---|---|
| top (clk falls) | 1.524 us | 74.5 ns | 60.3 ns | 1.24 | 18.7 ns |
| bottom (clk rises) | 1.606 us | 65.4 ns | 39.0 ns | 1.68 | 2.5 ns |

With 60 crossings each ratio is known to about +-18 % (the clean run's own scatter, from the
integration, takes the top ratio to about 1.16 if it is independent of the noisy run's). Reading:
the decision's noise band is B = 1/(2 t_d) at the top within the run's accuracy, but about 2.8 times
that at the bottom, where the comparator reacts faster to the start of the excess than its whole
delay suggests. So the noise bench's comparator term (0.45 % with t_d = 1 us for both crossings) is
low: the bottom crossings weigh 1.7 times more. The band is the model's to take from this bench
(next issue); the row cycle_jitter stays the model's. At the default reltol 1e-3 the clean run's top
decisions scattered by 34 ns and the ratios read 1.32 / 1.60.

## Sizing of the tracking decision (paper, not built)

Integrating decision: from a pre-threshold I_th − δ, the difference Ic − (I_th − δ) is integrated
on C_d (pfet_01v8_lvt gate cells, S/D/B at vdd, the timing capacitor's cell, its gate held in vc's
window), and the decision trips when the integral reaches C_d·V_trip, V_trip = I_t/g16r from a
unit current I_t into a stack of M16's own segments (nfet_03v3_nvt W=0.42 L=0.9, gate vg16) behind
a standard-Vt series switch. With Ic rising at s_I after the pre-threshold:

    t_d = √(2·C_d·V_trip/s_I),   s_I = I1·I_ch/(C·V_h)
    t_d²/T² ∝ (C_d/C)·(V_trip/V_h)·(I_t-ratios)   (all three ratios of like devices: tracks vdd, T, process)

t_d = 6 µs at s_I = 0.95 nA/µs needs C_d·V_trip = s_I·t_d²/2 = 17 fC: V_trip = V_h/2 (a unit
current into 100 of M16's 200 segments) and C_d = 0.34 pF at V_h = 0.1 V (about 17 of the
capacitor's 20 fF cells). δ = s_I·t_d ≈ 5.7 nA, about I1/3 (a third-unit copy: it tracks, since
s_I·t_d ∝ I1 when t_d/T holds), so that the decision falls near I_th and vc overshoots by about
s_v·t_d/2 rather than s_v·t_d. Current: the replica's unit and the integrator's bias, about 1.5 I_u
(24 nA), inside the block's 70 nA only if stage 2 and the keeper of the first cut go (they carried
about 30 nA).

## Revision 2, tracking decision: first attempt (recorded; not in this cut's netlist)

The decision below was built and run on a branch of this issue and is kept as a record: its netlist is
`docs/notes/lahtik_cmst_tracking_attempt1.spice`. It was not merged into `spice/lahtik_cmst.spice`: its delay
(t_up 2.58 us, t_down 3.38 us at tt) moved the trimmed code at tt to 1, out of the trim's reach at ss, and the block
drew about 127 nA against 70 nA. Its loop figures at tt: supply 1.55 %/V (18.2 %/V with the first cut's comparator
on the same blocks), temp_drift 1.59 %. What follows is the branch's own note.


Topology (lahtik_cmst, its header and comments): the first cut's front end (stage 1, followers,
stage 2) is kept as the fast comparison; its output b steers I1 at once, so the hysteresis is the
fast comparison's. out follows b after a delay made by a tracking integrator:

    t_d = C_d*V_trip/I_d + t_cmp,   V_trip = I_t/g16r
    t_d/T_ramp ~ (C_d/C)*(V_trip/V_h)*(I_ch/I_d)          (the integrator term)

- rst = (b == out): two NMOS pull-downs (a with out, b with outi) arm the integrator at once;
  a starved pull-up resets it. Every trip edge is a pull-down or a node rising from vss to one
  V_th; the starved, vdd-dependent slews carry only reset edges.
- V_trip: I_t = I_u/2 (6/20 copy, lvt cascode on vbc) into 200 of M16's segments (W=0.42 L=0.9,
  gate vg16). M16 has 110 at I1 = I_u, so V_trip = 0.91*I1/g16 in M16's own V_DS range.
  Its source r0 is a replica of the VCCS's b (M16's source): the VCCS's Mf (four W=6 native
  segments, gate vss) at Mf's current I_u/4, sunk with I_t by a 9/20 copy mirrored by 10/10 NMOS.
  Measured (cmst_delay, tt, 27 C, 1.8 V, schematic): vt - r0 = 0.064 V.
- C_d: timing-capacitor cells (pfet_01v8_lvt 3/1, S/D/B at vdd, about 23 fF), vd between r0 and
  r0 + V_trip (0.14-0.21 V at tt), inside vc's window. I_d = I_u/4 (3/20 copy, lvt cascode),
  steered to vss while disarmed so that r0's load does not change at arming.
- Compare: standard PMOS pair, tail one unit; y drives an lvt NMOS (z); out is a clocked inverter
  of c = not b, enabled by z/zb, held by a starved keeper.
- Measured (scratch run of cmst_delay's triangle, tt): with 3 cells the integrator crossed at
  1.10 us (65 mV/us, as sized) and the compare added 1.35 us (docs/failures.md, C2); with 2 cells
  and the faster compare the crossing is at 0.62-0.68 us and z falls 1.06-1.14 us after arming
  (compare 0.45 us, not tracking).
- Authority and spread by corner: not measured in this revision (see "Open").
- Current: I_t 8, r0 sink 12, I_d 4, tail 16, starved loads about 5 each while active: about 45 nA
  on top of the first cut's front end; cmst_delay at tt measured i_cmst 127 nA with 3 cells and
  the 8 nA tail (I1 and I2 copies included), against the 70 nA budget: over budget (open).

- C_d one cell in the end (two cells left trim 3.70 % slow at code 0: docs/failures.md, C3), so
  the integrator term is about 0.33 us a crossing and the untracked compare about 0.45 us.
- Loop figures (schematic, lahtik_buf from `make layout`, this netlist):
  - `signoff sim signoff/lahtik.toml trim --corner tt_27c_1v80`: 35.73 us at code 32, code 1,
    error 0.091 % (limit 0.5 %).
  - `signoff sim signoff/lahtik.toml supply --corner tt_27c_1v80`: code 7 (its own one-shot
    prediction from code 32), 31.779 / 31.677 / 31.604 kHz at 1.5 / 1.8 / 1.95 V (reference
    15.92 / 16.37 / 16.59 nA): 1.55 %/V (limit 1 %/V; the first cut's decision: 33.89 / 32.14 /
    31.68 kHz, -5.5 % over the range).
  - `signoff sim signoff/lahtik.toml temp_drift --corner tt_27c_1v80`: code 7, f(27 C) 31.681 kHz,
    31.176 kHz at 0 C, 31.530 kHz at 70 C: largest change over 0-70 C 1.59 % (limit 2 %; first
    cut 1.29 %).
- cmst_delay (the bench, tt, 27 C, 1.8 V) was run with 3 cells and the slow compare only: t_up
  2.58 us, t_down 3.38 us (means of three cycles, drifting while the bias settles), thresholds
  33.58 / 15.60 nA, i_cmst 127 nA, out in power-down -11 uV, clk in power-down 41 nV,
  vtrip (vt - r0) 0.064 V. Not rerun on the final netlist; no runs against vdd, temperature or
  corner; t_d/T_ramp is not printed yet (the bench has no T_ramp of its own).

Open: the compare's 0.45 us does not track (a faster compare or a pre-threshold); the budget;
cmst_delay's figures against vdd, temperature and corner need a settled bias (C1).

## Revision 2, tracking decision: second attempt (recorded; not in this cut's netlist)

**Status.** Built and measured on a branch of this issue; its netlist is kept as
`docs/notes/lahtik_cmst_tracking_attempt2.spice`, and `spice/lahtik_cmst.spice` keeps the first
cut's comparator. It met its size and current goals (weighted delay 2.56 us at tt, i_cmst 66.4 nA)
and took supply_sensitivity at tt from 18.2 to 2.14 %/V in the loop, but not merged: its delay's
share of the ramp does not track (1.6 %/V of T over supply, 2.4 points over 0-70 C, 11.6 % of the
ramp at ss against 5.9 % at ff), so it widens the process spread of the untrimmed frequency, which
the trim already cannot cover; in the loop the trim ended at code 0 at ss (5.50 % off, 3.95 % with
this cut's comparator) and at code 63 at ff (9.43 % off, where this cut's comparator meets the row),
a regression of a met row; cmst_delay fails at tt 1.95 V, ss and ff (D11); and its V_h replica adds
200 native segments to a loop whose computing time is already at the CI budget. Attempt 2 of 3 at
supply_sensitivity (the first: "tracking decision: first attempt" above); the next starts from the
section's "Next" at its end. What follows is the branch's own note.

What the first attempt showed: its delays added in series (the first cut's fast comparison, then a
timer of a constant current, then a vd/vt compare of 0.45 us), so the weighted delay grew to about
12.8 us and the compare did not track; and a fast front end plus a timer plus a compare cost 127 nA.

### Principle
The reference sourced into ic is switched by out and sits at a pre-threshold (I1 + I2 - d_up while out
is high, I2 + d_dn while out is low). The first cut's front end (stage 1 holding ic at one V_GS, two
low-Vt followers) is kept only as a rectifier: the NMOS follower carries the deficit (Ic - I_ref)+, the
PMOS follower the excess (I_ref - Ic)+, and each reaches the integrator vd only in the phase that waits
for it (the deficit through a cascoded 1:1 lvt mirror, the excess through a switch). b, the sign of the
net current, arms the integrator (a latch holds it armed); vd integrates from vss and the decision trips
when vd passes vt = V_trip, a replica of V_h: I_t into a stack of M16's own native segments (W=0.42
L=0.9, gate vg16). The trip enables a clocked inverter that drives out = b, the new state (b does not
change at the trip: the reference steps away from Ic). With the integrand i(t) = h + I_k + s_I*t after
arming (h: b's hysteresis step, I_k: the mirror's keep-alive), and Q_ic the charge the ic node gives up
while the followers swap:

    C_d*V_trip = Q_ic + (h + I_k)*t_int + s_I*t_int^2/2,     s_I = I1*I_ch/(C*V_h)
    t_d (enters T) = t_arm + t_int + t_cmp - d/s_I

The tracked terms are C_d*V_trip (timing-capacitor cell against C; replica stack against M16), h and
I_k (unit fractions), s_I and d/s_I (both go with T_ramp = C*V_h/I). The untracked ones are Q_ic (the
ic node's capacitance times the step of its level when the followers swap, about 0.13 V), the
mirror's dead time, t_arm (stage 1 slews a across the dead zone) and t_cmp (the vd/vt pair).

### Sizes and kit numbers (tt, 27 C, 1.8 V)
| item | size | value |
|---|---|---|
| V_trip | I_t = 6/20 copy (8.7 nA), lvt cascode; 200 segments, gate vg16, source at vss | 39.5 mV (segment about 23 kOhm at vg16 = 0.552 V) |
| C_d | three pfet_01v8_lvt 3/1 cells, S/D/B at vdd, plus the node | about 77 fF, C_d*V_trip about 3.0 fC |
| I2 + d_dn | 15.45/20 copy, lvt cascode | pre-threshold 19.19 nA (cmst_delay, slow ramp) against I_u = 15.36 nA |
| I1 - d_up - d_dn | 4.7/20 copy, switched by out | upper pre-threshold 29.22 nA against 2 I_u = 30.72 nA |
| h | four 3/20 in series (3/80), switched by b | 2.1 nA (narrow-width effect: the drawn ratio gives 1.0) |
| I_k | 0.42/20 NMOS copy of ncb | 0.34 nA |
| compare | standard PMOS pair 2/2, tail 6/40 (5.2 nA), NMOS mirror 1/2 | about 0.9 us from vd = vt to z |
| stage 1 | 1/20 load (5.5 nA) with lvt cascode | a slews across the dead zone in a few tenths of a us |
| reset | NMOS 0.42/0.3 on rst, dummy 0.42/0.15 on rsti (S = D = vd) | |

Timeline of one upper decision in cmst_track (tt, internal nodes, 1.5 V / 1.95 V), from Ic's crossing
of 2 I_u: armed -0.36 / -0.31 us, vd = vt at +0.34 / +0.30 us, z falls at +1.25 / +1.15 us. So the
integration is about 0.7 us, and Q_ic (ic moves 0.33 to 0.46 V as the NMOS follower takes over) and
the mirror's dead time (vd flat for about 0.3 us after arming) are a large part of it; the compare
takes 0.9 us, more than half of the delay, and it does not track.

### Authority and spread: the delay that enters T over the ramp time (cmst_track)
`signoff sim signoff/lahtik.toml cmst_track --corner C [--at ...]`: real lahtik_bias, lahtik_vccs and
lahtik_cap (code 32) with ideal steering (2 I_u / 3 I_u), schematic. t_up, t_down from vc's crossing of
the levels where Ic = 2 I_u and I_u; weighted = 5/3 t_up + 5/2 t_down; T_ramp = T_up + T_down.

| run | t_up us | t_down us | weighted us | T_ramp us | weighted/T_ramp | period us |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 1.190 | 0.231 | 2.559 | 26.99 | 9.480 % | 29.53 |
| tt, 27 C, 1.5 V | 1.273 | 0.228 | 2.693 | 26.80 | 10.045 % | 29.48 |
| tt, 27 C, 1.95 V | 1.156 | 0.240 | 2.526 | 27.14 | 9.307 % | 29.64 |
| tt, 0 C, 1.8 V | 1.233 | 0.278 | 2.750 | 27.14 | 10.132 % | 29.87 |
| tt, 70 C, 1.8 V | 1.079 | 0.155 | 2.184 | 28.13 | 7.766 % | 30.32 |
| ss, 0 C, 1.5 V | 1.577 | 0.475 | 3.815 | 32.86 | 11.610 % | 36.65 |
| ff, 70 C, 1.95 V | 0.703 | 0.141 | 1.524 | 25.88 | 5.890 % | 27.41 |

- Size: weighted 2.56 us at tt (goal at most about 4 us; the first cut's comparator 3.7 us, the first
  attempt 12.8 us). Met.
- Supply (tt): 0.74 points of T over 1.5-1.95 V, 1.6 %/V (goal 0.2 %/V). Not met. Before the stage-1
  load and the deficit copy were cascoded: 9.19 / 8.55 / 8.25 %, 2.1 %/V.
- Temperature (tt): 10.13 / 9.48 / 7.77 % at 0 / 27 / 70 C, 2.4 points (goal 0.3). Not met.
- Process: 11.6 % (ss, 0 C, 1.5 V) / 9.5 % (tt) / 5.9 % (ff, 70 C, 1.95 V) at the corners' own supply and
  temperature: not the same share; it is larger where the oscillator is slow, so it widens the
  untrimmed spread (the first cut's roughly constant delay in us narrowed it slightly). Not met.
- Why (timeline above, docs/failures.md D10): the compare is more than half of the delay and is a
  current-starved pair's time, not a ratio; Q_ic and the mirror's dead time are a large part of the
  "integration" and follow V_GS levels, not V_h; the replica stack has vss for source, so its
  overdrive exceeds M16's by the level of M16's source (0.09-0.2 V over the corners) and V_trip/V_h
  moves with process (V_trip 43.4 / 39.5 / 38.8 mV at ss / tt / ff against V_h 107 / 104 / 119 mV).

Two changes tried on a copy and not kept (cmst_track, tt, 1.5 / 1.95 V): a faster compare (tail 8.7 nA,
NMOS mirror 0.42/1.5 instead of 1/2: its gates had put a pole of about 0.5 us at nd) gave weighted 1.93 /
1.65 us but 7.44 / 6.24 %, 2.7 %/V; a reset switch of twice the dummy's width (so that their overlaps
match: vd stepped +5.8 / +7.4 mV at arming at 1.5 / 1.95 V) gave 9.76 / 8.85 %, 2.0 %/V. So the supply term
is not the compare's speed; it is in the upper (deficit) path's integration, where t_up moves and
t_down does not.

### Block bench against ideal ramps (cmst_delay)
`signoff sim signoff/lahtik.toml cmst_delay --corner tt_27c_1v80` (stand-in bias, vg16 fixed at 0.56 V,
ramps 0.85 / 1.3 nA/us reversing 6 us after the measured threshold, triangle 3 cycles): pre-thresholds
29.22 / 19.19 nA (slow ramps), t_up 3.20 us and t_down 3.55 us from them; from the nominal 2 I_u and I_u
(I_u = 15.36 nA from a probe at V_SD = 0.5 V): 1.43 / 0.61 us, weighted 3.91 us, 13.1 % of the bench's
ramp time (29.9 us); i_cmst 66.4 nA, i_buf 10.1 nA, power-down 0.02 nA, out 71 uV and clk 1 uV in
power-down; ic pin 0.236-0.549 V; clk 59.5 % high. At 1.5 V: weighted 3.34 us, i_cmst 64.3 nA; at 0 C:
3.54 us, 67.6 nA; at 70 C: 67.1 nA (the effective figures there are not meaningful: the stand-in's
probe does not follow the cascoded copies over temperature, 16.78 against 15.36 nA while the
pre-thresholds stay at 29.2 nA). At 1.95 V, ss_0c_1v50 and ff_70c_1v95 the bench failed (D11): a
spurious rise right after the upper trip on the coarse ramp at 1.95 V, a missed fall at ss, an early
rise at ff (lower threshold 13.1 nA on the slow ramp); i_cmst 62.3 nA (ss), 91.7 nA (ff). The loop
bench (cmst_track) ran at all three, with the corners' own vg16 and bias.

### Current (cmst_delay, tt: 66.4 nA; budget 70 nA)
Copies into ic: I2 + d_dn about 19.8 nA, I1 - d_up - d_dn about 6 nA, h 2.1 nA; I_t 8.7 nA; compare tail
5.2 nA; stage 1 5.5 nA; ncb chain 3.7 nA and vbc 0.6 nA; keep-alive 0.34 nA; the deficit through the
NMOS follower (part of Ic); the rest in the 1/40 loads and on edges.

### Jitter: the decision's noise bandwidth
The input's current noise is integrated from arming to the trip, about 0.7 us a crossing at tt, so its
noise bandwidth is B = 1/(2*0.7 us), about 0.7 MHz, against about 0.5 MHz for the first cut's 1 us
decision: on paper the comparator's input term is about 1.2 times the first cut's (sqrt of the band),
with the copies' noise unchanged (same unit copies, sum 28 nA against 32 nA). The decision's own terms,
per crossing (hand estimates): the pair's noise referred to vd over its 0.9 us, about 0.4 mV against vd's
60-110 mV/us, about 5 ns; kT/C of vt (about 50 fF) and of the integrator's reset (77 fF), 0.3 and 0.23 mV
on V_trip = 40 mV, about 5 ns each; together about 0.03 % of T. So the second attempt does not meet
goal 3 (no worse than the first cut) on paper; the noise bench was not run on it.

### Loop figures (schematic, this netlist, lahtik_buf from `make layout`)
- `signoff sim signoff/lahtik.toml trim --corner tt_27c_1v80`: code 32 33.738 kHz (29.640 us), code 40
  32.733 kHz: code 40, error 0.107 % (limit 0.5 %). The first cut's comparator put the code at 25, the
  first attempt at 1: this decision adds less to T than the first cut's.
- `signoff sim signoff/lahtik.toml supply --corner tt_27c_1v80`: code 37, 32.989 / 32.942 / 32.837 kHz at
  1.5 / 1.8 / 1.95 V (reference 16.25 / 16.71 / 16.92 nA): 2.14 %/V (limit 1 %/V; the first attempt 1.55 %/V,
  the second cut's run A 18.65 %/V). The decision's own share falls 0.74 points of T over the range
  (cmst_track), so it raises f by about 0.7 % there; the rest (-1.2 %) is the other blocks'.
- `signoff sim signoff/lahtik.toml temp_drift --corner tt_27c_1v80`: 27 C, code 37, 33.121 kHz; the 0 C
  run stopped at the bench's own check, "reference current not settled: 14.44 nA over the window, 14.84 nA
  over its last 2 periods": no figure (the benches' settles are being mended on main; not changed here).
  From cmst_track, the decision alone moves f by about +2.4 % from 0 to 70 C (its share 10.1 to 7.8 %).
- `signoff sim signoff/lahtik.toml trim --corner ss_0c_1v50` (27 C, 1.8 V at ss): code 32 27.171 kHz, code 0
  30.966 kHz: code 0, error 5.50 %: out of the trim's reach (run A: 31.7 kHz at code 0); the decision's
  larger share at ss (cmst_track: 11.6 % against 9.5 % at tt) makes the slow corner slower.
- `signoff sim signoff/lahtik.toml trim --corner ff_70c_1v95` (27 C, 1.8 V at ff): code 32 40.053 kHz, code 63
  35.858 kHz: code 63, error 9.43 %: out of reach on the fast side; the decision's smaller share at ff
  (5.9 %) makes the fast corner faster. So this decision widens the process spread of the untrimmed
  frequency (30.97 kHz at ss, code 0, to 40.05 kHz at ff, code 32), the opposite of goal 1.

### Next
- Keep ic still when the followers swap (Q_ic): take the net current through a common-gate conveyor so
  that ic is held at one level and the rectified current appears at a node of its own.
- Replace the vd/vt pair by a compare whose time is small against the integration (a regenerative
  stage, or vd's slope at the crossing made steep by a larger V_trip), or make the compare's time a
  ratio too.
- The replica stack's source at a replica of M16's source (the VCCS's flipped follower), not vss, so
  V_trip/V_h holds over process.
- A longer integration (C_d) for the noise band, with the pre-threshold moved with it.

## Revision 2, tracking decision: third attempt (recorded)

**Status.** Built on branch s11/track as `spice/lahtik_cmst.spice` and kept as
`docs/notes/lahtik_cmst_tracking_attempt3.spice`; not merged: `spice/lahtik_cmst.spice` keeps the
first cut's comparator (the one drawn), and the branch's cmst_delay changes for this netlist (vg16 at
0.554 V, the triangle reversing 6 us after the threshold) stay on the branch. Attempt 3 of 3 at the tracking decision (design
review round 2, T2; the first two above). It follows two of the second attempt's "Next" items (the
replica stack's source at a replica of M16's source; a faster compare whose speed does not follow
vdd) and not the first (a common-gate conveyor for Q_ic, not built). What it gains, block bench
cmst_track: V_trip/V_h now holds over process (0.30-0.31 at ss, tt, ff; the second attempt 0.33-0.41),
and the decision's share of the ramp moves 0.61 %/V over supply (second attempt 1.6, first cut 9.1)
and 1.71 points over 0-70 C (2.4; first cut: not run). What it does not: the goals (0.2 %/V, 0.3
points, the same share over process): the vd/vt compare, now 0.26-0.64 us, still does not track, and
the share is 14.8 / 12.8 / 8.2 % at ss / tt / ff, a spread wider than the second attempt's. In the loop
at tt: supply_sensitivity 2.73 %/V (first cut's comparator 19.1), temp_drift 4.06 % (4.9), trim at tt
code 33, 0.090 %; but the trim misses by 8.18 % at ss and 5.93 % at ff (the first cut's comparator: 3.95 %
and met), startup at tt gives no value (periods wander up to 1.8 %), and the block draws 82 nA against
70 nA. Not to be merged ("Judgement" below). The sizing below
started from the second attempt's (its sizes and timeline) and was written alongside this attempt's first
runs, not wholly before them.

### Principle
The second attempt's decision is kept: the reference sourced into ic sits at a pre-threshold and is
switched by out; the first cut's front end (stage 1 holding ic at one V_GS, two low-Vt followers)
rectifies the net current; b (its sign) arms the integrator; vd integrates the rectified current
from its reset level; the trip (vd = vt) enables a clocked inverter that drives out = b. Changed:

1. **V_trip from a replica at M16's own operating point.** I_t (0.75 unit) runs through 90 of M16's
   segments (W=0.42 L=0.9, gate vg16) whose source r0 is a replica of the VCCS's b: a flipped
   follower like lahtik_vccs's, Mf_r one string of eight W=6 native segments (W/L 6/7.2, half of
   Mf's 12/7.2) at I_u/8 (Mf's current density), gate vss, so r0 = -V_GS,f = b; Ms_r (lvt 4/8 in
   triode, gate dr) sinks I_t + I_f. So the stack sees M16's V_GS (vg16 - b) and its body effect,
   and V_trip = I_t*R90 = (90/110)*(I_t/I1)*(I1/g16) holds a fixed ratio to V_h's first term.
   Native segments added: 98 (the second attempt: 200; limit about 100).
2. **The integrator starts at r0.** The reset switch ties vd to r0 (not vss), so vd travels
   exactly vt - r0 = V_trip, and the compare pair sees vd and vt at the same common mode.
3. **Compare.** Tail I_u/2 from a cascoded copy (lvt cascode on vbc: the pair's speed does not
   follow vdd; uncascoded it was one of the supply terms), NMOS mirror 0.42/1.5 to y; z's pull-down
   is an lvt 0.42/0.15 (y trips it at a lower level, its gate is small), every gate on z at L = 0.15;
   and regeneration: once z starts to fall, a PMOS on z, in series with a PMOS on rst (armed only),
   pulls y up, so the last part of the decision snaps.
4. **Reset charge.** Switch 0.84/0.3 with a 0.42/0.15 dummy on rsti (the second attempt 0.42/0.3
   with 0.42/0.15): vd's step at arming falls from 8 / 12-17 mV (1.5 / 1.95 V, the 0.42/0.3 dummy)
   to 2.5 / 4 mV on the upper decision (ramp bench below).
5. **Pre-thresholds** set for the new integration: I2 + d_dn 13.45/20 copy, I1 - d_up - d_dn 6.7/20.

### Equation, term by term
With the integrand h + I_k + s_I*t after arming (h: b's hysteresis step, I_k: the mirror's keep-alive),
Q_ic the charge the ic node gives up while stage 1 slews a across the followers' dead zone (recovered
through the follower after arming) and Q_inj the reset switch's net charge:

    C_d*V_trip = Q_ic + Q_inj + (h + I_k)*t_int + s_I*t_int^2/2,     s_I = I1*I_ch/(C*V_h)
    t_d (enters T) = t_arm + t_int + t_cmp - d/s_I
    t_d/T_ramp: tracked if every term scales with C*V_h/I_u

| term | what sets it | tracks? |
|---|---|---|
| C_d*V_trip | lvt gate cells (C's own cell, in vc's window) times I_t*R90 (M16's segments at M16's V_GS) | yes: C_d/C, V_trip/V_h, I_t/I_u are ratios of like devices |
| h, I_k, d | unit fractions of vbp | yes |
| s_I, d/s_I | I1, C, V_h | yes (the ramp itself) |
| Q_ic | ic's capacitance times its dip before arming (upper decision: 0.07 V at tt, 0.10 V at ss, 0.02 V at ff) | no: V_GS levels and stage 1's slew; vdd-independent to first order |
| Q_inj | reset switch against its dummy | no: follows vdd - V_th |
| t_arm | stage 1 slews a across the dead zone (cascoded load) | no (process) |
| t_cmp | pair into y (C_y times an lvt V_th over gm times vd's slope), then z | no: follows V_th,lvt and C_y, not the ramp |

### Sizes and kit numbers (tt, 27 C, 1.8 V)
| item | size | value (cmst_track, internal nodes, tt) |
|---|---|---|
| V_trip | I_t 9/20 copy (0.75 unit), lvt cascode; 90 segments, gate vg16, source r0 | vt - r0 = 30-32 mV 0.2 us before arming (V_h 104 mV: 0.30), 35-38 mV 0.05 us before: vt and r0 are still moving when the integrator arms (D17) |
| r0 | Mf_r 8 x W=6 L=0.9 natives at I_u/8 (two 3/20 in series, lvt cascode); Ms_r lvt 4/8; one lvt 3/1 cell on dr | 0.117-0.121 V (VCCS's b about 0.12 V) |
| C_d | three pfet_01v8_lvt 3/1 cells, S/D/B at vdd, plus the node (pair gate 2/2, drains) | about 80-90 fF: C_d*V_trip about 2.7 fC |
| compare | PMOS pair 2/2, tail 6/20 + lvt cascode (I_u/2), mirror 0.42/1.5, z pull-down lvt 0.42/0.15 | vd = vt to z: 0.48 / 0.51 us (up / down) |
| reset | NMOS 0.84/0.3 to r0, dummy 0.42/0.15 on rsti | step at arming 2.5-4 mV (up) |

Timeline from the nominal crossing (vc at the level where Ic = 2 I_u or I_u), us, cmst_track with
internal nodes (mean of the window's cycles):

| corner | decision | armed | vd = vt | z falls | out | integration | compare | V_trip / V_h |
|---|---|---|---|---|---|---|---|---|
| tt 27 C 1.8 V | up | -0.31 | +0.31 | +0.79 | +0.80 | 0.62 | 0.48 | 32.2 / 104.3 mV |
| tt 27 C 1.8 V | down | -0.50 | +0.34 | +0.86 | +0.86 | 0.84 | 0.51 | 30.4 mV |
| ss 0 C 1.5 V | up | -0.31 | +0.37 | +1.00 | +1.01 | 0.68 | 0.64 | 30.9 / 104.4 mV |
| ss 0 C 1.5 V | down | -0.52 | +0.58 | +1.22 | +1.22 | 1.11 | 0.64 | 31.4 mV |
| ff 70 C 1.95 V | up | -0.62 | +0.14 | +0.40 | +0.41 | 0.77 | 0.26 | 35.9 / 118.2 mV |
| ff 70 C 1.95 V | down | -0.39 | +0.29 | +0.57 | +0.58 | 0.68 | 0.29 | 33.2 mV |

(V_trip: vt - r0 0.2 us before arming.) Reading: the replica holds V_trip/V_h at 0.30-0.31 across the three corners (the fix of item 1
works); the integration moves with T_up/T_down within the arming's spread; the compare is 2.5 times
slower at ss than at ff while T is 1.24 times longer, and it is about 40 % of each decision.

### Authority and spread: the delay that enters T over the ramp time (cmst_track)
`signoff sim signoff/lahtik.toml cmst_track --corner C [--at ...]` (2026-12-25, schematic, this netlist;
the bench as the second attempt's section describes it: real bias, VCCS and capacitor at code 32, ideal
steering). weighted = 5/3 t_up + 5/2 t_down; T_ramp = T_up + T_down.

| run | t_up us | t_down us | weighted us | T_ramp us | weighted/T_ramp | period us |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 0.800 | 0.858 | 3.477 | 27.13 | 12.818 % | 30.625 |
| tt, 27 C, 1.5 V | 0.850 | 0.833 | 3.500 | 26.91 | 13.006 % | 30.417 |
| tt, 27 C, 1.95 V | 0.792 | 0.861 | 3.472 | 27.27 | 12.732 % | 30.766 |
| tt, 0 C, 1.8 V | 0.805 | 0.880 | 3.542 | 26.59 | 13.321 % | 30.147 |
| tt, 70 C, 1.8 V | 0.790 | 0.806 | 3.333 | 28.71 | 11.609 % | 32.069 |
| ss, 0 C, 1.5 V | 1.006 | 1.223 | 4.735 | 31.98 | 14.809 % | 36.739 |
| ff, 70 C, 1.95 V | 0.409 | 0.575 | 2.119 | 25.75 | 8.229 % | 27.898 |

The same bench with this cut's (first-cut) comparator, for comparison: tt 14.921 % (1.5 V 12.251 %,
1.95 V 16.336 %), ss_0c_1v50 11.868 % (weighted 3.59 us), ff_70c_1v95 18.792 % (4.56 us).

| goal (T2) | this attempt | second attempt | first cut's comparator |
|---|---|---|---|
| supply, share of T per volt (tt, 1.5-1.95 V): at most 0.2 %/V | 0.61 %/V | 1.6 %/V | 9.1 %/V |
| temperature, 0-70 C (tt): at most 0.3 points | 1.71 points | 2.4 points | not run |
| process (ss / tt / ff, each at its own supply and temperature): the same share | 14.8 / 12.8 / 8.2 % | 11.6 / 9.5 / 5.9 % | 11.9 / 14.9 / 18.8 % |

None met. Versions on the way (cmst_track, tt): with the compare's z node at 1/0.5 and the 0.42/0.3 dummy
0.98 %/V (14.04 / 13.80 / 13.60 %); with the 0.42/0.15 dummy 0.94 %/V, 2.03 points over 0-70 C,
16.6 / 14.4 / 10.2 % at ss / tt / ff; with the small z node (this netlist) the table above.

### Block bench against ideal ramps (cmst_delay)
`signoff sim signoff/lahtik.toml cmst_delay --corner tt_27c_1v80` (2026-12-25; stand-in bias, vg16 now at
its loop value 0.554 V, the triangle reversing 6 us after the measured threshold: with 2 us it reversed
before the decision ended, t_up 2.80 us then): slow-ramp thresholds 28.36 / 16.79 nA (the effective
ones: the integration at 0.01 nA/us included), t_up 2.90 us and t_down 3.11 us from them (max of three
3.02 / 3.14, spreads 191 / 44 ns), i_cmst 82.0 nA, i_buf 9.0 nA, power-down 0.10 nA, out in power-down
2.5 uV, clk in power-down 0.4 uV, clk 59.9 % high, ic pin 0.235-0.545 V. Not run at 1.5 / 1.95 V, 0 / 70 C
or the other corners (the loop bench cmst_track ran there).

### Current (cmst_delay, tt: 82.0 nA; budget 70 nA; over)
Against the second attempt's 66.4 nA: I_t 12 nA (8.7), the r0 follower's I_u/8 (2 nA, new), the compare's
tail I_u/2 (5.2 nA): about +8 nA of standing current; the rest (about 7 nA) was not broken down (the
regenerative z edge and the min-L devices on z are the suspects). Not fixed in this attempt.

### Loop figures (schematic, this netlist, lahtik_buf and lahtik_steer from `make layout`, 2026-12-25)
- `signoff sim signoff/lahtik.toml supply --corner tt_27c_1v80`: code 32, 33.031 / 32.862 / 32.728 kHz at
  1.5 / 1.8 / 1.95 V (reference 16.240 / 16.695 / 16.930 nA): 2.73 %/V (limit 1 %/V; the first cut's
  comparator 19.1 %/V, the second attempt 2.14 %/V at code 37). The decision's own share falls 0.27 points
  over the range (cmst_track), raising f by about 0.25 %; the loop's f falls 0.92 %, so about -1.2 % over
  the range is the other blocks' (the second attempt found the same -1.2 %), most of it between 1.8 and
  1.95 V (-0.41 % in 0.15 V).
- `signoff sim signoff/lahtik.toml trim --corner tt_27c_1v80`: code 32 32.862 kHz (30.430 us), code 33
  32.798 kHz: code 33, error 0.090 % (limit 0.5 %; the first cut's comparator put the code at 25).
- `signoff sim signoff/lahtik.toml temp_drift --corner tt_27c_1v80`: code 32, 33.158 / 32.862 / 31.528 kHz
  at 0 / 27 / 70 C: 4.06 % (limit 2 %; the first cut's comparator 4.9 %). The decision's share falls
  1.71 points from 0 to 70 C (cmst_track), raising f by about 1.5 % at 70 C; the rest is the ramps'.
- `signoff sim signoff/lahtik.toml trim --corner ss_0c_1v50` (27 C, 1.8 V at ss): code 32 26.547 kHz,
  code 0 30.086 kHz: code 0, error 8.18 % (the first cut's comparator 3.95 % off at code 0, the second
  attempt 5.50 %). A regression.
- `signoff sim signoff/lahtik.toml trim --corner ff_70c_1v95` (27 C, 1.8 V at ff): code 32 39.383 kHz,
  code 63 34.711 kHz: code 63, error 5.93 % (the first cut's comparator meets the row there; the second
  attempt 9.43 %). A regression of a met row.
- `signoff sim signoff/lahtik.toml startup --corner tt_27c_1v80`: no value ("the periods never stay
  within 1 % of the settled period"). The oscillator starts and is near its period after about 12
  periods (7.59, 44.25, 17.06 ... 29.38, 29.87, 30.11 us), but then the periods wander 30.06-30.98 us
  against the settled 30.430 us (the independent run's own three: 30.370 / 30.535 / 30.386 us), so a
  period now and then leaves the 1 % band: a regression of a met row (docs/failures.md D17).
- Not run: trim_step, startup at ss / ff, the loop at ff_0c_1v50, `make guess` (the oscillator
  benches started from the first cut's guessed comparator state, ncb and vbc included; they settled).
  The fixture's node lists (benches/osc_fixture.inc, osc_settle.ctl, osc_state.py, tools/osc_guess.py)
  name xcmst.vbc, xcmst.ncb and xcmst.b, which this netlist keeps; they were not changed.

### Judgement
Not to be merged. In the loop at tt it improves supply_sensitivity (2.73 %/V against 19.1 %/V with the
first cut's comparator; the row's limit is 1 %/V) and temp_drift (4.06 % against 4.9 %; limit 2 %), and
keeps freq_after_trim at tt (0.090 %, code 33). But startup at tt gives no value (its periods wander by
up to 1.8 % from one to the next, D17), and it widens the process spread of the untrimmed
frequency: the trim misses by 8.18 % at ss (the first cut's comparator 3.95 %) and by 5.93 % at ff, where
the first cut's comparator meets the row; it draws 82 nA against 70 nA; and none of the block's goals
(T2) is met. This is the third recorded attempt.

What the three attempts show, for the review:
- A decision whose share of the ramp is the same at every corner leaves the untrimmed spread to the
  ramps alone (1.42 from ss to ff, docs/failures.md V6), which the trim already cannot cover. The first
  cut's comparator, whose delay is nearly constant in microseconds, narrows that spread (11.9 % of the
  ramp at ss, 18.8 % at ff); removing that by tracking needs the ramps' spread closed first, or a wider
  trim. The decision's tracking and the trim's reach cannot be judged apart.
- The replica of V_h with its source at a replica of b holds V_trip/V_h at 0.30-0.31 over process with
  98 native segments: worth keeping in any next decision.
- What does not track is the compare (vd to z), about 40 % of each decision, 0.26-0.64 us over process,
  and it carries most of the temperature term. At vd's slope (about 0.1 V/us, set by V_trip of 31 mV over
  an integration of 0.6-1.1 us) a current-starved compare needs the time for y to reach a V_th; a faster
  pair costs current the block no longer has.
- The loop's remaining supply term (-1.2 % of f over 1.5-1.95 V, most of it between 1.8 and 1.95 V) is in
  the other blocks: with this decision the comparator is no longer the main supply term at tt.

### Next (not done)
- A compare whose time is a ratio: y's swing set against a replica level at a unit current (not an lvt
  V_th), so that t_cmp goes as C_y*V/I_u like the integration; or a larger V_trip (a longer stack is
  not allowed by CI, a larger I_t by the budget).
- The common-gate conveyor at ic (Q_ic), not built in any attempt.
- The current: 82 nA; the integrator's standing copies (I_t, I_f, the tail) are 22 nA of it.
- Before any tracking decision is merged: close the ramps' process spread (V6) or widen the trim.

# Revision 2: stages sized for their wiring (docs/failures.md entries 40, 42-45)

The first cut's stages were starved for gate loads of a few fF; its drawing puts 12-20 fF of wiring
on each of a, b, outi and out, and the whole (lahtik_osc) adds 72 fF on ic and 74 fF on out. This
revision sizes each stage for those loads. The input (the Traff loop of stage 1 and the two lvt
followers), the bias chain, the unit copies I1 and I2 with their cascodes, the steering switches
and stage 2 are the first cut's; the thresholds, the hysteresis, power-down and the port list
(vg16 still not connected) are unchanged.

## Loads (fF; the first drawing's extraction, `signoff run signoff/lahtik_cmst.toml`, and the whole's)
| net | leaf wiring | whole adds | gates and drains | schematic bench (cmst_delay) |
|---|---|---|---|---|
| ic | 19.2 (18.9 in this drawing) | 72 | about 5 | 10 (VCCS stand-in) + 72 |
| a | 17.5 (15.6 here; the first cut also had xca's 8 fF) | - | about 4 | gates only |
| b | 16.2 | - | about 2 | gates only |
| outi | 18.4 | - | about 3 | gates only |
| out | 12.2 | 74 | lahtik_buf's input, about 2 | 74 |

## Each stage's delay, C*dV/I
- Stage 4 (out, the port): C ~ 12 + 74 + 2 = 88 fF, dV = vdd/2 = 0.9 V. First cut: starved at
  about 30 nA, 2.6 us. Revision 2: starve devices 12/0.5 from vbp and 12/0.5 from ncb (L = 0.5
  instead of 10, the NMOS twice the first cut's width since ncb is the weaker bias): out crosses
  vdd/2 0.15 us after outi falling and 0.04 us after outi rising (scratch triangle, schematic with
  the bench's 74 fF), so about 0.5 uA pulling down and 2 uA pulling up, on edges only.
- Stage 3 (outi): C ~ 18 + 3 = 21 fF, dV = 0.9 V. First cut about 30 nA, 0.63 us. Revision 2: the
  same 12/0.5 and 6/0.5 starve devices: outi follows b's crossing of its trip by about 40 ns.
- Keeper: stage 3 must overdrive it; with the starvers of L = 0.5 the keeper moves to 1/8 (vbp)
  and 1.5/4 (ncb), about a tenth of stage 3 (1/1 and 1.5/1 held outi and out stuck: entry 42).
- Stage 2 (b): C ~ 16 + 2 = 18 fF, rising on its 24 nA load: 18f*0.9/24n = 0.68 us; falling on xn2,
  which is exponential in a. Unchanged in this revision, and now the largest logic term of
  t_down on the drawn leaf (0.71 us from a's crossing to b's, against 0.13 us on the schematic,
  where b has 2 fF). A faster b costs standing current (the load flows while b is low, half
  the period): 48 nA would halve it for about +12 nA. Not done (entry 45).
- Input (a). After the threshold the net current into ic is the ramp, s*t (s = 0.85 nA/us up,
  1.3 down on the bench; about 1.2 nA/us in the loop). With both followers off, ic moves
  delta(t) = s*t^2/(2*C_ic); stage 1 turns that into gm1*delta into C_a, so
    a(t) = gm1*s*t^3/(6*C_ic*C_a),   t_in = (6*C_ic*C_a*dV_a/(gm1*s))^(1/3),
  with dV_a the travel of a from where it stands at the crossing (0.13-0.15 V: ic less the lvt
  PMOS follower's V_SG) to stage 2's trip (0.55-0.6 V), about 0.45 V on the way up.
  gm1 = I_1/(n*U_T) = 13 nA/(1.3*25.9 mV) = 0.39 uS. Schematic bench: C_ic = 87 fF, C_a = 4 fF:
  t_in = 1.41 us (scratch run: 1.40 us). Drawn leaf on the same bench: C_ic = 106 fF,
  C_a = 19.6 fF: t_in = 2.57 us (scratch run with the extracted leaf: 2.81 us). The plain current
  comparator would need ic itself to swing: t = sqrt(2*C_in*dV/s) = 10 us for 87 fF and 0.5 V.
  The Traff loop keeps ic's swing at delta = s*t_in^2/(2*C_ic) = 10 mV (stage 1's gain turns that
  into a's 0.45 V); it cannot keep C_ic small, which is the port's wiring: the input's time
  goes only as the cube root of each term, so current buys little (stage 1 at 3 times the
  current: 1.4 times faster; the budget allows 1/10 -> 3/10, 11 -> 13 nA), and the wiring of a
  and ic (C_ic*C_a 6 times the schematic's) makes the drawn leaf's t_in 1.8 times the
  schematic's. Dropping xca (8 fF) removes the largest part of C_a that is not wiring.
- Tried and dropped (entries 43, 44): a native deficit follower (narrows the dead zone: t_down
  0.49 us on the scratch bench, but at ff, 70 C the native conducts at V_GS = -0.35 V and the
  comparator never switched), and a common-gate device between the port ic and the comparison
  node (takes the port's 91 fF off the integrating node: 0.5 us off t_up in the whole, but its
  V_DS is 0.04 V with the port kept at 0.44 V, or the port drops to 0.27-0.3 V, a new operating
  point for the VCCS's M13).

## Current (tt, 27 C, 1.8 V)
Standing: I1 + I2 32 nA (the VCCS's Ic, counted here), starve bias 14 nA, cascode bias 2.3 nA,
stage 1 13 nA (+2 on the first cut), stage 2 24 nA while b is low. The logic draws only on edges;
with hundreds of nA available its crossbar lasts as long as its input's edge (b's 0.1-0.7 us into
stage 3, outi's tens of ns into stage 4). cmst_delay (below) reads i_cmst 78.4 nA on the schematic
and 81.2 nA extracted against 70 nA of the architecture's budget (the first cut: 72.6 nA on the
earlier bench without the 74 fF on out).

## Supply and corner dependence
The input's time has no vdd in it (ic at one NMOS V_GS, a between the followers' V_GS); it goes
with gm1 (I_u/(n*U_T)) and with the followers' and xn2's thresholds through dV_a. The logic's
terms C*(vdd/2)/I were the first cut's supply term (out alone 2.6 us in the whole); they are now
tens of ns, except stage 2's rise, C_b*(vdd/2)/I_2, which grows with vdd (0.57 / 0.68 / 0.74 us at
1.5 / 1.8 / 1.95 V with its wiring).

## Bench: cmst_delay with the whole's port wiring
benches/cmst_delay.sp carries the whole's 72 fF on ic and 74 fF on out (cicw, coutw), and its
triangle reverses 4 us after the measured threshold instead of 2 (the drawn comparator's decision
takes longer than 2 us, and a ramp that turns back before the decision ends measures the turn).
The leaf's own wiring (a, b, outi, p1, fd) cannot be put on from outside the subcircuit: the
extracted leaf is run through a scratch copy of signoff/lahtik.toml with lahtik_cmst's layout key
(build/scratch/lahtik_cmstkey.toml, not committed).

## Figures (2026-12-25, this netlist and this drawing)
`signoff sim signoff/lahtik.toml cmst_delay --corner C` (schematic comparator, extracted lahtik_buf)
and `signoff sim build/scratch/lahtik_cmstkey.toml cmst_delay --corner tt_27c_1v80` (extracted):

| run | t_up us | t_down us | weighted us | ith_hi / ith_lo nA | i_cmst nA | i_buf nA | pd nA | chatter |
|---|---|---|---|---|---|---|---|---|
| tt_27c_1v80, schematic | 1.749 | 1.355 | 6.30 | 30.78 / 15.28 | 78.4 | 10.0 | 0.26 | none |
| ss_0c_1v50, schematic | 2.171 | 1.388 | 7.09 | 30.27 / 14.99 | 83.7 | 7.4 | 0.21 | none |
| ff_70c_1v95, schematic | 1.349 | 1.277 | 5.44 | 31.30 / 15.57 | 75.6 | 15.1 | 0.28 | none |
| ff_0c_1v50, schematic | 1.361 | 1.239 | 5.37 | 30.75 / 15.27 | 81.6 | 7.4 | 0.24 | none |
| tt_27c_1v80, extracted | 3.114 | 2.961 | 12.59 | 31.08 / 15.08 | 81.2 | 9.7 | 0.38 | none |
| tt_27c_1v80, extracted, redrawn leaf (docs/notes/layout.md, lahtik_cmst) | 2.659 | 2.407 | 10.45 | 30.85 / 15.26 | 79.9 | 10.1 | 0.43 | none |

(weighted = 5/3 t_up + 5/2 t_down; "none": the post script paired every edge of out with its
ramp, three cycles.) The extracted leaf is 78 % (t_up) and 119 % (t_down) slower than the
schematic on this bench: the aim of 10 % is **not met**. The first cut's extracted leaf on the
earlier bench (10 fF on ic, nothing on out) read 3.16 / 3.53 us; on this bench, with the whole's
loads, a scratch triangle of the first cut reads 3.35 / 3.54 us on the schematic (against
1.75 / 1.36 us for this revision on the same scratch triangle).

Leaf sign-off, `signoff run signoff/lahtik_cmst.toml -j 1`: SIGNOFF PASS (DRC, LVS, extraction),
thresholds 30.831 / 15.237 nA extracted (rows 30.45-31.06 / 15.14-15.44), the planted fault
(I2 as two W = 6 fingers) caught at 17.29 nA; 8,022 um2.

The loop with the drawn comparator (scratch copy build/scratch/lahtik_cmstkey.toml, the leaf's
layout key added; `signoff sim build/scratch/lahtik_cmstkey.toml trim --corner tt_27c_1v80`,
2026-12-25): code 32 37.434 us (26.714 kHz), code 0 31.541 us (31.705 kHz): the trim ends at code 0,
**3.25 % slow** (the first cut drawn: code 0, 11.61 % slow, 34.53 / 39.94 us at code 0 / 32; the
schematic comparator today: code 10, 0.052 %). Not in range: lahtik_cmst's layout key stays out of
signoff/lahtik.toml.

The whole drawn (`signoff run signoff/lahtik_osc.toml -j 1`, 2026-12-25): DRC, LVS, extraction and
its planted fault pass; osc_drawn_frequency **27.320 kHz** at code 17 (the first cut 23.38 kHz;
row 32.113-33.423 kHz): still open.

The leaf redrawn (same day; docs/notes/layout.md, lahtik_cmst and lahtik_osc; design failures
46-48): a 7.75, b 9.32, outi 14.4, out 6.72, ic 9.68 fF of wiring (from 15.6, 16.2, 18.4, 12.2,
18.9), 7,354 um2. cmst_delay extracted at tt 2.659 / 2.407 us (row above; the aim of 10 % is still
not met: 52 % / 78 %); without the wiring of a, b, ic, outi, out, p1 and fd 1.741 / 1.356 us. The
trim with the same scratch configuration ends at **code 8, 0.255 %** (the schematic comparator,
signoff/lahtik.toml, the same day: code 30, 0.015 %); the whole drawn, with vccs
and steer mirrored and ic and out straight up (ic 29.7, out 56.1 fF in the whole), reads
**30.18 kHz** at code 17 (row 32.113-33.423 kHz): still open. The paragraphs above are the
previous drawing's.

Current bench with the drawn comparator (`signoff sim build/scratch/lahtik_cmstkey.toml current
--corner tt_27c_1v80`, 2026-12-25): cmst 84.4 nA (run D, the first cut's schematic: 79.4; budget
70), bias 54.4, steer 87.9 (run D 127.5), vccs 21.5, buf 11.6 (run D 27.6), cap 0.1: the whole
260.0 nA (run D 310.6; limit 330). The comparator grows by 5.0 nA. The buffer's and the steering's
shares fall with out's faster edges (less crossbar in their inputs); the bench runs at its own
code, so part of the difference may be the slower loop's (not separated).

Supply with the drawn comparator (`signoff sim build/scratch/lahtik_cmstkey.toml supply --corner
tt_27c_1v80`, 2026-12-25): code 2, 32.004 / 31.346 / 30.997 kHz at 1.5 / 1.8 / 1.95 V (reference
16.223 / 16.672 / 16.891 nA): **7.43 %/V** (limit 1 %/V; the row read 18.41 %/V with the first
cut's schematic comparator). Not run: supply with this revision's schematic comparator
(signoff/lahtik.toml as it stands), temp_drift, trim at ss / ff.
