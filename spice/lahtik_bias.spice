* lahtik_bias: zero-Vt self-biased current source (SBCS) of the Lahtik sleep clock.
* After Camacho-Galeano et al. (self-cascode reference) with the native-device level shift of the
* mobility-compensated oscillator paper (Fig. 4). All natives share one gate, vz.
*   M1 (native, triode) from s to x and M2 (native, saturated) from x to y: a self-cascode. M1
*   carries I2 + I4, M2 carries I2. With one gate the two inversion levels are tied by the sizes:
*   i_f1 = i_x*(1 + (I1/I2)*(N1/N2)), i_x = i_f2 = i_r1, so a PTAT V_x fixes i_x and the current
*   I2 = I_SH*S2*i_x goes as mu*Cox*phi_t^2 (the native's specific current).
*   M3 (diode) and M4 (source at x), standard NMOS in weak inversion, make
*   V_x = phi_t*ln(J*K0) in deep weak inversion, J = I3/I4 = 1/2, K0 = S4/S3 = 17.8 (about 68 mV at tt).
*   Mn1 (standard-Vt diode, fed by Mn2, a copy of M3) sets y = vz + V_GS(Mn1), about 0.47 V above
*   the gate, so M2 saturates (a native's plain diode connection would not ensure it).
*   Mp0, the PMOS diode, carries I4 and gives vbp; a 12/20 copy at vbp carries the unit current I_u.
*   Mc4, M4's cascode, is a native stack with its gate at vz: M4's drain d4 = vz - V_GS(Mc4) sits
*   at a difference of two natives' overdrives, about 0.22-0.26 V at every corner, so M4 keeps
*   V_DS >= 0.15 V (6 phi_t) and stays saturated (docs/notes/bias.md, "M4's headroom").
* I_u knob: M4's width (K0). Nothing else is to be moved to change I_u.
* Start-up: while the flag dt is high, Mkh pulls vbp down (a few hundred nA) and Mbo pushes a copy
*   of the PMOS side's current into g3; dt falls, and the series switches Mkh/Msb open, once the
*   NMOS side's copy current (Mnd, gate g3) exceeds the PMOS side's (Mpd, gate vbp) by the design
*   ratio, i.e. once both halves of the loop carry their operating-point ratio. dt is then latched
*   low (Mlat) until en falls; it is reset high by en low and pulled up with the supply at power-up.
* Power-down (en low): the native branch is opened by the series switch Msw (a native at V_GS = 0
*   conducts), Mc4's branch by M4 (gate g3 clamped to vss) and the kick by Mks; vz, y, g3 and the
*   cascode nodes cy, c3 are pulled to vss, vbp and d4 to vdd; x and s are held through the natives
*   (V_GS = 0) from y, so nothing floats.
* Natives: the kit bins nfet_03v3_nvt only to L = 0.908 um, so M1, M2 and Mc4 are series stacks of
*   the same W=0.84 L=0.9 segment as the VCCS's M16 (ten a group below), so vz tracks M16's inversion.
*   W=0.84, not the kit's narrowest 0.42: the native's width moves -/+45 nm at ss/ff (sw_activecd), which
*   at W=0.42 spreads the beta that I_u and g16 share by 1.40 and the frequency by 1.36 from ss to ff;
*   at W=0.84 the ramps spread 1.13 (f_split). W=0.84 sits in the kit's wide native bin: its V_th is the
*   W >= 1 um one (35 / 69 / 0.4 mV at tt / ss / ff, 27 C, against 62 / 115 / 12 at W=0.42), the same
*   as M16's segment, so no threshold offset enters M16's overdrive or the temperature law. The
*   stacks are 0.8 of the W=0.42 reference's W/L at twice its width (590 + 140 segments, not 740 + 180):
*   the natives sit about 60 mV lower in inversion (vz 0.388 V at tt), K0 holds I_u (docs/notes/vccs_cap.md,
*   section 9).
* Ports: vdd vss en vz vbp

* ten native segments in series, one gate: W=0.84, L_total = 9 um
.subckt lahtik_bias_nat10 d g s b
xs1 d g n1 b sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.9 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2 n1 g n2 b sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.9 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs3 n2 g n3 b sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.9 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs4 n3 g n4 b sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.9 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs5 n4 g n5 b sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.9 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs6 n5 g n6 b sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.9 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs7 n6 g n7 b sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.9 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs8 n7 g n8 b sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.9 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs9 n8 g n9 b sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.9 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs10 n9 g s b sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.9 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends lahtik_bias_nat10

.subckt lahtik_bias vdd vss en vz vbp
* en inverter (en is a full-swing CMOS input: a plain inverter, leakage only)
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- PMOS mirror, L=20 (matching and output resistance), sources at vdd
* Mp0: diode, four 12/20 cells (two strings of two in series, each cell in its own well, bulk at its
* source, so the string is a 12/40 with no body effect): W/L of a unit copy, four times its area
* (the J mirror's share of sigma(V_x) halves; design review round 2, T4). A unit copy carries I_u ~ I4.
xmp0a p0a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp0b vbp vbp p0a p0a sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp0c p0c vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp0d vbp vbp p0c p0c sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
* Mpy: 9/8 copy (13.5/20) feeding y with I2 + the level-shift current I4/4, through the cascode Mcy
xmpy cy vbp vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=20 ad=3.9 as=3.9 pd=27.58 ps=27.58
* Mp3: half copy, one string of two 12/20 cells (as Mp0's): I3 = I4/2, J = 1/2, four times the first
* cut's area
xmp3a p3a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp3b c3 vbp p3a p3a sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
* Cascodes: low-Vt PMOS with their gates at vbp itself (no bias branch): the copy's V_SD is then
* V_SG(std copy) - V_SG(lvt cascode), about 0.55 V at tt, so the copies' currents stop following
* vdd - y and vdd - g3. W/L = 4 (Mcy) and 2 (Mc3) keep them in deep weak inversion (small V_SG, headroom
* for y at 1.5 V, ss); their matching does not matter (they pass the current, they do not set it).
xmcy y vbp cy vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc3 g3 vbp c3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- PTAT pair, weak inversion: V_x = V_S4 - V_S3, about 68 mV at tt (80 mV with K0 = 26)
* M3: diode, two 5/20 in series (S = 1/8, 200 um^2): sigma(V_T) about 0.25 mV against 0.84 mV for the
* first cut's 2/8 (T4); its smaller S raised K0 (26 then) and V_x by about 12 mV (M3 nears moderate
* inversion), and the natives were re-ratioed (M2 40 -> 37 groups) to keep vz at 0.497 V (tt)
xm3a g3 g3 m3m vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3b m3m g3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* M4: W/L 17.8/8 (142 um^2, sigma 0.29 mV); source at x, drain at the PMOS diode through Mc4. I_u knob:
* 26 with the W=0.42 stacks; 17.8 brings I_u back to 16.2 nA at tt with the W=0.84 stacks (f_split).
xm4 d4 g3 x vss sky130_fd_pr__nfet_01v8 w=17.8 l=8 ad=5.16 as=5.16 pd=36.18 ps=36.18
* Mc4: M4's cascode, native, 6 groups (60 segments, W/L 0.84/54 = 0.42/27), gate vz: d4 = vz - V_GS(Mc4)
* = 0.22-0.26 V at the four corners, so M4 has V_DS 0.15-0.19 V (>= 6 phi_t) and vbp - d4 = 0.26 V at
* 1.5 V, ss, 0 C (scratch operating points of this attempt). The first cut's lvt Mc4 (gate vz too) left
* M4 58 mV at ff, 0 C and 0.3 mV in a second stable state at 0.53 nA (ff, 0 C, 1.5 V: docs/failures.md,
* B11): an lvt V_GS does not track vz.
xmc4_1 vbp vz c4n1 vss lahtik_bias_nat10
xmc4_2 c4n1 vz c4n2 vss lahtik_bias_nat10
xmc4_3 c4n2 vz c4n3 vss lahtik_bias_nat10
xmc4_4 c4n3 vz c4n4 vss lahtik_bias_nat10
xmc4_5 c4n4 vz c4n5 vss lahtik_bias_nat10
xmc4_6 c4n5 vz d4 vss lahtik_bias_nat10

* --- level shift: Mn1 diode from y to vz, fed by Mn2 (copy of M3 at 1/2: about 4 nA)
* Mn1: W=4 L=2, weak inversion at 4 nA: y = vz + about 0.49 V, M2 keeps about 0.4 V of V_DS
xmn1 y y vz vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Mn2: two 2.5/20 in series (M3's string at half its W): the only pull-down of vz (about 1.8 pF of
* native gate on the W=0.84 stacks, 0.55 pF on the W=0.42 ones), I3/2 (docs/failures.md, S1)
xmn2a vz g3 n2m vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.73 as=0.73 pd=6.08 ps=6.08
xmn2b n2m g3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.73 as=0.73 pd=6.08 ps=6.08

* --- native self-cascode, gate vz
* M2: 590 segments (W/L = 0.84/531), saturated: carries I2 (about 15 nA)
xm2_1 y vz m2n1 vss lahtik_bias_nat10
xm2_2 m2n1 vz m2n2 vss lahtik_bias_nat10
xm2_3 m2n2 vz m2n3 vss lahtik_bias_nat10
xm2_4 m2n3 vz m2n4 vss lahtik_bias_nat10
xm2_5 m2n4 vz m2n5 vss lahtik_bias_nat10
xm2_6 m2n5 vz m2n6 vss lahtik_bias_nat10
xm2_7 m2n6 vz m2n7 vss lahtik_bias_nat10
xm2_8 m2n7 vz m2n8 vss lahtik_bias_nat10
xm2_9 m2n8 vz m2n9 vss lahtik_bias_nat10
xm2_10 m2n9 vz m2n10 vss lahtik_bias_nat10
xm2_11 m2n10 vz m2n11 vss lahtik_bias_nat10
xm2_12 m2n11 vz m2n12 vss lahtik_bias_nat10
xm2_13 m2n12 vz m2n13 vss lahtik_bias_nat10
xm2_14 m2n13 vz m2n14 vss lahtik_bias_nat10
xm2_15 m2n14 vz m2n15 vss lahtik_bias_nat10
xm2_16 m2n15 vz m2n16 vss lahtik_bias_nat10
xm2_17 m2n16 vz m2n17 vss lahtik_bias_nat10
xm2_18 m2n17 vz m2n18 vss lahtik_bias_nat10
xm2_19 m2n18 vz m2n19 vss lahtik_bias_nat10
xm2_20 m2n19 vz m2n20 vss lahtik_bias_nat10
xm2_21 m2n20 vz m2n21 vss lahtik_bias_nat10
xm2_22 m2n21 vz m2n22 vss lahtik_bias_nat10
xm2_23 m2n22 vz m2n23 vss lahtik_bias_nat10
xm2_24 m2n23 vz m2n24 vss lahtik_bias_nat10
xm2_25 m2n24 vz m2n25 vss lahtik_bias_nat10
xm2_26 m2n25 vz m2n26 vss lahtik_bias_nat10
xm2_27 m2n26 vz m2n27 vss lahtik_bias_nat10
xm2_28 m2n27 vz m2n28 vss lahtik_bias_nat10
xm2_29 m2n28 vz m2n29 vss lahtik_bias_nat10
xm2_30 m2n29 vz m2n30 vss lahtik_bias_nat10
xm2_31 m2n30 vz m2n31 vss lahtik_bias_nat10
xm2_32 m2n31 vz m2n32 vss lahtik_bias_nat10
xm2_33 m2n32 vz m2n33 vss lahtik_bias_nat10
xm2_34 m2n33 vz m2n34 vss lahtik_bias_nat10
xm2_35 m2n34 vz m2n35 vss lahtik_bias_nat10
xm2_36 m2n35 vz m2n36 vss lahtik_bias_nat10
xm2_37 m2n36 vz m2n37 vss lahtik_bias_nat10
xm2_38 m2n37 vz m2n38 vss lahtik_bias_nat10
xm2_39 m2n38 vz m2n39 vss lahtik_bias_nat10
xm2_40 m2n39 vz m2n40 vss lahtik_bias_nat10
xm2_41 m2n40 vz m2n41 vss lahtik_bias_nat10
xm2_42 m2n41 vz m2n42 vss lahtik_bias_nat10
xm2_43 m2n42 vz m2n43 vss lahtik_bias_nat10
xm2_44 m2n43 vz m2n44 vss lahtik_bias_nat10
xm2_45 m2n44 vz m2n45 vss lahtik_bias_nat10
xm2_46 m2n45 vz m2n46 vss lahtik_bias_nat10
xm2_47 m2n46 vz m2n47 vss lahtik_bias_nat10
xm2_48 m2n47 vz m2n48 vss lahtik_bias_nat10
xm2_49 m2n48 vz m2n49 vss lahtik_bias_nat10
xm2_50 m2n49 vz m2n50 vss lahtik_bias_nat10
xm2_51 m2n50 vz m2n51 vss lahtik_bias_nat10
xm2_52 m2n51 vz m2n52 vss lahtik_bias_nat10
xm2_53 m2n52 vz m2n53 vss lahtik_bias_nat10
xm2_54 m2n53 vz m2n54 vss lahtik_bias_nat10
xm2_55 m2n54 vz m2n55 vss lahtik_bias_nat10
xm2_56 m2n55 vz m2n56 vss lahtik_bias_nat10
xm2_57 m2n56 vz m2n57 vss lahtik_bias_nat10
xm2_58 m2n57 vz m2n58 vss lahtik_bias_nat10
xm2_59 m2n58 vz x vss lahtik_bias_nat10
* M1: 140 segments (W/L = 0.84/126), triode: carries I2 + I4; with M2 it sets i_f1/i_x and vz = 0.388 V (tt)
xm1_1 x vz m1n1 vss lahtik_bias_nat10
xm1_2 m1n1 vz m1n2 vss lahtik_bias_nat10
xm1_3 m1n2 vz m1n3 vss lahtik_bias_nat10
xm1_4 m1n3 vz m1n4 vss lahtik_bias_nat10
xm1_5 m1n4 vz m1n5 vss lahtik_bias_nat10
xm1_6 m1n5 vz m1n6 vss lahtik_bias_nat10
xm1_7 m1n6 vz m1n7 vss lahtik_bias_nat10
xm1_8 m1n7 vz m1n8 vss lahtik_bias_nat10
xm1_9 m1n8 vz m1n9 vss lahtik_bias_nat10
xm1_10 m1n9 vz m1n10 vss lahtik_bias_nat10
xm1_11 m1n10 vz m1n11 vss lahtik_bias_nat10
xm1_12 m1n11 vz m1n12 vss lahtik_bias_nat10
xm1_13 m1n12 vz m1n13 vss lahtik_bias_nat10
xm1_14 m1n13 vz s vss lahtik_bias_nat10
* Msw: power-down switch of the native branch, W=2 L=0.5: on-resistance drop under 0.1 mV at 30 nA
xmsw s en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- start-up (T5): a kick that lasts until a copy current shows the loop at its operating point
* Mpd: 1.5/20 copy of vbp into the flag dt, I4/8 (about 2 nA at tt): the PMOS side of the loop
xmpd dt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.44 as=0.44 pd=3.58 ps=3.58
* Mnd: 2.5/20 copy of M3 (about I3 = I4/2), the NMOS side: at the operating point it sinks about four
* times Mpd's current, so dt sits at a few mV; while g3 lags the PMOS side (dead loop, or vbp just
* kicked down) Mpd wins and dt stays high
xmnd dt g3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.73 as=0.73 pd=6.08 ps=6.08
* latch: once dt has fallen, Mlat holds it (a later lag of g3 cannot restart the kick); en low clears it
xilp dtb dt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiln dtb dt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmlat dt dtb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* dt high at en's rise (clamp) and at power-up: 100 um^2 of PMOS gate to vdd carries dt up with the supply
xcdt dt en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcdc vdd dt vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Mkh: the kick, W=1 L=20 with its gate at dt: about 0.24 uA at ss, 0 C, 1.5 V, so 15 pF of copy gates
* on vbp come down in about 30 us; L=20 bounds it at ff, 1.95 V (W=0.42 L=20 gives NaN at zero bias in
* the kit's model, B13). Mks: series switch, opens the kick in power-down.
xmkh vbp dt ks vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmks ks en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Mbo: short PMOS copy (W/L 2.5, about 8x Mp3) pushing the PMOS side's current into g3 through Msb
* while dt is high: g3 (about 3 pF of M3, M4, Mn2, Mnd gate) is otherwise charged by I3 alone, which
* took 150 us at ss (B12)
xmbo bo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsb bo dt g3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- power-down clamps (minimum-size: they only hold nodes). Each low-Vt cascode is left with
* V_DS = 0 (an lvt device at V_GS = 0 leaks nA at ff, 70 C): cy and c3 go to vss with y and g3, d4 to
* vdd with vbp.
xcp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcz vz enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcy y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcg g3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xccy cy enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcc3 c3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcd4 d4 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lahtik_bias
