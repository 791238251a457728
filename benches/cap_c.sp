Lahtik cap_c: lahtik_cap alone, its capacitance at vc at code 0 and at code 63
* The drawn leaf's own row (signoff simulates its extracted netlist). Two copies of the leaf, one
* at code 0 (trim0-5 low) and one at code 63 (trim0-5 at vdd), each with vc held at 0.15 V (the
* middle of vc's window, 0.083-0.219 V) by a source carrying a 1 V AC signal at 10 kHz (a third of
* the clock, well under any pole of the switches): C = |Im(i)|/(2 pi f). Prints cap_c.c0_pf,
* cap_c.c63_pf and cap_c.span (C63/C0, 205/142 = 1.444 by the count of cells).
vsup vdd 0 {vdd}
vb0 vc0 0 dc 0.15 ac 1
vb63 vc63 0 dc 0.15 ac 1
x0 vdd 0 vc0 0 0 0 0 0 0 lahtik_cap
x63 vdd 0 vc63 vdd vdd vdd vdd vdd vdd lahtik_cap
.control
set num_threads=1
ac lin 1 10k 10k
let c0_pf = abs(imag(i(vb0)))/(2*pi*10e3)*1e12
let c63_pf = abs(imag(i(vb63)))/(2*pi*10e3)*1e12
let span = c63_pf/c0_pf
print c0_pf c63_pf span
.endc
.end
