* lahtik_cap: the timing capacitor and its 6-bit binary trim.
* One unit cell everywhere: a pfet_01v8_lvt gate (W=3 L=1, about 23 fF at V_SG 1.3-1.9 V) whose
* gate is joined to the timing node vc by its own NMOS switch (W=0.42 L=1) and tied to vdd by its
* own PMOS (pfet_01v8_hvt W=0.42 L=1) when off. An on switch adds its channel (about 4.8 fF, gate at vdd) to vc, so every unit
* carries its switch: C(code) = (142 + code)*C_cell exactly (a group with one switch gave steps that
* were not binary: docs/failures.md).
* C0 = 142 cells with their switches on (gate at vdd), so the first step C_cell/(143 C_cell) is
* 1/143 = 0.70 % (limit 0.8 %) and the span (142+63)/142 = 1.444 (design review, second
* round, case 2). Code 0 is the fastest.
* Window (design review, round 2, case 4): vc swings about 0.07-0.20 V (lahtik_vccs holds the
* bottom near 0.07-0.09 V at every corner and temperature; V_h about 0.1 V); source, drain and bulk
* of every capacitor at vdd, so at 1.5 V, ss, 0 C its channel stays in strong inversion (|Vt| about
* 0.78 V) up to the top of the swing (cap_cv prints the flatness there). The trim cells track C0
* over voltage, temperature and process.
* The unit is 3/1 (the first cut's was 1.94/1), about 27.5 fF with its switch, so that C at the
* typical code (about 30 at tt) is about 4.8 pF for V_h = 0.11 V: T about 30.5 us at I_u = 16 nA
* with the first cut's comparator delays (docs/notes/vccs_cap.md).
* m= inside one group: a gate capacitor in strong inversion hardly moves with the Vt draw that m=
* shares, and the binary weights are exact by construction.
* Leakage into vc (limit 0.1 nA at ff, 70 C): an on cell's tie is off with vdd - vc across it.
* At 1.95 V a pfet_01v8 tie leaked 0.8 pA (L=1) or 0.2 pA (L=4) at ff, 70 C, but 1.2 and 2.6 pA at
* ss, 0 C (kit model, gmin 1e-15), so 205 ties gave up to 0.53 nA; the pfet_01v8_hvt tie leaks
* 0.65-0.8 pA at every corner. The C0 cells, never off, have no tie (a C0 cell is short of one
* tie's drain junction, about 0.4 % of a cell: C0 moves, the binary weights do not), so at most
* the 63 units' ties leak (code 63). An off unit's switch (L=1, V_GS = 0) leaks about 0.05 pA.
* cap_cv prints the total at code 0 and code 63.
* Ports: vdd vss vc trim0 trim1 trim2 trim3 trim4 trim5
.subckt lahtik_cap vdd vss vc trim0 trim1 trim2 trim3 trim4 trim5
* C0: 142 cells, switches always on, no ties (never off)
xc0 vdd g0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 m=142 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsn0 vc vdd g0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=142 ad=0.12 as=0.12 pd=1.42 ps=1.42
* trim bit 0: 1 cell(s)
xcu0 vdd gu0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsnu0 vc trim0 gu0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspu0 gu0 trim0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* trim bit 1: 2 cell(s)
xcu1 vdd gu1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsnu1 vc trim1 gu1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspu1 gu1 trim1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* trim bit 2: 4 cell(s)
xcu2 vdd gu2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsnu2 vc trim2 gu2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspu2 gu2 trim2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* trim bit 3: 8 cell(s)
xcu3 vdd gu3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsnu3 vc trim3 gu3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspu3 gu3 trim3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* trim bit 4: 16 cell(s)
xcu4 vdd gu4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 m=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsnu4 vc trim4 gu4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspu4 gu4 trim4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
* trim bit 5: 32 cell(s)
xcu5 vdd gu5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 m=32 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsnu5 vc trim5 gu5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspu5 gu5 trim5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lahtik_cap
