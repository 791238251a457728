Lahtik bias_loop: loop gain of the self-biased reference at its operating point
* No trusted DC operating point (the SBCS has a zero-current state): the operating point is the end
* of a power-up transient of the real cell (xb: supply ramp from 0, en high, 1 ms). Its vbp is then
* applied by the DC source vt to the broken side of xcut, a copy of lahtik_bias whose loop is cut at
* the gates of the PMOS copies (benches/bias_loop_cut.inc, made from the cell by loop_cut.py; the
* diode side keeps replicas of the gates it drove). AC 1 on vt, 1 Hz to 1 GHz:
*   T(f) = v(vbpx)/v(vbpt),  margin_db = -max_f 20*log10|T(f)|   (benches/bias_loop.py)
* Both references are read with a probe (ideal buffer of vbp onto a 12/20 pfet_01v8 gate, drain at
* vss: a drain held at 0.9 V forward-biases its junction while the supply ramps from 0): the cut copy's current at its operating point must be within
* 2 % of the transient's (R7).
* With lahtik_bias's layout key (signoff/lahtik.toml) the running cell xb is the extracted leaf while
* the cut copy is made from the schematic's text: T(f) is the schematic's loop at the drawn cell's
* operating point, without the wiring's capacitance. |T| is largest at DC with no peaking, and a
* scratch cut of the extracted netlist gave the same margin to 0.001 dB at tt with its roll-off at
* about 9 kHz against 10 kHz (docs/notes/layout.md, lahtik_bias).
.include ../spice/lahtik_bias.spice
.include bias_loop_cut.inc

* the running cell, started from a supply ramp
vs vdd 0 pwl(0 0 10u {vdd})
xb vdd 0 vdd vz vbp lahtik_bias
eb vbpc 0 vbp 0 1
xp pr vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vpr pr 0 0

* the cut copy: vt drives the broken side (the copies' gates), vbpx is the diode side
vsx vddx 0 {vdd}
xcut vddx 0 vddx vzx vbpx vbpt lahtik_bias_cut
vt vbpt 0 dc {vdd-0.95} ac 1
ex vbpxc 0 vbpx 0 1
xpx prx vbpxc vddx vddx sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vprx prx 0 0

.control
set num_threads=1
set filetype=binary
save v(vbp) v(vz) i(vpr)
tran 1u 1m
write bias_loop_tran.raw
let vbp_end = v(vbp)[length(v(vbp)) - 1]
set vbp_end = "$&vbp_end"
echo "operating point from the transient: vbp = $vbp_end V"
alter vt dc = $vbp_end
save all
op
write bias_loop_op.raw
save v(vbpx) v(vbpt)
ac dec 20 1 1g
write bias_loop_ac.raw
.endc
.end
