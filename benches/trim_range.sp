Lahtik trim_range: frequency at the slowest and the fastest trim code, before trim
* At the corner's process, 27 C, 1.8 V, one mismatch sample a run. A settling run from the guessed
* running state at code 0 (osc_guess.ctl, osc_settle.ctl) starts the measured run (.ic,
* osc_fixture.inc): code 0 (fastest) to tchg = 75 us, then code 63 (slowest) to 185 us. Each window
* holds one whole period of its code at least, down to 29 kHz at code 0 and 21 kHz at code 63
* (the first clk edge within a period of the window's start closes the period that holds the
* start or the change, then a whole period). The architecture's CI budget: a mismatch run at most
* 1 minute on one thread. benches/trim_range.py prints trim_range.f_fastest_khz and
* trim_range.f_slowest_khz from those whole periods.
.include osc_fixture.inc
* trim pins: code 0 until tchg, then 63 (tchg past the end in the settling run)
.param tchg=1
vt0 trim0 0 pwl(0 0 {tchg} 0 {tchg+0.1u} {vdd})
vt1 trim1 0 pwl(0 0 {tchg} 0 {tchg+0.1u} {vdd})
vt2 trim2 0 pwl(0 0 {tchg} 0 {tchg+0.1u} {vdd})
vt3 trim3 0 pwl(0 0 {tchg} 0 {tchg+0.1u} {vdd})
vt4 trim4 0 pwl(0 0 {tchg} 0 {tchg+0.1u} {vdd})
vt5 trim5 0 pwl(0 0 {tchg} 0 {tchg+0.1u} {vdd})
.control
set num_threads=1
set filetype=binary
set tsettle = 100u
set tc = 27
.include osc_guess.ctl
set settle_raw = trim_range_start.raw
.include osc_settle.ctl
alterparam tchg = 75u
reset
option temp=27
tran 0.1u 185u
write trim_range.raw
.endc
.end
