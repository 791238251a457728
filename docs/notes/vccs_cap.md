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
+ [Mg's body effect] - n*phi_t*ln 8 (Mg at an eighth of Mf's current) + M16's own body effect
(source at b). The pair's density ratio (1/4) lowers the shift by n*phi_t*ln 4 and makes it
fall about 0.17 mV/K more; the Mg/Mf current ratio 8 raises vg16 by a PTAT n*phi_t*ln 8. Three
variants were measured before this one (scratch study3/study4, same deck form): with the pair
equal and Mg at Mf's current/2, D_eff was about 0.17 V and f_r moved -27 / +13 % at tt (the
bodies of Mg and M16 add about 0.06 V: failures.md, V3). The built one balances tt, ss and ff
(section 6 has its g16_temp figures). The law is linear in T; the corners need different
slopes: with the same law, the slope of f_r over 0-70 C differs by about 5-6 points between ss
and ff (study4: 11-group M16, ss -0.3 / -2.0 %, ff -3.9 / +1.7 %).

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
estimate (a single law leaves 2.2-2.9 % in g16 alone) stands: this VCCS leaves 1.6 / 2.0 / 3.6 %
in f_r at tt / ss / ff (section 6).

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
I_ch/C = 32 nA/4.8 pF = 6.7 mV/us, about 7 mV. Measured (section 6): bottom 0.083-0.100 V, top
0.186-0.212 V over every corner and 0-70 C.

The knee: cap_cv shows that the lvt gate capacitor with its switch is nowhere flat to 1 %/V at
1.5 V (section 5), so "top under the knee" is read as "top at or below 0.22 V", the architecture's
figure; the C-V target is not met (failures.md, C2).

## 5. Capacitor and trim

C(code) = (C0 + code*Cu), every unit with its switch: N0 = 142 cells, first step 1/143 = 0.70 %,
span 205/142 = 1.444. Unit: pfet_01v8_lvt W = 3 L = 1 (S/D/B at vdd) plus an nfet_01v8 switch
0.42/1 (gate at vdd when on) and, on units only, a pfet_01v8_hvt 0.42/1 tie: about 27.5 fF a cell
at vc = 0.15 V (cap_cv, tt: 4.88 pF at code 32, 174 cells). Area of gate about 615 um^2 plus the
switches. At V_h = 0.107 V, I_u = 15.6 nA and the first cut's delays (3.7 us), T at code 32 was
31.66 us at tt (temp_drift's trim search), so the trim code at tt is 26.

Reach: f(0)/f(32) = 174/142 and f(63)/f(32) = 174/205 for the ramp part (the delays shrink the
reach by their share, about 12 %). With code 26 at tt: fastest about +18 %, slowest about -15 %
around 32.768 kHz before the delays' share. Not run: trim and trim_range at the corners with 40
samples, so whether the corners and 3 sigma fit with the 31.5 / 34.1 kHz margins is not shown.

Leakage into vc (cap_cv, vc held at 0.15 V, 1.95 V, gmin 1e-15): a tie's leakage in the kit's
model does not follow temperature as subthreshold does (pfet_01v8 0.42/1: 1.2 pA at ss, 0 C,
0.8 pA at ff, 70 C; 0.42/4: 2.6 and 0.2 pA; pfet_01v8_hvt 0.42/1: 0.65-0.8 pA at every corner),
so C0 has no ties and the units' ties are hvt. With the default gmin (1e-12 S) every junction adds
about 1.8 pA at 1.8 V: the first cut's 205 ties read 0.37 nA at every corner from that alone.

C-V flatness, (1/C)dC/dV_SG at the window's edges (vc = 0.07 and 0.22 V), cap_cv:

| corner | 1.5 V: 0.07 / 0.22 V | 1.95 V: 0.07 / 0.22 V | C change 1.5 -> 1.95 V | leak code 0 / 63 (nA) |
|---|---|---|---|---|
| tt_27c_1v80 | see section 6 | | | |

Cause of the slope: the lvt channel at V_SG - |V_t| = 0.5-0.65 V (ss, 0 C, 1.5 V) is not deep in
inversion (the inversion-layer capacitance is about ten times Cox there), and the switch's n+
junctions at vc (reverse-biased by vc only) add about 2 %/V. A p+ junction at vc (biased by
vdd - vc) has the opposite slope: the first cut's C0 ties gave 1.25 / 2.8 %/V at 1.95 V (ff)
against 4.0 / 4.2 without them, at the price of their leakage.

## 6. Mismatch and current

sigma of V_h from the VCCS alone: vh_mismatch, tt, 40 samples (see section 6 figures). Terms by
hand: M16 110 segments of 0.378 um^2 (13 mV*um each): sigma(V_th) about 2 mV on V_ov16 about
0.3 V, 0.65 % of g16; the std/lvt pair (64 and 16 um^2): about 1.5 mV in D, 0.5 %; Mf/Mg against
each other: a shift of b against vg16 - b, about 1 mV, 0.3 %; M13 against Mf moves only the level.

Current (g16_temp, tt, the VCCS's own vdd): I_f = I_u/4, the tail diode and tail I_u/4 each, Mg's
sink I_u/32: about 12.5 nA by design; Ic (16-32 nA) is the comparator's copies, counted there.
