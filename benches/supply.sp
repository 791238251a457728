Lahtik supply: frequency against supply, trim fixed at its 27 C, 1.8 V code
* A settling run from a guessed running state at 27 C and 1.8 V (osc_guess.ctl, osc_settle.ctl)
* starts the search's run (.ic, osc_fixture.inc); one run at code 32 predicts the 27 C, 1.8 V code
* (trim_predict.ctl); then, at the corner's own temperature, the oscillator runs at 1.8, 1.5 and
* 1.95 V with that code, each from a settling run of its own at its supply and temperature, from
* the guessed state of the corner's temperature (osc_guess.ctl). Each run holds two whole periods
* after the one that holds its start (osc_window.ctl, from the period of the settling run before
* it). Each
* temperature is set after the reset that precedes its run (a reset restores the netlist's
* temperature, which is the corner's). benches/supply.py prints supply.sensitivity_pct_per_v, the
* largest change of frequency from its 1.8 V value per volt (magnitude, %/V).
.include osc_fixture.inc
.include trim_code.inc
.control
set num_threads=1
set filetype=binary
set tcorner = $temp
set tsettle = 100u
set tmeas = 5u
* 27 C, 1.8 V: settle, predict the code from code 32
alterparam vdd=1.8
set tc = 27
.include osc_guess.ctl
set settle_raw = supply_search_start.raw
.include osc_settle.ctl
set cset = 32
set nper = 2
set cfrom = 32
set praw = supply_c32.raw
.include trim_predict.ctl
set c0 = $cnext
alterparam code = $c0
* the corner's temperature, at 1.8, 1.5 and 1.95 V, each from its own settling run
set tc = $tcorner
alterparam vdd=1.8
.include osc_guess.ctl
set settle_raw = supply_1v80_start.raw
.include osc_settle.ctl
set cset = $c0
set crun = $c0
.include osc_window.ctl
reset
option temp=$tcorner
tran 0.1u $tstop
write supply_1v80.raw
alterparam vdd=1.5
.include osc_guess.ctl
set settle_raw = supply_1v50_start.raw
.include osc_settle.ctl
set cset = $c0
set crun = $c0
.include osc_window.ctl
reset
option temp=$tcorner
tran 0.1u $tstop
write supply_1v50.raw
alterparam vdd=1.95
.include osc_guess.ctl
set settle_raw = supply_1v95_start.raw
.include osc_settle.ctl
set cset = $c0
set crun = $c0
.include osc_window.ctl
reset
option temp=$tcorner
tran 0.1u $tstop
write supply_1v95.raw
setplot new
compose codes values $c0
write supply_code.raw codes
.endc
.end
