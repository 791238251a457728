# lahtik_bias: first cut

Zero-Vt self-biased current source of Lahtik, `spice/lahtik_bias.spice`, ports `vdd vss en vz vbp`.
Every figure below was measured with the benches in `benches/`, run through
`signoff sim` with a scratch configuration of this block alone on the schematic (no layout, no mismatch).

## What was built

- **Self-cascode of natives**, one gate vz: M1 (triode, 90 segments, W/L 0.42/81) from s to x,
  M2 (saturated, 400 segments, 0.42/360) from x to y; every segment is M16's W=0.42 L=0.9
  nfet_03v3_nvt, so vz sets the same inversion level in M1/M2 and in the VCCS's M16.
- **PTAT pair** of standard NMOS in weak inversion: M3 (diode, 2/8, fed I_u/2 by Mp3) and M4
  (26/8, K0 = 13, source at x, drain to the PMOS diode): V_x = phi_t ln(J K0), measured x = 68.6 mV
  at tt. With one gate on M1/M2, V_x fixes the inversion level, so I goes as the native's specific
  current, mu Cox phi_t^2. M4 carries I_u from the diode Mp0 (12/20, like every unit copy).
- **Level shift**: Mn1 (standard NMOS diode, 4/2) from y to vz, fed ~2 nA by Mn2 (copy of M3):
  y = vz + 0.46 V (0.958 V at tt), so M2 has about 0.9 V of V_DS and saturates.
- **Cascodes** (added for supply rejection, failures.md entry 7): lvt PMOS Mcy, Mc3 on the copies
  into y and g3, gates at vbp (no bias branch); lvt NMOS Mc4 on M4, gate at vz (a gate: vz keeps
  no DC load).
- **Start-up**: Mk, an lvt NMOS diode from vbp into y through the switch Mks. It conducts only while
  y < vbp - V_T (zero-current state: y low, vbp at vdd) and its current is bounded by what the
  natives take at y, so it does not overshoot (an unbounded kicker made the loop relax: entry 3).
- **Power-down** (en low): Msw opens the native branch, Mks the start-up branch; vz, y, g3, cy, c3
  clamped to vss; vbp and d4 to vdd; x and s held through the natives from y. Every lvt cascode is
  left at V_DS = 0 (entry 10).

Block current at tt, 27 C, 1.8 V: **40.8 nA** (budget 45): Mp0 16.2 nA + Mpy 15.7 nA + Mp3 8.9 nA.

## Rows (bias_startup, bias_loop), schematic

| figure | limit | tt_27c_1v80 | ss_0c_1v50 | ff_70c_1v95 |
|---|---|---|---|---|
| bias_startup.current_ratio | 0.99 to 1.01 | 0.99993 | 1.00000 | 1.0001 |
| bias_startup.kick_na | max 1 nA | 1.7e-5 | 6.4e-6 | 0.35 |
| bias_loop.margin_db | min 3 dB | 5.75 | 5.85 | 9.58 |


- Start-up (docs/plots/bias_startup.png): from the supply ramp the reference is within 1 % after
  about 150 us (tt), 550 us (ss), 120 us (ff); from the en edge at 20 us, about 455 us at ss.
  The bench runs 1 ms with three copies of the block in one transient; one tt run took 15 s of wall
  time with the kit load (measured once, before the cascodes were added): the three transients
  together are within the ~10 s a transient aim only on average.
- Loop (docs/plots/bias_loop.png): |T| is largest at DC (-5.75 dB at tt) and falls from about
  10 kHz; no peaking anywhere up to 1 GHz. The operating point of the cut copy matched the transient's
  reference to 0.003 % or better at every corner.
- Planted fault `tests/faults/cut_startup.patch` (comments out Mks, the start-up branch's switch):
  current_ratio 5.6e-5 (tt), 4.3e-5 (ss), 9.9e-5 (ff): outside 0.99-1.01 at every corner
  (run on a patched copy of the project with signoff sim).

## Block bench bias_char (no row; on-state start, 600 us a point, gear integration)

I_u: the probe of osc_fixture.inc (12/20 copy into 0.9 V). "I_u, V_SD 0.9": a second probe held
at V_SD = 0.9 V, which removes the probe copy's own Early effect.

| tt | vz (V) | I_u (nA) | I_u, V_SD 0.9 (nA) | block (nA) |
|---|---|---|---|---|
| 0 C, 1.8 V | 0.488 | 15.78 | | |
| 27 C, 1.8 V | 0.497 | 16.14 | 16.14 | 40.76 |
| 70 C, 1.8 V | 0.511 | 16.73 | | |
| 27 C, 1.5 V | 0.496 | 15.70 | 16.11 | 40.64 |
| 27 C, 1.95 V | 0.497 | 16.36 | 16.15 | 40.79 |

dI_u/dvdd from 1.5 to 1.95 V (tt): **1.48 nA/V, 9.2 %/V** through the fixture's uncascoded probe;
**0.50 %/V** at fixed V_SD (the reference itself). ss, 0 C: 9.99 %/V and 0.45 %/V.
ff, 70 C: 16.5 %/V and 8.8 %/V (see doubts).

Other corners (corner's temperature, 1.8 V unless said): ss, 0 C: vz 0.563 V (1.5 V), I_u 13.88 nA
at 1.5 V, block 36.0 nA; ff, 70 C: vz 0.451 V, I_u 19.39 nA at 1.95 V, block 48.4 nA at 1.95 V.

**Power-down current** (en low, transient, mean of the last 5 %): 0.025 nA (tt), 0.020 nA (ss),
**0.056 nA at ff, 70 C, 1.95 V**.

## Unmet or doubtful

1. vz and I_u move with process: vz 0.563 V (ss, 0 C) and 0.451 V (ff, 70 C), outside 0.5 +- 0.05 V;
   I_u 13.9 nA (ss, 1.5 V) and 19.4 nA (ff, 1.95 V), outside 14-18 nA. The targets are met at tt only.
2. At ff, 70 C, I_u rises 3.7 % from 1.8 to 1.95 V (fixed-V_SD probe), flat from 1.5 to 1.8 V. Likely
   cause, not proven: the start-up diode's leftover (0.35 nA into y at 1.95 V, growing with vbp - y,
   i.e. with vdd). The same leftover is the thinnest margin of the rows (1 nA limit).
3. Start-up at ss takes about 0.55 ms with only the bias's own gates on vbp; in the oscillator vbp
   carries the steer and cmst copies too, so the top-level start-up will be slower.
4. bias_loop cuts a generated copy of the cell (benches/bias_loop_cut.inc, made by loop_cut.py; the
   post script refuses a stale copy). Once the cell is drawn, the cut copy is still the schematic.
5. The kick is read as Mk's drain current, `@m.xbX.xmk.msky130_fd_pr__nfet_01v8_lvt[id]`: that needs
   the schematic's device names (signoff renumbers devices in an extracted netlist).
6. The PTAT pair sets the current through V_x of about 70 mV; the current goes roughly as
   2 dV_x/V_x, so a 1.5 mV offset of M3/M4 (16 and 208 um^2) would move I_u by about 4 %. No mismatch
   was run. M3 is small (16 um^2) for that job.
7. Mks's reported drain current in the enable run at ff read 3 nA while Mk carried 0.02 nA
   (failures.md entry 4): not explained.
