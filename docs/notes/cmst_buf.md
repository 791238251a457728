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
