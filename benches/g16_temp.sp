Lahtik g16_temp: the ramp's frequency g16/C (and V_h*C/I_u, what sets the ramp time) at 0, 27 and 70 C
* Block bench of the temperature mechanism (Revision 2, temperature), without the comparator.
* lahtik_bias runs live in every transient (no DC operating point, R7): it settles for 1000 us from a
* guessed running state (vz 0.47 V, between the W = 0.42 reference's 0.50 V and the W = 0.84 one's 0.43 V;
* 400 us from 0.58 V left a W = 0.84 reference 0.6 mV off at 70 C: design failures V11), then vc is ramped
* from 0 to 0.4 V over 400 us (1 mV/us, quasi-static for the VCCS), while the bias keeps running. Under test, fed from the bias's vz and vbp:
*   lahtik_vccs (ic held at 0.5 V, the comparator's input level, through the sense source vic),
*   the first cut's lahtik_vccs (benches/vccs_first_cut.inc, gate of M16 at vz), the reference of
*   the split (its figures only where its Ic crosses both thresholds on the ramp: a reference whose vz
*   sits lower than the W = 0.42 one's leaves its M16 short of 2 I_u), and lahtik_cap at code 32 on the same ramp (C = i/(dv/dt)).
* A unit copy of vbp (12/20) at V_SD = 0.5 V, the comparator's cascoded copies' V_SD, gives I_u.
* benches/g16_temp.py finds vc at Ic = I_u and 2 I_u (the thresholds I2 and I1 + I2 for K_I = 1),
* so V_h, the bottom and top of the swing, g16 = I_u/(V_DS16 at 2 I_u - at I_u), C over the swing
* and the ramp frequency f_r = 1/T_ramp = 6 I_u/(5 C V_h) (K = 4, K_I = 1), at each temperature.
.include vccs_first_cut.inc
vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en vz vbp lahtik_bias
.ic v(vbp)={vdd-0.97} v(vz)=0.47 v(xbias.y)=0.96 v(xbias.x)=0.07 v(xbias.g3)=0.47
+ v(xbias.cy)={vdd-0.55} v(xbias.c3)={vdd-0.57} v(xbias.d4)=0.25
xprobe pr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vprobe pr 0 dc {vdd-0.5}
vc vc 0 pwl(0 0 1000u 0 1400u 0.4)
* the VCCS's own supply current (Ic comes from vic, not from vdd) through vsv
vsv vdd vddv 0
xv vddv 0 en vbp vc vz ic vg16 lahtik_vccs
vic ic 0 0.5
xfc vdd 0 en vc vz icf lahtik_vccs_fc
vicf icf 0 0.5
xcap vdd 0 vc t0 t1 t2 t3 t4 t5 lahtik_cap
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
.control
set num_threads=1
set filetype=binary
save i(vsv) v(vz) v(vbp) v(vg16) v(vc) i(vprobe) i(vc) i(vic) i(vicf) v(xv.s) v(xv.b) v(xv.vgx) v(xv.p) v(xv.d) v(xfc.s) v(xbias.x)
option temp=0
tran 0.5u 1400u 0 1u
write g16_temp_0.raw
option temp=27
tran 0.5u 1400u 0 1u
write g16_temp_27.raw
option temp=70
tran 0.5u 1400u 0 1u
write g16_temp_70.raw
.endc
.end
