# lahtik_steer, revision 2: measured figures

Schematic, `signoff sim` runs of this revision (issue 7), the first cut's lahtik_bias for vbp.

## Step of vc at each turnaround (T6; target 0.5 mV)

`signoff sim signoff/lahtik.toml steer_step --corner NAME --at vdd=1.5,1.95`: lahtik_bias,
lahtik_steer, lahtik_cap at code 28 (about 3.1 pF), an ideal Schmitt at 0.12/0.29 V (the loop's window
at tt); largest step over the turnarounds after 1200 us (lines fitted over 1-0.05 us before and
0.05-0.5 us after each edge); g_move: the sink's gate over the edge; bend: discharge slope in its
first 2 us against 6-9 us later. First cut (from its trim runs, the review's reading): about 7 mV up
at the top, 5 mV down at the bottom. Netlist as committed (native follower W=0.5).

| corner | vdd V | top step mV | bottom step mV | g_move top / bottom mV | bend % | I_ref nA |
|---|---|---|---|---|---|---|
| tt_27c_1v80 | 1.5 | 0.213 | 0.065 | 0.05 / 1.23 | 5.0 | 15.70 |
| tt_27c_1v80 | 1.95 | 0.135 | 0.061 | 0.12 / 1.53 | 4.4 | 16.36 |
| ss_0c_1v50 | 1.5 | 0.590 | 0.126 | 0.43 / 2.68 | 6.6 | 13.88 |
| ss_0c_1v50 | 1.95 | 0.547 | 0.044 | 0.35 / 1.74 | 5.7 | 14.52 |
| ff_70c_1v95 | 1.5 | 0.310 | 0.021 | 0.51 / 3.22 | 4.9 | 18.01 |
| ff_70c_1v95 | 1.95 | 0.592 | 0.095 | 0.57 / 3.33 | 4.7 | 19.10 |
| ff_0c_1v50 | 1.5 | no figure: the first cut's reference stays in its dead state (architecture, Revision 2, last row of its table) | | | | |
| ff_0c_1v50 | 1.95 | 0.087 | 0.060 | 0.22 / 1.71 | 4.1 | 16.85 |

Met at tt and ff 0 C (1.95 V) and at ff 70 C, 1.5 V; not met at ss, 0 C (0.55-0.59 mV) and ff, 70 C,
1.95 V (0.59 mV). What is left is C_k*(vc - r): the native follower's V_GS at 64 nA across about
27 fF (k, and the charge g gives back). Earlier run of the same bench with the follower at W=0.42 and
the window 0.10/0.25 V: top step 0.33/0.33 (tt), 0.95/0.87 (ss), 0.46/0.54 (ff 70 C), 0.18 (ff 0 C,
1.95 V) mV at 1.5/1.95 V. Between the supplies the step moves by 0.04 mV at ss, 0.08 mV at tt and
0.28 mV at ff, 70 C: against T6's point (the first cut's step went with vdd - vc) this is 0.6 %/V of
the swing at worst, on a 0.18 V swing about 0.2 % of the period over 0.45 V at ff, 70 C, 0.05 % at ss
(charged to the supply row, not measured there yet).

## Current ratios against vdd (R6, T6; target 0.2 %/V for I_ch and I_dis)

`signoff sim signoff/lahtik.toml mirrors --corner NAME` (steps 1.8 -> 1.5 -> 1.95 V, each level read
over its last 50 us; vc held at 0.2 V). "Own" figures are against a cascoded unit probe at the
copies' V_SD, so they hold the steering block's part alone; the absolute figures carry the
reference's own supply dependence (I_u at the copies' V_SD: lahtik_bias, T5, block limit 0.4 %/V).

| corner | I_ch / I_u %/V | I_dis / I_u %/V | I_dis/I_ch %/V | I_ch %/V | I_dis %/V | I_u (cascoded probe) %/V | I_ch, I_dis nA (1.8 V) | I_dis(0.08 V)/I_dis(0.2 V) |
|---|---|---|---|---|---|---|---|---|
| tt_27c_1v80 | 0.006 | 0.036 | 0.043 | 1.02 | 1.07 | 1.03 | 31.34, 45.24 | 0.944 |
| ss_0c_1v50 | 0.007 | 0.053 | 0.060 | 1.28 | 1.34 | 1.29 | 27.28, 39.01 | 0.947 |
| ff_70c_1v95 | 0.006 | 0.007 | 0.002 | 5.54 | 5.53 | 5.54 | 36.19, 52.76 | 0.938 |
| ff_0c_1v50 | 0.006 | 0.010 | 0.004 | 5.75 | 5.74 | 5.75 | 32.20, 46.24 | 0.947 |

First cut (mirrors at tt, issue 2): I_ch 9.1 %/V, I_dis/I_ch 0.20 %/V. The steering block's own part
now meets 0.2 %/V everywhere by a factor of 4 or more; the absolute currents follow the reference
(1.0-5.8 %/V), which is lahtik_bias's to fix (T5). The last column is the weak-inversion knee of the
sink (docs/notes/steer.md, item 4): the model's V_DSsat is 42 mV at tt, so the sink is saturated at
0.08 V in the model's sense, but carries 5-6 % less net discharge current there than at 0.2 V.

## In the loop (first cut's bias, VCCS, comparator, buffer; vg16 stand-in in lahtik_osc)

| run | figure |
|---|---|
| `signoff sim signoff/lahtik.toml trim --corner tt_27c_1v80`, follower W=0.5 (committed) | code 30, error 0.058 % (first cut: code 28); vc 0.116-0.293 V; clk edges regular (no chatter) |
| same run, trim_pick0.raw, lines fitted at vc's extrema as in steer_step | top step -0.38 to -0.41 mV, bottom +0.04 to +0.10 mV (tt, 1.8 V) |
| the same two with the follower at W=0.42 (earlier run) | code 30, error 0.037 %; top step -0.53 to -0.56 mV, bottom +0.01 to +0.04 mV |
| current bench at tt with lahtik_cmst's new port, follower W=0.42 (a scratch copy of benches/current.sp: its lahtik_cmst line gains vg16 from the stand-in; the committed bench is the lead's) | total 209.0 nA (first cut 223.4): bias 42.6, steer 84.0 (first cut 97.3; budget 60), cmst 74.4, buf 7.7, cap 0.35 nA; 32.37 kHz at code 32 |
| `signoff sim signoff/lahtik.toml noise --corner tt_27c_1v80`, follower W=0.42 | charge term 0.076 % (first cut 0.07 %), comparator term 0.450 %, estimate 0.456 % (the comparator is still the first cut's) |
