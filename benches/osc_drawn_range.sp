Lahtik osc_drawn_range: the drawn whole's frequency at one trim code before trim, one mismatch sample a run
* The rows drawn_trim_covers_high (code 0, the fastest) and drawn_trim_covers_low (code 63, the
* slowest) of signoff/lahtik_osc.toml: the specification's trim_covers_high / _low ("Trim, before
* trim": the range covers every corner at plus and minus three mismatch sigma) judged on the
* extracted lahtik_osc whole (its six drawn leaves and the top's wiring, flat), at 27 C and 1.8 V.
* The row gives the code (`at`); each sample is one run.
* The run starts, as the leaves' benches do (osc_fixture.inc), from the guessed running state of
* the run's process at 27 C (osc_guess.ctl: each slow node of the reference and the bias chains by
* .ic, out and the comparator's decision node high, vc at 0.12 V), here on the flat whole's names
* (xosc.xbias_y for the leaves' xosc.xbias.y). A start from power-down would take 450 us before the
* reference is within 1 % of its end (startup_time): 600 us of the flat whole a sample. The run
* settles for 100 us and goes on; benches/osc_drawn_range.py takes the last four whole periods
* before 260 us and fails the run unless the reference probe is alive and settled over them (R7). A
* DC operating point is not used: at ss the whole's DC solution with en high is the reference's
* zero-current state (vz 0.07 V, `signoff sim signoff/lahtik_osc.toml osc_drawn_range --corner
* ss_0c_1v50 --at code=0`, 2026-12-26, a first version of this deck).
.include trim_pins.inc
vsup vdd 0 {vdd}
ven en 0 {vdd}
* the process of the models the run loads, for osc_guess.ctl (as in osc_fixture.inc): 1 ss, 0 tt, -1 ff
.param proc={sw_vth0_sky130_fd_pr__nfet_01v8/0.015}
vproc proc 0 {proc}
* the guessed state's parameters (osc_fixture.inc's names; osc_guess.ctl sets them, en0 unused here)
.param en0=1 icd_vbp=0 ic_vz=0 ic_y=0 ic_x=0 ic_g3=0 ic_s=0 icd_cy={vdd} icd_c3={vdd} ic_d4={vdd}
.param icd_vbc=0 ic_ncb=0 ic_g=0
.param ic_vg16=0 ic_b=0 ic_d=0 ic_vgx=0 ic_td=0 ic_dt=0
.ic v(xosc.vbp)={vdd-icd_vbp} v(xosc.vz)={ic_vz} v(xosc.xbias_y)={ic_y}
+ v(xosc.xbias_x)={ic_x} v(xosc.xbias_g3)={ic_g3} v(xosc.xbias_s)={ic_s}
+ v(xosc.xbias_cy)={vdd-icd_cy} v(xosc.xbias_c3)={vdd-icd_c3}
+ v(xosc.xbias_d4)={ic_d4} v(xosc.xcmst_vbc)={vdd-icd_vbc} v(xosc.xcmst_ncb)={ic_ncb}
+ v(xosc.xsteer_g)={ic_g} v(xosc.out)={vdd} v(xosc.xcmst_b)={vdd} v(xosc.vc)=0.12
+ v(xosc.vg16)={ic_vg16} v(xosc.xvccs_b)={ic_b} v(xosc.xvccs_d)={ic_d}
+ v(xosc.xvccs_vgx)={ic_vgx} v(xosc.xvccs_td)={ic_td} v(xosc.xbias_dt)={ic_dt}
xosc vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 clk lahtik_osc
cload clk 0 100f
* reference probe (as in osc_drawn_trim.sp): a unit PMOS copy whose gate follows vbp through an
* ideal buffer; its drain current into 0.9 V is I_u, for the post script's check that the bias is
* alive and settled over the measured periods
evbp vbpc 0 xosc.vbp 0 1
xprobe pr vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vprobe pr 0 0.9
* reltol 1e-4 and KLU as in osc_drawn.sp
.option reltol=1e-4 klu
.save v(clk) i(vprobe)
.control
set num_threads=1
set filetype=binary
set tc = 27
.include osc_guess.ctl
reset
tran 0.2u 260u
write osc_drawn_range.raw
.endc
.end
