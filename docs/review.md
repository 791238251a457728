# Design review: findings and where each is tested

Findings of both rounds of *Lahtik design review of the plan* (R1-R10; Round 2, T1-T8) and the cases
of the second review's reading (*Design review, second round: cases that held for the plan*, cases
1-4), each with the test or run that covers it and its status after issue 7's second cut (every leaf
drawn and extracted in the oscillator's benches; lahtik_cmst's revision 2; the natives on W = 0.84;
C0 at 112 cells).
Figures name the run that made them; "run N" is the CI run of commit dccf873 (2026-12-26, the
README's table), "run L" that of commit eeec05e (C0 at 115 cells, the top's first wiring), "run H"
that of commit f5b8a06 (C0 at 122 cells, the range centred on the leaves), "run D" the CI run of commit 984afb1 (the W = 0.42 natives and the first cut's
comparator), "run A" and "run B" earlier ones. Block-bench figures are `signoff sim
signoff/lahtik.toml BENCH --corner C` runs made while the blocks were redesigned (block notes in
docs/notes/).

| finding | test or run | status after issue 7 |
|---|---|---|
| R1 capacitor C-V window at 1.5 V, ss, 0 C | block bench `cap_cv` ((1/C)dC/dV_SG at the window's edges, 1.5 and 1.95 V, each corner) | open: the swing now stays at 0.083-0.219 V at every corner (g16_temp), but the lvt gate with its switch is nowhere flat to 1 %/V at 1.5 V: 6.8 / 8.3 %/V tt, 7.8 / 11.2 ss, 5.6 / 6.9 ff at vc = 0.07 / 0.22 V; C moves 3.0-4.2 %/V from 1.5 to 1.95 V (cap_cv, docs/notes/vccs_cap.md section 5). Listed as `swing_window` |
| R2 temperature compensation needs a knob with authority | `g16_temp` (ramp frequency at 0/27/70 C, each corner), `temp_drift` | superseded by T3's law (below); the first cut's knob variant (M16 of L=0.6 segments) is removed |
| R3 delay term of the period; comparator delays | block bench `cmst_delay` (t_up, t_down against vdd and temperature; since this issue with the whole's 72 / 74 fF on ic / out) | in part: lahtik_cmst's revision 2 sizes its stages for their wiring (t_up / t_down 1.749 / 1.355 us schematic at tt, 2.659 / 2.407 us drawn and extracted, design failures 45-48) and is keyed in signoff/lahtik.toml: the loop trims in range at every corner (run H), supply_sensitivity fell to 3.98-11.98 %/V (run D 12.84-24.10); the drawn decision is still about 15 % of the period slower than its schematic (48) |
| R4 crowbar current of slow edges | `current` prints each block's share | see the README's supply_current row (run A) |
| R5 trim reach against the mismatch spread | `trim_range` at 40 samples a corner on the leaves (rows trim_covers_low/high); `osc_drawn_range` at 16 samples on the drawn whole (rows drawn_trim_covers_high at ss, code 0, and drawn_trim_covers_low at ff, code 63) | met on the leaves and on the drawn whole (run N, C0 = 112 cells): the drawn whole's code 0 at ss mean - 3 sigma 33.30 kHz, the leaves' code 63 at ff mean + 3 sigma 32.60 kHz (the two ends that bind); sigma_f 1.4-1.8 %; the process spread dominates (case 2). The drawn whole had failed at ss with its first top wiring (design failures 54) |
| R6 supply in the current ratios | block bench `mirrors` (I_ch, I_dis, their ratio against vdd, against a cascoded unit probe) | met for the steering block's own part: I_ch 0.006-0.007 %/V, I_dis 0.007-0.053 %/V, I_dis/I_ch at most 0.060 %/V at the four corners (mirrors, docs/notes/steer_figures.md); the absolute currents follow the reference (1.0-5.8 %/V with the first cut's bias) |
| R7 benches that start from a DC operating point pass a dead bias | every operating point is the end of a settling transient (benches/osc_settle.ctl); post scripts exit non-zero unless the reference is alive and settled; planted fault `cut_startup` | in place; the fault now opens the start-up kick's switch (Mks) and fails bias_reaches_operating_point (current_ratio 1.25e-4 at tt, scratch copy; run B runs it at every corner and catches it). Restarts of the benches now start from guessed states by process and temperature (tools/osc_guess.py) at a consistent phase, with the comparator's decision node held (design failures, "Settles from the typical state ..." to "trim_step read 1.03 % at ss") |
| R8 jitter budget's largest term | block bench `noise` | 0.456 % with the new steering block (charge term 0.076 %), first cut's comparator; the sum on paper reaches 0.114 % with every lever of T1 and 0.090 % only with a 10 us decision too (docs/notes/cmst_buf.md, jitter_sum.py). cycle_jitter is the model's row (next issue) |
| R9 clock-qualify counter | not built (next issue) | not built |
| R10 CI time; off-switch leakage | CI's time in the README; cap_cv's leakage at code 0 and 63 | leakage met: 0.0001-0.044 nA at every corner (cap_cv, gmin 1e-15). CI time unmet: run D 39.9 minutes against 30 (run B 43.5; README, pending `ci_time`) |
| case 1 clk_ok at power-up with en high | the logic's bench (next issue) | not built |
| case 2 trim reach against the spread | `trim_range`, the 31.5 / 34.1 kHz design targets; `f_split` (the ramps' process spread at 27 C, 1.8 V, term by term); `osc_drawn_trim` and `osc_drawn_range` on the drawn whole | met: every native on a W = 0.84 segment (attempt 3) took the ramps' spread from 1.357 to 1.133 and the loop's to 1.22; the top's wiring lightened on ic and vc and C0 at 112 cells set the range on the drawn whole (design failures 52, 54). run N: freq_after_trim 0.193 / 0.166 / 0.208 % on the leaves, drawn_freq_after_trim 0.194 / 0.128 / 0.146 % on the drawn whole, trim_covers_low / high and drawn_trim_covers_high / low met |
| case 3 the jitter sum's crossing weights | the noise bench's estimate uses them; the model (next issue) | estimate only |
| case 4 swing against the capacitor's window | `g16_temp` (window), `cap_cv` | level fixed (0.083-0.101 V bottom, 0.187-0.219 V top at every corner and 0-70 C); flatness open (R1) |
| T1 jitter levers do not reach 0.1 % | jitter sum on paper (docs/notes/cmst_buf.md), noise bench, block bench `cmst_trnoise` (one seeded transient-noise run of the comparator) | analysed: 0.114 % with every named lever, 0.090 % with a 10 us decision as well; not built (the decision is T2's); attempts: README. The transient-noise check (tt, 2026-12-25): the first cut's comparator turns a white input noise into 1.24 times the estimate's jitter at the top crossing and 1.68 times at the bottom (60 cycles each, about +-18 %), so the noise bench's 0.456 % is low; its band must come from this bench (the model's, next issue) |
| T2 tracking comparator | `cmst_delay` (delays from the nominal thresholds, weighted delay), `cmst_track` (the decision's weighted delay over the ramp time, in a loop with ideal steering, any corner, supply, temperature) | not in this cut. Attempt 1 (first session): supply 1.55 %/V at tt but trim at code 1 and 127 nA. Attempt 2 (this session, `docs/notes/lahtik_cmst_tracking_attempt2.spice`): weighted delay 2.56 us and 66.4 nA at tt, supply 2.14 %/V at tt in the loop, but its share of the ramp moves 1.6 %/V, 2.4 points over 0-70 C and 5.9-11.6 % over process (cmst_track), which widens the trim's process spread (trim at ff code 63, 9.43 % off): recorded, not merged (lahtik_cmst note). Attempt 3 (session of 2026-12-25, `docs/notes/lahtik_cmst_tracking_attempt3.spice`: the replica's source at a replica of b, a cascoded compare): V_trip/V_h holds over process (0.30-0.31), the share moves 0.61 %/V and 1.71 points over 0-70 C, in the loop at tt supply 2.73 %/V and temp_drift 4.06 %, but the share is 14.8 / 12.8 / 8.2 % at ss / tt / ff (the compare, 0.26-0.64 us, does not track), the trim misses by 8.18 % at ss and 5.93 % at ff, startup at tt gives no value and it draws 82 nA: recorded, not merged. Three attempts made; the rows it serves stand unmet with their analysis |
| T3 temperature mechanism | `g16_temp` (ramps alone at 0/27/70 C, each corner), `temp_drift` | built: vg16 = vz - (V_GS,std - V_GS,lvt) + b (docs/notes/vccs_cap.md); with the W = 0.84 natives the ramps alone move 1.08 / 0.99 / 1.53 / 2.04 % at tt / ss / ff / ff0 (g16_temp, section 9); the whole oscillator (run H) temp_drift 2.67 / 3.19 / 2.57 % at tt / ss / ff (run D 4.46 / 6.06 / 5.41): the rest is the comparator's delay, not made to track (T2) |
| T4 sigma of V_x and the split of sigma_f | `bias_mismatch` (40 samples, tt), `vh_mismatch` (40 samples, tt), `trim_range` (40 samples a corner) | sigma(V_x)/V_x 0.47 % (target 0.5 %; first cut 1.33 %). sigma_f of the whole oscillator: 1.4 % tt, 1.75 % ss, 1.4-1.5 % ff in run H (every leaf drawn, W = 0.84 natives; run D 2.0-2.1 / 2.1-2.2 / 2.8-3.4 %) against the 1.2 % target: unmet. The split below is run D's design's: Split at tt, read from the block benches' figures (not a bench of its own): f goes as I_u once V_h cancels the shared beta (lahtik_vccs and lahtik_cap sizing note, section 8), so sigma(I_u)/I_u 1.85 % (bias_mismatch, the probe copy's own mismatch in it) and sigma(V_h)/V_h 1.1 % (vh_mismatch) give about 2.15 % in quadrature, the 2.0-2.1 % measured; which of I_u's devices carry its 1.85 % is not split, nor is ff's larger sigma |
| T5 supply of the reference | `bias_char` (I_u at fixed V_SD, each corner) | 0.32 / 0.44 / 0.23 / 0.37 %/V at tt / ss / ff / ff 0 C (limit 0.4 %/V: missed at ss; first cut 8.8 %/V at ff) |
| T6 charge sharing at the steering switches | block bench `steer_step` (step of vc at each turnaround, 1.5 and 1.95 V) | 0.06-0.59 mV (target 0.5 mV: missed at ss 1.5 V, 0.59, and ff 70 C 1.95 V, 0.59); first cut about 7 and 5 mV; the sink's 40 nA feed from vdd is gone, but the never-stopping sink is fed from a native replica of vc (about 37 nA) |
| T7 swing level follows the native's threshold | `g16_temp` (bottom and top per corner), `mirrors` (the sink at 0.08 V) | level fixed by a replica follower (b); bottom 0.083 V at ff against the sink's 0.08 V: the sink carries 5-6 % less at 0.08 V than at 0.2 V (weak-inversion knee) |
| T8 the reference bends at ff below 14 C; the second stable state | `bias_char` (M4's V_DS - V_DSsat at 0/27/70 C), `bias_startup` at ff_0c_1v50 | fixed at the cause: M4's cascode Mc4 is a native stack on vz, so M4 keeps 148-181 mV above V_DSsat at every corner and temperature; bias_startup current_ratio 1.00001 at ff_0c_1v50 (was 0.034) |
