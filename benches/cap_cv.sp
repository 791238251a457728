Lahtik cap_cv: C-V flatness of the timing capacitor over the swing of vc (design review R1)
* lahtik_cap at code 32; vc is ramped from 0 to 0.6 V in 60 us (1e4 V/s), so C = i/(dv/dt), at
* vdd = 1.5 V and 1.95 V, at the corner's process and temperature. benches/cap_cv.py prints C and
* (1/C)*dC/dV_SG at the ends of the swing (vc = 0.05 V and 0.35 V: the lowest and highest vc that
* the oscillator reaches, overshoot included, in its first cut), and the relative change of C
* between the two supplies at mid-swing (a term of the supply row).
.include ../spice/lahtik_cap.spice
.include trim_code.inc
vsup vdd 0 {vdd}
vc vc 0 pwl(0 0 60u 0.6)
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
.endc
.end
