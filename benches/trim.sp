Lahtik trim: search of the trim code at the corner's process, 27 C, 1.8 V
* A settling run from a guessed running state (700 us, tmax 1 us: only its end state is used),
* whose end state starts every later run (.ic, see
* osc_fixture.inc); one run at code 32 predicts the code nearest 1/32.768 kHz (the period is
* (127 + code) cells of C plus small delays); that code's period predicts again, and the second
* code and its neighbours are run, 260 us each.
* benches/trim.py prints trim.error_pct (magnitude) and trim.code from whole periods after 60 us of
* each run, once the reference current has settled (R7).
.include osc_fixture.inc
.include trim_code.inc
* .save card, not a control save: alterparam and reset re-read the deck and drop a control save
.save v(clk) v(xosc.vc) i(vsup) i(vprobe) v(vdd) v(xosc.vbp) v(xosc.vz) v(xosc.xbias.y) v(xosc.xbias.x) v(xosc.xbias.g3) v(xosc.xbias.s) v(xosc.xbias.cy) v(xosc.xbias.c3) v(xosc.xbias.d4) v(xosc.xcmst.vbc) v(xosc.xcmst.ncb) v(xosc.xsteer.g)
.control
set num_threads=1
set filetype=binary
* run lengths: the settling run, each later run, and the start of the search's window
set tstart = 700u
set tstop = 260u
set tmeas = 60u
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
write trim_start.raw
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
* trim search: C(code) = (127 + code)*C_cell exactly and the comparator's delays are a few % of
* the period, so one run at code 32 predicts the code, code = 159*T_target/T(32) - 127 (rounded,
* held inside 1..62); T(32) is the mean of three whole periods after tmeas
alterparam code=32
reset
option temp=27
tran 0.1u $tstop
meas tran ta when v(clk)=0.9 rise=1 td=$tmeas
meas tran tb when v(clk)=0.9 rise=4 td=$tmeas
let p32 = (tb - ta)/3
write trim_c32.raw
let cc = floor(159*30.517578125e-6/p32 - 127 + 0.5)
let cc = cc - (cc - 62)*(cc gt 62) - (cc - 1)*(cc lt 1)
let cm = cc - 1
let cp = cc + 1
set p32 = "$&p32"
set c0 = "$&cc"
set cm = "$&cm"
set cp = "$&cp"
echo "trim search: period $p32 s at code 32 (27 C, 1.8 V), picked $c0"
* second prediction from the picked code's own period (the delays' share moves with the corner),
* then that code and its neighbours
alterparam code = $c0
reset
tran 0.1u $tstop
meas tran ta when v(clk)=0.9 rise=1 td=$tmeas
meas tran tb when v(clk)=0.9 rise=4 td=$tmeas
let p1 = (tb - ta)/3
write trim_pick1.raw
let cc = floor((127 + $c0)*30.517578125e-6/p1 - 127 + 0.5)
let cc = cc - (cc - 62)*(cc gt 62) - (cc - 1)*(cc lt 1)
let cm = cc - 1
let cp = cc + 1
set c2 = "$&cc"
set cm = "$&cm"
set cp = "$&cp"
echo "trim search: second prediction $c2"
alterparam code = $c2
reset
tran 0.1u $tstop
write trim_pick0.raw
alterparam code = $cm
reset
tran 0.1u $tstop
write trim_pickm.raw
alterparam code = $cp
reset
tran 0.1u $tstop
write trim_pickp.raw
setplot new
compose codes values 32 $c0 $c2 $cm $cp
write trim_codes.raw codes
.endc
.end
