Lahtik vh_mismatch: V_h of lahtik_vccs alone, for its mismatch sigma (run with --samples 40)
* lahtik_vccs with vz and vbp from ideal sources at the values lahtik_bias settles to at tt, 27 C,
* 1.8 V (g16_temp: vz 0.4984 V, vbp 0.8372 V), so a sample's spread is the VCCS's own (M16, M13
* and its replicas Mf and Mg, the std/lvt pair, the copies of vbp); no self-biased block is in the
* deck, so its operating point is unique. vc is ramped from 0 to 0.4 V over 200 us; ic is held at
* 0.5 V. benches/vh_mismatch.py finds vc at Ic = I_u and 2 I_u with I_u = 15.58 nA (ideal, the
* unit current of the same run), and prints V_h, the bottom of the swing and vg16.
.param vzv=0.4984 vbpv=0.8372
vsup vdd 0 {vdd}
ven en 0 {vdd}
vz vz 0 {vzv}
vbp vbp 0 {vbpv}
vc vc 0 pwl(0 0 10u 0 210u 0.4)
xv vdd 0 en vbp vc vz ic vg16 lahtik_vccs
vic ic 0 0.5
.control
set num_threads=1
set filetype=binary
save v(vc) i(vic) v(vg16) v(xv.b)
tran 0.2u 210u 0 0.5u
write vh_mismatch.raw
.endc
.end
