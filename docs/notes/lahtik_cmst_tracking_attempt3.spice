* Recorded third attempt at the tracking decision of lahtik_cmst (design review round 2, T2), session 11,
* branch s11/track. Kept so that it stands as a recorded attempt whether or not it is merged; figures and
* the judgement: the lahtik_cmst note, "Revision 2, tracking decision: third attempt".
* lahtik_cmst: current-mode Schmitt trigger of the Lahtik sleep clock, with a tracking integrating decision
* (Revision 2 "Comparator"; third attempt at design review round 2, T2).
* Sizing and figures: docs/notes/cmst_buf.md, "Revision 2, tracking decision: third attempt".
*
* Principle (the second attempt's decision, with its V_trip, reset level and compare redone).
* The reference sourced into ic is switched by out and sits at a pre-threshold: I1 + I2 - d_up while out
* is high, I2 + d_dn while out is low. The first cut's front end (common-source stage 1 holding ic at one
* V_GS, two low-Vt followers from a to ic) rectifies the net current: the PMOS follower carries the
* excess (I_ref - Ic)+, the NMOS follower the deficit (Ic - I_ref)+. Each reaches the integrator vd only
* in the phase that waits for it (the deficit through a cascoded 1:1 lvt mirror while out is high, the
* excess through a switch while out is low). b, the sign, arms the integrator; vd then integrates
* h + I_k + s_I*t (h: b's hysteresis step, I_k: the mirror's keep-alive) on C_d (the timing capacitor's own
* lvt gate cell, in vc's window) from r0, and the decision trips when vd reaches vt = r0 + V_trip:
*     V_trip = I_t*R90: a unit fraction through 90 of M16's own native segments (gate vg16) whose source r0
*              is a replica of M16's source b (a flipped follower like lahtik_vccs's), so the stack runs at
*              M16's V_GS and body effect and V_trip/V_h holds over process (0.30-0.31 at ss, tt, ff)
*     C_d*V_trip = Q_ic + Q_inj + (h + I_k)*t_int + s_I*t_int^2/2,   s_I = I1*I_ch/(C*V_h)
*     delay that enters T = t_arm + t_int + t_cmp - d/s_I
* Q_ic (ic's dip while a crosses the dead zone), Q_inj (reset switch), t_arm and t_cmp (the vd/vt compare,
* 0.26-0.64 us over process) do not scale with the ramp: measured in cmst_track the share of the ramp moves
* 0.61 %/V over vdd, 1.7 points over 0-70 C and 8.2-14.8 % over process at tt (goals 0.2 %/V, 0.3 points,
* the same share): a recorded attempt, see the note.
* Logic: b = full-swing sign of the net current (b low = deficit), c = not b. The integrator is armed
* (rst low) once the net current has the sign that the phase waits for: out high and deficit (a high), or
* out low and excess (b high), and held armed by a latch until the trip; else vd is held at r0. When vd
* passes vt, y rises, z falls (regenerative: a PMOS on z pulls y up while armed) and a clocked inverter
* drives out = not c = b, the new state, which b already holds (the reference steps away from Ic).
* en low: vbp is at vdd, so every copy is off; a, ic, vd, vt, y, nd, dr, r0 are pulled to vss, b and z to
* vdd, out to vss (out held LOW); the NMOS follower's path and the mirror are opened from vdd; no native
* branch has a supply (the natives' only currents are copies of vbp).
* Native segments: 90 (W=0.42 L=0.9) + 8 (W=6 L=0.9) = 98.
* Currents at tt, 27 C, 1.8 V (cmst_delay, stand-in bias): 82.0 nA with the copies into ic (budget 70 nA).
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

.subckt lahtik_cmst_nat8 d g s b
xs1 d g n1 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2 n1 g n2 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3 n2 g n3 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs4 n3 g n4 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs5 n4 g n5 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs6 n5 g n6 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs7 n6 g n7 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs8 n7 g s b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends lahtik_cmst_nat8

.subckt lahtik_cmst vdd vss en vbp vg16 ic out

* enable inverter (en is a full-swing CMOS input, so a plain inverter is fine)
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cascode gate vbc for the unit copies, and the NMOS bias ncb of the starved logic and the keep-alive: four
* 0.42/10 PMOS in series from vbp (about 3.7 nA at tt) into the 3/10 diode ncb; xcbn (1/7 of the diode,
* about 0.6 nA) into a 0.42/20 PMOS diode (two 0.42/10: the 0.42/20 bin fails its model check at ss).
* vdd - vbc exceeds the lvt cascode's V_SG by about 0.5 V, the units' V_SD. (The first cut's chain drew
* 14 + 2.3 nA.)
xcbr cbr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbr3 cbs vbp cbr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbr4 cbt vbp cbs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbr2 ncb vbp cbt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbd ncb ncb vss vss sky130_fd_pr__nfet_01v8 w=3 l=10 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcbq cbm vbc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbp vbc vbc cbm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbn vbc ncb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbu vbc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Reference sourced into ic (the VCCS sinks Ic from ic), at the pre-thresholds, switched by out:
* I2 + d_dn, a 13.45/20 copy (about 1.1 unit), always; I1 - d_up - d_dn, a 6.7/20 copy, into ic while
* out is high, else into the dummy diode dm (near ic's level); with h (below) the pre-thresholds measured
* on cmst_delay's slow ramps at tt are 28.4 and 16.8 nA (stand-in unit 16 nA). The widths were set in
* cmst_track so that the lower decision trips after Ic crosses I_u (with the second attempt's 15.45/4.7
* it tripped before, docs/failures.md D12).
* Same L as the unit (12/20), lvt cascodes on vbc.
xpu2 pc2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=13.45 l=20 ad=3.9 as=3.9 pd=27.48 ps=27.48
xpc2 ic vbc pc2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpu1 pc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6.7 l=20 ad=1.943 as=1.943 pd=13.98 ps=13.98
xpc1 p1 vbc pc1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1a p1 out ic vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1b p1 outi dm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdm dm dm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* hysteresis of the sign b: four 3/20 in series (3/80, drawn for I_u/16; it carries 2.1 nA at tt by the
* narrow-width effect; a 0.75/20 copy gave 5 nA) sourced into ic while b is high (excess), else
* into dm, so b does not chatter where the net current crosses zero (without it the stage-1/follower loop
* limit-cycled across its dead zone on slow ramps). It moves each pre-threshold by about 1 nA in
* the direction of the ramp: part of d, a unit fraction like it.
xph1 pha vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xph5 phb vbp pha vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xph6 phc vbp phb vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xph0 ph1 vbp phc vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xph2 ph2 vbc ph1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xph3 ph2 b ic vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xph4 ph2 c dm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* stage 1: NMOS common source, PMOS load from vbp (1/20, about 5.5 nA: it slews a up across the followers'
* dead zone when the deficit starts, so it sets how late b arms the integrator; at 2.8 nA that took 2.5 us); ic settles at one V_GS of xn1, about 0.5 V.
xp1s p1c vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt cascode on vbc: the load's current, which slews a across the dead zone and so sets when b arms the
* integrator, does not follow vdd (uncascoded, t_up fell 0.14 us from 1.5 to 1.95 V in cmst_track)
xp1c a vbc p1c vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 a ic vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* rectifier: the NMOS lvt follower supplies the deficit through the lvt diode xmd (mirrored 1:1 by xmc
* into vd); the PMOS lvt follower takes the excess straight into vd. xfe opens the path from vdd in
* power-down.
xfe fe enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd fd fd fe vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc mcd fd fm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt cascode on vbc: the copy's V_SD is about 0.5 V at any vdd, near the diode's V_SG, so the 1:1 ratio
* holds (with its drain at vd the copy saw V_SD = vdd)
xmcc vd vbc mcd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcs fm rst fo vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the deficit's copy runs only while armed (rst low) and in the phase that waits for it (out high)
xmco fo outi fe vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfn fd a ic vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* keep-alive: a fraction of a nA sunk from fd (0.42/20 copy of ncb) keeps the mirror conducting, so the
* deficit does not first have to slew fd by a V_SG (a dead charge of a few fC, larger than C_d*V_trip).
* Its copy reaches vd while the upper decision integrates: an offset of the integrand that is a unit
* fraction, like d (a matched sink at vd sat in triode at vd = 0-40 mV and did not cancel it)
xkf1 fd ncb kf vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkf2 kf ncb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfp fp a ic vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the excess reaches vd only in the phase that waits for it (out low); else it goes to vss, so an early
* arming (a glitch of a on a fast ramp) cannot integrate the excess towards a false trip (it did, on
* the bench's coarse ramp, 0.4 nA before the crossing)
xfpv fp outi vd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfpg fp out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* compensation of the stage-1/follower loop (first cut): about 8 fF of lvt gate on a
xca vdd a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xapd a enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xicpd ic enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* stage 2: b = full-swing sign of the net current (low = deficit). Its fall is a pull-down; its rise (a
* starved 1/20 load, about 5 nA) only arms the integrator at the lower pre-threshold, where a late
* start loses only the integrand's small beginning.
xp2s b vbp xp2sm vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2s2 xp2sm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbpu b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* c = not b (NMOS on b, starved 1/20 load)
xpcl c vbp xpclm vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcl2 xpclm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc c b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* rst (active high, holds vd at r0). Armed (pulled down) by a high with out high, or b high with out
* low, i.e. once the net current has the sign the phase waits for; then held armed by rsti through
* z (a latch), so that b chattering at the pre-threshold (slow ramps, noise) does not restart the
* integration. The trip (z low) opens the latch and pulls rst up at once; the new phase's arming
* paths are off (the reference has stepped away from Ic), so rst stays high until its own
* pre-threshold. A starved 1/40 pull-up holds rst high in between. Every pull-down goes through a foot
* gated by z, the complement of xprz, so the trip does not fight the arming path while out turns
* (it did: about 5 uA for 70 ns at each trip, 15 nA of the block's mean).
xprl rst vbp xprlm vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprl2 xprlm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprz rst z vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr1a rst a r1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr1b r1 out rz vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2a rst b r2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2b r2 outi rz vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr3a rst rsti rz vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrz rz z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* rsti = not rst (static CMOS: rst's edges are quick both ways now)
xrip rsti rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrin rsti rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* reset switch to r0 (vd starts where the replica stack starts, so it travels exactly V_trip), with a dummy
* on rsti that takes back the charge the switch leaves on vd when it opens. Switch 0.84/0.3, dummy 0.42/0.15:
* the dummy's overlaps (both ends on vd) equal the switch's vd side, and its shorter channel matches the
* part of the switch's channel charge that goes to vd; step at arming 2.5-4 mV at 1.5-1.95 V (0.42/0.3
* dummy: 8 / 12-17 mV, following vdd; D14)
xrs vd rst r0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.42 ps=2.42
xrsd vd rsti vd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* V_trip: I_t (9/20 copy, lvt cascode on vbc, 0.75 unit) into 90 of M16's own segments (W=0.42 L=0.9,
* gate vg16) whose source r0 is a replica of M16's source b (below): V_trip = I_t*R90 = (90/110)*0.75*I1/g16,
* about 0.6 of M16's I1/g16, in M16's own V_GS range, so V_trip/V_h holds over process.
xpit pit vbp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=20 ad=2.61 as=2.61 pd=18.58 ps=18.58
xcit vt vbc pit vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep1 vt vg16 rt1 vss lahtik_cmst_nat10
xrep2 rt1 vg16 rt2 vss lahtik_cmst_nat10
xrep3 rt2 vg16 rt3 vss lahtik_cmst_nat10
xrep4 rt3 vg16 rt4 vss lahtik_cmst_nat10
xrep5 rt4 vg16 rt5 vss lahtik_cmst_nat10
xrep6 rt5 vg16 rt6 vss lahtik_cmst_nat10
xrep7 rt6 vg16 rt7 vss lahtik_cmst_nat10
xrep8 rt7 vg16 rt8 vss lahtik_cmst_nat10
xrep9 rt8 vg16 r0 vss lahtik_cmst_nat10
* r0: replica of the VCCS's b, a flipped follower as in lahtik_vccs: Mf_r, one string of eight W=6 L=0.9
* native segments (W/L 6/7.2, half of Mf's 12/7.2) at I_u/8 (two 3/20 in series, lvt cascode), the same
* current density as Mf at I_u/4, gate vss: r0 = -V_GS,f = b. Ms_r (lvt, in triode, gate dr) sinks I_t + I_f.
xpf1 pf1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpf2 pf2 vbp pf1 vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpfc dr vbc pf2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfr dr vss r0 vss lahtik_cmst_nat8
* Ms_r 4/8 and one lvt gate cell on dr make dr the loop's dominant pole: with Ms_r 2/8 and no cell, r0
* rang (0.09-0.14 V, about 4.5 us a period) after each reset had put C_d's charge into it (D12)
xmsr r0 dr vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcdr vdd dr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* integrator: C_d = three timing-capacitor cells (pfet_01v8_lvt 3/1, S/D/B at vdd, about 23 fF each) plus the
* node's own (followers' and mirror's drains, pair gate, switches: about 8 fF): C_d*V_trip about 2.7 fC at
* V_trip 31 mV. The charges that do not track (switch charge, ic's dip while a crosses the dead zone) are
* not small against it (about a third to a half at tt: the note's "Equation, term by term")
xcd1 vdd vd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcd2 vdd vd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcd3 vdd vd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* compare vd with vt: standard PMOS pair 2/2, tail I_u/2 (6/20 copy, lvt cascode on vbc: the pair's speed does not
* follow vdd), NMOS mirror 0.42/1.5 to y
xptl ptl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xptc tl vbc ptl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa nd vd tl vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb y vt tl vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmny y nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* regeneration: once z starts to fall, a PMOS on z pulls y up (only while armed, rst low), so y and z
* snap instead of following the pair's slow differential current
xfb1 fb1 z vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb2 y rst fb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* z: trip (low) when y passes one lvt NMOS V_th (0.42/0.15: small gate on y, lower trip level; with 1/0.5
* the compare took 0.6 us, 0.49 us now at tt); starved 1/40 pull-up (reset edge); every gate on z at
* L = 0.15 (z's charge); zb = not z, fast rise, NMOS starved from ncb
xnz z y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpzl z vbp xpzlm vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpzl2 xpzlm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzpu z en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzbp zb z vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzbn zb z zs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzbs zs ncb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58

* out: clocked inverter of c, on only while tripped (z low, zb high): out = not c = b, the new state.
* Unstarved, it draws only on the trip edge; out then holds through a starved keeper (outi back to out).
xo1 o1 z vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo2 out c o1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo3 out c o3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo4 o3 zb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoip outi out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoin outi out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk1s k1 vbp xk1sm vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1s2 xk1sm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1 out outi k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk2 out outi k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk2s k2 ncb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn4pd out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down clamps (minimum size: they only hold nodes)
xpd1 vd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd2 vt enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd3 y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd4 nd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd5 dr enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd6 r0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends lahtik_cmst
