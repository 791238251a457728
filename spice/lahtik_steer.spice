* lahtik_steer: the switched currents on the timing node vc (revision 2; docs/notes/steer.md).
*   out high (charge):    I1 + I2 into vc; the K*I1 sink draws from r, a replica of vc
*   out low (discharge):  I2 into vc, K*I1 out of vc (K = 4); I1 into the dummy diode dm
* so I_ch = I1 + I2 = 2 I_u and I_dis = K*I1 - I2 = 3 I_u (duty about 60/40).
* Every copy that sees vdd (I1, I2 and the sink's reference) is a 12/20 unit with an lvt cascode
* whose gate is vbp itself (as in lahtik_bias: no bias branch): the copy sits at
* V_SD = V_SG(unit) - V_SG(lvt), about 0.5 V, whatever vdd - vc is.
* No device that sets a current ever changes state: I1 is steered, never stopped, between vc and
* dm (an lvt NMOS diode near vc's level), and the sink is steered, never stopped, between vc and r,
* the source of a native follower whose gate is vc (V_GS within about +-80 mV of 0 at K*I1 over
* the corners), so the sink's V_DS stays within tens of mV of vc through the whole period. A sink that
* was stopped (drain opened, or source opened) moved its gate g by 24-69 mV at every turnaround
* (docs/failures.md, entry 11). The follower's current, K*I1 during the charge, is the price of a
* sink that never stops; the first cut paid it too, from a node parked at vdd (xsd).
* Power-down (en low): vbp is at vdd, so every copy is off; vc, g, r and the cascode nodes are pulled
* to vss (each lvt cascode is then at V_DS = 0), the follower's branch is opened by a standard-Vt
* switch (a native at V_GS = 0 conducts), and out is held low by lahtik_cmst; nothing floats.
* Ports: vdd vss en vbp out vc
.subckt lahtik_steer vdd vss en vbp out vc
* I1 and I2: unit copies (W=12 L=20, 240 um^2: sigma_I about 1 % in weak inversion), separate
* instances; cascodes W=4 L=1 lvt in deep weak inversion (V_SG about 0.45 V at 16 nA), so c1, c2
* stay about 0.5 V below vdd and the copies' currents do not follow vdd - vc
xi1 c1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1 a vbp c1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2 c2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2 vc vbp c2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* I1's steering pair behind the cascode: NMOS (vc stays below 0.4 V: 1.1 V of drive at 1.5 V).
* xsa (on vc) W=0.42 L=0.18: its channel charge, half of it into vc at each edge, is about 0.3 fC
* (0.1 mV on 3 pF); xsb, off vc, L=0.5
xsa a out vc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb a outb dm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* dm: the dummy that takes I1 while out is low, an lvt NMOS diode W=4 L=1 at 16 nA: 0.29-0.34 V
* over tt/ss/ff, near vc (0.1-0.35 V), so node a (about 3 fF) moves less than 0.25 V at a switch
xdm dm dm vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the sink's reference: a third cascoded unit into the NMOS diode g
xir cr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcr g vbp cr vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diode and sink: W=4 L=10 nfet_01v8 (40 um^2 each, NMOS rule 30 um^2: sigma_I about 1.5 %), weak
* inversion at 16 nA (i_f about 0.1); the model's V_DSsat is about 60 mV, so a copy is saturated
* for vc down to 0.08 V (its current there is 2-3 % under that at 0.2 V: the weak-inversion
* knee, exp(-V_DS/phi_t), the same at every vdd)
xmd g g vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* K*I1 sink: four separate copies (one mismatch draw each)
xk1 k g vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk2 k g vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk3 k g vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk4 k g vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the sink's steering pair: xsk joins k to vc while out is low, xsr joins it to r while out is
* high. Both small (W=0.42, L=0.18 and 0.15: 64 nA at a drop under 1 mV): xsk the size of xsa, so
* that at each turnaround the channel charge one of them takes from vc the other gives back; xsr
* as short as the kit allows, since its channel charge at turn-off lands on k and is then taken
* from vc (at W=0.84 L=0.5 it dipped k by 80 mV and stepped vc 0.5-1.2 mV: docs/failures.md, 12)
xsk k outb vc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsr k out r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* r: replica of vc, the source of a native follower, one W=0.5 L=0.9 segment: at 64 nA its V_GS
* spans about +80 mV (ss, 0 C) to -70 mV (ff, 70 C), and the width centres that spread on 0, so the
* step C_k*(vc - r) at the top turnaround is about equal and opposite at ss and ff (W=0.42: 0.72 and
* 0.45 mV; W=0.5: 0.39 and 0.52 mV, scratch at 1.95 V). Its gate is only a gate on vc (about 1 fF).
* While the sink is on vc the follower idles and r rises by its leakage; k comes back to vc from r.
* xfe: standard-Vt series switch of the native branch (en high: on)
xfe fd en vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfn fd vc r vss sky130_fd_pr__nfet_03v3_nvt w=0.5 l=0.9 ad=0.15 as=0.15 pd=1.58 ps=1.58
* outb: out comes from the comparator's full-swing last stage with sharp edges, so this inverter's
* crowbar charge per edge is small; L=0.5 keeps its peak low
xop outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xon outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* en inverter (static input: leakage only)
xep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power-down clamps: vc, g, r and the three cascode nodes to vss (each lvt cascode at V_DS = 0: an
* lvt device at V_GS = 0 with the supply across it leaks nA at ff, 70 C; lahtik_bias, B10)
xcv vc enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcg g enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcr2 r enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcc1 c1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcc2 c2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xccr cr enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lahtik_steer
