Lahtik startup: periods from enable, against an independent run
* Code 32, at the corner's process, supply and temperature. Run 1: supply up, enable rising at 2 us,
* 2.5 ms of transient. Run 2, independent: supply ramped from 0 over 10 us with enable rising with it
* (power-up with enable high), 2.5 ms. benches/startup.py takes the settled period from the last ten
* periods of run 2, and prints startup.settled_period (the index of the first period of run 1 from
* which every period is within 1 % of it; the first period starts at the first clk edge) and
* startup.settled_us (from enable to the start of that period). Each run needs at least 40 edges.
.include osc_fixture.inc
.include trim_code.inc
* .save card, not a control save: alterparam and reset re-read the deck and drop a control save
.save v(clk) i(vsup) i(vprobe)
.control
set num_threads=1
set filetype=binary
tran 0.1u 2500u
write startup_en.raw
alterparam sup0=0
alterparam ten=1n
alterparam tren=10u
reset
tran 0.1u 2500u
write startup_pup.raw
.endc
.end
