Lahtik bias_mismatch: the reference's V_x and I_u for one mismatch sample (block bench, no row)
* One copy of lahtik_bias from an on-state start (.ic on vbp and vz near the running state, then
* released), 300 us; benches/bias_mismatch.py prints V_x = v(x) - v(s), I_u (the 12/20 probe at
* V_SD = 0.5 V) and vz at the end, after R7's checks (alive, settled). Run with
* `signoff sim signoff/lahtik.toml bias_mismatch --corner tt_27c_1v80 --samples 40`: the sigma of
* V_x/V_x and of I_u/I_u over the samples is the reference's share of the frequency's mismatch
* (f goes as sqrt(i) and i as V_x^2, so sigma_f is about sigma(V_x)/V_x; design review round 2, T4).
.include ../spice/lahtik_bias.spice
vs vdd 0 dc {vdd}
xb vdd 0 vdd vz vbp lahtik_bias
eb vbpc 0 vbp 0 1
* probe: the unit copy (12/20 pfet_01v8) with its V_SD held at 0.5 V (the oscillator's copies)
xp pr vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vpr vdd pr 0.5
.ic v(vbp)={vdd-0.95} v(vz)=0.5 v(xb.dt)=0
.control
set num_threads=1
set filetype=binary
save v(vz) v(vbp) v(xb.x) v(xb.s) i(vpr)
tran 1u 300u
write bias_mismatch.raw
.endc
.end
