Lahtik current: mean supply current of the running oscillator, and each block's share
* The leaves are wired as in lahtik_osc, each fed through its own ammeter from one supply, so that the
* total and every block's current come from the same run. Code 32, clk loaded with 100 fF, enable at
* 2 us, 560 us of transient from power-down; benches/current.py prints current.idd_na (mean over
* whole periods after 400 us of the supply's current, once the reference has settled: R7) and
* idd_BLOCK_na for each block (R4). Nets as in lahtik_osc.
.include trim_code.inc
* reltol 1e-4 and KLU as in osc_fixture.inc (the period and its edges need it)
.option reltol=1e-4 klu
.param ten=2u
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 {ten} 0 {ten+0.1u} {vdd})
vabias  vdd vdd_bias  0
vasteer vdd vdd_steer 0
vacap   vdd vdd_cap   0
vavccs  vdd vdd_vccs  0
vacmst  vdd vdd_cmst  0
vabuf   vdd vdd_buf   0
xbias  vdd_bias  0 en vz vbp lahtik_bias
xsteer vdd_steer 0 en vbp out vc lahtik_steer
xcap   vdd_cap   0 vc trim0 trim1 trim2 trim3 trim4 trim5 lahtik_cap
xvccs  vdd_vccs  0 en vbp vc vz ic vg16 lahtik_vccs
xcmst  vdd_cmst  0 en vbp vg16 ic out lahtik_cmst
xbuf   vdd_buf   0 en out clk lahtik_buf
cload clk 0 100f
* reference probe (as in osc_fixture.inc)
evbp vbpc 0 vbp 0 1
xprobe pr vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vprobe pr 0 0.9
.control
set num_threads=1
set filetype=binary
save v(clk) v(vc) i(vsup) i(vprobe) i(vabias) i(vasteer) i(vacap) i(vavccs) i(vacmst) i(vabuf)
tran 0.1u 560u
write current.raw
.endc
.end
