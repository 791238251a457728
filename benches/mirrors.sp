Lahtik mirrors: the current ratios that set the period, against the supply (design review R6)
* lahtik_bias feeds two lahtik_steer copies with out held high and low and vc held at 0.2 V, and a
* lahtik_vccs with vc at 0.2 V sinking Ic from a 0.5 V source on ic (the comparator's input level). Enable at 2 us; the supply steps 1.8 -> 1.5 -> 1.95 V
* at 300 us and 500 us; each level is read over its last 50 us, at the end of a start-up transient.
* benches/mirrors.py prints I_ch = I1 + I2, I_dis = K*I1 - I2, their ratio, the VCCS copy ratio
* Ic and Ic/I_ref (vz from the bias), and the change of each per volt.
.param ten=2u
vsup vdd 0 pwl(0 1.8 300u 1.8 301u 1.5 500u 1.5 501u 1.95)
ven en 0 pwl(0 0 {ten} 0 {ten+0.1u} 1.8)
xbias vdd 0 en vz vbp lahtik_bias
vouth oh 0 1.8
voutl ol 0 0
xsh vdd 0 en vbp oh vch lahtik_steer
xsl vdd 0 en vbp ol vcl lahtik_steer
vch vch 0 0.2
vcl vcl 0 0.2
xvccs vdd 0 en vbp vcv vz ic vg16 lahtik_vccs
vcv vcv 0 0.2
vic ic 0 0.5
* reference probe (as in osc_fixture.inc)
evbp vbpc 0 vbp 0 1
xprobe pr vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vprobe pr 0 0.9
.control
set num_threads=1
set filetype=binary
save i(vch) i(vcl) i(vic) i(vprobe) v(vdd)
tran 0.2u 700u
write mirrors.raw
.endc
.end
