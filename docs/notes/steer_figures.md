# lahtik_steer, revision 2: measured figures

Schematic, `signoff sim` runs of this revision (issue 7), the first cut's lahtik_bias for vbp.

## Step of vc at each turnaround (T6; target 0.5 mV)

`signoff sim signoff/lahtik.toml steer_step --corner NAME --at vdd=1.5,1.95`: lahtik_bias,
lahtik_steer, lahtik_cap at code 28 (about 3.1 pF), an ideal Schmitt at 0.10/0.25 V; largest step
over the turnarounds after 1200 us (lines fitted over 1-0.05 us before and 0.05-0.5 us after each
edge); g_move: the sink's gate over the edge; bend: discharge slope in its first 2 us against 6-9 us
later. First cut (from its trim runs, the review's reading): about 7 mV up at the top, 5 mV down at
the bottom.

| corner | vdd V | top step mV | bottom step mV | g_move top / bottom mV | bend % | I_ref nA |
|---|---|---|---|---|---|---|
| tt_27c_1v80 | 1.5 | 0.333 | 0.104 | 0.05 / 0.97 | 7.8 | 15.70 |
| tt_27c_1v80 | 1.95 | 0.328 | 0.047 | 0.04 / 1.57 | 7.3 | 16.36 |
| ss_0c_1v50 | 1.5 | 0.953 | 0.164 | 0.92 / 7.33 | 11.7 | 13.88 |
| ss_0c_1v50 | 1.95 | 0.867 | 0.117 | 0.78 / 5.78 | 10.1 | 14.52 |
| ff_70c_1v95 | 1.5 | 0.458 | 0.036 | 0.61 / 4.47 | 8.4 | 18.01 |
| ff_70c_1v95 | 1.95 | 0.536 | 0.124 | 0.66 / 4.65 | 8.2 | 19.10 |
| ff_0c_1v50 | 1.5 | no figure: the first cut's reference stays in its dead state (architecture, Revision 2, last row of its table) | | | | |
| ff_0c_1v50 | 1.95 | 0.183 | 0.108 | 0.23 / 2.26 | 6.3 | 16.85 |

Met at tt and ff 0 C; at ff 70 C within 0.04 mV of the target at 1.95 V; not met at ss, 0 C (0.87-0.95
mV). What is left is C_k*(vc - r): the native follower's V_GS at 64 nA, about +100 mV at ss, 0 C and
-63 mV at ff, 70 C, across about 27 fF (k and the charge g gives back). It hardly moves with vdd
(0.09 mV at ss between 1.5 and 1.95 V, 0.08 mV at ff 70 C, 0.005 mV at tt), which was T6's point:
the first cut's step went with vdd - vc.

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
| `signoff sim signoff/lahtik.toml trim --corner tt_27c_1v80` | code 30, error 0.037 % (first cut: code 28); vc 0.116-0.293 V; clk edges regular in every run (no chatter) |
| same run, trim_pick0.raw, lines fitted at vc's extrema as in steer_step | top step -0.53 to -0.56 mV, bottom +0.01 to +0.04 mV (tt, 1.8 V; the top of the loop's swing, 0.293 V, sits higher than the block bench's 0.25 V, and the follower's V_GS with it) |
| current bench at tt with lahtik_cmst's new port (a scratch copy of benches/current.sp: its lahtik_cmst line gains vg16 from the stand-in; the committed bench is the lead's) | total 209.0 nA (first cut 223.4): bias 42.6, steer 84.0 (first cut 97.3; budget 60), cmst 74.4, buf 7.7, cap 0.35 nA; 32.37 kHz at code 32 |
| `signoff sim signoff/lahtik.toml noise --corner tt_27c_1v80` | charge term 0.076 % (first cut 0.07 %), comparator term 0.450 %, estimate 0.456 % (the comparator is still the first cut's) |
