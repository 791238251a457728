* lahtik_cap: the timing capacitor and its 6-bit binary trim.
* One unit cell everywhere: a pfet_01v8_lvt gate (W=3 L=1, about 23 fF at V_SG 1.3-1.9 V) whose
* gate is joined to the timing node vc by its own NMOS switch (W=0.42 L=1) and tied to vdd by its
* own PMOS (pfet_01v8_hvt W=0.42 L=1) when off. An on switch adds its channel (about 4.8 fF, gate at vdd) to vc, so every unit
* carries its switch: C(code) = (112 + code)*C_cell exactly (a group with one switch gave steps that
* were not binary: docs/failures.md).
* C0 = 112 cells with their switches on (gate at vdd). Drawn, vc's own wiring adds about 0.35 pF at
* every code and each cell about 2.7 fF (lahtik_cap's configuration, cap_c: 3.716 pF at code 0 and
* 5.635 pF at code 63 extracted, against 3.191 and 4.961 pF here), so the first step is 0.82 % of C
* and the span 1.516 as drawn (on this schematic alone 1/113 = 0.88 % and 1.555); the comparator's
* delays, a fixed part of T, take the first step in frequency to about 0.6 % (limit 0.8 %: trim_step).
* C0 sets where the range sits: 112 cells let the drawn whole, with the top's wiring, cover ss's
* fastest code at minus three mismatch sigma while ff's slowest code still covers its plus three
* sigma (design failures 52, 54).
* Code 0 is the fastest.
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
* Drawn (layout/lahtik_layout.tcl): every cell is self-contained, its gate node its own, so that
* no group's wiring grows with the array (a track a group across the array gave bit 0 about 30 fF
* of wiring on a 27.5 fF cell: docs/failures.md). The schematic says the same: one subcircuit a
* cell kind, with m= for the count. The devices, their sizes and their nets within a cell are
* those of the second cut (which joined each group's gates into one node; a node at one potential
* through equal switches, so the capacitance seen at vc is the same). The ring of dummy cells
* and each C0 cell's tied-off dummy tie are not in the schematic: every terminal of a dummy is at
* a rail (netgen drops such devices), none touches vc, so the capacitance at vc moves by 0 F.
* m= copies share one mismatch draw, as the second cut's m= did. Each device inside a cell
* carries m=1: ngspice multiplies an instance's m= into the devices of its subcircuit only where
* they have an m of their own (without it, m=142 gave one cell).
* Ports: vdd vss vc trim0 trim1 trim2 trim3 trim4 trim5
* a C0 cell: capacitor and its switch, always on (gate at vdd)
.subckt lahtik_cap_c0 vdd vss vc
xc vdd g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xsn vc vdd g vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
.ends lahtik_cap_c0
* a trim unit: capacitor, its switch on trim bit t, and its tie to vdd while the switch is off
.subckt lahtik_cap_unit vdd vss vc t
xc vdd g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
xsn vc t g vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
xsp g t vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
.ends lahtik_cap_unit
.subckt lahtik_cap vdd vss vc trim0 trim1 trim2 trim3 trim4 trim5
* C0: 112 cells, switches always on, no ties (never off)
xc0 vdd vss vc lahtik_cap_c0 m=112
* trim bit k: 2^k unit cells
xu0 vdd vss vc trim0 lahtik_cap_unit m=1
xu1 vdd vss vc trim1 lahtik_cap_unit m=2
xu2 vdd vss vc trim2 lahtik_cap_unit m=4
xu3 vdd vss vc trim3 lahtik_cap_unit m=8
xu4 vdd vss vc trim4 lahtik_cap_unit m=16
xu5 vdd vss vc trim5 lahtik_cap_unit m=32
.ends lahtik_cap
