Design review, second round: cases that held for the plan
=========================================================

Cases from *Cases from a second review of the plan*, each in the
project's own words, with what was run for it and where it stands. The first round's findings
R1-R10 are in the review table (*Design review: findings and where each is tested*).

1. clk_ok at power-up with en already high
------------------------------------------
If the supply ramps with en high, en is never low while the supply is up, so a counter cleared only
by en low starts from whatever state its flops power up in, and clk_ok may be high before the
first clk edge. The bias row requires start-up from power-up with en high, so this start is
allowed. Rule for the clock-qualify logic (not built yet): lahtik_qualify gets a power-on reset
input from the microcontroller (``por_n``, low while the supply is not good); the counter, the
synchroniser and clk_ok are cleared while ``por_n`` is low or en is low, and its bench starts one
case with en high from power-up and random flop states. Status: not built yet; listed in
``signoff/pending`` as ``qualify_por_reset``.

2. Trim reach against the spread it must cover
----------------------------------------------
With a first step of 0.7 % the span (C0 + 63 Cu)/C0 is at most 1.44, short of the 1.47 that a
+-19 % spread needs, and the 5 % mismatch share is low for five period-setting currents at 1.5 %
each. Done in the first cut: every period-setting unit copy is a 12/20 PMOS (240 um2, sigma_I
about 1 %); C0 = 127 units and Cu = 1 unit, so the first step is 1/128 = 0.78 % and the span
1.496; the typical code is placed where T(0)*T(63) = T_target^2. The mirror that copied Ic (the
paper's M14/M15) is gone, which removes one term of sensitivity 1. The rows trim_covers_low and
trim_covers_high are the project's test of reach; the design target for their 3-sigma figures
(slowest at most 31.5 kHz, fastest at least 34.1 kHz, so that the oxide reserve is also covered)
is recorded with their figures in the README. The 4 % oxide reserve is not simulated. The last CI run of
issue 2 (commit 5257b37, 40 samples a corner) gives a frequency sigma of about 2.3 %, more than the copies' 1 %
promised: the slowest code's mean + 3 sigma is 33.11 kHz at ff (and 30.26 kHz at tt), so the
reach at ff and the 31.5 kHz target are missed. Status: still open, listed
(``lahtik:spec:trim_covers_low``); the next step is to split the sigma into its terms.
Issue 7 (run A, second cut): the reference's V_x term is down to 0.47 % (``bias_mismatch``) and the
VCCS's V_h term is 1.1 % (``vh_mismatch``), but the frequency's sigma is 1.9-3.0 % and the second
cut's VCCS spreads the untrimmed frequency over process (31.7 kHz at ss, 45.0 kHz at ff at code 0),
wider than the span of 1.444: trim_covers_high is missed at ss (29.90 kHz) and trim_covers_low at ff
(35.06 kHz); both listed.

3. The model's jitter sum counts each crossing once
---------------------------------------------------
A late top crossing lengthens the charge phase and also the discharge that must come back, so the
top crossing's noise enters the period weighted by (1/s_up + 1/s_down), and the two bottom
crossings of a period, independent, by 1/s_up and 1/s_down; the charge-current noise is a term of
its own. Rule for the model (not built yet): sigma_T^2 = sigma_v,top^2 (1/s_up + 1/s_down)^2 +
sigma_v,bot^2 (1/s_up^2 + 1/s_down^2) + the charge-current term. The first estimate of the noise
bench already uses these weights and both terms. Status: model not built yet (``signoff/pending``,
``model_jitter_weights``); the noise bench's estimate is in the README.

4. The swing against the capacitor's strong-inversion window
------------------------------------------------------------
At 1.5 V, ss, 0 C the lvt capacitor's |Vt| is about 0.78 V, and C is flat only with V_SG about
0.5 V above it, so vc may reach only about 0.22 V there. The first cut swings vc from about 0.10
to 0.30 V (V_h about 0.2 V, C about 3.1 pF at the trimmed code), so at ss, 0 C, 1.5 V the top of
the swing sits on the knee: the C-V bench (cap_cv, ss_0c_1v50, issue 2) gives (1/C) dC/dV_SG of
16.1 %/V at vc = 0.35 V and a C change of 3.0 %/V between 1.5 and 1.95 V there. Status: still open, listed (``swing_window``);
the fix is the case's: V_h about 0.1 V with C about 6 pF, which moves M16, C0 and the trim unit.
Issue 7: done for the level (V_h about 0.11 V, C about 4.9 pF at code 32, vc 0.083-0.219 V at every
corner and 0-70 C, ``g16_temp``); the capacitor is still not flat to 1 %/V at 1.5 V (6-11 %/V at the
window's edges, ``cap_cv``), so ``swing_window`` stays listed.
