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
* The kick current is read on replicas of Mkh in the bench (xka, xkb, xkc below), never on the
* cell's own device: the extracted netlist keeps the nets but numbers its devices, and one missing
* @m vector makes ngspice write nothing (docs/failures.md, 30). Each replica is Mkh's device and
* size (W=1 L=20, spice/lahtik_bias.spice; benches/bias_startup.py checks that they agree), its gate
* and drain driven by ideal buffers of the cell's nets dt and vbp, its source and bulk at vss. Mkh's
* source ks reaches vss through the switch Mks, on (gate at en) and carrying only the kick, so ks
* sits within microvolts of vss (7e-11 V in runs a and c at tt); in run b it rings +-0.4 mV from one
* time point to the next under the trapezoidal rule (its mean under 10 uV), and a replica whose
* source followed it read the ringing's displacement current (+-53 nA) instead of the kick (scratch
* run of this bench, tt). A replica's drain current also holds its drain junction's leakage to the
* bulk (8.5e-4 nA at tt, 0.84 V), which is not the branch's current: a second replica of each (xka0,
* xkb0, xkc0) at the same drain voltage with its gate at vss - 0.5 V (channel off by six decades)
* carries that leakage alone, and the post script takes the difference. In a single-device scratch
* run at this end state (tt, 0 / 27 / 70 C) the difference equals the kit model's own [id] of Mkh to
* within 0.1 %. The replica reads what Mkh carries with ks at vss, which holds while Mks is on (en
* high at the end of every run); with Mks open (a fault) it reads what the kick would carry, more
* than the branch's current, never less. A difference of supply currents (a or b against c) would
* miss a kick that never turned off in any run, c's too.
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

* replicas of the kick device Mkh (vbp to vss, gate dt), one a run, and each one's twin with its
* gate off: i(vk*) - i(vk*0) is the channel current of Mkh
vkoff koff 0 -0.5
eka_d kda 0 vbpa 0 1
eka_g kga 0 xba.dt 0 1
vka kda kdra 0
xka kdra kga 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
vka0 kda kdra0 0
xka0 kdra0 koff 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
ekb_d kdb 0 vbpb 0 1
ekb_g kgb 0 xbb.dt 0 1
vkb kdb kdrb 0
xkb kdrb kgb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
vkb0 kdb kdrb0 0
xkb0 kdrb0 koff 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
ekc_d kdc 0 vbpc 0 1
ekc_g kgc 0 xbc.dt 0 1
vkc kdc kdrc 0
xkc kdrc kgc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
vkc0 kdc kdrc0 0
xkc0 kdrc0 koff 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
set filetype=binary
save i(vpra) i(vprb) i(vprc) v(vza) v(vzb) v(vzc) v(vbpa) v(vbpb) v(vbpc) i(vsa) i(vsb) i(vsc)
save v(xba.dt) v(xbb.dt) v(xbc.dt)
save i(vka) i(vkb) i(vkc) i(vka0) i(vkb0) i(vkc0)
tran 1u 1m
write bias_startup.raw
.endc
.end
