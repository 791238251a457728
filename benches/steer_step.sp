steer_step: the step of vc at each turnaround of lahtik_steer (design review round 2, T6)
* Block bench (not a row). lahtik_bias gives vbp (enable at 2 us from a guessed running state, the
* trim bench's, then 300 us of settling: R7, the post script checks the reference probe);
* lahtik_steer charges and discharges lahtik_cap at code 28 (about 3.1 pF, the trimmed code at tt),
* and an ideal Schmitt trigger with 1 ns edges turns out at vc = 0.12 and 0.29 V (the loop's window at
* tt, trim bench: 0.116-0.293 V; the comparator's delays left out, so that a step seen is the steering block's own).
* The Schmitt's thresholds move by 30 mV once its output starts to move, so a step cannot turn it
* back. benches/steer_step.py fits a line to vc over 1-0.05 us before each edge of out and over
* 0.05-0.5 us after it; the step is their difference at the edge.
* Run at 1.5 and 1.95 V: signoff sim signoff/lahtik.toml steer_step --corner NAME --at vdd=1.5,1.95
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/lahtik_bias.spice
.include spice/lahtik_steer.spice
.include spice/lahtik_cap.spice
.param vdd=1.8 vlo=0.12 vhi=0.29 code=28
.include benches/trim_code.inc
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 2u 0 2.1u {vdd})
xbias vdd 0 en vz vbp lahtik_bias
xcap vdd 0 vc trim0 trim1 trim2 trim3 trim4 trim5 lahtik_cap
xst vdd 0 en vbp out vc lahtik_steer
* ideal Schmitt trigger (bench element): q to 1 below vlo, to 0 above vhi, 1 ns; its own output
* widens its window by 30 mV while it moves
bq 0 q I = 1u*((v(vc) < vlo+0.03*v(q) ? 1 : (v(vc) > vhi-0.03*(1-v(q)) ? 0 : (v(q) > 0.5 ? 1 : 0))) - v(q))
cq q 0 1f
bout out 0 V = v(en)*max(min(v(q), 1), 0)
* reference probe (as in osc_fixture.inc)
evbp vbpc 0 vbp 0 1
xprobe pr vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vprobe pr 0 0.9
* start from power-down (R7): the Schmitt's state high, so out follows en
.ic v(q)=1
.save v(vc) v(out) v(xst.g) v(xst.r) i(vprobe) i(vsup)
.control
set num_threads=1
set filetype=binary
tran 5n 1380u 0 20n
write steer_step.raw
.endc
.end
