Lahtik startup: periods from enable, against an independent on-state run
* Code 32, at the corner's process, supply and temperature. Run 1: supply up, enable rising at
* 2 us from power-down, 2300 us of transient (40 clk edges, 39 whole periods, down to 20.5 kHz
* after a start of 400 us; 2100 us held ss's 23.6 kHz at code 32 with the drawn comparator by 45 us
* only; tmax 0.2 us, ample for a 1 % test). Run 2, independent of the start-up: from the
* guessed running state (osc_guess.ctl), a settling run (osc_settle.ctl) and two whole periods from
* its end state (osc_window.ctl). benches/startup.py takes the settled period from run 2's whole
* periods and prints startup.settled_period (the index of the first period of run 1 from which
* every period is within 1 % of it; the first period starts at the first clk edge) and
* startup.settled_us (from enable to the start of that period).
.include osc_fixture.inc
.include trim_code.inc
.control
set num_threads=1
set filetype=binary
* run 1: from power-down, enable at ten = 2 us (the fixture's default state)
option temp=$temp
tran 0.2u 2300u
write startup_en.raw
* run 2: on-state, from the settled end of a settling run
set tc = $temp
set tsettle = 100u
.include osc_guess.ctl
set settle_raw = startup_on_start.raw
.include osc_settle.ctl
set cset = 32
set crun = 32
set nper = 2
.include osc_window.ctl
reset
option temp=$tc
tran 0.1u $tstop
write startup_on.raw
.endc
.end
