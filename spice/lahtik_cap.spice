* lahtik_cap: the timing capacitor and its 6-bit binary trim.
* One unit cell everywhere: a pfet_01v8_lvt gate (W=1.94 L=1, about 15 fF at V_SG 1.2-1.9 V) whose
* gate is joined to the timing node vc by its own NMOS switch (W=0.42 L=1) and tied to vdd by its
* own PMOS when off. An on switch adds its channel (about 4.8 fF, gate at vdd) to vc, so every unit
* carries its switch: C(code) = (127 + code)*C_cell exactly, about 20 fF a cell. With one switch a
* group the steps were not binary (scratch trim_step at tt: 7->8 0.11 %, 15->16 and 31->32 of the
* wrong sign; docs/failures.md).
* C0 = 127 cells with their switches on (gate at vdd), so the first step C_cell/(128 C_cell) is
* 1/128 = 0.78 % and the span (127+63)/127 = 1.496 (design review, second round, case 2).
* Code 0 is the fastest. Source, drain and bulk of every capacitor at vdd, so its channel stays
* inverted at 1.5 V, ss, 0 C (|Vt| 0.74-0.78 V, vc below 0.35 V). The trim cells track C0 over
* voltage, temperature and process.
* m= inside one group: a gate capacitor in strong inversion hardly moves with the Vt draw that m=
* shares, and the binary weights are exact by construction.
* C at the trimmed code (28, tt): about 3.1 pF; the cell size puts the period at tt, 27 C, 1.8 V
* near the geometric middle of the reach (T(0)*T(63) = T_target^2).
* Ports: vdd vss vc trim0 trim1 trim2 trim3 trim4 trim5
.subckt lahtik_cap vdd vss vc trim0 trim1 trim2 trim3 trim4 trim5
* the cell's switch: L=1 for low leakage when off at ff, 70 C (V_DS = vdd - vc), W=0.42 the least;
* on, tens of kohm against 20 fF a cell (tau well under 1 us). The tie holds an off cell's gate at
* vdd (no charge, never floating).
* C0: 127 cells, switches always on
xc0 vdd g0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.94 l=1 m=127 ad=0.563 as=0.563 pd=4.46 ps=4.46
xsn0 vc vdd g0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=127 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp0 g0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=127 ad=0.12 as=0.12 pd=1.42 ps=1.42
* trim bit 0: 1 cell(s)
xcu0 vdd gu0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.94 l=1 m=1 ad=0.563 as=0.563 pd=4.46 ps=4.46
xsnu0 vc trim0 gu0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspu0 gu0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* trim bit 1: 2 cell(s)
xcu1 vdd gu1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.94 l=1 m=2 ad=0.563 as=0.563 pd=4.46 ps=4.46
xsnu1 vc trim1 gu1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspu1 gu1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* trim bit 2: 4 cell(s)
xcu2 vdd gu2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.94 l=1 m=4 ad=0.563 as=0.563 pd=4.46 ps=4.46
xsnu2 vc trim2 gu2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspu2 gu2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* trim bit 3: 8 cell(s)
xcu3 vdd gu3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.94 l=1 m=8 ad=0.563 as=0.563 pd=4.46 ps=4.46
xsnu3 vc trim3 gu3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspu3 gu3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* trim bit 4: 16 cell(s)
xcu4 vdd gu4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.94 l=1 m=16 ad=0.563 as=0.563 pd=4.46 ps=4.46
xsnu4 vc trim4 gu4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspu4 gu4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
* trim bit 5: 32 cell(s)
xcu5 vdd gu5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.94 l=1 m=32 ad=0.563 as=0.563 pd=4.46 ps=4.46
xsnu5 vc trim5 gu5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspu5 gu5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lahtik_cap
