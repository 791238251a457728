* lahtik_bias: zero-Vt self-biased current source (SBCS) of the Lahtik sleep clock.
* After Camacho-Galeano et al. (self-cascode reference) with the native-device level shift of the
* mobility-compensated oscillator paper (Fig. 4). All natives share one gate, vz.
*   M1 (native, triode) from s to x and M2 (native, saturated) from x to y: a self-cascode. M1
*   carries I2 + I4, M2 carries I2. With one gate the two inversion levels are tied by the sizes:
*   i_f1 = i_x*(1 + (I1/I2)*(N1/N2)), i_x = i_f2 = i_r1, so a PTAT V_x fixes i_x and the current
*   I2 = I_SH*S2*i_x goes as mu*Cox*phi_t^2 (the native's specific current).
*   M3 (diode) and M4 (source at x), standard NMOS in weak inversion, make
*   V_x = phi_t*ln(J*K0) in deep weak inversion, J = I3/I4 = 1/2, K0 = S4/S3 = 13.
*   Mn1 (standard-Vt diode, fed by Mn2, a copy of M3) sets y = vz + V_GS(Mn1), about 0.45 V above
*   the gate, so M2 saturates (a native's plain diode connection would not ensure it).
*   Mp0, the PMOS diode, carries I4 and gives vbp; a 12/20 copy at vbp carries the unit current I_u.
* Start-up: Mk, an NMOS diode from vbp into y. In the zero-current state vbp is at vdd and y near
*   vss, so Mk pulls vbp down and charges y; once the loop runs, y (about 0.95 V) sits above
*   vbp - V_T(Mk) and Mk is off.
* Power-down (en low): the native branch is opened by the series switch Msw (a native at V_GS = 0
*   conducts) and Mk's by Mks; vz, y, g3 and the cascode nodes cy, c3 are pulled to vss, vbp and
*   d4 to vdd; x and s are held through the natives (V_GS = 0) from y, so nothing floats.
* Natives: the kit bins nfet_03v3_nvt only to L = 0.908 um, so M1 and M2 are series stacks of the
*   same W=0.42 L=0.9 segment as the VCCS's M16 (ten a group below), so vz tracks M16's inversion.
* Ports: vdd vss en vz vbp

* ten native segments in series, one gate: W=0.42, L_total = 9 um
.subckt lahtik_bias_nat10 d g s b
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
.ends lahtik_bias_nat10

.subckt lahtik_bias vdd vss en vz vbp
* en inverter (en is a full-swing CMOS input: a plain inverter, leakage only)
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- PMOS mirror, all L=20 (matching and output resistance), sources at vdd
* Mp0: diode, 12/20 (240 um^2) like every unit copy, so a unit copy carries I4 = I_u
xmp0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
* Mpy: 9/8 copy (13.5/20) feeding y with I2 + the level-shift current I4/4, through the cascode Mcy
* (was 1:1 with I4/8 in Mn2; grown by the 2 nA that Mn2 gained, so I2 and the operating point stay)
xmpy cy vbp vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=20 ad=3.9 as=3.9 pd=27.58 ps=27.58
* Mp3: half copy (6/20, 120 um^2) feeding the diode M3 through the cascode Mc3: I3 = I4/2, J = 1/2
xmp3 c3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Cascodes: low-Vt PMOS with their gates at vbp itself (no bias branch): the copy's V_SD is then
* V_SG(std copy) - V_SG(lvt cascode), about 0.55 V at tt, so the copies' currents stop following
* vdd - y and vdd - g3. W/L = 4 (Mcy) and 2 (Mc3) keep them in deep weak inversion (small V_SG, headroom
* for y at 1.5 V, ss); their matching does not matter (they pass the current, they do not set it).
xmcy y vbp cy vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc3 g3 vbp c3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- PTAT pair, weak inversion: V_x = V_S4 - V_S3 = phi_t*ln(J*K0) = phi_t*ln(6.5), 48 mV ideal
* at 27 C; M3 is not deep in weak inversion, so x sits higher (about 70 mV measured at tt)
* M3: diode, W=2 L=8 (16 um^2), weak inversion at 8 nA
xm3 g3 g3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M4: 13x M3's W/L (K0 = 13, trimmed so that I_u = 16 nA, vz = 0.5 V at tt), source at x, drain at
* the PMOS diode through the cascode Mc4
xm4 d4 g3 x vss sky130_fd_pr__nfet_01v8 w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58
* Mc4: cascode of M4, low-Vt NMOS, gate at vz (a gate: no DC load on vz), W=16 L=0.5 (deep weak
* inversion): holds M4's drain near vz - 0.3 V while vbp follows vdd. Without it M4's current rose
* 5.6 % over 0.5 V of V_DS (kit model, tt, L=8 and L=16 alike), and I_u with it.
xmc4 vbp vz d4 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* --- level shift: Mn1 diode from y to vz, fed by Mn2 (copy of M3 at 1/2: about 4 nA)
* Mn1: W=4 L=2, weak inversion at 4 nA: y = vz + about 0.48 V, low enough for Mpy and its cascode
* at 1.5 V (ss) and high enough that the start-up diode Mk is off at ff (W=8 L=1 left 0.64 nA in
* Mk at ff, 70 C); M2 keeps about 0.8 V of V_DS
xmn1 y y vz vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Mn2: W=1 L=8 (M3's L, half its W). Mn2 is the only pull-down of vz (about 1.5 pF of native gate
* with M16): the start-up diode charges vz to about 0.65 V (tt) while the loop is still dead, and
* at W=0.5 (2 nA) vz came down so slowly that the reference overshot by 15 % and settled with a
* 55 us tail in the oscillator (docs/failures_bias_settling.md, S1); at 4 nA it lands without overshoot
xmn2 vz g3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- native self-cascode, gate vz
* M2: 400 segments (W/L = 0.42/360), saturated: carries I2 (about 14 nA); with M1 below it sets the
* ratio i_f1/i_x near 1.5 (hand estimate), so V_x of tens of mV fixes the inversion level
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
xm2_40 m2n39 vz x vss lahtik_bias_nat10
* M1: 90 segments (W/L = 0.42/81), triode: carries I2 + I4; N1/N2 sets i_f1/i_x = 1.5 and vz about 0.5 V
xm1_1 x vz m1n1 vss lahtik_bias_nat10
xm1_2 m1n1 vz m1n2 vss lahtik_bias_nat10
xm1_3 m1n2 vz m1n3 vss lahtik_bias_nat10
xm1_4 m1n3 vz m1n4 vss lahtik_bias_nat10
xm1_5 m1n4 vz m1n5 vss lahtik_bias_nat10
xm1_6 m1n5 vz m1n6 vss lahtik_bias_nat10
xm1_7 m1n6 vz m1n7 vss lahtik_bias_nat10
xm1_8 m1n7 vz m1n8 vss lahtik_bias_nat10
xm1_9 m1n8 vz s vss lahtik_bias_nat10
* Msw: power-down switch of the native branch, W=2 L=0.5: on-resistance drop under 0.1 mV at 30 nA
xmsw s en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- start-up: an NMOS diode from vbp into y, on only while y < vbp - V_T(Mk) (dead state)
* Mk: nfet_01v8_lvt W=4 L=0.5 (low V_T, strong): in the zero-current state (vbp at vdd, y near vss) it pulls vbp down and charges y,
* so the mirror and the natives turn on together; the kick is bounded by what M2 and Mn1 take at
* y, so vz cannot overshoot. Running: y (about 0.95 V) sits above vbp - V_T, with body effect
* (source at y), and Mk is off.
xmk vbp vbp ks vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Mks: series switch, opens Mk's branch in power-down
xmks ks en y vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- power-down clamps (minimum-size: they only hold nodes). y must be low when en rises, since
* the start-up diode Mk acts only while y is below vbp - V_T (a y clamped to vdd stalled the
* enable start at ss: docs/failures.md). Each low-Vt cascode is left with V_DS = 0 (an lvt device
* at V_GS = 0 leaks nA at ff, 70 C): cy and c3 go to vss with y and g3, d4 to vdd with vbp.
xcp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcz vz enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcy y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcg g3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xccy cy enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcc3 c3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcd4 d4 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lahtik_bias
