Lahtik mirrors: the current ratios that set the period, against the supply (design review R6)
* lahtik_bias feeds two lahtik_steer copies with out held high and low and vc held at 0.2 V, and a
* lahtik_vccs with vc at 0.2 V sinking Ic from a 0.5 V source on ic (the comparator's input level).
* Enable at 2 us; the supply steps 1.8 -> 1.5 -> 1.95 V at 800 us and 1000 us (the first cut's
* reference wakes after about 0.55 ms at ss); each level is read over its last 50 us, at the end of
* a start-up transient.
* benches/mirrors.py prints I_ch = I1 + I2, I_dis = K*I1 - I2, their ratio, the VCCS copy ratio
* Ic and Ic/I_ref (vz from the bias), and the change of each per volt (target for I_ch and I_dis:
* 0.2 %/V each, design review round 2, T6), each also against a cascoded unit probe (below), which
* takes the reference's own supply dependence out. A third lahtik_steer, out low, holds
* vc at 0.08 V: I_dis there against I_dis at 0.2 V shows the sink's saturation at the bottom of the
* swing (T7).
.param ten=2u
vsup vdd 0 pwl(0 1.8 800u 1.8 801u 1.5 1000u 1.5 1001u 1.95)
ven en 0 pwl(0 0 {ten} 0 {ten+0.1u} 1.8)
xbias vdd 0 en vz vbp lahtik_bias
vouth oh 0 1.8
voutl ol 0 0
xsh vdd 0 en vbp oh vch lahtik_steer
xsl vdd 0 en vbp ol vcl lahtik_steer
vch vch 0 0.2
vcl vcl 0 0.2
xsb vdd 0 en vbp ol vcb lahtik_steer
vcb vcb 0 0.08
xvccs vdd 0 en vbp vcv vz ic vg16 lahtik_vccs
vcv vcv 0 0.2
vic ic 0 0.5
* reference probe (as in osc_fixture.inc)
evbp vbpc 0 vbp 0 1
xprobe pr vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vprobe pr 0 0.9
* the unit as the steering copies see it: a unit copy with the same lvt cascode (gate at vbp) into
* 0.2 V; I_ch/2 and I_dis/3 against it show the steering block's own supply dependence, apart from
* that of lahtik_bias (design review round 2, T5)
xpu pu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpc puc vbp pu vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpu puc 0 0.2
.control
set num_threads=1
set filetype=binary
save i(vch) i(vcl) i(vcb) i(vic) i(vprobe) i(vpu) v(vdd)
tran 0.2u 1200u
write mirrors.raw
.endc
.end
