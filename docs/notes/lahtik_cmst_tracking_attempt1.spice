* Recorded first attempt at the tracking decision of lahtik_cmst (design review round 2, T2), issue 7.
* NOT the product's netlist (spice/lahtik_cmst.spice is); kept so that the next attempt starts from it.
* Figures and why it was not merged: docs/notes/cmst_buf.md, "Revision 2, tracking decision: first attempt".
* lahtik_cmst: current-mode Schmitt trigger of the Lahtik sleep clock, with a tracking decision.
* Fast comparison (the first cut's front end): a simple current comparator of the Traff /
* Banks-Toumazou kind holds ic near one V_GS (stage 1, output a, two low-Vt followers from a to ic);
* the sign of the net current into ic swings a across the followers' dead zone, stage 2 turns it
* into b. b steers I1 at once, so the hysteresis I2 + b*I1 is the fast comparison's.
* Tracking decision (architecture, Revision 2, "Comparator"): out follows b after a delay
*   t_d = C_d*V_trip/I_d,   V_trip = I_t/g16r   (g16r: a stack of M16's own native segments,
*   gate vg16, source at r0, a replica of M16's source level b made by a replica of the VCCS's Mf)
* so t_d/T ~ (C_d/C)*(V_trip/V_h)*(I_ch/I_d): ratios of like devices (the timing capacitor's lvt
* gate cell, M16's segment, the unit PMOS copies), none of them a fraction of vdd or an NMOS V_GS.
* While b and out differ (rst low) the unit current I_d charges C_d from r0; a PMOS pair compares
* vd with vt = r0 + V_trip; y rises, z falls and the clocked inverter (z, zb) drives out = not c,
* c = not b. Then b = out, rst rises and resets vd to r0. Every trip edge is a fast pull-down or
* a node rising from vss to one V_th (b to c, y to z); the starved pull-ups (vdd-dependent slews)
* only carry reset edges. Sizing: docs/notes/cmst_buf.md, "Revision 2, tracking decision".
* en low: vbp is at vdd, so every copy is off; a, ic, vd, vt, r0, nr, y are pulled to vss, b and z
* to vdd, out to vss (out held LOW); the native follower's drain is opened by a standard switch.
* The VCCS sinks Ic from ic; the reference I2 + b*I1 is sourced into ic. out falls when Ic rises
* above I1 + I2 and rises when Ic falls below I2, each after t_d.

* ten native segments W=0.42 L=0.9 in series, one gate: M16's own segment (replica of V_h)
.subckt lahtik_cmst_nat10 d g s b
xs1 d g n1 b sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 n1 g n2 b sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3 n2 g n3 b sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs4 n3 g n4 b sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs5 n4 g n5 b sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs6 n5 g n6 b sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs7 n6 g n7 b sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs8 n7 g n8 b sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs9 n8 g n9 b sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs10 n9 g s b sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lahtik_cmst_nat10

* four native segments W=6 L=0.9 in series, one gate: the VCCS's Mf (level of M16's source)
.subckt lahtik_cmst_nat4 d g s b
xs1 d g n1 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2 n1 g n2 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3 n2 g n3 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs4 n3 g s b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends lahtik_cmst_nat4

.subckt lahtik_cmst vdd vss en vbp vg16 ic out

* enable inverter (en is a full-swing CMOS input, so a plain inverter is fine)
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascode gate vbc for the unit copies, and the NMOS bias ncb of the starved logic: a small
* uncascoded copy from vbp (xcbr, 0.42/10: the narrow-width effect makes it carry about 0.9 unit,
* 14 nA) into its own 3/10 NMOS diode ncb; xcbn (1/7 of the diode's W/L, about 2.3 nA) into a
* 0.42/20 PMOS diode (two 0.42/10 in series: the 0.42/20 bin fails its model check at ss).
* vdd - vbc exceeds the lvt cascode's V_SG by about 0.5 V, which is the units' V_SD. The chain
* takes nothing from the cascoded copies, so it has no zero-current state of its own (taken from
* the cascoded chain, it latched off with vbc at vdd: docs/failures.md).
xcbr ncb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcbd ncb ncb vss vss sky130_fd_pr__nfet_01v8 w=3 l=10 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcbq cbm vbc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcbp vbc vbc cbm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcbn vbc ncb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcbu vbc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Reference sourced into ic: the VCCS sinks Ic from ic (its native follower's drain), so ic
* compares the sunk Ic with I2 + out*I1 directly, with no mirror between the unit copies and the
* comparison (a PMOS diode/copy there lagged vc by about 6 us: docs/failures.md).
* I2: unit copy (12/20, 240 um2: sigma_I about 1 %), lvt cascode so its V_SD (and I) does not
* follow vdd, straight into ic.
xpu2 pc2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.6 ps=24.6
xpc2 ic vbc pc2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* I1: the same cascoded unit copy, steered, never stopped: into ic while b is high (out high),
* else into the dummy diode dm, which sits near ic's level (one NMOS V_GS at about a unit), so
* node p1 moves little at a switch. NMOS switches: their channel charge moves ic the way the
* decision goes on both edges. The dummy's switch takes c (not b), so I1 moves with the fast
* comparison, not with out.
xpu1 pc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.6 ps=24.6
xpc1 p1 vbc pc1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1a p1 b ic vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1b p1 c dm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdm dm dm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* stage 1: NMOS common source, 11 nA PMOS load from vbp (1/10: the narrow-width effect makes
* it carry 0.7 unit). ic settles where xn1 carries 11 nA: one V_GS, about 0.5 V at any vdd.
xp1s a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 a ic vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* followers from a to ic: NMOS lvt supplies the deficit (a = ic + 0.3..0.45 V fits at 1.5 V),
* PMOS lvt takes the excess (a = ic - 0.1..0.45 V stays above vss at every corner).
* xfe opens the NMOS follower's path from vdd in power-down.
xfe fd enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfn fd a ic vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp vss a ic vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* compensation of the stage-1/follower loop: about 8 fF of lvt gate (inverted over all of a's
* swing, S/D/B at vdd) puts its unity gain below the follower pole at ic. With the real VCCS on ic
* the loop rang across the dead zone and out chattered at the lower threshold (docs/failures.md).
xca vdd a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xapd a enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xicpd ic enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* stage 2: NMOS common source on a (trip near the middle of the dead zone), 24 nA load so b
* (switch gate + stage 3) slews in about 0.1 us; draws only while b is low.
xp2s b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbpu b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42


* c = not b: NMOS on b with a starved load (1/20 copy, about 5 nA). c falls fast when b rises
* through one V_th (b rises from vss, so this edge does not follow vdd); c's rise is slow and
* only has to end before the trip (t_d).
xpcl c vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc c b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* rst = (b == out), active high: reset of the integrator. Pull-downs (fast, they arm it):
* a high and out high (Ic above I1 + I2: a, not b, since a rises as b falls), b high and out low.
* Pull-up: a starved 1/20 copy (reset edge, draws about 5 nA only while armed).
xprl rst vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1a rst a r1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr1b r1 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2a rst b r2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2b r2 outi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* rsti = not rst: fast rise (arming), NMOS starved from ncb (rst rises slowly)
xrip rsti rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrin rsti rst ris vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xris ris ncb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.44 as=0.44 pd=3.58 ps=3.58

* level r0: replica of the VCCS's Mf (same four W=6 segments, gate vss) at Mf's current I_u/4, so
* r0 = -V_GS,f = the VCCS's b, M16's source: the replica's V_GS is M16's. Sink: 9/20 copy (0.75
* unit = I_t + I_u/4) into a 10/10 diode, mirrored 1:1 (weak inversion: saturated above 0.1 V).
xnsw rd en vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnf rd vss r0 vss lahtik_cmst_nat4
xpsk nr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=20 ad=2.61 as=2.61 pd=18.6 ps=18.6
xnrd nr nr vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnrs r0 nr vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* V_trip: I_t = I_u/2 (6/20 copy, lvt cascode on vbc so it does not follow vdd) into 200 of M16's
* segments (M16 has 110 at I1 = I_u): V_trip = (I_u/2)*200/(110*g16) = 0.91*I1/g16, about 60 mV,
* in M16's own V_DS range (0.06-0.13 V), gate vg16, source r0
xpit pit vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcit vt vbc pit vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep1 vt vg16 rt1 vss lahtik_cmst_nat10
xrep2 rt1 vg16 rt2 vss lahtik_cmst_nat10
xrep3 rt2 vg16 rt3 vss lahtik_cmst_nat10
xrep4 rt3 vg16 rt4 vss lahtik_cmst_nat10
xrep5 rt4 vg16 rt5 vss lahtik_cmst_nat10
xrep6 rt5 vg16 rt6 vss lahtik_cmst_nat10
xrep7 rt6 vg16 rt7 vss lahtik_cmst_nat10
xrep8 rt7 vg16 rt8 vss lahtik_cmst_nat10
xrep9 rt8 vg16 rt9 vss lahtik_cmst_nat10
xrep10 rt9 vg16 rt10 vss lahtik_cmst_nat10
xrep11 rt10 vg16 rt11 vss lahtik_cmst_nat10
xrep12 rt11 vg16 rt12 vss lahtik_cmst_nat10
xrep13 rt12 vg16 rt13 vss lahtik_cmst_nat10
xrep14 rt13 vg16 rt14 vss lahtik_cmst_nat10
xrep15 rt14 vg16 rt15 vss lahtik_cmst_nat10
xrep16 rt15 vg16 rt16 vss lahtik_cmst_nat10
xrep17 rt16 vg16 rt17 vss lahtik_cmst_nat10
xrep18 rt17 vg16 rt18 vss lahtik_cmst_nat10
xrep19 rt18 vg16 rt19 vss lahtik_cmst_nat10
xrep20 rt19 vg16 r0 vss lahtik_cmst_nat10

* integrator: I_d = I_u/4 (3/20 copy, lvt cascode) steered into vd while armed (rst low), else to
* vss, so r0 carries the same current in both states; C_d = 1 timing-capacitor cell (lvt 3/1,
* S/D/B at vdd, about 23 fF, vd in vc's window 0.1-0.3 V). t_d = 23 fF*64 mV/4 nA, about 0.37 us
* (3 cells gave 1.10 us, 2 cells 0.65 us, cmst_delay scratch at tt: as sized; with 2 cells the loop
* ran 3.7 % slow at trim code 0, tt, so one cell: docs/failures.md)
xpid pid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcid id vbc pid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdn vd rst id vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsdf vss rsti id vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcd1 vdd vd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* reset to r0 (not vss): vd starts at M16's source level, as vt is measured from it
xrs vd rst r0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* compare vd with vt: standard PMOS pair (2/2, tail one unit from a 12/20 copy, weak inversion;
* its tail sits one V_SG, about 0.6 V, above vt so y can reach z's V_th), NMOS mirror 1/2 to y.
* Decision time after vd passes vt: sqrt(2*C_y*V_thz/(g_m*s)), g_m = I_tail/(2*n*phi_t) about
* 220 nS, s = V_trip/t_d about 65 mV/us, C_y about 2 fF, V_thz about 0.4 V: about 0.3 us (a 4/4
* pair on 8 nA took 1.35 us: docs/failures.md)
xptl tl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.6 ps=24.6
xmpa nd vd tl vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb y vt tl vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmny y nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* z: trip (low) when y passes one lvt NMOS V_th; starved 1/20 pull-up (reset edge); zb = not z,
* fast rise, NMOS starved from ncb
xnz z y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpzl z vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzpu z en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzbp zb z vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzbn zb z zs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzbs zs ncb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.44 as=0.44 pd=3.58 ps=3.58

* out: clocked inverter of c, on only while tripped (z low, zb high); unstarved, it draws only on
* the trip edge. out then holds through a starved keeper (outi back to out, about 5 nA).
xo1 o1 z vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo2 out c o1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo3 out c o3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo4 o3 zb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoip outi out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoin outi out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk1s k1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1 out outi k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk2 out outi k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk2s k2 ncb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.44 as=0.44 pd=3.58 ps=3.58
xn4pd out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down clamps (minimum size: they only hold nodes)
xpd1 vd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd2 vt enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd3 r0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd4 nr enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd5 y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd6 nd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lahtik_cmst
