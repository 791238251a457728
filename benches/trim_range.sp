Lahtik trim_range: frequency at the slowest and the fastest trim code, before trim
* At the corner's process, 27 C, 1.8 V, one mismatch sample a run. A settling run from a guessed
* running state at code 0 (700 us, tmax 1 us: only its end state is used), whose end state starts the measured run
* (.ic, see osc_fixture.inc): code 0 (fastest) to 170 us, then code 63 (slowest) to 420 us.
* benches/trim_range.py measures whole periods over 50-170 us and 220-420 us and prints
* trim_range.f_fastest_khz and trim_range.f_slowest_khz.
.include osc_fixture.inc
* trim pins: code 0 until tchg, then 63 (tchg past the end in the settling run)
.param tchg=1
vt0 trim0 0 pwl(0 0 {tchg} 0 {tchg+0.1u} {vdd})
vt1 trim1 0 pwl(0 0 {tchg} 0 {tchg+0.1u} {vdd})
vt2 trim2 0 pwl(0 0 {tchg} 0 {tchg+0.1u} {vdd})
vt3 trim3 0 pwl(0 0 {tchg} 0 {tchg+0.1u} {vdd})
vt4 trim4 0 pwl(0 0 {tchg} 0 {tchg+0.1u} {vdd})
vt5 trim5 0 pwl(0 0 {tchg} 0 {tchg+0.1u} {vdd})
* .save card, not a control save: alterparam and reset re-read the deck and drop a control save
.save v(clk) v(xosc.vc) i(vsup) i(vprobe) v(vdd) v(xosc.vbp) v(xosc.vz) v(xosc.xbias.y) v(xosc.xbias.x) v(xosc.xbias.g3) v(xosc.xbias.s) v(xosc.xbias.cy) v(xosc.xbias.c3) v(xosc.xbias.d4) v(xosc.xcmst.vbc) v(xosc.xcmst.ncb) v(xosc.xsteer.g)
.control
set num_threads=1
set filetype=binary
set tstart = 700u
* a guessed running state (the end of start-ups at the three process corners, 27 C, 1.8 V, with
* vz and the current taken at the high end, so the loop settles from above): R7 still holds, since
* every measured run starts from the end of this settling run and is checked
alterparam en0 = 1
alterparam icd_vbp = 0.97
alterparam ic_vz = 0.58
alterparam ic_y = 1.07
alterparam ic_x = 0.07
alterparam ic_g3 = 0.47
alterparam icd_cy = 0.55
alterparam icd_c3 = 0.57
alterparam ic_d4 = 0.25
alterparam icd_vbc = 0.88
alterparam ic_ncb = 0.47
alterparam ic_g = 0.47
reset
* settling run from that state: its end state is every later run's .ic (R7)
tran 0.1u $tstart 0 1u
write trim_range_start.raw
let n = length(time) - 1
let e = v(xosc.vz)[n]
set e = "$&e"
alterparam ic_vz = $e
let e = v(xosc.xbias.y)[n]
set e = "$&e"
alterparam ic_y = $e
let e = v(xosc.xbias.x)[n]
set e = "$&e"
alterparam ic_x = $e
let e = v(xosc.xbias.g3)[n]
set e = "$&e"
alterparam ic_g3 = $e
let e = v(xosc.xbias.s)[n]
set e = "$&e"
alterparam ic_s = $e
let e = v(xosc.xbias.d4)[n]
set e = "$&e"
alterparam ic_d4 = $e
let e = v(xosc.xcmst.ncb)[n]
set e = "$&e"
alterparam ic_ncb = $e
let e = v(xosc.xsteer.g)[n]
set e = "$&e"
alterparam ic_g = $e
let e = v(vdd)[n] - v(xosc.vbp)[n]
set e = "$&e"
alterparam icd_vbp = $e
let e = v(vdd)[n] - v(xosc.xbias.cy)[n]
set e = "$&e"
alterparam icd_cy = $e
let e = v(vdd)[n] - v(xosc.xbias.c3)[n]
set e = "$&e"
alterparam icd_c3 = $e
let e = v(vdd)[n] - v(xosc.xcmst.vbc)[n]
set e = "$&e"
alterparam icd_vbc = $e
alterparam en0 = 1
alterparam tchg = 170u
reset
tran 0.1u 420u
write trim_range.raw
.endc
.end
