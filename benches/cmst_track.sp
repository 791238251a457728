Lahtik cmst_track: the decision's delay against the ramp it ends, in a loop with ideal steering
* Block bench of the tracking decision (Revision 2, "Comparator"; design review round 2, T2). Not a row.
* Written for the second attempt at the decision (docs/notes/lahtik_cmst_tracking_attempt2.spice, which
* it measured: the lahtik_cmst note); it runs any lahtik_cmst with the same ports (the attempt's run
* also saved its trip node xcm.vt, which this cut's comparator does not have).
* The comparator (lahtik_cmst) closes a loop with the real lahtik_bias (live, no DC operating point),
* lahtik_vccs (Ic and vg16) and lahtik_cap at code 32, but with ideal steering: vc is charged by
* 2 I_u while out is high and discharged by 3 I_u while out is low (K = 4, K_I = 1), I_u from a unit
* probe at the copies' V_SD (0.5 V). So the ramp of Ic has the loop's slope at every corner,
* supply and temperature (it goes with g16, C and I_u as the oscillator's does), and the decision's
* delay is seen against it, without the steering block's own turnaround steps.
* Ic is sensed between the comparator's ic pin and the VCCS's (vsic). benches/cmst_track.py takes
* each ramp's time between the nominal thresholds (Ic = I_u and 2 I_u) and the delay from each
* nominal crossing to out's edge.
* Run: from a guessed running state (the .ic below, the oscillator benches' guess at tt, 27 C) the
* reference settles for 400 us with the loop held still (steering off, vc held at 0.15 V through 1 uS:
* no edges, so the simulator takes long steps), then the loop runs for 200 us; the post script
* measures the last 150 us and checks that I_u has settled there. (From the guess, with the loop
* running at once, I_u still moved 18 % / 9 % over the window at 0 / 70 C after 110 us.)
.param tstop=260u
vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en vz vbp lahtik_bias
xvccs vdd 0 en vbp vc vz icv vg16 lahtik_vccs
vsic ic icv 0
xcm vdd 0 en vbp vg16 ic out lahtik_cmst
xcap vdd 0 vc t0 t1 t2 t3 t4 t5 lahtik_cap
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
* unit probe: a 12/20 copy whose gate follows vbp through an ideal buffer (no load on vbp), at
* V_SD = 0.5 V; iu in volts, 1 V = 1 nA
evbp vbpc 0 vbp 0 1
xprobe pr vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vprobe pr 0 {vdd-0.5}
biu iu 0 V = 1e9*i(vprobe)
* ideal steering: +2 I_u while out is high, -3 I_u while out is low (a steep smooth switch on out),
* on from thold; before it, vc is held at 0.15 V
.param thold=400u
vrun run 0 pwl(0 0 {thold} 0 {thold+0.1u} 1)
bst 0 vc I = v(run)*1e-9*v(iu)*(2.5*(1+tanh(40*(v(out)-0.5*{vdd}))) - 3)
bhold 0 vc I = (1-v(run))*1e-6*(0.15-v(vc))
* output load: lahtik_buf's input and the steering switches in the oscillator, about 10 fF
cout out 0 10f
.option reltol=1e-4
* gear: with trap the branch currents (I_u probe, Ic sense) rang from step to step by tens of nA (scratch, tt)
.option method=gear
.ic v(vbp)={vdd-0.965} v(vz)=0.499 v(xbias.y)=0.986 v(xbias.x)=0.08 v(xbias.g3)=0.483
+ v(xbias.cy)={vdd-0.547} v(xbias.c3)={vdd-0.565} v(xbias.d4)=0.283 v(xcm.vbc)={vdd-0.88}
+ v(xcm.ncb)=0.47 v(vg16)=0.56 v(xvccs.b)=0.12 v(xvccs.d)=0.378 v(xvccs.vgx)=0.454
+ v(xvccs.td)=0.449 v(xbias.dt)=0 v(out)={vdd} v(vc)=0.12
.save v(out) v(vc) v(iu) i(vsic) i(vsup) v(vg16) v(vz)
.control
set num_threads=1
tran 0.05u 600u 0 0.2u
wrdata cmst_track.txt v(out) v(vc) v(iu) i(vsic) i(vsup) v(vg16)
.endc
.end
