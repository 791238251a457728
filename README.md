# Lahtik: 32.768 kHz nanowatt sleep clock on SKY130

Lahtik is a 32.768 kHz sleep clock for a low-power microcontroller on SKY130, drawing at most
330 nA from one supply of 1.5 to 1.95 V: hard IP that times the wake-ups of a part that sleeps
almost all the time. It is a mobility-compensated relaxation oscillator with no resistors: a
zero-Vt self-biased current source on native devices sets the currents, a native device in triode
turns the capacitor voltage into a current, and a current-mode Schmitt trigger compares that
current with I2 and I1 + I2, so the swing V_h = I1/g_m16 tracks the charge current and the
reference current cancels from the period; the frequency goes as mu_n*phi_t of the native. A
6-bit capacitor trim and an enable are pins; power-down opens every native branch. This is the
first cut (schematic only, every block on transistors): no layout, model, clock-qualify logic or
datasheet yet.

```
             en ──┬──────────────┬──────────────┬───────────────┐
                  v              v              v               v
           +-------------+  vbp  +------------+  vc  +---------------+
    vdd ──>| lahtik_bias |──────>|lahtik_steer|─────>| lahtik_cap    |<── trim0..trim5
           | zero-Vt SBCS|──┐    | I1+I2 in / |  │   | PMOS gate cap |
           +-------------+  │vz  | K·I1-I2 out|  │   | + 6-bit trim  |
                            │    +------------+  │   +---------------+
                            │          ^ out     v
                            │    +-----------+   │      +--------------+
                            └───>|lahtik_vccs|<──┘      | lahtik_cmst  |── out ──> lahtik_buf ──> clk
                                 | M16 triode|── ic ───>| I2 + out·I1  |
                                 | native    | (sinks)  | sourced      |      lahtik_qualify (SV,
                                 +-----------+          +--------------+      not built yet)
```

## Results

Figures of the first cut, on the schematic (no layout yet). Every row's figures come from the CI run
of issue 2 on commit 5257b37 (`.ci/run` on a fresh clone, 2026-12-24, below): `signoff run`, each
row's bench at each corner; trim_range has 40 mismatch samples a corner. Corners: tt 27 C 1.8 V,
ss 0 C 1.5 V, ff 70 C 1.95 V (rows with `at` run at those temperatures or supplies at the corner's
process).

| row | limit | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|
| freq_after_trim (%) | <= 0.5 | 0.19 (code 34) | 0.34 (code 16) | 0.15 (code 49) | trim | met |
| typical_frequency (%, own row) | <= 0.5 | 0.19 | - | - | trim | met |
| trim_covers_low (kHz, slowest code, mean + 3 sigma) | <= 32.768 | 30.26 | 27.11 | 33.11 | trim_range | unmet at ff (pending) |
| trim_covers_high (kHz, fastest code, mean - 3 sigma) | >= 32.768 | 38.50 | 34.37 | 41.52 | trim_range | met |
| trim_step (%) | <= 0.8 | 0.71 | 0.73 | 0.70 | trim_step | met |
| temp_drift (%) | <= 2 | 6.08 | 8.60 | 6.18 | temp_drift | unmet (pending) |
| temp_drift_typical_stretch (%) | <= 0.5 | 6.08 | - | - | temp_drift | stretch, unmet |
| supply_sensitivity (%/V) | <= 1 | 5.49 | 11.36 | 29.8 | supply | unmet (pending) |
| supply_sensitivity_stretch (%/V) | <= 0.2 | 5.49 | 11.36 | 29.8 | supply | stretch, unmet |
| supply_current (nA) | <= 330 | 223.4 | - | - | current | met |
| power_down_current (nA) | <= 20 | - | - | 0.88 | power_down | met |
| startup_periods | <= 16 | 5 | 11 | 8 | startup | met |
| startup_time (us) | <= 1000 | 278 | 1109 | 251 | startup | unmet at ss (pending) |
| bias_reaches_operating_point | 0.99-1.01 | 0.99993 | 1.00000 | 0.99991 | bias_startup | met |
| bias_startup_disconnects (nA) | <= 1 | 1.8e-5 | 6.4e-6 | 0.21 | bias_startup | met |
| bias_loop_stable (dB) | >= 3 | 5.77 | 5.84 | 8.10 | bias_loop | met |
| model_agreement, cycle_jitter | | not built | | | model (next issue) | pending |
| logic_bench, logic_reset, logic_routed, logic_setup_slack, logic_hold_slack, logic_derate | | not built | | | logic (a later issue) | pending |

Trim reach against the second review's design target (case 2; the 4 % oxide reserve is not
simulated): slowest code mean + 3 sigma at most 31.5 kHz, fastest mean - 3 sigma at least
34.1 kHz. Same CI run: slowest 30.26 tt, 27.11 ss, 33.11 ff kHz (missed at ff); fastest 38.50 tt,
34.37 ss, 41.52 ff kHz (met).

Block benches of the design review (not rows), at tt unless said:

| finding | bench | figure |
|---|---|---|
| R1 C-V window | cap_cv (each corner) | (1/C)dC/dV_SG at vc = 0.35 V and 1.5 V: 10.7 %/V tt, 16.1 %/V ss, 8.3 %/V ff; at 1.95 V 3.5-4.1 %/V; C moves 2.2-3.0 %/V between 1.5 and 1.95 V: the top of the swing is on the knee at 1.5 V (open: `swing_window`) |
| R2 temperature knob | temp_drift, temp_drift_k06 | 6.08 % with M16 of L=0.9 segments, 4.27 % with L=0.6 segments (the knob's second setting): about 1.8 points of authority; f falls 11.4 % from 0 to 70 C at tt |
| R3 comparator delays | cmst_delay (--at vdd, --at temp) | t_up/t_down 1.22/0.91, 1.28/1.09, 1.46/1.20 us at 1.5/1.8/1.95 V; 1.36/0.98, 1.28/1.09, 1.18/1.22 us at 0/27/70 C; thresholds 30.75 and 15.30 nA |
| R4 block currents | current | bias 42.6, steer 97.3, cmst 75.3, buf 7.8, cap 0.3, vccs 0.0 nA; total 223.4 nA (steer and cmst over their 60 and 70 nA budgets) |
| R6 ratios against vdd | mirrors | I_dis/I_ch 0.20 %/V, Ic at fixed vc and vz 0.91 %/V, I_ch 9.1 %/V (steering copies not cascoded yet) |
| R8 jitter, first estimate | noise | 0.48 % rms (charge term 0.07 %, comparator term 0.47 %), against 0.1 %: labelled an estimate |
| bias | bias_char | vz 0.498 V, I_u 16.14 nA (0.50 %/V at fixed V_SD), block 42.6 nA, power-down 0.025 nA |


## Tools

The project needs `signoff`, the project's sign-off (`signoff help`), installed on the machine
with ngspice 45 and the SKY130 kit under `$PDK_ROOT`. `signoff run signoff/lahtik.toml` ends in
one verdict line; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, with its figure and reason.

## How to run

    make all      # the main job: the oscillator at typical (trim bench, tt, 27 C, 1.8 V)
    make test     # the tests: pytest, the pending list, then signoff run on each configuration

`make sim BENCH=startup CORNER=ss_0c_1v50` runs one bench at one corner; `make blocks` the block
benches of the design review. `.ci/run` installs what CI uses and runs `make test`.

CI of issue 2, last run: `.ci/run` on a fresh clone of main at commit 5257b37 with an empty HOME
(2026-12-24, 07:23-08:22 UTC, 8 cores): 3526 s in all (59 minutes; `signoff run`'s spec check 3496 s,
the planted fault 12 s, pytest 49 passed; its build folder 361 MB). It ended in SIGNOFF OPEN:
typical_frequency and supply_current met, every failing row on `signoff/pending`. Its figures are
the same, to the printed digit, as those of the run before it (4510 s, on the same files committed as
238cf72 in a session whose commits did not land; fixed seeds). Two runs before those failed: the first
(69 minutes) ended in SIGNOFF FAIL (docs/failures.md, 7-9), the second ran out of disk after 2190 s
(docs/failures.md, 10).

## Layout of the repository

- `spice/`: one block a file, hand-written subcircuits; `lahtik_osc` is their top.
- `benches/`: plain ngspice decks with Python post scripts (`oscpost.py` and `biaspost.py` are
  their shared reading of raw files).
- `measure/`: the period extractor (ngspice raw files, binary and ASCII; threshold crossings with
  interpolation); `tests/test_measure.py` is its pytest suite.
- `signoff/`: `lahtik.toml` (the configuration), `lahtik.limits.toml` (a byte-for-byte copy of the
  locked limits), `pending` (what is not met or not built yet).
- `tests/faults/`: planted faults, applied by signoff to a copy.
- `docs/`: `review.md` (design review findings and where each is tested), `failures.md` (design
  failures met, with cause and fix), `notes/` (block notes), `plots/`; `doc/design_review.rst` (the
  second review round's cases).
