Lahtik bias_startup: the self-biased reference reached from power-up and from enable
* Three copies of lahtik_bias in one transient, each with its own supply and enable (no coupling):
*   (a) supply ramped from 0 over 10 us, en tied to the supply (high from the start);
*   (b) supply up from the start, en rising at 20 us over 0.1 us;
*   (c) on-state start: supply and en up, .ic holds vbp and vz near the running state for the
*       initial operating point, then they are released.
* Each reference current is read by a probe: an ideal buffer copies vbp onto the gate of a 12/20
* pfet_01v8 (the unit copy) whose drain is at vss (a drain held at 0.9 V forward-biases the probe's
* drain junction while the supply ramps from 0, and the run crawls).
* Load: each vbp carries ten 12/20 pfet_01v8 gates (about 15 pF), the oscillator's unit copies with a
* margin for the cascoded steering and comparator copies being redesigned (drains at vss).
* benches/bias_startup.py prints bias_startup.current_ratio (the worse of (a)/(c), (b)/(c)) and
* bias_startup.kick_na (the drain current of the kick device Mkh at the end of each run, largest
* of three).
.include ../spice/lahtik_bias.spice

* (a) power-up: supply ramp from 0, en follows the supply
vsa vdda 0 pwl(0 0 10u {vdd})
xba vdda 0 vdda vza vbpa lahtik_bias
eba vbpac 0 vbpa 0 1
xpa pra vbpac vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vpra pra 0 0

* (b) enable edge with the supply up
vsb vddb 0 {vdd}
veb enb 0 pwl(0 0 20u 0 20.1u {vdd})
xbb vddb 0 enb vzb vbpb lahtik_bias
ebb vbpbc 0 vbpb 0 1
xpb prb vbpbc vddb vddb sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vprb prb 0 0

* (c) on-state start, independent of the start-up branch
vsc vddc 0 {vdd}
xbc vddc 0 vddc vzc vbpc lahtik_bias
ebc vbpcc 0 vbpc 0 1
xpc prc vbpcc vddc vddc sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vprc prc 0 0
.ic v(vbpc)={vdd-0.95} v(vzc)=0.5 v(xbc.dt)=0

* fixture load on each vbp: ten unit copies (12/20), about 15 pF of gate
xla0 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xla1 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xla2 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xla3 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xla4 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xla5 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xla6 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xla7 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xla8 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xla9 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlb0 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlb1 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlb2 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlb3 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlb4 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlb5 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlb6 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlb7 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlb8 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlb9 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlc0 0 vbpc vddc vddc sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlc1 0 vbpc vddc vddc sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlc2 0 vbpc vddc vddc sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlc3 0 vbpc vddc vddc sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlc4 0 vbpc vddc vddc sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlc5 0 vbpc vddc vddc sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlc6 0 vbpc vddc vddc sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlc7 0 vbpc vddc vddc sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlc8 0 vbpc vddc vddc sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlc9 0 vbpc vddc vddc sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58

.control
set num_threads=1
set filetype=binary
save i(vpra) i(vprb) i(vprc) v(vza) v(vzb) v(vzc) v(vbpa) v(vbpb) v(vbpc) i(vsa) i(vsb) i(vsc)
save v(xba.dt) v(xbb.dt) v(xbc.dt)
save @m.xba.xmkh.msky130_fd_pr__nfet_01v8[id] @m.xbb.xmkh.msky130_fd_pr__nfet_01v8[id] @m.xbc.xmkh.msky130_fd_pr__nfet_01v8[id]
tran 1u 1m
write bias_startup.raw
.endc
.end
