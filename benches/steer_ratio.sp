Lahtik steer_ratio: lahtik_steer alone, the ratio of its discharge to its charge current
* The drawn leaf's own row (signoff simulates its extracted netlist). vbp comes from a diode of the
* unit copy (pfet_01v8 W=12 L=20, as in lahtik_bias) fed 16 nA (I_u) by an ideal source of the
* bench. Two copies of the leaf, vc of each held at 0.15 V (the middle of vc's window): xch with
* out high (charge: I1 + I2 into vc) and xdis with out low (discharge: K*I1 - I2 out of vc).
* Prints steer_ratio.ich_na, steer_ratio.idis_na and steer_ratio.ratio = I_dis/I_ch, 1.5 by
* design (K = 4: (4 - 1)/(1 + 1)); the copies' mismatch is not sampled here.
vsup vdd 0 {vdd}
ven en 0 {vdd}
iu vbp 0 16n
xd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vch vcch 0 0.15
vdis vcdis 0 0.15
xch vdd 0 en vbp vdd vcch lahtik_steer
xdis vdd 0 en vbp 0 vcdis lahtik_steer
.control
set num_threads=1
op
let ich_na = i(vch)*1e9
let idis_na = -i(vdis)*1e9
let ratio = idis_na/ich_na
print ich_na idis_na ratio
.endc
.end
