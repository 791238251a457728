Lahtik bias_drawn: lahtik_bias alone, its reference current and vz after a start from enable
* The drawn leaf's own row (signoff simulates its extracted netlist). Supply up from the start, en
* rising at 5 us over 0.1 us: the start-up kick brings the loop up by itself. The reference current
* I_u is read by a probe: an ideal buffer copies vbp onto the gate of a 12/20 pfet_01v8 (the unit
* copy) whose drain is held at vdd - 0.5 V (V_SD 0.5 V, as the oscillator's copies). No load on
* vbp besides the probe's buffer (the leaf alone: start-up with 15 pF is bias_startup's row).
* Prints bias_drawn.iu_na (mean over 500-600 us) and bias_drawn.vz_v (at 600 us).
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 5u 0 5.1u {vdd})
xb vdd 0 en vz vbp lahtik_bias
eb vbpc 0 vbp 0 1
vpd pd 0 {vdd-0.5}
xp pr vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vpr pr pd 0
.control
set num_threads=1
save i(vpr) v(vz)
tran 0.5u 600u
meas tran iu avg i(vpr) from=500u to=600u
meas tran vzf find v(vz) at=600u
let iu_na = iu*1e9
let vz_v = vzf
print iu_na vz_v
.endc
.end
