# Design review: findings and where each is tested

Findings R1-R10 of the design review of the plan (*Lahtik design review of the plan*), each with the
test or run that covers it in this project and its status after the first cut (issue 2). Figures name
the run that made them; the README's table holds the row figures.

| finding | test or run | status |
|---|---|---|
| R1 capacitor C-V window at 1.5 V, ss, 0 C | block bench `cap_cv` (C and (1/C)dC/dV_SG at the ends of the swing, 1.5 and 1.95 V) | open: on the knee at the top of the swing at 1.5 V (cap_cv: (1/C)dC/dV_SG at vc = 0.35 V, 1.5 V: 16.1 %/V ss, 10.7 %/V tt, 8.3 %/V ff; 3.5-4.1 %/V at 1.95 V; C moves 2.2-3.0 %/V between the supplies at mid-swing; runs cap_cv at each corner, issue 2). Listed as `swing_window` (second review, case 4) |
| R2 temperature compensation needs a knob with authority | `temp_drift` at typical, at two settings of the knob | measured, unmet: temp_drift at tt 6.08 % with M16 of L=0.9 segments (last CI run of issue 2) and 4.27 % at the second setting, M16 of L=0.6 segments (bench temp_drift_k06, `signoff sim` run at tt, issue 2): the bin has about 1.8 points of authority over 0-70 C against the 4 or more needed |
| R3 delay term of the period; comparator delays | block bench `cmst_delay` (t_up, t_down against vdd and temperature) | measured: cmst_delay at tt, t_up/t_down 1.22/0.91, 1.28/1.09, 1.46/1.20 us at 1.5/1.8/1.95 V and 1.36/0.98, 1.28/1.09, 1.18/1.22 us at 0/27/70 C (runs cmst_delay with --at, issue 2); their drift is charged to the supply and temperature rows |
| R4 crowbar current of slow edges | `current` prints each block's mean current from one oscillator run | measured: current at tt 223.4 nA (bias 42.6, steer 97.3, cmst 75.3, buf 7.8, cap 0.3 nA; run current, tt, issue 2); steer and cmst are over their budgets of 60 and 70 nA (the sink's feed while open: docs/failures.md, 5) |
| R5 trim reach against the mismatch spread | `trim_range` at 40 samples a corner (rows trim_covers_low/high) | run in CI (last CI run of issue 2): sigma of f about 2.3 %; slowest code mean + 3 sigma 30.26 kHz tt, 27.11 kHz ss, 33.11 kHz ff (unmet at ff, pending); fastest mean - 3 sigma 38.50 kHz tt, 34.37 kHz ss, 41.52 kHz ff |
| R6 supply in the current ratios | block bench `mirrors` (I_ch, I_dis, their ratio, the VCCS copy against vdd) | measured: mirrors at tt, I_dis/I_ch moves 0.20 %/V, Ic at fixed vc and vz 0.91 %/V, I_ch 9.1 %/V (the unit copies of the steering block are not cascoded); run mirrors, tt, issue 2. Open: cascode the steering copies |
| R7 benches that start from a DC operating point pass a dead bias | every operating point is the end of a start-up transient; post scripts exit non-zero unless the reference current is alive and within 2 % of its end value; planted fault `cut_startup` must fail bias_reaches_operating_point | in place: every oscillator bench starts from the end of a start-up transient (.ic fed back) and its post script checks the reference current; the planted fault `cut_startup` fails bias_reaches_operating_point (current_ratio about 6e-5 at every corner, docs/notes/bias.md) |
| R8 jitter budget's largest term | block bench `noise` (.noise of the VCCS and the comparator, first jitter estimate) | first estimate: noise at tt, 0.48 % rms cycle jitter (charge term 0.07 %, comparator term 0.47 %) against a 0.1 % row; run noise, tt, issue 2. The model's row stands in signoff/pending |
| R9 clock-qualify counter: partial first period, clear racing clk | the logic is not built (a later issue); rows logic_bench and logic_reset stand in signoff/pending | not built |
| R10 CI time; off-switch leakage | CI's whole time recorded in the README; `power_down` and `trim` rows run at ff | in place: the last CI run of issue 2 (commit 5257b37) took 3526 s (README); power_down at ff 0.88 nA against 20 nA, trim at ff error 0.15 % at code 49 (same run) |
