* The first cut's lahtik_vccs (commit 5257b37), renamed lahtik_vccs_fc: the reference of the g16_temp bench,
* which splits the first cut's temperature drift into its terms. Not a cell of the product.
* lahtik_vccs: turns the capacitor voltage vc into the current Ic that the Schmitt trigger compares
* (the paper's M13 and M16). vc drives only the gate of the native follower M13 (weak inversion,
* V_GS under 0.1 V, so vc can sit at 0.1-0.3 V with M13 saturated); M16, a native stack with its
* gate at vz and its source at vss, is the triode resistor that sets Ic from node s. M13's drain
* is the pin ic: Ic is sunk straight from the comparator's input, which sources the reference
* I2 + out*I1 (the paper's M14/M15 mirror is left out: at nA its diode node lagged vc by about
* 6 us; docs/failures.md).
* The swing of vc between the thresholds Ic = I2 and Ic = I1 + I2 is
*   V_h = I1/g_m16 + n*phi_t*ln((I1+I2)/I2)      (second term: M13's V_GS in weak inversion)
* and both terms go as phi_t when I1 goes as mu*phi_t^2 and g_m16 as mu*phi_t.
* Power-down (en low): M16's branch is opened by a standard-Vt switch and s is pulled to vss
* (the comparator pulls ic to vss); nothing floats and no native branch conducts.
* Natives: the kit bins nfet_03v3_nvt only to L = 0.908 um, so every long native is a series stack
* of equal W=0.42 L=0.9 segments with one gate (ten a group below).

* ten native segments in series, one gate: W=0.42, L_total = 9 um
.subckt lahtik_vccs_fc_nat10 d g s b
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
.ends lahtik_vccs_fc_nat10

* Ports: vdd vss en vc vz ic
.subckt lahtik_vccs_fc vdd vss en vc vz ic
* M13: native follower, 4 segments (W/L = 0.42/3.6): weak inversion at Ic = 16-32 nA with V_GS
* 20-100 mV (tt), so s sits that far below vc and M16 stays inside its pinch-off; its drain is ic
* (about one NMOS V_GS, 0.4-0.65 V), so V_DS stays above 0.1 V over vc's swing
xm13a ic vc m13a vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm13b m13a vc m13b vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm13c m13b vc m13c vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm13d m13c vc s vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
* M16: 200 segments (W/L = 0.42/180), gate vz, source at vss through the switch: at vz = 0.5 V it
* passes Ic = 16 nA at s = 0.08 V and 32 nA at s = 0.2 V (tt), inside its pinch-off (about 0.3 V)
xm16a s vz m16a vss lahtik_vccs_fc_nat10
xm16b m16a vz m16b vss lahtik_vccs_fc_nat10
xm16c m16b vz m16c vss lahtik_vccs_fc_nat10
xm16d m16c vz m16d vss lahtik_vccs_fc_nat10
xm16e m16d vz m16e vss lahtik_vccs_fc_nat10
xm16f m16e vz m16f vss lahtik_vccs_fc_nat10
xm16g m16f vz m16g vss lahtik_vccs_fc_nat10
xm16h m16g vz m16h vss lahtik_vccs_fc_nat10
xm16i m16h vz m16i vss lahtik_vccs_fc_nat10
xm16j m16i vz m16j vss lahtik_vccs_fc_nat10
xm16k m16j vz m16k vss lahtik_vccs_fc_nat10
xm16l m16k vz m16l vss lahtik_vccs_fc_nat10
xm16m m16l vz m16m vss lahtik_vccs_fc_nat10
xm16n m16m vz m16n vss lahtik_vccs_fc_nat10
xm16o m16n vz m16o vss lahtik_vccs_fc_nat10
xm16p m16o vz m16p vss lahtik_vccs_fc_nat10
xm16q m16p vz m16q vss lahtik_vccs_fc_nat10
xm16r m16q vz m16r vss lahtik_vccs_fc_nat10
xm16s m16r vz m16s vss lahtik_vccs_fc_nat10
xm16t m16s vz sw vss lahtik_vccs_fc_nat10
* power-down switch in M16's branch: W=2 L=0.5, on-resistance < 0.1 % of M16's
xsw sw en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* en inverter (static input: leakage only)
xip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power-down clamp: s to vss
xps s enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lahtik_vccs_fc
