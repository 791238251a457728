* lahtik_steer: the switched currents on the timing node vc.
*   out high (charge):    I1 + I2 into vc
*   out low (discharge):  I2 into vc, K*I1 out of vc (K = 4), I1 dumped to vss
* so I_ch = I1 + I2 = 2 I_u and I_dis = K*I1 - I2 = 3 I_u (duty about 60/40). I1, I2 and the
* reference of the K*I1 sink are unit PMOS copies from vbp (W=12 L=20, 240 um^2: sigma_I about 1 %
* in weak inversion); the sink is four separate NMOS copies of a diode (W=4 L=10, 40 um^2 each).
* I1 is steered, never stopped, so its copy stays saturated and switches only its path: both paths
* end near vc's level, so the charge moved at a switch is that of a few fF.
* Power-down (en low): vbp is at vdd, so every copy is off; vc is clamped to vss (the oscillator
* then starts from an empty capacitor), and the sink diode is pulled to vss; nothing floats.
* Ports: vdd vss en vbp out vc
.subckt lahtik_steer vdd vss en vbp out vc
* I2: unit copy, always into vc
xi2 vc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
* I1: unit copy into the steering pair
xi1 a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
* steering pair: NMOS, since vc stays below 0.4 V (1.4 V of drive); L=0.5 for low charge injection
xsa vc out a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb vss outb a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* reference of the sink: unit copy into the NMOS diode
xir g vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmd g g vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* K*I1 sink: four separate copies (one mismatch draw each); saturated down to about 0.1 V at 16 nA
xk1 k g vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk2 k g vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk3 k g vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk4 k g vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sink switch: joins the sink to vc while out is low; while out is high the sink is fed from vdd
* by xsd, so it never falls into triode: a sink pulled to vss while open coupled about 40 mV
* into g at every closing (its channel charge against the 1.6 pF, 16 nA diode node, which took
* 3 us to recover) and bent the discharge ramp (docs/failures.md). Cost: K*I1 during the charge
* phase, about 40 nA on average.
xsk vc outb k vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsd k outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* outb: out comes from the comparator's full-swing last stage with sharp edges, so this inverter's
* crowbar charge per edge is small; L=0.5 keeps its peak low
xop outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xon outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* en inverter (static input: leakage only)
xep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power-down clamps: vc and the sink diode to vss
xcv vc enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcg g enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lahtik_steer
