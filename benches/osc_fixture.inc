* Fixture of the oscillator benches (included by each deck): supply, enable, the 100 fF load on
* clk, and a probe of the reference current. Parameters: ten, tren, toff (enable), sup0, tramp
* (supply); the trim pins trim0..trim5 are driven by the deck (trim_code.inc: from the parameter
* code). Every run starts from en low or from the supply at 0: no bench trusts a DC operating point
* (the self-biased source has a zero-current state).
.include ../spice/lahtik_osc.spice
* reltol 1e-4: at the default 1e-3 the period came out 0.8 % short and varied 0.6 % from cycle
* to cycle (scratch runs at tt: 29.13 us against 29.36 us at 1e-4, where tmax 0.02-0.1 us agree).
* KLU as the linear solver: trim_range nominal at tt took 99 s of one core against 135 s with the
* default sparse solver, and read 39.078 / 28.204 kHz against 39.080 / 28.209 (2026-12-25); every
* oscillator bench is a transient (KLU breaks .noise: the noise bench has its own deck)
.option reltol=1e-4 klu
.param ten=2u tren=0.1u toff=1 sup0=1 tramp=10u
* the process of the models the run loads (the kit's corner shift of nfet_01v8's vth0, +-15 mV):
* 1 ss, 0 tt, -1 ff; osc_guess.ctl reads it (@vproc[dc]) to pick its guessed state
.param proc={sw_vth0_sky130_fd_pr__nfet_01v8/0.015}
vproc proc 0 {proc}
* supply: up from the start (sup0 = 1), or ramped from 0 over tramp (sup0 = 0: power-up)
vsup vdd 0 pwl(0 {vdd*sup0} {tramp} {vdd})
* enable: at en0 (0 low, 1 high) from the start, rising at ten over tren, falling at toff
.param en0=0
ven en 0 pwl(0 {vdd*en0} {ten} {vdd*en0} {ten+tren} {vdd} {toff} {vdd} {toff+0.1u} 0)
* Initial state (R7: no trusted DC operating point). The slow nodes of the reference and of the
* bias chains are set by .ic from parameters: by default their power-down values, so the first run
* (en low, rising at ten) is a start-up from power-down (startup, power_down). A measurement deck sets
* them instead to a guessed running state with en high (en0 = 1), runs a settling transient, feeds its
* state back (alterparam ic_* = the node voltages at its last rising crossing of vc through 0.12 V,
* reset; osc_settle.ctl), and every later run starts there,
* with out high and vc at 0.12 V (a charging state at every corner), and the comparator's decision
* node b high with it: vc = 0.12 V lies inside the hysteresis, where both states of the comparator
* are DC solutions, and from out alone the restart fell into the other one at random (a glitch that
* left the first periods up to 0.7 % long: design failures, "Restarts fell into the comparator's
* other state at random"). Post scripts check that the reference current has settled in every run
* they measure.
.param icd_vbp=0 ic_vz=0 ic_y=0 ic_x=0 ic_g3=0 ic_s=0 icd_cy={vdd} icd_c3={vdd} ic_d4={vdd}
.param icd_vbc=0 ic_ncb=0 ic_g=0
.param ic_vg16=0 ic_b=0 ic_d=0 ic_vgx=0 ic_td=0 ic_dt=0
* (icd_*: below vdd, for the nodes that hang from vdd, so a later run at another supply starts near
* its own state; every value is 0 in a power-up run, sup0 = 0)
.ic v(xosc.vbp)={sup0*(vdd-icd_vbp)} v(xosc.vz)={sup0*ic_vz} v(xosc.xbias.y)={sup0*ic_y}
+ v(xosc.xbias.x)={sup0*ic_x} v(xosc.xbias.g3)={sup0*ic_g3} v(xosc.xbias.s)={sup0*ic_s}
+ v(xosc.xbias.cy)={sup0*(vdd-icd_cy)} v(xosc.xbias.c3)={sup0*(vdd-icd_c3)}
+ v(xosc.xbias.d4)={sup0*ic_d4} v(xosc.xcmst.vbc)={sup0*(vdd-icd_vbc)} v(xosc.xcmst.ncb)={sup0*ic_ncb}
+ v(xosc.xsteer.g)={sup0*ic_g} v(xosc.out)={sup0*vdd*en0} v(xosc.xcmst.b)={sup0*vdd*en0}
+ v(xosc.vc)={sup0*0.12*en0}
+ v(xosc.vg16)={sup0*ic_vg16} v(xosc.xvccs.b)={sup0*ic_b} v(xosc.xvccs.d)={sup0*ic_d}
+ v(xosc.xvccs.vgx)={sup0*ic_vgx} v(xosc.xvccs.td)={sup0*ic_td} v(xosc.xbias.dt)={sup0*ic_dt}
* The vectors of every oscillator bench: clk, vc, the supply and probe currents, and the slow
* nodes that osc_settle.ctl feeds back. A .save card, not a control save: alterparam and reset
* re-read the deck and drop a control save (docs/failures.md, "every node written to the raw
* files"). A deck that measures more adds a .save card of its own.
.save v(clk) v(xosc.vc) i(vsup) i(vprobe) v(vdd) v(xosc.vbp) v(xosc.vz) v(xosc.xbias.y)
+ v(xosc.xbias.x) v(xosc.xbias.g3) v(xosc.xbias.s) v(xosc.xbias.cy) v(xosc.xbias.c3)
+ v(xosc.xbias.d4) v(xosc.xcmst.vbc) v(xosc.xcmst.ncb) v(xosc.xsteer.g) v(xosc.vg16)
+ v(xosc.xvccs.b) v(xosc.xvccs.d) v(xosc.xvccs.vgx) v(xosc.xvccs.td) v(xosc.xbias.dt)
xosc vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 clk lahtik_osc
* output load of every bench
cload clk 0 100f
* reference probe: a unit PMOS copy (the size of every I_u copy) whose gate follows vbp through an
* ideal buffer, so vbp carries no extra load; its drain current into 0.9 V is the reference I_u
evbp vbpc 0 xosc.vbp 0 1
xprobe pr vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vprobe pr 0 0.9
