* lahtik_vccs: turns the capacitor voltage vc into the current Ic that the Schmitt trigger compares
* (the paper's M13 and M16), and makes vg16, the gate of M16 (Revision 2, temperature).
*   Ic: vc drives only the gate of the native follower M13; M16, a native stack in triode from s to b,
*   sets Ic = g16*(s - b); M13's drain is the pin ic (Ic is sunk from the comparator's input).
*   The swing of vc between the thresholds Ic = I2 and Ic = I1 + I2 is
*     V_h = I1/g16 + [V_GS13(I1+I2) - V_GS13(I2)]        (second term: n*phi_t*ln 2, M13 weak)
*   Level: b is held by a flipped follower whose native Mf is a replica of M13 (same segments), gate
*   at vss, at a fixed current I_f = I_u/2: b = -V_GS,f(I_f). So the bottom of the swing is
*     vc_lo = I2/g16 + V_GS13(I2) - V_GS,f(I_u/2) = I2/g16 + n*phi_t*ln 2
*   and the native's threshold (corner, temperature) cancels from the level of vc (design review,
*   round 2, T7); what is left is PTAT and set by a current ratio.
*   vg16: an OTA follower whose input pair is a standard NMOS (gate vz) and an lvt NMOS (gate and
*   drain vgx), equal size and current: vgx = vz - [V_GS,std - V_GS,lvt] (about 0.10 V, falling
*   about 0.2 mV/K: the pair's own threshold difference, not PTAT). A native follower Mg, a
*   replica of Mf at the same current, lifts it by b: vg16 = vgx - V_GS,g = vgx + b (+ the body
*   effect of Mg, a fixed offset), so M16's overdrive vg16 - b - V_th is vz - V_th (the reference's
*   inversion level) minus a non-PTAT shift: M16 sits nearer the native's zero-TC point, which
*   cancels most of mu*phi_t's fall with temperature (docs/notes/vccs_cap.md).
* Power-down (en low): vbp is at vdd, so every copy is off; td, vgx, vg16, d, b and s are pulled to
* vss, Mg's drain is opened by a standard switch; no native branch conducts and nothing floats.
* Natives: the kit bins nfet_03v3_nvt only to L = 0.908 um: long natives are series stacks of equal
* L = 0.9 segments with one gate. M16 uses the W = 0.84 segment of the reference's M1/M2, so its
* threshold follows vz across process and its beta spreads as the reference's (I_u/g16, and V_h, stay
* put over process; the W = 0.42 segment's beta moved 1.40x from ss to ff, the W = 0.84 one's 1.17x:
* f_split, docs/notes/vccs_cap.md, section 9); M13, Mf and Mg use one wider segment (W = 6), so that
* V_GS,f stays below zero (b above vss) at ss, 0 C.

* ten W=0.84 L=0.9 native segments in series, one gate (M16)
.subckt lahtik_vccs_nat10 d g s b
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
.ends lahtik_vccs_nat10

* two parallel strings of eight W=6 L=0.9 native segments, one gate: W/L = 12/7.2 = 6/3.6 (M13 and its
* replicas Mf, Mg); 86 um^2 each, so Mf against Mg (the offset of vg16 - b) is about 1 mV
.subckt lahtik_vccs_nat4 d g s b
xsa1 d g a1 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsa2 a1 g a2 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsa3 a2 g a3 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsa4 a3 g a4 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsa5 a4 g a5 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsa6 a5 g a6 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsa7 a6 g a7 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsa8 a7 g s b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsb1 d g b1 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsb2 b1 g b2 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsb3 b2 g b3 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsb4 b3 g b4 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsb5 b4 g b5 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsb6 b5 g b6 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsb7 b6 g b7 b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsb8 b7 g s b sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends lahtik_vccs_nat4

* Ports: vdd vss en vbp vc vz ic vg16
.subckt lahtik_vccs vdd vss en vbp vc vz ic vg16
* en inverter (static input: leakage only)
xip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- Ic path
* M13: native follower (W/L = 12/7.2 = 1.7, two strings of eight W=6 L=0.9 segments): weak inversion at Ic = 16-32 nA, so its
* V_GS term in V_h is n*phi_t*ln 2 (about 24 mV); the level term cancels against Mf
xm13 ic vc s vss lahtik_vccs_nat4
* M16: one string of 170 W=0.84 L=0.9 segments (17 groups of ten; W/L = 0.84/153), gate vg16, from
* s to b: g16 258 nS at tt (27 C, 1.8 V; f_split, schematic), V_DS 0.06-0.13 V against a pinch-off
* near 0.3 V. The length sets V_h and, with lahtik_cap's C0, the untrimmed frequency between ss's
* code 0 and ff's code 63 (trim_range, 27 C, 1.8 V, every leaf drawn; design failures 51, 52): with
* C0 = 112 cells, 170 segments leave ff's code 63 at mean + 3 sigma 32.61 kHz on the leaves (40
* samples, `signoff sim signoff/lahtik.toml trim_range --corner ff_70c_1v95 --samples 40`,
* 2026-12-26) and, on the drawn whole with the top's wiring, ss's code 0 at mean - 3 sigma 33.27 kHz
* and ff's code 63 at mean + 3 sigma 32.32 kHz (16 samples each, osc_drawn_range, same day); the
* drawn whole trims within 0.5 % at tt, ss and ff (drawn_freq_after_trim). 143 um^2 of gate:
* sigma of V_th about 0.9 mV (the kit's width factor 1.76 at W = 0.84 against 2.18 at 0.42); g16
* moves about 0.5 % a mV of its gate (vh_mismatch)
xm16a1 s vg16 m16a1 vss lahtik_vccs_nat10
xm16a2 m16a1 vg16 m16a2 vss lahtik_vccs_nat10
xm16a3 m16a2 vg16 m16a3 vss lahtik_vccs_nat10
xm16a4 m16a3 vg16 m16a4 vss lahtik_vccs_nat10
xm16a5 m16a4 vg16 m16a5 vss lahtik_vccs_nat10
xm16a6 m16a5 vg16 m16a6 vss lahtik_vccs_nat10
xm16a7 m16a6 vg16 m16a7 vss lahtik_vccs_nat10
xm16a8 m16a7 vg16 m16a8 vss lahtik_vccs_nat10
xm16a9 m16a8 vg16 m16a9 vss lahtik_vccs_nat10
xm16a10 m16a9 vg16 m16a10 vss lahtik_vccs_nat10
xm16a11 m16a10 vg16 m16a11 vss lahtik_vccs_nat10
xm16a12 m16a11 vg16 m16a12 vss lahtik_vccs_nat10
xm16a13 m16a12 vg16 m16a13 vss lahtik_vccs_nat10
xm16a14 m16a13 vg16 m16a14 vss lahtik_vccs_nat10
xm16a15 m16a14 vg16 m16a15 vss lahtik_vccs_nat10
xm16a16 m16a15 vg16 m16a16 vss lahtik_vccs_nat10
xm16a17 m16a16 vg16 b vss lahtik_vccs_nat10
* --- level of the swing: flipped follower at b
* If: I_u/4 (3/20 copy of vbp), lvt cascode with its gate at vbp (no bias branch; V_SD of the copy
* about 0.5 V), so I_f and with it b do not follow vdd. I_f = I2/4 sets the bottom of the swing at
* I2/g16 + n*phi_t*ln 4 (about 0.09 V, above the sink's 0.08 V at ff)
xif fc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xifc d vbp fc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Mf: replica of M13 (same segments), gate vss, source b: b = -V_GS,f(I_u/4), about 0.09 V (ss, 0 C)
* to 0.2 V (ff, 70 C)
xmf d vss b vss lahtik_vccs_nat4
* Ms: sinks Ic + I_f at b, gate d: lvt W=4 L=8, in triode with V_DS = b; its 0.26 pF of gate is the
* dominant pole of the loop (unity gain near 0.1 MHz, the pole at b is some 100 times higher)
xms b d vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- vg16
* tail bias: 3/20 copy of vbp (I_u/4) into the diode td (2/8); the tail and Mg's sink are copies of td
xpt td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtd td td vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtt p td vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair, I_u/8 each, weak inversion: Ma standard (gate vz) W=32 L=8, Mb lvt (gate and drain vgx)
* W=8 L=8: shift = dV_th(std - lvt) - n*phi_t*ln 4, about 0.06 V falling 0.4 mV/K (the pair's own
* -0.2 mV/K and the density ratio's -0.17 mV/K), the law that balances tt, ss and ff (g16_temp);
* sigma of the shift about 0.7 mV (areas 256 and 64 um^2); p sits 0.06-0.26 V above vss
xma da vz p vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmb vgx vgx p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror load (4/16 PMOS): forces I_b = I_a, so the shift is that of the pair at equal current
xla da da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb vgx da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Mg: replica of Mf, follower from vgx to vg16, sunk by I_u/20 (a 1/20 copy of td: two 1/10 in series, the
* kit's nfet_01v8 bins end below L = 32): vg16 = vgx + b + n*phi_t*ln 5 (Mg at a fifth of Mf's current) - Mg's
* body effect (source near 0.46 V against Mf's 0.1 V). A sixth left the W = 0.84 natives at their full W/L
* 1.7-2.7 % under-compensated at 70 C, a fifth 1.4-2.4 % (g16_temp, scratch); with the reference 0.8 of that
* W/L (lower inversion, lower overdrive) a fifth leaves the ramps within 2.1 % at every corner (g16_temp)
xmg gd vgx vg16 vss lahtik_vccs_nat4
xgs vg16 td gsm vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgs2 gsm td vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Mg's power-down switch (the native conducts at V_GS = 0)
xge gd en vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- power-down clamps (minimum size: they only hold nodes)
xcs s enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb b enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcd d enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xct td enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcx vgx enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcg vg16 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lahtik_vccs
