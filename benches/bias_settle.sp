Lahtik bias_settle: the reference current inside the whole oscillator after the enable edge
* Code 32, the corner's process, supply and temperature; supply up, en rising at 2 us (the fixture's
* default), 600 us of transient, so the bias carries its real loads: the steer, cmst and fixture
* copies on vbp and M16 of the VCCS on vz. benches/bias_settle.py prints bias_settle.settle_us (from
* en to the last time the probe current, averaged over a sliding clk period, lies outside 1 % of its
* end value, the mean over the last two periods), bias_settle.overshoot_pct and bias_settle.first_clk_us.
.include osc_fixture.inc
.include trim_code.inc
.control
set num_threads=1
set filetype=binary
save v(clk) i(vsup) i(vprobe) v(xosc.vz) v(xosc.vbp) v(xosc.xbias.y) v(xosc.xbias.g3)
tran 0.1u 600u
write bias_settle.raw
.endc
.end
