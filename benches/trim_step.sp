Lahtik trim_step: frequency at the codes that bound every step, in one transient
* At the corner's process, 27 C, 1.8 V. A settling run from a guessed running state at code 0 (700 us, tmax 1 us:
* only its end state is used; st = 0 holds every trim pin low and moves the schedule past the end),
* whose end state starts the measured run (.ic, see osc_fixture.inc): codes 0, 1, 2, 3, 4, 7, 8,
* 15, 16, 31, 32, 63; code 0 held 400 us (the reference settles again from the settling run's state),
* each next code 250 us (code n of the list from 150 + 250*n us). benches/trim_step.py measures
* whole periods over 200-400 us for code 0 and from 70 us after each change to the next change
* (the same schedule is written there) and prints trim_step.max_step_pct, the largest step between neighbouring codes (0-1, 1-2, 2-3, 3-4, 7-8,
* 15-16, 31-32: the first step and every binary carry). The measured run steps at most 0.02 us:
* at 0.1 us about one period in twenty came out 0.5 % short, enough to move a 180 us window's
* mean by 0.1-0.2 % (docs/failures.md, 9).
.include osc_fixture.inc
.param st=0
vt0 trim0 0 pwl(0 {vdd*0*st} {400u+1-st} {vdd*0*st} {400u+1-st+0.1u} {vdd*1*st} {650u+1-st} {vdd*1*st} {650u+1-st+0.1u} {vdd*0*st} {900u+1-st} {vdd*0*st} {900u+1-st+0.1u} {vdd*1*st} {1150u+1-st} {vdd*1*st} {1150u+1-st+0.1u} {vdd*0*st} {1400u+1-st} {vdd*0*st} {1400u+1-st+0.1u} {vdd*1*st} {1650u+1-st} {vdd*1*st} {1650u+1-st+0.1u} {vdd*0*st} {1900u+1-st} {vdd*0*st} {1900u+1-st+0.1u} {vdd*1*st} {2150u+1-st} {vdd*1*st} {2150u+1-st+0.1u} {vdd*0*st} {2400u+1-st} {vdd*0*st} {2400u+1-st+0.1u} {vdd*1*st} {2650u+1-st} {vdd*1*st} {2650u+1-st+0.1u} {vdd*0*st} {2900u+1-st} {vdd*0*st} {2900u+1-st+0.1u} {vdd*1*st})
vt1 trim1 0 pwl(0 {vdd*0*st} {650u+1-st} {vdd*0*st} {650u+1-st+0.1u} {vdd*1*st} {1150u+1-st} {vdd*1*st} {1150u+1-st+0.1u} {vdd*0*st} {1400u+1-st} {vdd*0*st} {1400u+1-st+0.1u} {vdd*1*st} {1650u+1-st} {vdd*1*st} {1650u+1-st+0.1u} {vdd*0*st} {1900u+1-st} {vdd*0*st} {1900u+1-st+0.1u} {vdd*1*st} {2150u+1-st} {vdd*1*st} {2150u+1-st+0.1u} {vdd*0*st} {2400u+1-st} {vdd*0*st} {2400u+1-st+0.1u} {vdd*1*st} {2650u+1-st} {vdd*1*st} {2650u+1-st+0.1u} {vdd*0*st} {2900u+1-st} {vdd*0*st} {2900u+1-st+0.1u} {vdd*1*st})
vt2 trim2 0 pwl(0 {vdd*0*st} {1150u+1-st} {vdd*0*st} {1150u+1-st+0.1u} {vdd*1*st} {1650u+1-st} {vdd*1*st} {1650u+1-st+0.1u} {vdd*0*st} {1900u+1-st} {vdd*0*st} {1900u+1-st+0.1u} {vdd*1*st} {2150u+1-st} {vdd*1*st} {2150u+1-st+0.1u} {vdd*0*st} {2400u+1-st} {vdd*0*st} {2400u+1-st+0.1u} {vdd*1*st} {2650u+1-st} {vdd*1*st} {2650u+1-st+0.1u} {vdd*0*st} {2900u+1-st} {vdd*0*st} {2900u+1-st+0.1u} {vdd*1*st})
vt3 trim3 0 pwl(0 {vdd*0*st} {1650u+1-st} {vdd*0*st} {1650u+1-st+0.1u} {vdd*1*st} {2150u+1-st} {vdd*1*st} {2150u+1-st+0.1u} {vdd*0*st} {2400u+1-st} {vdd*0*st} {2400u+1-st+0.1u} {vdd*1*st} {2650u+1-st} {vdd*1*st} {2650u+1-st+0.1u} {vdd*0*st} {2900u+1-st} {vdd*0*st} {2900u+1-st+0.1u} {vdd*1*st})
vt4 trim4 0 pwl(0 {vdd*0*st} {2150u+1-st} {vdd*0*st} {2150u+1-st+0.1u} {vdd*1*st} {2650u+1-st} {vdd*1*st} {2650u+1-st+0.1u} {vdd*0*st} {2900u+1-st} {vdd*0*st} {2900u+1-st+0.1u} {vdd*1*st})
vt5 trim5 0 pwl(0 {vdd*0*st} {2650u+1-st} {vdd*0*st} {2650u+1-st+0.1u} {vdd*1*st})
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
write trim_step_start.raw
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
alterparam st = 1
reset
tran 0.02u 3150u
write trim_step.raw
.endc
.end
