* lahtik_osc: the whole analog oscillator (top level; included by the benches, never a listed cell).
* Charge with I1 + I2 while out is high, discharge with K*I1 - I2 while it is low; the comparator
* turns at Ic = I1 + I2 and Ic = I2, so vc swings by V_h = I1/g_m16 (+ M13's weak-inversion term) and
*   T = C*V_h*(1/I_ch + 1/I_dis) + t_up*(1 + I_ch/I_dis) + t_down*(1 + I_dis/I_ch)
* in which I1 cancels. Pins: vdd vss en trim0..trim5 clk (trim code 0 is the fastest).
.subckt lahtik_osc vdd vss en trim0 trim1 trim2 trim3 trim4 trim5 clk
xbias  vdd vss en vz vbp lahtik_bias
xsteer vdd vss en vbp out vc lahtik_steer
xcap   vdd vss vc trim0 trim1 trim2 trim3 trim4 trim5 lahtik_cap
xvccs  vdd vss en vbp vc vz ic vg16 lahtik_vccs
xcmst  vdd vss en vbp vg16 ic out lahtik_cmst
xbuf   vdd vss en out clk lahtik_buf
.ends lahtik_osc
