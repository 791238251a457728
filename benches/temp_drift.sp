Lahtik temp_drift: frequency against temperature, trim fixed at its 27 C code
* At the corner's process and 1.8 V. A settling run from a guessed running state at 27 C
* (osc_guess.ctl, osc_settle.ctl) starts the search's run (.ic, osc_fixture.inc); one run at code 32
* predicts the 27 C code (trim_predict.ctl); then the oscillator runs at 27, 0 and 70 C with that
* code, each from a settling run of its own at its temperature, from the guessed state of that
* temperature (osc_guess.ctl holds one for 0, 27 and 70 C: from the 27 C state the second cut's
* reference starts at 0 C some 50 mV off on vbp and creeps up for more than 300 us). Each run holds
* two whole periods after the one that holds its start (osc_window.ctl, from the period of the
* settling run before it). Each
* temperature is set after the reset that precedes its run (a reset restores the netlist's
* temperature). benches/temp_drift.py prints temp_drift.max_change_pct, the largest change from the
* 27 C frequency (magnitude, %), and echoes the temperatures it simulated with their frequencies and
* reference currents.
.include osc_fixture.inc
.include trim_code.inc
.control
set num_threads=1
set filetype=binary
set tsettle = 100u
set tmeas = 5u
* 27 C: settle, predict the code from code 32, run that code
set tc = 27
.include osc_guess.ctl
set settle_raw = temp_27_start.raw
.include osc_settle.ctl
set cset = 32
set nper = 2
set cfrom = 32
set praw = temp_c32.raw
.include trim_predict.ctl
set c0 = $cnext
alterparam code = $c0
set crun = $c0
.include osc_window.ctl
reset
option temp=27
tran 0.1u $tstop
write temp_27.raw
* 0 C and 70 C, the same code, each from its own settling run
set tc = 0
.include osc_guess.ctl
set settle_raw = temp_0_start.raw
.include osc_settle.ctl
set cset = $c0
set crun = $c0
.include osc_window.ctl
reset
option temp=0
tran 0.1u $tstop
write temp_0.raw
set tc = 70
.include osc_guess.ctl
set settle_raw = temp_70_start.raw
.include osc_settle.ctl
set cset = $c0
set crun = $c0
.include osc_window.ctl
reset
option temp=70
tran 0.1u $tstop
write temp_70.raw
setplot new
compose codes values $c0
write temp_code.raw codes
.endc
.end
