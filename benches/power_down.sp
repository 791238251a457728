Lahtik power_down: supply current with enable low, after the circuit ran
* Code 32. Enable at 2 us, the oscillator runs to 300 us, enable falls at 300 us; the current is
* averaged over 500-700 us. Taken from a transient, never from .op (a failed operating point would
* leave latches half-way). benches/power_down.py prints power_down.idd_na (the supply's current less
* the bench's probe) and refuses a run in which clk did not toggle before power-down.
.include osc_fixture.inc
.include trim_code.inc
.param toff=300u
.control
set num_threads=1
set filetype=binary
save v(clk) v(xosc.vc) i(vsup) i(vprobe) v(en)
tran 0.1u 700u
write power_down.raw
.endc
.end
