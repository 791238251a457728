* osc_settle.ctl: a settling run, included in a deck's .control block. From the state now in the
* .ic parameters (osc_guess.ctl, or an earlier settling run's end), the oscillator runs $tsettle at
* temperature $tc (tmax 1 us: only its end state is used), is written to $settle_raw, and its end
* state is fed back into the .ic parameters (osc_fixture.inc), so that every later run starts
* there (R7: no DC operating point is trusted). The deck sets tsettle, tc and settle_raw first;
* the reset before each later run restores the netlist's temperature, so each run sets its own.
reset
option temp=$tc
tran 0.1u $tsettle 0 1u
write $settle_raw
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
let e = v(xosc.vg16)[n]
set e = "$&e"
alterparam ic_vg16 = $e
let e = v(xosc.xvccs.b)[n]
set e = "$&e"
alterparam ic_b = $e
let e = v(xosc.xvccs.d)[n]
set e = "$&e"
alterparam ic_d = $e
let e = v(xosc.xvccs.vgx)[n]
set e = "$&e"
alterparam ic_vgx = $e
let e = v(xosc.xvccs.td)[n]
set e = "$&e"
alterparam ic_td = $e
let e = v(xosc.xbias.dt)[n]
set e = "$&e"
alterparam ic_dt = $e
alterparam en0 = 1
