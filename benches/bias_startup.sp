Lahtik bias_startup: the self-biased reference reached from power-up and from enable
* Three copies of lahtik_bias in one transient, each with its own supply and enable (no coupling):
*   (a) supply ramped from 0 over 10 us, en tied to the supply (high from the start);
*   (b) supply up from the start, en rising at 20 us over 0.1 us;
*   (c) on-state start: supply and en up, .ic holds vbp and vz near the running state for the
*       initial operating point, then they are released.
* Each reference current is read by the probe of benches/osc_fixture.inc: an ideal buffer copies
* vbp onto the gate of a 12/20 pfet_01v8 (the unit copy) whose drain is held at 0.9 V.
* benches/bias_startup.py prints bias_startup.current_ratio (the worse of (a)/(c), (b)/(c)) and
* bias_startup.kick_na (the drain current of the start-up device Mk at the end of each run, largest
* of three).
.include ../spice/lahtik_bias.spice

* (a) power-up: supply ramp from 0, en follows the supply
vsa vdda 0 pwl(0 0 10u {vdd})
xba vdda 0 vdda vza vbpa lahtik_bias
eba vbpac 0 vbpa 0 1
xpa pra vbpac vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vpra pra 0 0.9

* (b) enable edge with the supply up
vsb vddb 0 {vdd}
veb enb 0 pwl(0 0 20u 0 20.1u {vdd})
xbb vddb 0 enb vzb vbpb lahtik_bias
ebb vbpbc 0 vbpb 0 1
xpb prb vbpbc vddb vddb sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vprb prb 0 0.9

* (c) on-state start, independent of the start-up branch
vsc vddc 0 {vdd}
xbc vddc 0 vddc vzc vbpc lahtik_bias
ebc vbpcc 0 vbpc 0 1
xpc prc vbpcc vddc vddc sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vprc prc 0 0.9
.ic v(vbpc)={vdd-0.95} v(vzc)=0.5

.control
set num_threads=1
set filetype=binary
save i(vpra) i(vprb) i(vprc) v(vza) v(vzb) v(vzc) v(vbpa) v(vbpb) v(vbpc) i(vsa) i(vsb) i(vsc)
save @m.xba.xmk.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbb.xmk.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbc.xmk.msky130_fd_pr__nfet_01v8_lvt[id]
tran 1u 1m
write bias_startup.raw
.endc
.end
