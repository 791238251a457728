# Lahtik: 32.768 kHz nanowatt sleep clock on SKY130

Lahtik is a 32.768 kHz sleep clock for a low-power microcontroller on SKY130, drawing at most
330 nA from one supply of 1.5 to 1.95 V: hard IP that times the wake-ups of a part that sleeps
almost all the time. It is a mobility-compensated relaxation oscillator with no resistors: a
zero-Vt self-biased current source on native devices sets the currents, a native device in triode
turns the capacitor voltage into a current, and a current-mode Schmitt trigger compares that
current with I2 and I1 + I2, so the swing V_h = I1/g_m16 tracks the charge current and the
reference current cancels from the period; the frequency goes as mu_n*phi_t of the native. A
6-bit capacitor trim and an enable are pins; power-down opens every native branch. This is the
second cut (issue 7, Revision 2 of the architecture): every block on transistors; lahtik_buf,
lahtik_steer, lahtik_cap and lahtik_bias drawn (the oscillator's benches simulate the extracted buf
and steer), lahtik_vccs and lahtik_cmst schematic; no period model, clock-qualify logic or datasheet
yet.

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

Figures of the second cut: the blocks schematic, lahtik_steer and lahtik_buf extracted from their
layouts. Every row figure comes from "run B": `.ci/run` on a fresh clone of commit 5d03ca2
(2026-12-25, 00:10-00:54 UTC, PATH of the system directories, no HOME), which ran `signoff run` on
every configuration. Corners: tt 27 C 1.8 V, ss 0 C 1.5 V, ff 70 C 1.95 V and ff 0 C 1.5 V (ff0);
rows with `at` run at those temperatures or supplies at the corner's process. The first session's
figures ("run A", commit 121f90d: steer schematic, the benches' old settles) are in the block notes
and the closing note of that stop; rows that gave no figure there (temp_drift, supply, trim_step and
startup at some corners) have one at every corner now.

| row | limit | tt | ss | ff | ff0 | status |
|---|---|---|---|---|---|---|
| freq_after_trim (%) | <= 0.5 | 0.023 (code 18) | 7.51 (code 0) | 0.187 (code 53) | - | unmet at ss (pending) |
| typical_frequency (%, own row) | <= 0.5 | 0.023 | - | - | - | met |
| trim_covers_low (kHz, slowest code, mean + 3 sigma) | <= 32.768 | 28.36 | 23.92 | 33.95 | - | unmet at ff (pending) |
| trim_covers_high (kHz, fastest code, mean - 3 sigma) | >= 32.768 | 34.45 | 29.13 (34 of 40 samples) | 39.36 | - | unmet at ss (pending) |
| trim_step (%) | <= 0.8 | 0.589 | 0.632 | 0.610 | - | met |
| temp_drift (%) | <= 2 | 4.89 | 6.74 | 5.61 | - | unmet (pending) |
| supply_sensitivity (%/V) | <= 1 | 19.13 | 24.02 | 13.85 | 13.62 | unmet (pending) |
| supply_current (nA) | <= 330 | 314.3 | - | - | - | met |
| power_down_current (nA) | <= 20 | - | - | 0.54 | - | met |
| startup_periods | <= 16 | 12 | 12 | 9 | 14 | met |
| startup_time (us) | <= 1000 | 339.4 | 384.0 | 236.8 | 316.3 | met |
| bias_reaches_operating_point | 0.99-1.01 | 1.00031 | 1.00026 | 1.00001 | 1.00001 | met |
| bias_startup_disconnects (nA) | <= 1 | 1.3e-5 | 1.0e-6 | 2.3e-4 | 3.2e-6 | met |
| bias_loop_stable (dB) | >= 3 | 5.83 | 5.79 | 5.96 | 5.76 | met |
| model_agreement, cycle_jitter | | not built | | | | pending (next issue) |
| logic_bench, logic_reset, logic_routed, logic_setup_slack, logic_hold_slack, logic_derate | | not built | | | | pending (next issue) |

Drawn leaves, each judged whole by its own configuration of kind analog (run B: SIGNOFF PASS for
each, with DRC clean in Magic and KLayout, LVS matched, extraction and a planted layout fault
caught): lahtik_buf (713.8 um2; row buf_clk_edge), lahtik_cap (18,211 um2; C at code 0 and 63),
lahtik_steer (5,857.9 um2; I_dis/I_ch and I_ch), lahtik_bias (24,185 um2; I_u and vz of the leaf
alone). lahtik_vccs (13,399 um2; V_h and vg16 - b of the leaf alone) was drawn after run B:
`signoff run signoff/lahtik_vccs.toml` SIGNOFF PASS (2026-12-25), and with its layout key in
signoff/lahtik.toml the trim at tt ends at code 10, 0.131 % (`signoff sim signoff/lahtik.toml trim
--corner tt_27c_1v80`, 2026-12-25; run B's figure above, code 18, is with its schematic;
docs/notes/layout.md). lahtik_cmst and the whole lahtik_osc are not drawn (signoff/pending, `layout`).

Supply current by block (current, run B, tt): bias 54.5, steer 129.6 (extracted), cmst 79.6, vccs
21.5, buffer 29.0 (extracted), cap 0.1 nA; 314.3 nA in all (the architecture's shares
45/60/70/60/30/0, target 260).

Sigma of frequency over 40 samples (run B): 1.7-1.8 % tt, 1.6-1.8 % ss, 2.4-2.9 % ff (target
1.2 %). The untrimmed frequency spreads from 30.3 kHz (ss) to about 43 kHz (ff) at code 0, wider
than the trim's span (about 1.39 in f): the f_split bench traces the ramps' share to the beta of
the W = 0.42 native segment; a first attempt at it (W = 1.26 natives) is recorded, not merged
(lahtik_vccs and lahtik_cap sizing note, section 8).

Block benches of this issue (`signoff sim signoff/lahtik.toml BENCH --corner C`, schematic; the
block notes hold every figure):

| finding | bench | figure |
|---|---|---|
| T8, fourth corner | bias_startup, bias_char | the second stable state at ff, 0 C, 1.5 V removed at its cause (M4's cascode a native stack on vz: M4 keeps 148-181 mV above V_DSsat at every corner, 0-70 C); reference within 1 % 350-450 us after enable |
| T5 | bias_char | I_u at fixed V_SD 0.32 / 0.44 / 0.23 / 0.37 %/V at tt / ss / ff / ff0 (limit 0.4; first cut 8.8 at ff) |
| T4 | bias_mismatch, vh_mismatch (40 samples, tt) | sigma(V_x)/V_x 0.47 % (first cut 1.33 %); sigma(V_h) of the VCCS 1.1 % |
| T3 | g16_temp | ramps alone -0.76 / -1.85 % tt, -0.09 / -2.42 % ss, -3.60 / +1.28 % ff at 0 / 70 C from 27 C (first cut +4.9 / -7.1 % at tt) |
| T6 | steer_step | step of vc at a turnaround 0.04-0.59 mV at 1.5 and 1.95 V (first cut 5-7 mV); the sink's feed from vdd removed |
| R6 | mirrors | I_ch, I_dis against a cascoded unit: at most 0.053 %/V, their ratio at most 0.060 %/V (first cut 9.1 %/V) |
| case 4, T7 | g16_temp, cap_cv | vc 0.083-0.219 V at every corner and 0-70 C (level no longer follows the native's threshold); C-V slope 6-11 %/V at 1.5 V (target 1 %/V, open) |
| T1 | jitter sum on paper, noise | 0.456 % estimate with the first cut's comparator; 0.114 % on paper with every lever of T1, 0.090 % with a 10 us decision |
| T2 | cmst_delay, cmst_track, trim/supply/temp_drift at tt | this cut's comparator: weighted delay 3.90 us, 14.9 % of the ramp at tt (cmst_track). First attempt (recorded, not merged): supply 1.55 %/V and temp_drift 1.59 % at tt, but trim at code 1 and 127 nA. Second attempt (recorded, not merged): 2.56 us and 66.4 nA at tt, supply 2.14 %/V at tt in the loop, but its share of the ramp moves 1.6 %/V, 2.4 points over 0-70 C and 5.9-11.6 % over process (cmst_track) |
| case 2 | f_split (27 C, 1.8 V, each process) | the ramps' process spread 1.357 from ss to ff, carried by the beta of the W = 0.42 native (width 11 % by corner); first attempt (W = 1.26 natives: 1.071, ramps within 1.9 % over 0-70 C at every corner) recorded, not merged: about 2,090 native segments double the loop's computing time |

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

`make layout` draws the drawn leaves into build/layout (Magic, from the kit's device generators);
`make test` and the bench targets draw them first. `make guess` regenerates
benches/osc_guess.ctl, the running state (by process and temperature) from which every
oscillator bench settles (tools/osc_guess.py, from runs of the osc_state bench); rerun it after a
change to a block's slow nodes.

CI: `.ci/run` makes a virtual environment in build/venv (apt python3-venv), installs numpy, scipy,
matplotlib and pytest there, puts it first on PATH and runs `make test`; it is run with a PATH of
the system directories only and a HOME that does not exist. The CI log prints each bench's time
(tools/bench_times.py). Run B (`.ci/run` on a fresh clone of commit 5d03ca2 under /work, PATH of the
system directories, no HOME) took 2609 s (43.5 minutes; the spec check 2199 s) and ended rc 0:
SIGNOFF OPEN for lahtik (lock passed, 9 of 22 rows met, every miss on the pending list, the planted
circuit fault caught) and SIGNOFF PASS for lahtik_buf, lahtik_cap, lahtik_steer and
lahtik_bias_drawn. Over the 30-minute budget (49 minutes at the first session's CI): trim_range's
120 runs are 9,428 core-seconds and every oscillator bench takes 3.7-9.4 minutes a corner on a full
machine; the benches already simulate the least that gives whole periods, and the rest is the
loop's device count (about 1,100 native segments). Not met; listed as `ci_time` in the pending
list. The final CI run of this stop is in the closing note.

## Layout of the repository

- `spice/`: one block a file, hand-written subcircuits; `lahtik_osc` is their top.
- `layout/lahtik_layout.tcl`: the Magic script that draws the leaves (lahtik_buf, lahtik_cap,
  lahtik_steer, lahtik_bias and lahtik_vccs so far).
- `benches/`: plain ngspice decks with Python post scripts (`oscpost.py` and `biaspost.py` are
  their shared reading of raw files); the oscillator benches share `osc_fixture.inc` (fixture and
  .save card), `osc_guess.ctl` (generated by `tools/osc_guess.py`), `osc_settle.ctl` and
  `trim_predict.ctl`.
- `measure/`: the period extractor (ngspice raw files, binary and ASCII; threshold crossings with
  interpolation); `tests/test_measure.py` is its pytest suite.
- `signoff/`: `lahtik.toml` (the configuration), `lahtik.limits.toml` (a byte-for-byte copy of the
  locked limits), `lahtik_buf.toml`, `lahtik_cap.toml`, `lahtik_steer.toml`,
  `lahtik_bias_drawn.toml` and `lahtik_vccs.toml` (each drawn leaf, kind analog), `pending` (what is not met or not built yet).
- `tools/`: each bench's time for the CI log, the layout's pictures, and the generator of
  benches/osc_guess.ctl.
- `tests/faults/`: planted faults, applied by signoff to a copy.
- `docs/`: `review.md` (design review findings and where each is tested), `failures.md` (design
  failures met, with cause and fix), `notes/` (block notes), `plots/`; `doc/design_review.rst` (the
  second review round's cases).
