Lahtik f_split: the process spread of the ramps' frequency f_r = 6 I_u/(5 C V_h), split term by term
* Block bench (no row), run at 27 C and 1.8 V at each process, so that the runs differ by process alone:
*   signoff sim signoff/lahtik.toml f_split --corner C --at vdd=1.8 --at temp=27   (C = tt_27c_1v80,
*   ss_0c_1v50, ff_70c_1v95) Same form as g16_temp: the
* real lahtik_bias runs live (no DC operating point), settles 1000 us from a guessed running state (tt's, the
* reference of W=1.26 natives of the recorded first attempt at the spread, lahtik_vccs and lahtik_cap sizing
* note, section 8; the product's W=0.42 reference, vz about 0.50 V, settles from it within the 1000 us; its
* vz moves with a time constant of about 100 us),
* then vc is ramped 0 -> 0.4 V over 400 us (1 mV/us) into lahtik_vccs (ic held at 0.5 V by vic) and
* into lahtik_cap at code 0 (all trims low: C0 alone, C = i/(dv/dt)). A 12/20 copy of vbp at
* V_SD = 0.5 V gives I_u. benches/f_split.py prints, per process: f_r, I_u, g16, V_h and its two
* parts (I_u/g16 and M13's term), C at code 0, the reference's and M16's overdrives (V_GS - V_th of
* one segment, from the model's own vth: the reference's at M1's segment at x, M16's at b, the last
* group's last segment, xm16a22 in two strings of 22 groups, xm16a18 or xm16a17 in one string of 18 or
* 17: ngspice reads an instance that the netlist lacks as 0, and the post takes the one that exists), M16's body term
* at b, the std/lvt shift vz - vgx, Mg/Mf's offset, and the capacitor's |V_t|.
vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en vz vbp lahtik_bias
.ic v(vbp)={vdd-0.965} v(vz)=0.45 v(xbias.y)=0.926 v(xbias.x)=0.08 v(xbias.g3)=0.483
+ v(xbias.cy)={vdd-0.548} v(xbias.c3)={vdd-0.565} v(xbias.d4)=0.285
xprobe pr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vprobe pr 0 dc {vdd-0.5}
vc vc 0 pwl(0 0 1000u 0 1400u 0.4)
xv vdd 0 en vbp vc vz ic vg16 lahtik_vccs
vic ic 0 0.5
xcap vdd 0 vc t0 t0 t0 t0 t0 t0 lahtik_cap
vt0 t0 0 0
.control
set num_threads=1
set filetype=binary
save v(vz) v(vbp) v(vg16) v(vc) i(vprobe) i(vc) i(vic) v(xv.s) v(xv.b) v(xv.vgx) v(xbias.x) v(xbias.s)
+ @m.xv.xm16a22.xs10.msky130_fd_pr__nfet_03v3_nvt[vth] @m.xv.xm16a18.xs10.msky130_fd_pr__nfet_03v3_nvt[vth]
+ @m.xv.xm16a17.xs10.msky130_fd_pr__nfet_03v3_nvt[vth]
+ @m.xv.xm16a1.xs1.msky130_fd_pr__nfet_03v3_nvt[vth]
+ @m.xv.xm16a12.xs1.msky130_fd_pr__nfet_03v3_nvt[vth]
+ @m.xbias.xm1_1.xs1.msky130_fd_pr__nfet_03v3_nvt[vth]
+ @m.xv.xmf.xsa8.msky130_fd_pr__nfet_03v3_nvt[vth] @m.xv.xmg.xsa8.msky130_fd_pr__nfet_03v3_nvt[vth]
+ @m.xv.xm13.xsa8.msky130_fd_pr__nfet_03v3_nvt[vth]
+ @m.xv.xma.msky130_fd_pr__nfet_01v8[vth] @m.xv.xmb.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xcap.xc0.msky130_fd_pr__pfet_01v8_lvt[vth]
tran 0.5u 1400u 0 1u
write f_split.raw
.endc
.end
