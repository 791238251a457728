# Lahtik: 32.768 kHz nanowatt sleep clock on SKY130

Lahtik is a 32.768 kHz sleep clock for a low-power microcontroller on SKY130, drawing at most
330 nA from one supply of 1.5 to 1.95 V: hard IP that times the wake-ups of a part that sleeps
almost all the time. It is a mobility-compensated relaxation oscillator with no resistors: a
zero-Vt self-biased current source on native devices sets the currents, a native device in triode
turns the capacitor voltage into a current, and a current-mode Schmitt trigger compares that
current with I2 and I1 + I2, so the swing V_h = I1/g_m16 tracks the charge current and the
reference current cancels from the period; the frequency goes as mu_n*phi_t of the native. A
6-bit capacitor trim and an enable are pins; power-down opens every native branch. This is the
second cut (issue 7, Revision 2 of the architecture): every block on transistors, every leaf drawn
(lahtik_bias, lahtik_steer, lahtik_cap, lahtik_vccs, lahtik_cmst, lahtik_buf) and the whole lahtik_osc
assembled from them; the oscillator's benches simulate every leaf extracted (the capacitor in the
schematic's form with the extraction's capacitance); no period model, clock-qualify logic or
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
                                 | native    |── vg16 ─>| sourced      |      lahtik_qualify (SV,
                                 +-----------+          +--------------+      not built yet)
```

## Results

Figures of the second cut, measured on the six extracted leaves wired by the schematic top
(spice/lahtik_osc.spice), without the top's wiring that the drawn whole adds (lahtik_cap in the
schematic's form with the extraction's capacitance, tools/cap_extracted.py):
lahtik_cmst's revision 2 (stages sized for their wiring), the natives on a W = 0.84 segment (the
third attempt at the process spread: lahtik_vccs and lahtik_cap sizing note, section 9), M16 at 170
segments, C0 at 112 cells (the trim range set on the drawn whole: design failures 52, 54). The
drawn whole, with the top's wiring, is judged by its own configuration (signoff/lahtik_osc.toml,
the second table); its rows on the trim (drawn_*) stand in this table too. Every row figure comes
from "run N": `.ci/run` on a fresh clone of commit dccf873 (2026-12-26, PATH of the system
directories, no HOME), which ran `signoff run` on every configuration in 3693 s (61.6 minutes)
and ended rc 0. Corners: tt 27 C 1.8 V, ss 0 C 1.5 V, ff 70 C 1.95 V and ff 0 C 1.5 V (ff0); rows
with `at` run at those temperatures or supplies at the corner's process. Run L (commit eeec05e: C0
at 115 cells, the top's wiring as first drawn) is the earlier column.

| row | limit | tt | ss | ff | ff0 | status | run L (tt / ss / ff / ff0) |
|---|---|---|---|---|---|---|---|
| freq_after_trim (%, on the leaves) | <= 0.5 | 0.193 (code 34) | 0.166 (code 15) | 0.208 (code 53) | - | met | 0.149 / 0.180 / 0.243 |
| drawn_freq_after_trim (%, the drawn whole, own row) | <= 0.5 | 0.194 (code 31) | 0.128 (code 11) | 0.146 (code 50) | - | met | 0.153 / 0.233 / 0.182 |
| typical_frequency (%, own row) | <= 0.5 | 0.193 | - | - | - | met | 0.149 |
| trim_covers_low (kHz, slowest code, mean + 3 sigma, on the leaves) | <= 32.768 | 29.86 | 27.05 | 32.60 | - | met | 29.42 / 26.70 / 32.17 |
| trim_covers_high (kHz, fastest code, mean - 3 sigma, on the leaves) | >= 32.768 | 38.06 | 33.70 | 41.80 | - | met | 37.38 / 33.08 / 40.97 |
| drawn_trim_covers_high (kHz, the drawn whole's code 0, mean - 3 sigma of 16 samples, own row) | >= 32.768 | - | 33.30 | - | - | met | not in run L; on that design the bench read 33.48 kHz at ss without mismatch (`signoff sim`, 2026-12-26) |
| drawn_trim_covers_low (kHz, the drawn whole's code 63, mean + 3 sigma of 16 samples, own row) | <= 32.768 | - | - | 32.31 | - | met | not in run L |
| trim_step (%) | <= 0.8 | 0.631 | 0.632 | 0.649 | - | met | 0.617 / 0.625 / 0.633 |
| temp_drift (%) | <= 2 | 2.75 | 3.17 | 2.61 | - | unmet (pending) | 2.72 / 3.17 / 2.58 |
| supply_sensitivity (%/V) | <= 1 | 5.51 | 11.58 | 7.23 | 3.98 | unmet (pending) | 5.54 / 11.65 / 7.23 / 3.93 |
| supply_current (nA) | <= 330 | 265.4 | - | - | - | met | 264.8 |
| power_down_current (nA) | <= 20 | - | - | 0.550 | - | met | 0.551 |
| startup_periods (code 32, on the leaves) | <= 16 | 19 | 16 | 21 | 18 | unmet at tt, ff, ff0 (pending); ss at code 32 only: at each corner's trim code the drawn whole fails the row at every corner, ss included (the review's runs on the drawn whole before design failures 54's repair; not run since) | 18 / 16 / 20 / 17 |
| startup_time (us) | <= 1000 | 446.4 | 408.7 | 433.4 | 387.0 | met | 426.1 / 417.3 / 414.1 / 368.0 |
| bias_reaches_operating_point | 0.99-1.01 | 1.00012 | 1.00023 | 1.00005 | 1.00004 | met | 1.00012 / 1.00023 / 1.00005 / 1.00004 |
| bias_startup_disconnects (nA) | <= 1 | 1.3e-05 | 1.0e-06 | 2.3e-04 | 3.2e-06 | met | 1.3e-5 / 1.0e-6 / 2.3e-4 / 3.2e-6 |
| bias_loop_stable (dB) | >= 3 | 4.96 | 4.92 | 5.08 | 4.86 | met | 4.96 / 4.92 / 5.08 / 4.86 |
| model_agreement, cycle_jitter | | not built | | | | pending (next issue) | |
| logic_bench, logic_reset, logic_routed, logic_setup_slack, logic_hold_slack, logic_derate | | not built | | | | pending (next issue) | |

Sigma of frequency over 40 samples on the leaves (run N, fastest / slowest code): 1.43 / 1.52 % tt,
1.75 / 1.69 % ss, 1.38 / 1.51 % ff (target 1.2 %); over 16 samples on the drawn whole 1.82 % (ss,
code 0) and 1.50 % (ff, code 63). The leaves run faster at a given code than the drawn whole, so
the range must cover three sigma on both: the top's wiring on ic and vc (design failures 54) now
takes 1.3 % off at tt (code 34: 32.40 kHz on the whole, osc_drawn, against 32.83 on the leaves,
trim), and C0 at 112 cells leaves 1.6 % of margin at ss's code 0 on the whole (33.30 kHz) and 0.5 %
at ff's code 63 on the leaves (32.60 kHz), the two ends that bind.

Supply current by block (current, run N, tt): bias 55.1, steer 89.0, cmst 85.1, vccs 21.6, buffer 14.3, cap 0.1 nA; 265.4 nA in all (the architecture's shares
45/60/70/60/30/0, target 260). The comparator's faster out edges took about 40 nA off the steering
leaf and 14 nA off the buffer against run D (127.5 and 27.6 nA), whose switches and inverters had
conducted through the first cut's slow edges.

Drawn, each judged whole by its own configuration of kind analog (run N; DRC clean in Magic and the
kit's KLayout deck, LVS matched in netgen, extracted with capacitance, a planted layout fault caught;
docs/notes/layout.md, pictures in docs/plots):

| cell | area (um2) | rows on it alone (tt unless named) | verdict |
|---|---|---|---|
| lahtik_buf | 713.8 | buf_clk_edge | SIGNOFF PASS |
| lahtik_cap | 16,838 | C at code 0 / 63: 3.716 / 5.635 pF extracted | SIGNOFF PASS |
| lahtik_steer | 5,857.9 | I_dis/I_ch 1.4270, I_ch 30.90 nA | SIGNOFF PASS |
| lahtik_bias | 22,538 | I_u 16.216 nA, vz 0.38837 V extracted | SIGNOFF PASS |
| lahtik_vccs | 10,369 | V_h, vg16 - b at the schematic's 94.59 / 339.08 mV | SIGNOFF PASS |
| lahtik_cmst | 7,354 | thresholds 30.79 / 15.27 nA | SIGNOFF PASS |
| lahtik_osc (the whole) | 133,220 (bounding box; the leaves 63,671) | drawn_freq_after_trim, the trim search on the whole at tt / ss / ff: 0.194 / 0.128 / 0.146 % (codes 31 / 11 / 50); drawn_trim_covers_high (ss, code 0) 33.30 kHz and drawn_trim_covers_low (ff, code 63) 32.31 kHz, 16 samples each; osc_drawn_frequency, at the leaves' tt code (34): 32.40 kHz against 32.768 +-2 %; all met | SIGNOFF PASS |

The top's wiring takes 1.3 % off the frequency at a given code (run N, tt, code 34: 32.40 against
32.83 kHz), 3.1 % before the capacitor and the comparator were turned upside down and ic became a
metal4 bridge (run L, code 31: 31.79 against 32.82 kHz; design failures 54, docs/notes/layout.md).
Area: the whole's bounding box against the 0.04 mm2 target: missed, and the leaves alone exceed it.

Block benches of this issue (`signoff sim signoff/lahtik.toml BENCH --corner C`, schematic; the
block notes hold every figure):

| finding | bench | figure |
|---|---|---|
| T8, fourth corner | bias_startup, bias_char | the second stable state at ff, 0 C, 1.5 V removed at its cause (M4's cascode a native stack on vz: M4 keeps 148-181 mV above V_DSsat at every corner, 0-70 C); reference within 1 % 350-450 us after enable |
| T5 | bias_char | I_u at fixed V_SD 0.32 / 0.44 / 0.23 / 0.37 %/V at tt / ss / ff / ff0 (limit 0.4; first cut 8.8 at ff) |
| T4 | bias_mismatch, vh_mismatch (40 samples, tt) | sigma(V_x)/V_x 0.47 % (first cut 1.33 %); sigma(V_h) of the VCCS 1.1 % |
| T3 | g16_temp | ramps alone, largest change over 0-70 C from 27 C: 1.08 / 0.99 / 1.53 / 2.04 % at tt / ss / ff / ff0 with the W = 0.84 natives (vccs_cap note section 9, schematic; W = 0.42: 2.53 / 2.27 / 2.60 / 2.09 %; first cut +4.9 / -7.1 % at tt) |
| T6 | steer_step | step of vc at a turnaround 0.04-0.59 mV at 1.5 and 1.95 V (first cut 5-7 mV); the sink's feed from vdd removed |
| R6 | mirrors | I_ch, I_dis against a cascoded unit: at most 0.053 %/V, their ratio at most 0.060 %/V (first cut 9.1 %/V) |
| case 4, T7 | g16_temp, cap_cv | vc 0.083-0.219 V at every corner and 0-70 C (level no longer follows the native's threshold); C-V slope 6-11 %/V at 1.5 V (target 1 %/V, open) |
| T1 | jitter sum on paper, noise, cmst_trnoise | 0.456 % estimate with the first cut's comparator; 0.114 % on paper with every lever of T1, 0.090 % with a 10 us decision; the seeded transient-noise run of the comparator reads 1.24 (top) and 1.68 (bottom) times the estimate's jitter, so the estimate is low (cmst_buf note) |
| T2 | cmst_delay, cmst_track, trim/supply/temp_drift at tt | revision 2 of lahtik_cmst (stages sized for their wiring; not a tracking decision): cmst_delay with the whole's 72 / 74 fF on ic / out t_up 1.749 / t_down 1.355 us schematic, 2.659 / 2.407 us extracted at tt (the first cut 3.35 / 3.54 us on the same bench); supply_sensitivity in the loop 5.49 %/V at tt (run H). The first cut: weighted delay 3.90 us, 14.9 % of the ramp at tt (cmst_track). First attempt (recorded, not merged): supply 1.55 %/V and temp_drift 1.59 % at tt, but trim at code 1 and 127 nA. Second attempt (recorded, not merged): 2.56 us and 66.4 nA at tt, supply 2.14 %/V at tt in the loop, but its share of the ramp moves 1.6 %/V, 2.4 points over 0-70 C and 5.9-11.6 % over process (cmst_track). Third attempt (recorded, not merged): V_trip/V_h held over process, share 0.61 %/V and 1.71 points, supply 2.73 %/V and temp_drift 4.06 % at tt in the loop, but share 14.8 / 12.8 / 8.2 % at ss / tt / ff, trim 8.18 % off at ss and 5.93 % at ff, 82 nA |
| case 2 | f_split (27 C, 1.8 V, each process), trim_range | the ramps' process spread 1.357 from ss to ff at W = 0.42 (the native's beta through its width), 1.133 with every native on W = 0.84 (in the product); the loop's code-0 ratio with every leaf drawn 1.22 (run H). W = 1.26 (1.071) recorded, not merged: about 2,090 native segments |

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

`make layout` draws the leaves and the whole lahtik_osc into build/layout (Magic, from the kit's
device generators); `make extracted` writes the drawn capacitor's netlist that the oscillator's
benches take (tools/cap_extracted.py); `make test` and the bench targets run both first. `make guess` regenerates
benches/osc_guess.ctl, the running state (by process and temperature) from which every
oscillator bench settles (tools/osc_guess.py, from runs of the osc_state bench); rerun it after a
change to a block's slow nodes.

CI: `.ci/run` makes a virtual environment in build/venv (apt python3-venv), installs numpy, scipy,
matplotlib and pytest there, puts it first on PATH and runs `make test`; it is run with a PATH of
the system directories only and a HOME that does not exist. The drawn leaves' configurations run
on one core each and the whole's (lahtik_osc: four runs of the flat extracted whole and its 32
mismatch samples) on four, beside signoff/lahtik.toml; the CI log prints each bench's time
(tools/bench_times.py). run N (`.ci/run` on a fresh clone of commit dccf873 under /work, PATH of
the system directories, no HOME, nothing else running) took 3693 s (61.6 minutes; the spec check
of lahtik 3545 s) and ended rc 0: SIGNOFF OPEN for lahtik (lock passed, 11 of 22 rows met, every
miss on the pending list, the planted fault caught), SIGNOFF PASS for lahtik_buf, lahtik_cap,
lahtik_steer, lahtik_bias_drawn, lahtik_vccs, lahtik_cmst and lahtik_osc. Over the 30-minute
budget: the oscillator benches run on KLU (about 1.35 times faster than the sparse solver, figures
within 0.02 %), and the benches simulate the least that gives whole periods (cheaper settings
moved the period: design failures 33); the rest is the loop's device count (about 1,010 native
segments) and the flat whole's extraction, whose 32 mismatch samples (drawn_trim_covers_high /
_low, 5,829 core-seconds in run N) took CI from 46.9 minutes (run L) to 61.6. Not met; listed as
`ci_time` in the pending list, with each bench's time.

## Layout of the repository

- `spice/`: one block a file, hand-written subcircuits; `lahtik_osc` is their top.
- `layout/lahtik_layout.tcl`: the Magic script that draws the six leaves and assembles lahtik_osc.
- `benches/`: plain ngspice decks with Python post scripts (`oscpost.py` and `biaspost.py` are
  their shared reading of raw files); the oscillator benches share `osc_fixture.inc` (fixture and
  .save card), `osc_guess.ctl` (generated by `tools/osc_guess.py`), `osc_settle.ctl` and
  `trim_predict.ctl`; the drawn whole's benches (`osc_drawn.sp`, and `osc_drawn_trim.sp` with
  `osc_drawn_code.ctl`, its trim search in one paused and resumed transient) run the flat extracted
  lahtik_osc from power-down, and `osc_drawn_range.sp` (one mismatch sample a run, at the row's
  trim code) from the guessed running state on the flat whole's node names.
- `measure/`: the period extractor (ngspice raw files, binary and ASCII; threshold crossings with
  interpolation); `tests/test_measure.py` is its pytest suite, `tests/test_cap_extracted.py` that
  of the capacitor netlist's cell counts.
- `signoff/`: `lahtik.toml` (the configuration), `lahtik.limits.toml` (a byte-for-byte copy of the
  locked limits), `lahtik_buf.toml`, `lahtik_cap.toml`, `lahtik_steer.toml`,
  `lahtik_bias_drawn.toml`, `lahtik_vccs.toml`, `lahtik_cmst.toml` (each drawn leaf, kind analog),
  `lahtik_osc.toml` (the drawn whole, kind analog), `pending` (what is not met or not built yet).
- `tools/`: each bench's time for the CI log, the layout's pictures, the generator of
  benches/osc_guess.ctl and that of the drawn capacitor's netlist for the benches.
- `tests/faults/`: planted faults, applied by signoff to a copy.
- `docs/`: `review.md` (design review findings and where each is tested), `failures.md` (design
  failures met, with cause and fix), `notes/` (block notes), `plots/`; `doc/design_review.rst` (the
  second review round's cases).
