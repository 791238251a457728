Lahtik trim: search of the trim code at the corner's process, 27 C, 1.8 V
* A settling run from a guessed running state (osc_guess.ctl, osc_settle.ctl: only its end state is
* used) starts every later run (.ic, osc_fixture.inc). One run at code 32 predicts the code nearest
* 1/32.768 kHz (C is (c0_units + code) unit cells, plus small delays: trim_predict.ctl); that
* code's period predicts again, and the second code and its neighbours are run.
* Each run holds two whole periods after the one that holds its start (osc_window.ctl: from the
* settling run's period at code 32); benches/trim.py prints trim.error_pct (magnitude) and trim.code from the two
* whole periods after the one that holds each run's start, once the reference current has settled
* (R7).
.include osc_fixture.inc
.include trim_code.inc
.control
set num_threads=1
set filetype=binary
* run lengths: the settling run, each later run, and the start of the search's window
set tsettle = 100u
set tmeas = 5u
set tc = 27
.include osc_guess.ctl
set settle_raw = trim_start.raw
.include osc_settle.ctl
set cset = 32
set nper = 2
set cfrom = 32
set praw = trim_c32.raw
.include trim_predict.ctl
set c0 = $cnext
set cfrom = $c0
set praw = trim_pick1.raw
.include trim_predict.ctl
set c2 = $cnext
let cm = $c2 - 1
let cp = $c2 + 1
set cm = "$&cm"
set cp = "$&cp"
alterparam code = $c2
set crun = $c2
.include osc_window.ctl
reset
option temp=27
tran 0.1u $tstop
write trim_pick0.raw
alterparam code = $cm
set crun = $cm
.include osc_window.ctl
reset
option temp=27
tran 0.1u $tstop
write trim_pickm.raw
alterparam code = $cp
set crun = $cp
.include osc_window.ctl
reset
option temp=27
tran 0.1u $tstop
write trim_pickp.raw
setplot new
compose codes values 32 $c0 $c2 $cm $cp
write trim_codes.raw codes
.endc
.end
