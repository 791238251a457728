Lahtik cap_cv: C-V flatness of the timing capacitor over the swing of vc (design review R1), and the off-switch leakage
* lahtik_cap at code 32; vc is ramped from 0 to 0.6 V in 60 us (1e4 V/s), so C = i/(dv/dt), at
* vdd = 1.5 V and 1.95 V, at the corner's process and temperature. benches/cap_cv.py prints C and
* (1/C)*dC/dV_SG at the edges of the window (vc = 0.07 V and 0.22 V: the bottom of the swing that
* lahtik_vccs holds at every corner, and the top that the capacitor's knee allows at 1.5 V, ss, 0 C,
* overshoot included; second review, case 4), and the relative change of C between the two
* supplies at mid-window (a term of the supply row).
* Two more runs hold vc at 0.15 V at vdd = 1.95 V, with code 0 (all 63 units off, their switches
* with V_DS = vdd - vc) and code 63 (every tie off with vdd - vc across it): the DC current into vc
* is the leakage of the switches and ties (limit 0.1 nA at ff, 70 C). These two runs set
* gmin = 1e-15: the default 1e-12 S across every junction adds about 1.8 pA a device at 1.8 V, a
* numerical floor of the simulator (0.37 nA for the first cut's 205 cells at any corner), not leakage.
.include trim_code.inc
.param hold=0
vsup vdd 0 {vdd}
vc vc 0 pwl(0 {0.15*hold} 60u {0.6-0.45*hold})
xcap vdd 0 vc trim0 trim1 trim2 trim3 trim4 trim5 lahtik_cap
* .save card, not a control save: alterparam and reset re-read the deck and drop a control save
.save v(vc) i(vc)
.control
set num_threads=1
set filetype=binary
alterparam vdd=1.5
reset
tran 0.05u 60u
write cap_cv_1v50.raw
alterparam vdd=1.95
reset
tran 0.05u 60u
write cap_cv_1v95.raw
alterparam hold=1
alterparam code=0
reset
option gmin=1e-15
tran 0.05u 60u
write cap_leak_0.raw
alterparam code=63
reset
option gmin=1e-15
tran 0.05u 60u
write cap_leak_63.raw
.endc
.end
