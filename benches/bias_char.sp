Lahtik bias_char: block bench of lahtik_bias (no row): vz and I_u over temperature and supply,
* block current, power-down current. Each point is a transient from an on-state start (.ic on vbp
* and vz near the running state, then released), 600 us, values averaged over the last 5 %
* (benches/bias_char.py). First, at the corner's temperature: supply sweep 1.5, 1.8, 1.95 V, then en
* low at the corner's supply (power-down current); last, at the corner's supply: temperature sweep
* 0, 27, 70 C (option temp; the post script echoes the temperatures and currents). At each point it
* also prints M4's V_DS - V_DSsat (design review round 2, T8): V_DS = v(xb.d4) - v(xb.x), two nets
* that the schematic and the extracted netlist both keep (the extracted netlist numbers its devices,
* so no @m...[vds] or [vdsat] is saved: docs/failures.md, 30), and V_DSsat from the weak-inversion
* law in benches/bias_char.py. I_u is the probe of benches/osc_fixture.inc (ideal buffer of vbp onto a
* 12/20 pfet_01v8 gate, drain at 0.9 V) on its own supply vsp; the block current is i(vs) alone.
.include ../spice/lahtik_bias.spice
vs vdd 0 dc {vdd}
ven en 0 dc {vdd}
xb vdd 0 en vz vbp lahtik_bias
eb vbpc 0 vbp 0 1
xp pr vbpc vddp vddp sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vpr pr 0 0.9
* the probe has its own supply at the block's voltage, so i(vs) is the block's current alone
vsp vddp 0 dc {vdd}
* second probe, same copy at V_SD fixed at 0.9 V (drain at vdd - 0.9 V): I_u without the probe's
* own Early effect, to show the reference's supply sensitivity apart from that of an uncascoded copy
xp2 pr2 vbpc vddp vddp sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vpr2 vddp pr2 0.9
* dt (the start-up flag) starts high: each point is a start-up with the kick, never a trusted state
.ic v(vbp)=0.85 v(vz)=0.5 v(xb.dt)=1.5
* gear integration: with trap, the supply current of the power-down run rings from sample to
* sample (about +-0.5 uA about its mean), and a mean over the tail is then meaningless
.options method=gear
.control
set num_threads=1
set filetype=binary
save v(vz) v(vbp) i(vpr) i(vpr2) i(vs) v(xb.x) v(xb.d4)
let vsup_corner = @vs[dc]
set vcorner = "$&vsup_corner"
alter vs dc = 1.5
alter vsp dc = 1.5
alter ven dc = 1.5
tran 1u 600u
write bias_char_v1.5.raw
alter vs dc = 1.8
alter vsp dc = 1.8
alter ven dc = 1.8
tran 1u 600u
write bias_char_v1.8.raw
alter vs dc = 1.95
alter vsp dc = 1.95
alter ven dc = 1.95
tran 1u 600u
write bias_char_v1.95.raw
alter vs dc = $vcorner
alter vsp dc = $vcorner
alter ven dc = 0
tran 1u 600u
write bias_char_pd.raw
alter ven dc = $vcorner
option temp=0
tran 1u 600u
write bias_char_t0.raw
option temp=27
tran 1u 600u
write bias_char_t27.raw
option temp=70
tran 1u 600u
write bias_char_t70.raw
.endc
.end
