# lahtik_vccs and lahtik_cap: sizing note (Revision 2)

Blocks: `spice/lahtik_vccs.spice` (`vdd vss en vbp vc vz ic vg16`) and `spice/lahtik_cap.spice`
(`vdd vss vc trim0 ... trim5`). Mechanisms sized here: the temperature law of M16's gate (vg16),
the level of the swing of vc, V_h and C, the trim, and their mismatch. Every figure names its run;
"g16_temp" is `signoff sim signoff/lahtik.toml g16_temp --corner C` (schematic, the first cut's
lahtik_bias live in the deck), the study runs are scratch decks of the same form (not committed).

## 1. The equations

Ramp period (K = 4, K_I = 1, I1 = I2 = I_u):

    T = C*V_h*(1/I_ch + 1/I_dis) + delays = (5/6)*C*V_h/I_u + t_up*(5/3) + t_down*(5/2)
    V_h = I1/g16 + [V_GS13(2 I_u) - V_GS13(I_u)]        (the follower's term, n*phi_t*ln 2 in weak inversion)
    f_r = 6 I_u/(5 C V_h)                                 (the ramps alone: what g16_temp prints)

g16 of a triode native: g16 ~ mu*Cox*(W/L)*(V_GS16 - V_th - V_DS/2). The reference holds the
natives' inversion level (vz - V_th = V_ov,b, about 0.40-0.52 V), so with the gate at vz
g16 goes as mu*V_ov,b, about T^-0.5 on this kit, and I_u as mu*phi_t^2. Then
f_r ~ I_u/(C*V_h) falls about 10 % from 0 to 70 C (g16_temp, first cut's VCCS in the same deck:
f_r +4.7 / -6.7 % at 0 / 70 C from 27 C at tt; +5.4 / -7.3 % at ss; +2.4 (0 C) at ff).

Lever (Revision 2, T3 measured): M16's overdrive lowered by a shift D that is not PTAT,

    V_ov16 = V_ov,b - D(T),      dln(V_ov16)/dT = (dV_ov,b/dT - dD/dT)/(V_ov,b - D)

so the relative rise of the overdrive grows as D approaches V_ov,b and can cancel mu's -0.51 %/K.
A falling D (dD/dT < 0) adds authority. The follower's term in V_h (PTAT, about a quarter of V_h)
and I_u's own drift do not cancel, so the law is set on f_r, not on g16 alone.

## 2. Kit numbers (sky130A continuous models, the cards signoff loads)

Corner moves (parameters_fet_ss/ff): nfet_01v8 vth0 +/-15 mV, u0 -/+2 %; nfet_01v8_lvt +/-19 mV,
-/+3 %; native (nfet_03v3_nvt, card sw_*_nfet_01v8_nat) +/-20 mV scaled by
1.37*(0.026*10/W + 0.974): +/-44 mV at W = 0.42, +/-28 mV at W = 6; its mobility is not moved
(mulu0 is commented out in the card); pfet_01v8_lvt -/+90 mV (|V_t| up at ss), u0 -/+7 %. Native
card: vth0 0.071 V, k1 0.335 V^0.5 (body effect), u0 0.090 m^2/Vs, toxe 11.6 nm; ute -1.54 to
-1.64 and kt1 -0.35 to -0.29 V over L 0.5-0.9 um at W = 0.42 (project notes). Mismatch: A_Vt of
nfet_01v8 3.4 mV*um, lvt 5.5, native 6.0 (times the width factor above: 13 mV*um at W = 0.42),
pfet_01v8 5.9.

Measured V_GS (scratch `dev` deck, signoff sim, diodes on ideal currents), 0 / 27 / 70 C:

| device | bias | tt | ss | ff |
|---|---|---|---|---|
| nfet_01v8 4/4 | 4 nA | 0.412 / 0.378 / 0.324 | 0.428 / 0.394 / 0.340 | 0.396 / 0.362 / 0.308 |
| nfet_01v8_lvt 4/4 | 4 nA | 0.309 / 0.281 / 0.236 | 0.329 / 0.301 / 0.256 | 0.289 / 0.261 / 0.216 |
| std - lvt (the shift) | | 0.103 / 0.097 / 0.088 | 0.099 / 0.093 / 0.084 | 0.107 / 0.101 / 0.092 |
| pfet_01v8_lvt 4/4, V_SG | 4 nA | 0.351 / 0.293 / 0.204 | 0.435 / 0.378 / 0.288 | 0.267 / 0.209 / 0.121 |
| native 0.42/3.6 (M13, first cut) | 16 nA | 0.061 / 0.042 / 0.025 | 0.119 / 0.092 / 0.058 | 0.025 / 0.017 / 0.011 |

The std/lvt shift is 0.1 V at every corner (within 4 mV) and falls 0.22 mV/K: not PTAT, the
same at every corner. The native's V_GS spans 0.11 V from ss, 0 C to ff, 70 C: that is the level
problem of the swing (section 4).

## 3. Temperature: the law and its authority at each corner

Study (scratch, the bias live, an ideal vg16 = vz - D + k*(T - 27 C), M16 of 90 W=0.42 segments,
M13 the first cut's): change of f_r from 27 C at 0 / 70 C.

| law | tt | ss |
|---|---|---|
| D = 0 (first cut's law) | +4.3 / -5.7 | +5.3 / -7.1 |
| D = 0.06 V, k = 0.4 mV/K | -0.7 / -0.6 | +0.6 / -2.3 |
| D = 0.09 V, k = 0.4 mV/K | -3.4 / +1.8 | -1.8 / -0.2 |
| D = 0.12 V, k = 0 | -1.6 / +0.1 | +0.1 / -1.8 |
| D = 0.15 V, k = 0 | -8.6 / +5.7 | -5.2 / +2.6 |

Authority: about 2.5-3 % of f over 0-70 C per 10 mV of D near D = 0.1 V, and 6-8 % per
0.4 mV/K of slope: the law must be held to a few mV. At ff in that study the level of the swing
fell below vss (section 4), so ff had no figure until the level was fixed.

Built law: vg16 - b = vz - D, D = [V_GS,std(I_u/8, 16/4) - V_GS,lvt(I_u/8, 4/4)]
+ [Mg's body effect] - n*phi_t*ln 6 (Mg at a sixth of Mf's current) + M16's own body effect
(source at b). The pair's density ratio (1/4) lowers the shift by n*phi_t*ln 4 and makes it
fall about 0.17 mV/K more; the Mg/Mf current ratio 6 raises vg16 by a PTAT n*phi_t*ln 6. Three
variants were measured before this one (scratch study3/study4, same deck form): with the pair
equal and Mg at Mf's current/2, D_eff was about 0.17 V and f_r moved -27 / +13 % at tt (the
bodies of Mg and M16 add about 0.06 V: failures.md, V3). The built one balances tt, ss and ff
(figures below). The law is linear in T; the corners need different slopes: with one law, the
slope of f_r over 0-70 C differs by about 3-4 points between ss and ff.

Built VCCS, g16_temp (schematic, first cut's lahtik_bias live, lahtik_cap at code 32; change from
27 C at 0 / 70 C, %):

| corner | f_r | g16/C | I_u | V_h | C | first cut's f_r (same deck) |
|---|---|---|---|---|---|---|
| tt_27c_1v80 | -0.76 / -1.85 | -2.26 / -0.01 | -2.52 / +3.98 | -1.81 / +5.51 | +0.04 / +0.41 | +4.87 / -7.10 |
| ss_0c_1v50 | -0.09 / -2.42 | -1.54 / -0.69 | -1.83 / +3.27 | -1.78 / +5.41 | +0.05 / +0.41 | +5.44 / -7.60 |
| ff_70c_1v95 | -3.60 / +1.28 | -5.02 / +3.41 | -5.88 / +7.74 | -2.38 / +5.91 | +0.02 / +0.44 | +2.70 / -3.97 |
| ff_0c_1v50 | -5.50 / -0.07 | -6.83 / +2.15 | -8.16 / +5.70 | -2.87 / +5.36 | +0.06 / +0.38 | +1.45 / -5.91 |

g16/C at 0 / 27 / 70 C (1/us): tt 0.0427 / 0.0437 / 0.0437; ss 0.0381 / 0.0387 / 0.0385;
ff 0.0459 / 0.0483 / 0.0500; ff_0c_1v50 0.0444 / 0.0476 / 0.0486. g16 at 27 C: 219 / 192 / 242 nS.
Residual each corner keeps in the ramps: 1.9 % (tt), 2.4 % (ss), 3.6 % (ff), 5.5 % (ff at 1.5 V,
where the reference bends below 14 C: I_u -8.2 % at 0 C). The first cut's f_r in the same deck
moves 7.1 / 7.6 / 4.0 %. With Mg at an eighth of Mf's current (commit 72d9555) the ramps left
2.4 / 2.9 / 2.8 / 4.6 %: the ratio trades tt and ss against ff.

Where the corner difference comes from (g16_temp's split):
- I_u's own drift differs by corner: -2.5 / +4.0 % (tt), -1.9 / +3.3 % (ss), -5.9 / +7.7 % (ff)
  at 0 / 70 C. f_r would not see it if V_h went exactly as I_u/g16; the follower's PTAT term
  (about 25 mV of 107 mV) does not scale with I_u, so a quarter of I_u's extra drift at ff
  (about 3.5 points) reaches f_r. The bias's bend at ff below 14 C (T8) is the largest single
  term of the ff residual; a bias whose I_u goes as mu*phi_t^2 at ff as at tt would remove it.
- g16/C alone (the brief's figure) moves -2.5 / +0.6 % at tt: flat g16/C is not the target; f_r
  needs g16 to rise about as I_u does.
- C moves +0.3-0.4 % from 27 to 70 C (the lvt |V_t| falls): small.
- The comparator's share: the first cut's comparator adds about 1.3 % of T from 0 to 70 C at tt
  (cmst_delay: 5/3 t_up + 5/2 t_down 3.73 -> 4.13 us). The tracking comparator (Revision 2) makes
  t_d/T constant; until then that share is in temp_drift on top of f_r.
- The first cut's ss excess (temp_drift 8.6 % against 6.1 % at tt): g16_temp gives the first
  cut's f_r -7.3 % at ss against -6.7 % at tt at 70 C and +5.4 against +4.7 at 0 C, so about
  0.6-1 point of the 2.5 comes from the ramps (g16 and I_u); the rest (about 1.5-2 points) is the
  comparator (its delays are about 16 % of T and grow at ss, 1.5 V, 0 C) and C on its knee at
  1.5 V (cap_cv: 16 %/V at the first cut's top of the swing). Not split further here.

What must bring the rest to 1 %: the tracking comparator (removes its share's drift), a bias whose
inversion level does not bend at ff (T8), and a follower term that scales with I_u (M13 in the
same inversion as M16, or a smaller share) or a law with a corner term. The architecture's own
estimate (a single law leaves 2.2-2.9 % in g16 alone) stands: this VCCS leaves 1.9 / 2.4 / 3.6 %
in f_r at tt / ss / ff.
The whole oscillator at tt (first cut's comparator): temp_drift in section 7.

## 4. The window of vc, and its level

First cut: vc_lo = I2/g16 + V_GS13(I2) follows the native's threshold: with V_h = 0.1 V the study
put the bottom at 0.10 V (tt, 0 C) to 0.035 V (tt, 70 C) and at ff Ic exceeded I_u already at
vc = 0.02 V: the oscillator would not turn at the bottom. The top at ss, 0 C reached 0.26 V.

Fix: M16's source is the node b of a flipped follower whose native Mf is a replica of M13 (same
segments, W = 6), gate at vss, at I_f = I_u/4: b = -V_GS,f(I_u/4). Then

    vc = b + (s - b) + V_GS13(Ic) = Ic/g16 + [V_GS13(Ic) - V_GS,f(I_u/4)]
    vc_lo = I2/g16 + n*phi_t*ln 4,   vc_hi = 2 I2/g16 + n*phi_t*ln 8

and the native's threshold cancels (corner and temperature). Mg, a third replica, lifts vg16 by b
so that M16's overdrive does not see b. Cost: b sits 0.09-0.20 V above vss (ss, 0 C to ff, 70 C),
so M13 keeps 0.5 V - s (>= 0.15 V) of V_DS with ic at 0.5 V; M16's source at b adds its body effect
(k1 = 0.335: about 15 mV at b = 0.12 V), which is part of D.

Window budget: bottom >= 0.08 V at ff (the sink saturates down to 0.08 V), top + overshoot under
the knee at ss, 0 C, 1.5 V. Overshoot with the first cut's comparator: about 1 us at
I_ch/C = 32 nA/4.8 pF = 6.7 mV/us, about 7 mV (not in the figures below: g16_temp has no
comparator). Measured, g16_temp, vc at Ic = I_u and 2 I_u, 0 / 27 / 70 C (V):

| corner | bottom | top | V_h (mV) |
|---|---|---|---|
| tt_27c_1v80 | 0.086 / 0.092 / 0.101 | 0.192 / 0.199 / 0.215 | 106 / 108 / 114 |
| ss_0c_1v50 | 0.088 / 0.094 / 0.103 | 0.196 / 0.203 / 0.219 | 108 / 110 / 116 |
| ff_70c_1v95 | 0.083 / 0.090 / 0.099 | 0.187 / 0.196 / 0.212 | 104 / 107 / 113 |
| ff_0c_1v50 | 0.083 / 0.090 / 0.099 | 0.188 / 0.198 / 0.213 | 105 / 108 / 114 |

The level no longer follows the process: 5 mV between corners (first cut in the same deck:
bottom 0.14 / 0.20 / 0.08 V at 0 C, tt / ss / ff). It rises about 0.2 mV/K (the PTAT
n*phi_t*ln 4 and V_h's rise), which suits both edges: the knee is tightest at 0 C, the sink at
ff. Top at ss, 0 C: 0.196 V + about 7 mV of overshoot, under 0.22 V; bottom at ff: 0.083 V at
0 C, just above 0.08 V (about 3 mV of margin: the sink must keep its 0.08 V or the offset
n*phi_t*ln 4 grows to ln 5).

The knee: cap_cv shows that the lvt gate capacitor with its switch is nowhere flat to 1 %/V at
1.5 V (section 5), so "top under the knee" is read as "top at or below 0.22 V", the architecture's
figure; the C-V target is not met (failures.md, C2).

## 5. Capacitor and trim

(Since the array was drawn, C0 is 112 cells: the drawn wiring adds about 0.35 pF on vc and 2.7 fF a
cell, so the drawn C at code 0 is 3.716 pF with a first step of 0.82 % and a span of 1.516, and the
range sits on the drawn whole with the top's wiring: docs/notes/layout.md, lahtik_cap. The figures
below are the schematic's at C0 = 142.)

C(code) = (C0 + code*Cu), every unit with its switch: N0 = 142 cells, first step 1/143 = 0.70 %,
span 205/142 = 1.444. Unit: pfet_01v8_lvt W = 3 L = 1 (S/D/B at vdd) plus an nfet_01v8 switch
0.42/1 (gate at vdd when on) and, on units only, a pfet_01v8_hvt 0.42/1 tie: about 27.5 fF a cell
at vc = 0.15 V (cap_cv, tt: 4.88 pF at code 32, 174 cells). Area of gate about 615 um^2 plus the
switches. At V_h = 0.104 V, I_u = 15.6 nA and the first cut's delays (about 3.7 us), T at code 32
is 29.58 us at tt (temp_drift's trim search, built VCCS), so the trim code at tt is 37 (26 with
the 110-segment M16, V_h 0.107 V; the retuned Mg is not in these two runs). The oscillator benches still compute the code with C0 = 127
(code = 159*T_target/T(32) - 127); with C0 = 142 it is 174*T_target/T(32) - 142, which differs
by up to half a code here (37.1 against 37.5): the benches' formula needs the new C0.

Reach: f(0)/f(32) = 174/142 and f(63)/f(32) = 174/205 for the ramp part (the delays shrink the
reach by their share, about 12 %). With code 37 at tt: fastest +26 %, slowest -13 % for the ramps (179/142, 179/205)
and about +23 / -11 % with the delays: the typical code sits above the middle; a unit about
5 % smaller (W = 2.85) would bring it near 30. Not run: trim and trim_range at the corners with 40
samples, so whether the corners and 3 sigma fit with the 31.5 / 34.1 kHz margins is not shown.

Leakage into vc (cap_cv, vc held at 0.15 V, 1.95 V, gmin 1e-15): a tie's leakage in the kit's
model does not follow temperature as subthreshold does (pfet_01v8 0.42/1: 1.2 pA at ss, 0 C,
0.8 pA at ff, 70 C; 0.42/4: 2.6 and 0.2 pA; pfet_01v8_hvt 0.42/1: 0.65-0.8 pA at every corner),
so C0 has no ties and the units' ties are hvt. With the default gmin (1e-12 S) every junction adds
about 1.8 pA at 1.8 V: the first cut's 205 ties read 0.37 nA at every corner from that alone.

C-V flatness, (1/C)dC/dV_SG at the window's edges (vc = 0.07 and 0.22 V), cap_cv:

| corner | 1.5 V: 0.07 / 0.22 V (%/V) | 1.95 V: 0.07 / 0.22 V (%/V) | C change 1.5 -> 1.95 V (%/V) | leak code 0 / 63 (nA) |
|---|---|---|---|---|
| tt_27c_1v80 | 6.8 / 8.3 | 4.5 / 4.4 | 3.5 | 0.0002 / 0.042 |
| ss_0c_1v50 | 7.8 / 11.2 | 4.9 / 4.9 | 4.2 | 0.0001 / 0.041 |
| ff_70c_1v95 | 5.6 / 6.9 | 3.6 / 4.0 | 3.0 | 0.023 / 0.020 |
| ff_0c_1v50 | 6.0 / 6.9 | 4.0 / 3.9 | 3.0 | 0.0001 / 0.044 |

C at code 32 and vc = 0.07 V: 4.91 pF (tt, 1.5 V). Target not met: (1/C)dC/dV_SG at most 1 %/V.

Cause of the slope: the lvt channel at V_SG - |V_t| = 0.5-0.65 V (ss, 0 C, 1.5 V) is not deep in
inversion (the inversion-layer capacitance is about ten times Cox there), and the switch's n+
junctions at vc (reverse-biased by vc only) add about 2 %/V. A p+ junction at vc (biased by
vdd - vc) has the opposite slope: the first cut's C0 ties gave 1.25 / 2.8 %/V at 1.95 V (ff)
against 4.0 / 4.2 without them, at the price of their leakage.

## 6. Mismatch and current

sigma of V_h from the VCCS alone (vh_mismatch, `signoff sim signoff/lahtik.toml vh_mismatch
--corner tt_27c_1v80 --samples 40`; vz, vbp ideal at tt's values, thresholds ideal at 15.58 and
31.16 nA): sizes and results in order of the attempts:

| M16 | Mf, Mg, M13 | std/lvt pair, mirror | sigma V_h | sigma vg16 | sigma bottom |
|---|---|---|---|---|---|
| 110 segments | 4 x W=6 | 16/4, 4/4; 2/8 | 2.69 mV (2.5 %) | 2.9 mV | 3.6 mV |
| 110 | 4 x W=6 | 32/8, 8/8; 4/16 | 2.63 mV | 2.5 mV | 3.6 mV |
| 110 | 2 x 8 x W=6 | 32/8, 8/8; 4/16 | 1.71 mV (1.6 %) | 1.6 mV | 1.9 mV |
| 440, Mg at I_u/32 (commit 72d9555) | 2 x 8 x W=6 | 32/8, 8/8; 4/16 | 1.00 mV (1.0 % of 101.6 mV) | 1.3 mV | 1.7 mV |
| 440, Mg at I_u/24 (built) | 2 x 8 x W=6 | 32/8, 8/8; 4/16 | 1.16 mV (1.1 % of 106 mV) | 1.3 mV | 1.7 mV |

So the VCCS's share of sigma_f is about 1.1 % (V_h enters f with sensitivity 1), against the
"well under 1 %" wanted: with the copies' share (about 1 % for five unit copies) and a reference
at sigma(V_x)/V_x = 0.5 %, the 1.2 % target for sigma_f is not met by this block as it is. What is
left (by the steps above): M16 about 0.6 %, Mf/Mg and the pair about 0.5 %, the copies of vbp in
the block (I_f 3/20, the tail 3/20) the rest. The lowered overdrive is the cause: g16 moves about
0.5 % a mV of its gate, against 0.2 % in the first cut.

Current (g16_temp, the VCCS's own vdd, 27 C): 20.8 nA tt, 18.5 nA ss, 22.9 nA ff (budget 60);
I_f, the tail and its diode are I_u/4 each, Mg I_u/24, the mirror's diode branch the tail's half.
Ic (16-32 nA) is sourced by the comparator's copies and counted there.

## 7. Whole oscillator (first cut's comparator; benches unchanged but the VCCS's port line)

temp_drift, tt_27c_1v80 (`signoff sim signoff/lahtik.toml temp_drift --corner tt_27c_1v80`), change
of f from 27 C:

| VCCS | code | f at 27 C | 0 C | 70 C | max_change_pct | ramps alone (g16_temp, tt) |
|---|---|---|---|---|---|---|
| commit 4fe94b7: M16 110 segments, small OTA and replicas (sigma V_h 2.5 %) | 26 | 32.559 kHz | | | 1.39 | -0.9 / -1.6 % |
| commit 72d9555: M16 440 segments, OTA and replicas x4, Mg at I_u/32 (sigma V_h 1.0 %) | 37 | 33.031 kHz | +2.50 % | -3.26 % | 3.26 | -0.2 / -2.4 % |
| built: as 72d9555 with Mg at I_u/24 (sigma V_h 1.1 %) | 35 | 32.888 kHz | +2.32 % | -3.14 % | 3.14 | -0.8 / -1.9 % |

(First cut: 6.08 %.) The oscillator adds about +2.7 % at 0 C and -0.8 % at 70 C to the ramps:
the first cut's comparator delays (their share, about 12 % of T, grows at 0 C and 70 C: cmst_delay)
and C's temperature and voltage terms. The built VCCS is under-compensated by about a point
against the 110-segment one: the law was not retuned after M16 was made four times larger for
mismatch. Next step: raise the compensation (Mg at a sixth of Mf's current instead of an eighth,
or the pair's density ratio 1/5), then temp_drift again; the tracking comparator changes the
comparator's share, so the final tuning belongs after it. ss and ff were not run (about 17 min a
corner). The code searches use C0 = 127 (section 5), so f at 27 C is 0.8 % off target; the
temperature figure does not depend on it.

## 8. Process spread of the ramps (first attempt, recorded: not in this cut's netlists)

**Status.** What follows was built and measured on a branch of this issue; its netlists are kept as
`docs/notes/lahtik_bias_w126_attempt1.spice` and `docs/notes/lahtik_vccs_w126_attempt1.spice`, and
`spice/` still holds the W = 0.42 natives. It met its block target (the ramps' spread 1.357 -> 1.071,
the temperature law better at every corner) but was not merged: it takes the oscillator from about
1,100 to about 2,090 native segments, which doubles every oscillator bench's computing time (CI was
already at its 30-minute budget with the shortened benches, and a 2-core machine must stay under
2 hours), the reference's power-up run at tt then crawls (bias_startup 21 minutes, failures V10),
the reference settles 100-250 us more slowly, and the drawn lahtik_bias (W = 0.42 stacks) would
have to be drawn again. The next attempt keeps the lever (the native's beta spread through its
width) at fewer segments: W = 0.84 gave 1.142 in a scratch run below; or M16 and the reference on a
wider segment only where the width matters. Attempt 1 of 3 at freq_after_trim, trim_covers_low and
trim_covers_high.


The problem: the second cut's untrimmed frequency spread over process far wider than the trim
reaches (run A, whole oscillator, 27 C, 1.8 V, code 0: 31.7 kHz at ss, 45.0 kHz at ff, 1.42; the
trim spans about 1.39 in f). The trim is chosen at 27 C, 1.8 V at each process, so the rows need
f(code 0) - 3 sigma >= 34.1 kHz at ss and f(code 63) + 3 sigma <= 31.5 kHz at ff; with sigma_f
about 2 % and a 6-bit trim whose first step must stay at or under 0.75 % (span at most about 1.44 in
C), the ramps' ratio f_r(ff)/f_r(ss) at 27 C, 1.8 V must come down to about 1.10.

**Equation.** f_r = 6 I_u/(5 C V_h), V_h = I_u/g16 + a (a: M13's term, n*phi_t*ln 2 plus M13's
body effect as s moves by I_u/g16). In logarithms, with w = a/V_h (about 0.33):

    dln f_r = dln I_u - dln V_h - dln C,    dln V_h = (1 - w)(dln I_u - dln g16) + w dln a

so a beta that I_u and g16 share cancels from V_h, and f_r then goes as I_u itself: V_h and C are
flat, and whatever moves I_u moves f.

**Split** (f_split, `signoff sim signoff/lahtik.toml f_split --corner C --at vdd=1.8 --at temp=27`,
C = tt_27c_1v80, ss_0c_1v50, ff_70c_1v95, all at 27 C and 1.8 V; schematic; overdrives are
V_GS - vth of one native segment, the model's own vth with its body effect; values tt / ss / ff):

| term | second cut (W = 0.42 natives) | ff/ss | attempt (W = 1.26 natives) | ff/ss |
|---|---|---|---|---|
| f_r (kHz, code 0) | 41.01 / 35.02 / 47.53 | **1.357** | 39.36 / 38.01 / 40.72 | **1.071** |
| I_u (nA) | 16.10 / 13.65 / 18.78 | 1.376 | 16.14 / 15.15 / 17.18 | 1.134 |
| g16 (nS) | 211.9 / 181.0 / 245.3 | 1.356 | 201.0 / 195.7 / 206.2 | 1.054 |
| V_h (mV) | 113.3 / 112.5 / 114.1 | 1.014 | 118.3 / 115.0 / 121.9 | 1.060 |
| I_u/g16 (mV) | 76.0 / 75.4 / 76.6 | 1.015 | 80.3 / 77.4 / 83.3 | 1.076 |
| M13's term a (mV) | 37.3 / 37.1 / 37.5 | 1.012 | 38.1 / 37.6 / 38.6 | 1.025 |
| C at code 0 (pF) | 4.158 / 4.157 / 4.156 | 1.000 | 4.158 / 4.158 / 4.155 | 0.999 |
| capacitor's lvt \|V_t\| (mV) | 438 / 533 / 344 | | same | |
| vz (V) | 0.497 / 0.556 / 0.442 | | 0.448 / 0.482 / 0.414 | |
| reference's native vth (mV) | 62 / 115 / 12 | | 36 / 68 / 4 | |
| reference's overdrive vz - vth (mV) | 435 / 441 / 430 | 0.974 | 412 / 414 / 410 | 0.991 |
| M16's body term at b, vth16(b) - vth_ref (mV) | 27.4 / 24.5 / 30.3 | | 21.9 / 17.9 / 25.8 | |
| b (V) | 0.120 / 0.100 / 0.140 | | 0.120 / 0.097 / 0.143 | |
| std/lvt pair shift vz - vgx (mV) | 48.3 / 45.7 / 51.0 | | 45.9 / 42.4 / 49.4 | |
| Mg/Mf offset vg16 - vgx - b (mV) | -16.7 / -24.2 / -9.6 | | -14.7 / -18.7 / -10.6 | |
| M16's overdrive vg16 - b - vth16 (mV) | 342.6 / 347.0 / 339.1 | 0.977 | 329.7 / 335.0 / 324.6 | 0.969 |
| M16's beta, g16/(V_ov - V_DS/2) (uA/V^2) | 0.717 / 0.603 / 0.841 | **1.395** | 0.718 / 0.683 / 0.753 | 1.104 |

Reading: C is flat (the lvt gate at V_SG about 1.6 V is far above its |V_t| at every corner, so the
+-90 mV |V_t| shift does not reach it); V_h is flat (I_u/g16 cancels); M16's overdrive moves 8 mV
(2 %) and the reference's 11 mV: the overdrive levers (std/lvt shift +-3 mV, Mg/Mf +-7 mV, M16's
body at b +-3 mV) are small. The spread is the native's beta, 1.40 from ss to ff at W = 0.42,
carried by I_u (the reference's M1/M2 are the same segment) and, through the V_h that cancels it,
straight into f_r.

Where the beta spread comes from (kit cards and a scratch deck of one segment, L = 0.9, current at
a fixed V_GS - vth, 27 C): the native's width takes sw_activecd (-/+22.5 nm each side at ff/ss) on
top of wint = 10 nm, so W_eff of a 0.42 um segment is 0.355 / 0.400 / 0.445 um at ss / tt / ff
(1.254 from ss to ff), and sw_polycd (+-5.5 nm each side) moves L_eff 0.811 / 0.789 um (1.028); the
rest (about 4 %) comes with the vth0 shift through the model's mobility degradation. Measured
current ratio ff/ss at fixed overdrive: 1.42 (W = 0.42), 1.18 (W = 1), 1.12 (W = 2), 1.08 (W = 6).
The native's vth (tt / ss / ff) is 62 / 115 / 12 mV at W = 0.42 but 36 / 69 / 3 at W = 1, 36 / 66 / 6
at W = 2 and 36 / 64 / 8 at W = 6: above about 1 um its threshold no longer depends on W. Its
temperature law does not depend on W either: vth falls 1.0 mV/K at every width, and the current at
0.3 V of overdrive moves +14.6 / -17.5 % (W = 0.42) against +14.2 / -17.0 % (W >= 1) at 0 / 70 C.

**Levers weighed** (authority on f_r(ff)/f_r(ss), effect on temperature):
- M16 alone on wider segments: g16 stops spreading, but I_u still does and V_h then follows I_u only
  through I_u/g16, so f_r keeps w*ln(1.376): at least 1.11 with g16 perfectly flat; and a flat g16
  needs W = 6 (8,500 um^2 for M16's W/L) or a threshold mismatch between M16 and vz.
- M16's overdrive (a width or type mismatch against vz: native W = 0.42 against W >= 1 gives +-16 to
  +-18 mV; the std/lvt pair +-4 mV; the body at b +-3 mV): g16 goes about 0.35 % a mV, so 1.36 ->
  1.10 by g16 alone needs about +-40 mV. Each 10 mV moves that corner's slope over 0-70 C by about
  2.5-3 points (section 3), and in the wrong direction at both ends: ss is under-compensated and
  wants a lower overdrive, the process wants it higher at ss. Struck.
- The capacitor: flat over process at its bias; a C that followed the lvt |V_t| would have to sit
  near its knee (C-V flatness, section 5). Struck.
- The delays: the comparator's, made to track elsewhere; not this block.
- Chosen: the native segment itself, W = 1.26 um instead of 0.42 in the reference (M1, M2, Mc4) and
  in M16, one segment as before, so vz still carries M16's threshold over process and temperature,
  and I_u and g16 lose most of their beta spread together. Same W/L: M1 29 groups of ten, M2 119,
  Mc4 9 (N1/N2 = 29/119 against 9/37), both 7 % longer than three times the 0.42 stacks so that I_u
  stays 16.1 nA at tt (W=1.26 carries 12 % more current a square); M16 one string of 38 groups.
  Authority: f_r(ff)/f_r(ss) 1.357 -> 1.071 (table). W = 0.84 (one string of 22 groups in M16,
  M1/M2 at 18/74 groups) gave 1.142 in a scratch run of the same bench.

**Temperature.** The native's kt1 and ute do not change with W, so the law held; its operating point
did move (vz 49 mV lower: the wide segment's vth is 26 mV lower; M16's overdrive 13 mV lower), and the
law was re-set with the same knob as before: Mg at a fifth of Mf's current (I_u/20, two nfet_01v8 1/10
in series) instead of a sixth. M16's length is part of the law (its V_DS/2 and the body term along the
string): 36 groups instead of 38 left tt and ss 0.6 point under-compensated. g16_temp (`signoff sim
signoff/lahtik.toml g16_temp --corner C`, corner's supply, code 32, change of f_r from 27 C at 0 / 70 C, %;
every column in the g16_temp bench of the attempt's branch, the second cut's netlists in a scratch copy):

| corner | second cut | max | W = 1.26, Mg at I_u/24 | max | attempt: W = 1.26, Mg at I_u/20 | max |
|---|---|---|---|---|---|---|
| tt_27c_1v80 | +0.73 / -2.58 | 2.58 | +0.04 / -2.07 | 2.07 | -0.49 / -1.55 | **1.55** |
| ss_0c_1v50 | +0.38 / -2.31 | 2.31 | +0.36 / -2.39 | 2.39 | -0.16 / -1.90 | **1.90** |
| ff_70c_1v95 | +0.68 / -2.65 | 2.65 | -0.51 / -1.73 | 1.73 | -1.11 / -1.17 | **1.17** |
| ff_0c_1v50 | +0.08 / -2.14 | 2.14 | -1.06 / -1.27 | 1.27 | -1.75 / -0.66 | **1.75** |

(The 1.9 / 2.4 / 3.6 % of section 3 are with the first cut's reference; with the second cut's the
same VCCS reads 2.6 / 2.3 / 2.7 / 2.1 %.) The ramps now stay within 2 % at every corner.
Window (g16_temp, built): bottom 0.092-0.107 V at every corner and 0-70 C (second cut 0.089-0.104);
top at 0 C 0.209 (tt) / 0.206 (ss, 1.5 V) / 0.213 / 0.217 V (ff), at 70 C 0.229-0.236 V (second cut
0.200-0.204 and 0.222-0.224): V_h is 118 mV at tt, 27 C, 1.8 V (113 before), and the top at ss, 0 C,
1.5 V, where the capacitor's knee is lowest, keeps about 14 mV under 0.22 V before overshoot.

**Mismatch.** vh_mismatch (`--samples 40 -j 2`, tt, vz and vbp ideal at the new reference's 0.4485 and
0.8352 V, thresholds at 16.14 nA): sigma(V_h) **1.02 mV on 111.1 mV, 0.92 %** (second cut 1.16 mV on
106 mV, 1.1 %); sigma of vg16 1.27 mV, of the bottom 1.39 mV. M16's V_th spread per area falls with W
(the kit's factor 1.37*(0.26/W + 0.974): 1.57 at W = 1.26 against 2.18) on 2.6 times the area. The
reference's own sigma(V_x) is not changed (M3/M4 and the J mirror untouched); its natives' area
grew from 185 to 1,780 um^2.

**Current and cost.** No branch current changes (I_u 16.1 nA at tt; the VCCS's own vdd current
21.6 nA at tt, g16_temp). Costs: the natives of the reference grow from 490 to 1,570 segments (1,780
um^2 of gate), M16 from 440 segments on 166 um^2 to 380 on 431 um^2, so the whole oscillator holds
about 2,090 native segments instead of 1,100 (simulation time: see the loop runs below); vz carries
about 4 pF more gate, pulled down only by Mn2 (I3/2), so the reference settles more slowly:
bias_startup within 1 % after 554 / 553 us at ss_0c_1v50 and 522 / 517 us at ff_0c_1v50 (power-up /
enable; second cut 459 / 450 and 359 / 350 us), its rows still met.

**The loop** (trim_range, nominal, 27 C, 1.8 V at each process: `signoff sim signoff/lahtik.toml
trim_range --corner C --samples 0 --at vdd=1.8 --at temp=27`; the tt run without --at; the first
cut's comparator, lahtik_buf extracted; f at code 0 / code 63, kHz):

| process | attempt | ratio | run A (second cut) |
|---|---|---|---|
| tt_27c_1v80 | 40.00 / 28.24 | 1.416 | |
| ss_0c_1v50 | 36.68 / 26.49 | 1.385 | code 0: 31.7 |
| ff_70c_1v95 | 43.35 / 30.07 | 1.442 | code 0: 45.0 |

f(code 0) from ss to ff: 1.18 (run A 1.42). The ramps' share is 1.071 (f_split); the rest comes with
the first cut's comparator, whose delays do not track (its tracking decision is another block's
work). Against the rows, at sigma_f 2 % (3 sigma = 6 %): ss, code 0: 36.68 * 0.94 = 34.5 kHz,
above 34.1 (design margin) and 32.768; ff, code 63: 30.07 * 1.06 = 31.9 kHz, under 32.768 but
0.4 kHz above the 31.5 kHz margin (with sigma_f 2.4 % at ff, 32.2 kHz). At tt the trim lands near
code 33 (f taken as A/(142 + code + 9.3) through the two figures). The loop is slower to simulate: 3.5-4.5 min
a nominal trim_range run on one thread (about 2 min with the W = 0.42 natives, run A's estimate).
Not run: trim_range with 40 samples, trim_step, temp_drift, supply, startup with this netlist.

## 9. Process spread, third attempt (natives on a W = 0.84 segment: in the product since 2026-12-25)

**Status.** Built and measured on a branch of this issue with schematic lahtik_bias and lahtik_vccs
(the tables below; M16 at 180 segments, the first cut's comparator), then merged: both leaves drawn
again (docs/notes/layout.md: lahtik_bias 22,538 um2, lahtik_vccs 10,369 um2), and M16's length set
with every leaf drawn and lahtik_cmst's revision 2 in the loop, to 170 segments (design failures 51:
180 put ss's code 0 at 33.1 kHz, 163 put ff's code 63 at 30.76 kHz nominal). spice/ holds these
netlists. The trim range's level is then set with lahtik_cap's C0 (115 cells: design failures 52),
so that the drawn whole, whose top wiring slows it 3-4.5 % against the leaves, trims at every
process. With every leaf drawn and C0 = 115 (`signoff sim signoff/lahtik.toml BENCH --corner C`,
2026-12-25): trim 0.170 / 0.146 / 0.224 % at tt / ss / ff (codes 31 / 12 / 50), trim_range nominal
ss code 0 35.08 kHz and ff code 63 30.80 kHz, with 40 samples ss code 0 mean - 3 sigma 33.08 kHz
and ff code 63 mean + 3 sigma 32.17 kHz (sigma 1.8 / 1.5 %): freq_after_trim, trim_covers_low and
trim_covers_high are met on the leaves; on the drawn whole the trim search ends within 0.155 /
0.238 / 0.182 % (drawn_freq_after_trim, signoff/lahtik_osc.toml). C0 has since gone to 112 cells,
with the top's wiring on ic and vc lightened, so that the drawn whole's range covers three mismatch
sigma at ss's code 0 and ff's code 63 (design failures 54; the README's run N). The CI run that
signs these rows is named in the README. The schematic runs below found ff's sigma at 3.4 % (V17); the drawn leaves'
40 samples read half of it, not traced. Attempt 3 of 3 at freq_after_trim and trim_covers_high,
with C0's cut after it (design failures 52).

**Target.** The trim is chosen at 27 C, 1.8 V at each process; nominal (27 C, 1.8 V) the loop must give
f(code 0) >= 32.768/(1 - 3 sigma_f) at ss and f(code 63) <= 32.768/(1 + 3 sigma_f) at ff: 34.9 and
30.9 kHz at sigma_f 2 %, 35.1 kHz (ss, run D's 2.2 %) and 30.6 kHz (ff at 2.4 %). Main's netlists in
the same bench (schematic lahtik_vccs, build/ copy of the configuration without its layout key):
ss code 0 30.39 kHz, ff code 0 / 63 42.78 / 30.62 kHz; the trim spans 1.397 at ff, so the loop's
code-0 ratio ff/ss must be at most 30.9 * 1.397 / 34.9 = 1.24, and the level must sit between the two
bounds. The loop's ratio is the ramps' (f_split) times about 1.04-1.07 (the first cut's comparator).

**Equation.** From section 8, with a = M13's term and w = a/V_h (0.33-0.35):

    f_r ~ I_u^w * g16^(1 - w),    g16 = beta16*(V_ov16 - V_DS16/2),
    V_ov16 = V_ov,b - D + (V_th,ref - V_th16)         (the last term: a threshold offset between segments)

so g16 carries two thirds of the spread. The reference's self-cascode in strong inversion (M2 saturated
from x, M1 in triode below it, one gate; u = M2's pinch-off voltage above x, V_x fixed by K0):

    beta1 * V_x * (2u + V_x) = (I1/I2) * beta2 * (u - delta)^2,   I2 = beta2 * (u - delta)^2 / (2n)

(delta = (V_th2 - V_th1)/n), which gives u ~ beta1/beta2 at fixed V_x, so I_u ~ beta1^2/beta2, and
+0.47 % of I2 per mV of delta; and I_u ~ (V_x - 0.2 phi_t)^2, V_x = phi_t ln(J K0): K0 is the knob
that holds I_u when the natives' W/L changes.

**Kit numbers** (scratch deck, one native segment L = 0.9, model vth at V_SB = 0 and the current at
V_GS - vth = 0.3 V, V_DS = 50 mV; tt / ss / ff):

| W (um) | vth 0 C (mV) | vth 27 C | vth 70 C | current at 27 C (uA/um) | ff/ss |
|---|---|---|---|---|---|
| 0.42 | 89.5 / 141.8 / 39.2 | 62.3 / 114.8 / 11.9 | 19.0 / 71.9 / -31.5 | 3.30 / 2.76 / 3.88 | 1.408 |
| 0.84 | 61.6 / 95.9 / 27.2 | 34.7 / 68.9 / 0.4 | -8.1 / 26.0 / -42.2 | 4.00 / 3.85 / 4.16 | 1.081 |
| 1.26 | 62.8 / 95.0 / 30.6 | 36.3 / 68.5 / 4.1 | -6.0 / 26.2 / -38.2 | 4.02 / 3.98 / 4.08 | 1.025 |

W = 0.84 already sits with W >= 1: same threshold (within 1-4 mV at every corner and temperature), the
same current a micron. The offset vth(0.42) - vth(0.84) is 27.6 / 45.9 / 11.5 mV at tt / ss / ff and
does not move with temperature (27.9 / 45.9 / 12.0 at 0 C, 27.1 / 45.9 / 10.8 at 70 C). In the
circuit M16's beta (f_split's g16/(V_ov - V_DS/2)) spreads 1.395 at W = 0.42, 1.164-1.168 at 0.84 and
1.104 at 1.26 (attempt 1) from ss to ff: more than the single segment's, but the order holds.

**Levers weighed** (f_split: f_r ff/ss at 27 C, 1.8 V; g16_temp: the ramps' largest change over 0-70 C
at tt / ss / ff / ff_0c_1v50, %; native segments of the whole oscillator; scratch variants of this
branch, `signoff sim` on a build/ copy of the configuration pointing at each variant, 2026-12-25):

| variant | f_r ff/ss | g16_temp max | natives | verdict |
|---|---|---|---|---|
| main (W = 0.42 everywhere) | 1.357 | 2.53 / 2.27 / 2.60 / 2.09 | 979 | the problem |
| B1: M16 alone on W = 0.84 (one string of 220), Mg at I_u/12 | 1.021 | 5.67 / 6.74 / 4.00 / 3.58 | 759 | struck: the threshold offset (+46 mV at ss, +12 at ff) is M16's overdrive too: V_h 80 / 108 mV at ss / ff, bottom 0.071 V at ss, 0 C, the law off by 3-4 points |
| A0c: every native on W = 0.84 at the same W/L (M1 180, M2 740, Mc4 60, M16 220), K0 24, Mg at I_u/20 | 1.138 | 2.11 / 2.39 / 1.78 / 1.36 | 1,249 | loop: ss code 0 34.11 kHz (under 34.9), ff code 63 29.54; 270 segments more |
| A1: as A0 with M1 on W = 1.26 (270) | 1.091 | not run | 1,339 | I_u flattened through u (beta1/beta2 moves 6 %): the reference's overdrive moves 333 / 321 / 309 mV at ss / tt / ff and M16's with it, the same hazard as B1 at half its size; over budget |
| **chosen**: every native on W = 0.84 at 0.8 of main's W/L (M1 140, M2 590, Mc4 60), K0 17.8; M16 one string of 180; Mg at I_u/20 | **1.133** | **1.08 / 0.99 / 1.53 / 2.04** | **1,019** | below |

Why 0.8 of the W/L: at W = 0.84 and main's W/L the reference needs 920 segments. With 0.8 of it
(S2 x 1.25 against main, N1/N2 14/59 against 9/37) the natives carry I2 at a lower inversion: i_x
down by 0.8, V_x from 80 to 68 mV (K0 26 -> 17.8, the I_u knob), the reference's overdrive at x from
336 to 273 mV and vz from 0.497 to 0.388 V at tt. M16's overdrive falls with it (343 -> 282 mV), and
M16 is one string of 180 segments (W/L 0.84/162, 193 squares against the two W = 0.42 strings' 236):
g16 235 nS at tt (212 in main), V_h 105 mV (113). The lower overdrive also moved the temperature law
towards compensation, with Mg at a fifth of Mf's current (at the full W/L a sixth left the ramps
1.7-2.7 % under-compensated at 70 C, a fifth 1.4-2.4 %: scratch variants A0b, A0c). M16's length sets
V_h and with it the level: 18 groups put ss's code 0 and ff's code 63 about equally inside their bounds.

**Split** (f_split, `signoff sim build/scratch/{main,att}.toml f_split --corner C --at vdd=1.8 --at
temp=27`, C = tt_27c_1v80, ss_0c_1v50, ff_70c_1v95; tt / ss / ff, ratio ff/ss):

| term | main | ff/ss | attempt 3 | ff/ss |
|---|---|---|---|---|
| f_r (kHz, code 0) | 41.22 / 35.19 / 47.76 | **1.357** | 44.78 / 42.02 / 47.62 | **1.133** |
| I_u (nA) | 16.10 / 13.65 / 18.78 | 1.376 | 16.21 / 14.84 / 17.66 | 1.189 |
| g16 (nS) | 211.9 / 181.0 / 245.3 | 1.356 | 235.3 / 222.4 / 248.3 | 1.116 |
| V_h (mV) | 113.3 / 112.5 / 114.1 | 1.014 | 105.0 / 102.4 / 107.6 | 1.051 |
| I_u/g16 / M13's term (mV) | 76.0 / 75.4 / 76.5; 37.3 / 37.1 / 37.5 | | 68.9 / 66.7 / 71.1; 36.1 / 35.7 / 36.5 | |
| C at code 0 (pF) | 4.138 / 4.138 / 4.136 | | 4.139 / 4.139 / 4.136 | |
| vz (V) | 0.497 / 0.556 / 0.442 | | 0.388 / 0.424 / 0.353 | |
| reference's overdrive at x (mV) | 336.5 / 341.9 / 332.4 | | 273.0 / 273.8 / 272.1 | |
| M16's overdrive at b (mV) | 342.5 / 347.0 / 339.1 | | 282.1 / 286.2 / 278.2 | |
| M16's beta (uA/V^2) | 0.717 / 0.603 / 0.841 | 1.395 | 0.982 / 0.909 / 1.058 | 1.164 |
| bottom / top of the swing (V) | 0.094 / 0.207 (tt) | | 0.087 / 0.192 (tt) | |

(The reference's overdrive is now read at M1's segment at x, the name every stack has; section 8's
table read it at s.) The overdrives stay flat over process (+-4 mV): no offset between M16's segment
and the reference's. What is left is beta: 1.19 in I_u, 1.16 in M16.

**The loop** (trim_range, nominal, `signoff sim build/scratch/{main,att}.toml trim_range --corner C
--samples 0 --at vdd=1.8 --at temp=27`; f at code 0 / code 63, kHz):

| process | main | attempt 3 | bound |
|---|---|---|---|
| ss_0c_1v50 | 30.39 / 21.89 | **35.56** / 25.66 | code 0 >= 34.9 (35.1 at run D's sigma 2.2 %) |
| ff_70c_1v95 | 42.78 / 30.62 | 42.63 / **30.36** | code 63 <= 30.9 (30.6 at sigma 2.4 %) |
| code-0 ratio ff/ss | 1.408 | **1.199** | at most about 1.24 |

Against the rows: nominal, both bounds hold at sigma_f 2 % (margins 1.9 % at ss, 1.8 % at ff) and at
run D's sigmas (1.4 % and 0.6 %). Thin: the level is set by M16's length (one group of ten moves f about
3.5 %), and the drawn W = 0.42 VCCS made the loop 4 % slower than its schematic (design failures 34): a
drawn W = 0.84 VCCS that did the same would put ss's code 0 near 34.1 kHz, so the level must be set
again after the drawing (about one group shorter). With mismatch (`signoff sim build/scratch/attn.toml trim_range --corner ss_0c_1v50 --samples 40 -j 1
--at vdd=1.8 --at temp=27`, the netlists from docs/notes, 2,220 s of wall time, 55 s a sample): ss's
code 0 35.50 kHz mean, sigma 0.63 kHz (1.77 %), mean - 3 sigma **33.61 kHz** against 32.768: the row
trim_covers_high is met at ss on the schematic (run D: 27.38 kHz, not met); code 63 25.63 kHz, mean +
3 sigma 26.95 kHz (trim_covers_low met at ss too). At ff (`... --corner ff_70c_1v95 --samples 40 -j 1 ...`,
2,843 s, 71 s a sample) the spread is twice ss's: code 63 30.51 kHz mean, sigma 1.03 kHz (3.36 %), mean
+ 3 sigma **33.59 kHz**: trim_covers_low **missed** at ff (run D met it); code 0 42.87 kHz, sigma 4.11 %.
Not one outlier (without the highest sample, sigma 2.98 % and 33.16 kHz). Cause not found (design
failures V17); main's netlists were not run with 40 samples in this bench (run D, extracted VCCS: sigma
about 2.4 % at ff). Not run: trim, trim_step (so
freq_after_trim itself), temp_drift, supply, startup with this netlist.

**Temperature** (g16_temp, `signoff sim build/scratch/{main,att}.toml g16_temp --corner C`, the corner's
supply, code 32; the bench now settles 1000 us: design failures V11; change of f_r from 27 C at
0 / 70 C, %):

| corner | main | max | attempt 3 | max |
|---|---|---|---|---|
| tt_27c_1v80 | +0.74 / -2.53 | 2.53 | -1.08 / -0.61 | **1.08** |
| ss_0c_1v50 | +0.38 / -2.27 | 2.27 | -0.73 / -0.99 | **0.99** |
| ff_70c_1v95 | +0.68 / -2.60 | 2.60 | -1.53 / -0.18 | **1.53** |
| ff_0c_1v50 | +0.09 / -2.09 | 2.09 | -2.04 / +0.29 | **2.04** |

The law holds because no threshold offset enters M16's overdrive (the segments share one bin); its
operating point moved with the lower inversion and Mg at a fifth. Window (g16_temp): bottom
0.083-0.096 V at every corner, 0-70 C (main 0.089-0.104), 0.084 V at ff, 0 C against the sink's 0.08 V
(main 0.090); top 0.186-0.207 V (main 0.200-0.224). VCCS current 21.5 / 19.5 / 23.4 / 23.3 nA (main
21.5 / 18.0 / 25.2 / 25.1).

Headroom moved with vz (scratch operating points, the f_split deck at each corner's temperature and
supply): M4's V_DS (d4 - x) 0.166 / 0.154 / 0.185 / 0.154 V at tt / ss_0c_1v50 / ff_70c_1v95 /
ff_0c_1v50 (main 0.20 / 0.18 / 0.23 / 0.19), still above 6 phi_t; vbp - d4 0.26 V at ss, 0 C, 1.5 V.
The std/lvt pair's tail node p (vz minus the std device's V_GS) sits at 70 / 58 / 101 / 27 mV (main
155 / 157 / 174 / 83 mV): at ff, 0 C, 1.5 V the tail (2/8, weak inversion) is in triode at about one
phi_t and carries about 70 % of I_u/4. The pair's shift is taken at equal current in both devices, so
the law moves little (g16_temp at ff_0c_1v50 includes it), but the OTA's tail has no margin there:
open (a wider std input device lowers its V_GS and moves D; not tried).

**Mismatch** (vh_mismatch, `signoff sim build/scratch/{main,att}.toml vh_mismatch --corner tt_27c_1v80
--samples 40 -j 1`, the attempt with `--at vzv=0.38834 --at vbpv=0.83491`, its own reference's tt
values; thresholds at the bench's 15.58 nA): sigma(V_h) 1.23 mV on 98.3 mV, **1.25 %** (main 1.16 mV on
106.2 mV, 1.10 %); sigma of vg16 1.35 mV (1.34), of the bottom 1.70 mV (1.68). M16's V_th spreads less
(0.9 mV on 136 um^2 at the W = 0.84 width factor, against 1.0 mV), but its lower overdrive makes g16
move more a mV. The run at the bench's default vz (0.4984 V, main's reference) reads 0.38 mV on 71 mV:
the wrong operating point for this VCCS, not a figure.

**Start-up** (bias_startup, the bench includes spice/lahtik_bias.spice, so each side was run with its
netlist in spice/): ss_0c_1v50 current_ratio 0.9986, settled 495.5 / 505.5 us (power-up / enable;
main 1.0003, 459 / 449.5 us); ff_0c_1v50 1.0001, 438 / 429 us (main 1.0000, 358.5 / 349.5 us); the
kick 1.0e-6 and 3.2e-6 nA (main the same); tt_27c_1v80 1.0001, 472 / 464 us (main 1.0003, 409 / 399 us).
vz carries 1.8 pF of native gate (0.55 pF in main), pulled
down by Mn2 alone: the reference settles 40-80 us later.

**Cost** (wall time of each run above, one ngspice at a time on the shared machine, 2026-12-25; main /
attempt, s):

| bench | main | attempt 3 | change |
|---|---|---|---|
| f_split tt / ss / ff | 15.0 / 14.9 / 14.9 | 13.1 / 14.8 / 14.2 | -3 % |
| g16_temp tt / ss / ff / ff_0c | 34.0 / 33.5 / 35.4 / 35.9 | 36.6 / 37.6 / 36.9 / 32.4 | +4 % |
| trim_range ss (three runs each) | 49.5 / 49.0 / 52.6 | 65.7 / 64.3; 58.6 (K0 17.5) | +20-33 % |
| trim_range ff | 60.0; 57 | 63.4 | +6-11 % |
| bias_startup ss_0c / ff_0c / tt | 17.3 / 36.3 / 58.2 | 31.3 / 57.0 / 205.5 | +57-81 %; tt x3.5 |
| vh_mismatch, 40 samples | 76.7 | 45.7 | -40 % |

The native count grows 4 % (979 -> 1,019: the reference 490 -> 790, M16 440 -> 180). trim_range grows
with the frequency, not with the count: its windows are fixed (100 us settle, 75 us at code 0, 105 us
at code 63), and at ss the oscillator now runs 17 % faster, so each window holds 17 % more edges; at ff,
where the frequency did not move, the run grows 6 %. ngspice's counters on a scratch copy of the ss deck
(K0 17.5 variant, `rusage`): the same load time an iteration (1.65 ms), 36 % more iterations in the
settle and 25 % more in a settle repeated from the settled state (so the guessed state, osc_guess.ctl,
is not the cause), 10 % and 6 % more in the code-0 and code-63 windows. Any fix that brings ss's
frequency up costs this at ss. The reference's own benches grow with its segment count (+61 %):
bias_startup 57-81 % at ss and ff, 3.5 times at tt (3.4 minutes, over the 3-minute budget of a bench:
the power-up crawl of V10 in part; the W = 1.26 attempt took 21 minutes there).

**What merging needs.** Both drawn leaves drawn again (layout/lahtik_layout.tcl): lahtik_bias with M1 140,
M2 590 and Mc4 60 segments of W = 0.84 (the drawn stacks are W = 0.42: 90, 370, 30) and M4 17.8/8;
lahtik_vccs with M16 one stack of 180 W = 0.84 segments (drawn: two of 220 at W = 0.42) and Mg's sink
two 1/10; their leaf configurations' figures (lahtik_bias_drawn: I_u 16.1 nA and vz 0.497 V become 16.2
nA and 0.388 V). Then the level set again on the drawn VCCS (M16's length), osc_guess.ctl regenerated
(`make guess`), and the 40-sample trim_range, trim, temp_drift, supply and startup runs. Until the
drawings exist the schematic netlists cannot go into spice/: the oscillator benches would simulate the
drawn W = 0.42 VCCS against a W = 0.84 reference, whose threshold offset (27.6 / 45.9 / 11.5 mV) is
B1's in reverse.
