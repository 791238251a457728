Lahtik vccs_drawn: lahtik_vccs alone, its swing V_h and the level shift vg16 - b on a slow ramp, tt
* The drawn leaf's own row (signoff simulates its extracted netlist). vz and vbp from ideal
* sources at the values the W = 0.84 lahtik_bias (spice/, attempt 3 of the process spread) settles
* to at tt, 27 C, 1.8 V (vz 0.38834 V, vbp 0.83491 V: docs/notes/vccs_cap.md section 9, as its
* vh_mismatch run; the W = 0.42 reference's 0.4984 / 0.8372 V put this VCCS at the wrong operating
* point, V_h 71 mV); ic held at 0.5 V; vc ramped from 0 to 0.4 V over 8 ms (0.05 mV/us,
* within 0.3 % of DC: 110.63 mV at DC on the W = 0.42 schematic). V_h = vc(Ic = 2 I_u)
* - vc(Ic = I_u) with I_u = 15.58 nA is I_u/g16 + M13's n*phi_t*ln 2: it follows every one of the
* extracted M16's 180 segments and M13's strings. vg16 - b at the bottom of the swing follows Mf
* against Mg and the std/lvt pair.
* Slow, not at vh_mismatch's 2 mV/us: there M16's gate capacitance, driven by the ramp of s,
* outruns Mg's 0.65 nA sink and lifts vg16 by about 6 mV (V_h 105.3 mV against 110.6 at DC on the
* schematic), and the extracted wiring moves that lift by another 1 mV: the row would judge the ramp
* rate, not the drawing. (A DC sweep gives the same figures in 5 s here, but took 375 s in signoff's
* run, with gmin stepping at each of its points.)
* Prints vccs_drawn.vh_mv, vccs_drawn.bottom_v and vccs_drawn.vgb_mv.
.param vzv=0.38834 vbpv=0.83491
vsup vdd 0 {vdd}
ven en 0 {vdd}
vz vz 0 {vzv}
vbp vbp 0 {vbpv}
vc vc 0 pwl(0 0 10u 0 8010u 0.4)
xv vdd 0 en vbp vc vz ic vg16 lahtik_vccs
vic ic 0 0.5
.control
set num_threads=1
save v(vc) i(vic) v(vg16) v(xv.b)
tran 4u 8010u 0 10u
meas tran tlo when i(vic)=-15.58e-9 fall=1
meas tran thi when i(vic)=-31.16e-9 fall=1
meas tran vlo find v(vc) at=$&tlo
meas tran vhi find v(vc) at=$&thi
meas tran vg find v(vg16) at=$&tlo
meas tran vb find v(xv.b) at=$&tlo
let vh_mv = (vhi - vlo)*1e3
let bottom_v = vlo
let vgb_mv = (vg - vb)*1e3
print vh_mv bottom_v vgb_mv
.endc
.end
