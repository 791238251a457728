Lahtik trim_range: frequency at the slowest and the fastest trim code, before trim
* At the corner's process, 27 C, 1.8 V, one mismatch sample a run. A settling run from the guessed
* running state at code 0 (osc_guess.ctl, osc_settle.ctl) gives the state from which two runs
* restart (.ic, osc_fixture.inc): code 0 (fastest), then code 63 (slowest), each for a window that
* holds the first clk edge (which closes the period that holds the restart) and one whole period,
* from the settling run's period (osc_window.ctl). Each code
* restarts rather than switching within one run: 63 cells switched on while running dump their
* gates' charge into vc and the period after took longer than the window (design failures,
* "trim_step read 1.03 % at ss" and "trim_range gave no figure for 4 of its first ss samples"). The architecture's CI budget: a mismatch run at most 1 minute on one thread.
* benches/trim_range.py prints trim_range.f_fastest_khz and trim_range.f_slowest_khz from those
* whole periods.
.include osc_fixture.inc
.include trim_code.inc
.control
set num_threads=1
set filetype=binary
set tsettle = 100u
set tc = 27
.include osc_guess.ctl
alterparam code = 0
set settle_raw = trim_range_start.raw
.include osc_settle.ctl
set cset = 0
set nper = 1
set crun = 0
.include osc_window.ctl
reset
option temp=27
tran 0.1u $tstop
write trim_range_c0.raw
alterparam code = 63
set crun = 63
.include osc_window.ctl
reset
option temp=27
tran 0.1u $tstop
write trim_range_c63.raw
.endc
.end
