* lahtik_cmst: current-mode Schmitt trigger of the Lahtik sleep clock.
* Simple current comparator of the Traff / Banks-Toumazou kind: the input node ic is held near
* one V_GS by a common-source amplifier (stage 1, output a) and two low-Vt followers from a back
* to ic; the sign of the net current into ic decides which follower conducts, so a swings across
* the followers' dead zone when the sign changes. Stage 2 turns that into a full swing b, which
* also steers I1, then starved logic gives outi and out.
* The VCCS sinks Ic from ic; the reference I2 + out*I1 is sourced into ic by cascoded unit PMOS
* copies. out falls when Ic rises above I1 + I2 (ic falls, a rises, b falls) and rises when Ic
* falls below I2.
* en low: vbp (from lahtik_bias) is at vdd, so every copy is off; a and ic are pulled to vss, the
* follower branch is opened from vdd, b is pulled to vdd and out to vss (out held LOW).
* vg16: the gate of M16 (the VCCS's triode native), for the tracking decision's replica of V_h
* (a unit current into M16's own native segments, V_trip = I_u/g16; architecture, Revision 2,
* "Comparator"). Port added in revision 2; the decision is not built yet, so vg16 is not connected
* inside this revision (docs/notes/cmst_buf.md, "Revision 2").
* Currents at tt, 27 C, 1.8 V: see the current bench (the I1, I2 copies are the VCCS's Ic and
* are counted here), starve bias 14 nA, cascode bias 2.3 nA, stage 1 13 nA, stage 2 24 nA
* while b is low, the logic only on edges.
* Revision 2 (wiring, docs/notes/cmst_buf.md "Revision 2: stages sized for their wiring"): the
* drawing puts 10-20 fF of wiring on a, b, outi and out, and the whole 72 / 74 fF on ic / out.
* The logic is no longer starved to tens of nA: stages 3 and 4 get starve devices of L = 0.5
* (hundreds of nA, on edges only), so outi and out move in tens of ns with their wiring; the
* compensation capacitor on a is removed (a's own wiring, 10-17 fF drawn, is more than the
* 8 fF it gave); stage 1's load is 3/10 (13 nA). The input is the first cut's.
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
* decision goes on both edges.
xpu1 pc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.6 ps=24.6
xpc1 p1 vbc pc1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1a p1 b ic vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1b p1 outi dm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdm dm dm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* stage 1: NMOS common source, 13 nA PMOS load from vbp (3/10; 1/10 gave 11 nA: the narrow-width
* effect). a's time across the dead zone goes as (C_ic*C_a*dV_a/(gm1*slope))^(1/3), so three
* times the current would buy only 1.4 times the speed; 3/10 is the width the budget allows.
* ic settles where xn1 carries stage 1's current: one V_GS, about 0.5 V at any vdd.
xp1s a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=10 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1 a ic vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* followers from a to ic: NMOS lvt supplies the deficit (a = ic + 0.3..0.45 V fits at 1.5 V),
* PMOS lvt takes the excess (a = ic - 0.1..0.45 V stays above vss at every corner).
* xfe opens the NMOS follower's path from vdd in power-down.
xfe fd enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfn fd a ic vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp vss a ic vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* compensation of the stage-1/follower loop: a's own wiring (10-17 fF drawn) and gates. The first
* cut's 8 fF lvt gate capacitor (xca) is removed: with the real VCCS on ic its loop rang and out
* chattered at the lower threshold (docs/failures.md entry 4), but the drawn a carries more than
* that in wiring, and on the schematic bench (82 fF on ic, 0.01-1.3 nA/us) nothing chatters at
* tt, ss_0c_1v50, ff_70c_1v95 or ff_0c_1v50. Each fF on a costs about 40 ns of t_up.
xapd a enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xicpd ic enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* stage 2: NMOS common source on a (trip near the middle of the dead zone), 24 nA load so b
* (switch gate + stage 3) slews in about 0.1 us; draws only while b is low.
xp2s b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbpu b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* stage 3: nand(en, b) -> outi, starved (vbp 12/0.5, ncb 6/0.5: a few hundred nA, only while b
* crosses its middle, about 0.1 us an edge) so that outi with its 18 fF of wiring and the
* gates of stage 4, xs1b and the keeper moves in about 30 ns (the first cut's 30 nA: 0.6 us drawn)
xp3s p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
xp3 outi b p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3e outi en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3 outi b n3a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3e n3a en n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3s n3 ncb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* stage 4: outi -> out (the port: steering switches and lahtik_buf, 12 fF of the leaf's wiring and
* 74 fF of the whole's), starved to a few hundred nA (vbp 12/0.5, ncb 12/0.5: the NMOS twice as
* wide, ncb being the weaker bias) so that out crosses vdd/2 in about 0.1 us with 90 fF
* (the first cut's 30 nA: 2.2 us in the whole); outi's edges are short, so the crossbar charge
* is small. Held low in power-down.
xp4s p4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
xp4 out outi p4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn4 out outi n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn4s n4 ncb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
xn4pd out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeper: out feeds back onto outi through starved devices (1/8 from vbp, 1.5/4 from ncb: a few
* tens of nA, scaled with stage 3), so outi/out latch once out passes its trip and slow edges
* cannot wobble back (out chattered at tt, 1.95 V without it; docs/notes/cmst_buf.md). Stage 3
* overdrives it by about ten (with 1/1 and 1.5/1 it held outi and out stuck low: docs/failures.md).
xk1s k1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1 outi out k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk2 outi out k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk2s k2 ncb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends
