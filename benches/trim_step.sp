Lahtik trim_step: frequency at the codes that bound every step, one run a code
* At the corner's process, 27 C, 1.8 V. A settling run from the guessed running state at code 0
* (osc_guess.ctl, osc_settle.ctl) gives the state from which each code's run restarts (.ic,
* osc_fixture.inc): codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, each for a window that holds one whole
* period after the one that holds the restart (osc_window.ctl, from the settling run's period at
* code 0). The steps that bound
* every step are the first (0-1) and each binary carry (1-2, 3-4, 7-8, 15-16, 31-32; 2-3 comes
* free); a step at a higher code is smaller, so code 63 is not run. Each code restarts rather than
* switching within one run: a group switched on while running dumps its gate's charge (tied to vdd
* while off) into vc, about 0.6 pC for 16 cells against C*V_h = 0.5 pC, and the periods after it
* moved 0.7 % for several periods (design failures,
* "trim_step read 1.03 % at ss"); a restart solves the cells' gates with vc.
* benches/trim_step.py takes the whole period after the one that holds the restart and prints trim_step.max_step_pct, the largest step between those
* neighbours. The runs step at most 0.05 us (at 0.1 us about one period in twenty came out 0.5 %
* short in the first cut: design failures, "trim_step read 0.925 % at ss").
.include osc_fixture.inc
.include trim_code.inc
.control
set num_threads=1
set filetype=binary
set tsettle = 100u
set tc = 27
.include osc_guess.ctl
alterparam code = 0
set settle_raw = trim_step_start.raw
.include osc_settle.ctl
set cset = 0
set nper = 1
foreach c 0 1 2 3 4 7 8 15 16 31 32
  alterparam code = $c
  set crun = $c
  .include osc_window.ctl
  reset
  option temp=27
  tran 0.05u $tstop
  set f = trim_step_c{$c}.raw
  write $f
end
.endc
.end
