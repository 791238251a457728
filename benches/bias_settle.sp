Lahtik bias_settle: the reference current inside the whole oscillator after the enable edge
* Code 32, the corner's process, supply and temperature; supply up, en rising at 2 us (the fixture's
* default), 600 us of transient, so the bias carries its real loads: the steer, cmst and fixture
* copies on vbp and M16 of the VCCS on vz. benches/bias_settle.py prints bias_settle.settle_us (from
* en to the last time the probe current, averaged over a sliding clk period, lies outside 1 % of its
* end value, the mean over the last two periods), bias_settle.overshoot_pct and bias_settle.first_clk_us.
.include osc_fixture.inc
.include trim_code.inc
* fixture load: ten more 12/20 pfet_01v8 gates (about 15 pF) on vbp, for the cascoded steering and
* comparator copies being redesigned (drains at vss)
xlv0 0 xosc.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlv1 0 xosc.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlv2 0 xosc.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlv3 0 xosc.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlv4 0 xosc.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlv5 0 xosc.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlv6 0 xosc.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlv7 0 xosc.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlv8 0 xosc.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlv9 0 xosc.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
.control
set num_threads=1
set filetype=binary
save v(clk) i(vsup) i(vprobe) v(xosc.vz) v(xosc.vbp) v(xosc.xbias.y) v(xosc.xbias.g3)
tran 0.1u 600u
write bias_settle.raw
.endc
.end
