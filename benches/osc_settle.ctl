* osc_settle.ctl: a settling run, included in a deck's .control block. From the state now in the
* .ic parameters (osc_guess.ctl, or an earlier settling run's end), the oscillator runs $tsettle at
* temperature $tc (tmax 1 us: only its state near the end is used), is written to $settle_raw, and its state
* at the last time vc rose through 0.12 V (charging, out high: the phase at which every run starts,
* osc_fixture.inc) is fed back into the .ic parameters, so that every later run starts there; its last
* period is left in $tper
* (a state taken at another phase restarted vg16 some 28 mV off, M16's gate being coupled to its
* channel, and the first period came out 1.3 % long: design failures,
* "The first period after each restart came out 1.3 % long"). R7: no DC operating
* point is trusted. The deck sets tsettle, tc and settle_raw first; the reset before each later
* run restores the netlist's temperature, so each run sets its own.
* The settling run keeps the fixture's reltol 1e-4: at 1e-3 (0.14 against 0.23 s of computing per
* simulated us) its periods scattered by 4 % and it settled to a state whose reference sat 0.5 %
* off the one at 1e-4 (design
* failures, "Settling runs at reltol 1e-3 settled to the wrong state").
reset
option temp=$tc
tran 0.1u $tsettle 0 1u
write $settle_raw
meas tran tphase when v(xosc.vc)=0.12 rise=last
set tphase = "$&tphase"
* the settling run's last period, from the rising crossing of vc before that one: the measuring
* runs' windows are taken from it (osc_window.ctl). If the run holds one crossing only, the
* measure fails and tper stays at 48 us, the slowest period the fixed windows held (21 kHz)
let tpl = 48e-6
let tq = $tphase - 1e-6
meas tran tprev when v(xosc.vc)=0.12 rise=last to=$&tq
let tpl = $tphase - tprev
set tper = "$&tpl"
meas tran e find v(xosc.vz) at=$tphase
set e = "$&e"
alterparam ic_vz = $e
meas tran e find v(xosc.xbias.y) at=$tphase
set e = "$&e"
alterparam ic_y = $e
meas tran e find v(xosc.xbias.x) at=$tphase
set e = "$&e"
alterparam ic_x = $e
meas tran e find v(xosc.xbias.g3) at=$tphase
set e = "$&e"
alterparam ic_g3 = $e
meas tran e find v(xosc.xbias.s) at=$tphase
set e = "$&e"
alterparam ic_s = $e
meas tran e find v(xosc.xbias.d4) at=$tphase
set e = "$&e"
alterparam ic_d4 = $e
meas tran e find v(xosc.xcmst.ncb) at=$tphase
set e = "$&e"
alterparam ic_ncb = $e
meas tran e find v(xosc.xsteer.g) at=$tphase
set e = "$&e"
alterparam ic_g = $e
meas tran e find v(xosc.vbp) at=$tphase
let e = v(vdd)[0] - e
set e = "$&e"
alterparam icd_vbp = $e
meas tran e find v(xosc.xbias.cy) at=$tphase
let e = v(vdd)[0] - e
set e = "$&e"
alterparam icd_cy = $e
meas tran e find v(xosc.xbias.c3) at=$tphase
let e = v(vdd)[0] - e
set e = "$&e"
alterparam icd_c3 = $e
meas tran e find v(xosc.xcmst.vbc) at=$tphase
let e = v(vdd)[0] - e
set e = "$&e"
alterparam icd_vbc = $e
meas tran e find v(xosc.vg16) at=$tphase
set e = "$&e"
alterparam ic_vg16 = $e
meas tran e find v(xosc.xvccs.b) at=$tphase
set e = "$&e"
alterparam ic_b = $e
meas tran e find v(xosc.xvccs.d) at=$tphase
set e = "$&e"
alterparam ic_d = $e
meas tran e find v(xosc.xvccs.vgx) at=$tphase
set e = "$&e"
alterparam ic_vgx = $e
meas tran e find v(xosc.xvccs.td) at=$tphase
set e = "$&e"
alterparam ic_td = $e
meas tran e find v(xosc.xbias.dt) at=$tphase
set e = "$&e"
alterparam ic_dt = $e
alterparam en0 = 1
