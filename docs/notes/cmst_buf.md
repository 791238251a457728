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
