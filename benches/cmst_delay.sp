cmst_delay: lahtik_cmst decision delays and thresholds, out through lahtik_buf into 100 fF
* Block bench (not a row). Three transients in one run, one mismatch sample:
*  sel=1  coarse ramps at 0.2 nA/us find both thresholds roughly;
*  sel=2  slow ramps at 0.01 nA/us across a 1 nA window give ith_hi_na, ith_lo_na;
*  sel=3  oscillator-like triangle: up at 0.85 nA/us, down at 1.3 nA/us, each ramp reversing
*         4 us after the ideal input crosses the threshold met in sel=2; three cycles.
* Power-down is checked at the end of sel=3: en low for 10 us.
* t_up = out falls through vdd/2 after ic rises through ith_hi; t_down = out rises after ic
* falls through ith_lo. Every ramp starts below 16 nA, where out high is the only state.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/lahtik_cmst.spice
.include spice/lahtik_buf.spice
.param vdd=1.8
.param sel=1 chi=32 clo=16 fhi=32 flo=16
.param su=0.85 sd=1.3 trev=4
* points of the ramps (nA and s), evaluated from the parameters above
.param hmax={fhi+su*trev} lmin={flo-sd*trev}
.param tu={1u*(hmax-lmin)/su} td={1u*(hmax-lmin)/sd}
.param a1={chi-0.8} a2={chi+0.2} a3={clo+0.8} a4={clo-0.2}
.param t1={10u+tu} t2={10u+tu+td} t3={10u+2*tu+td} t4={10u+2*tu+2*td}
.param t5={10u+3*tu+2*td} t6={10u+3*tu+3*td} t7={20u+3*tu+3*td}
.param tpd={(sel > 2.5) ? t7 : 1} tend={t7+10u}

* supplies, one a block so each block's current is measured alone
vcm vdd_cm 0 {vdd}
vbf vdd_bf 0 {vdd}
vbs vdd_bs 0 {vdd}
vhalf half 0 {vdd/2}
ven en 0 pwl(0 {vdd} tpd {vdd} {tpd+10n} 0)

* stand-in for lahtik_bias: one diode-connected unit PMOS fed by an ideal 16 nA sink
* and a switch that pulls vbp to vdd while en is low, as lahtik_bias does in power-down
xpb vbp vbp vdd_bs vdd_bs sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.6 ps=24.6
ib vbp 0 16n
xpbsw vbp en vdd_bs vdd_bs sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the ideal input current (VCCS stand-in) sunk from ic, as the VCCS sinks Ic, and its copy in volts (1 V = 1 nA)
bref iref 0 V = (sel < 1.5) ? pwl(time, 0,12, 10u,12, 14u,28, 54u,36, 62u,20, 102u,12, 110u,12)
+ : (sel < 2.5) ? pwl(time, 0,12, 10u,12, 14u,a1, 114u,a2, 118u,a3, 218u,a4, 222u,a4)
+ : pwl(time, 0,lmin, 10u,lmin, t1,hmax, t2,lmin, t3,hmax, t4,lmin, t5,hmax, t6,lmin, t7,lmin)
bic ic 0 I = 1n*v(iref)
* output capacitance of the VCCS (its native follower's drain, estimate) on the ic pin
cic ic 0 10f
* the whole's wiring on the comparator's ports (lahtik_osc as drawn, extracted: 72 fF on ic and
* 74 fF on out beyond the leaves' own; docs/notes/layout.md, lahtik_osc), so that the schematic
* comparator is judged with the loads its drawing meets; its own internal wiring (a, b, outi, p1,
* ...) cannot be put on from here: compare with the leaf's layout key (docs/notes/cmst_buf.md)
cicw ic 0 72f
coutw out 0 74f
vhi hth 0 {fhi}
vlo lth 0 {flo}

* vg16 (M16's gate): stand-in at vz - 0.11 V with vz at its tt value, 0.5 V (interface of issue 7);
* not connected inside this revision of the comparator
vvg16 vg16 0 0.39
xcm vdd_cm 0 en vbp vg16 ic out lahtik_cmst
xbf vdd_bf 0 en out clk lahtik_buf
cclk clk 0 100f

.save v(out) v(clk) v(ic) v(iref) v(hth) v(lth) v(half) v(vbp) i(vcm) i(vbf)

.control
set num_threads=1
* --- coarse thresholds
alterparam sel=1
reset
tran 50n 110u 0 0.2u
meas tran c_hi find v(iref) when v(out)=v(half) fall=1 td=1u
meas tran c_lo find v(iref) when v(out)=v(half) rise=1 td=1u
alterparam chi=$&c_hi
alterparam clo=$&c_lo
* --- slow thresholds
alterparam sel=2
reset
tran 50n 222u 0 0.2u
meas tran f_hi find v(iref) when v(out)=v(half) fall=1 td=1u
meas tran f_lo find v(iref) when v(out)=v(half) rise=1 td=1u
* keep figures of earlier plots as strings; vectors belong to their plot
set ith_hi_na = "$&f_hi"
set ith_lo_na = "$&f_lo"
alterparam fhi=$&f_hi
alterparam flo=$&f_lo
* --- oscillator-like triangle
alterparam sel=3
reset
* end of the triangle plus 10 us of power-down (the same sums as the .param lines)
let tend = 30e-6 + 3e-6*(f_hi + 0.85*4 - f_lo + 1.3*4)*(1/0.85 + 1/1.3)
let tpd1 = tend - 2e-6
set tend = "$&tend"
set tpd1 = "$&tpd1"
tran 10n $tend 0 20n
* power-down (en low) levels and current, 2 to 4 us
meas tran out_pd find v(out) at=$tpd1
meas tran clk_pd find v(clk) at=$tpd1
meas tran icm_pd avg i(vcm) from=$tpd1 to=$tend
meas tran ibf_pd avg i(vbf) from=$tpd1 to=$tend
* threshold crossings of the ideal input and the answers of out
meas tran th1 when v(iref)=v(hth) rise=1
meas tran th2 when v(iref)=v(hth) rise=2
meas tran th3 when v(iref)=v(hth) rise=3
meas tran tl1 when v(iref)=v(lth) fall=1
meas tran tl2 when v(iref)=v(lth) fall=2
meas tran tl3 when v(iref)=v(lth) fall=3
meas tran of1 when v(out)=v(half) fall=1 td=1u
meas tran of2 when v(out)=v(half) fall=2 td=1u
meas tran of3 when v(out)=v(half) fall=3 td=1u
meas tran or1 when v(out)=v(half) rise=1 td=1u
meas tran or2 when v(out)=v(half) rise=2 td=1u
meas tran or3 when v(out)=v(half) rise=3 td=1u
let t_up_us = 1e6*((of1-th1)+(of2-th2)+(of3-th3))/3
let t_down_us = 1e6*((or1-tl1)+(or2-tl2)+(or3-tl3))/3
* block currents over two whole cycles of the triangle
meas tran icm avg i(vcm) from=th1 to=th3
meas tran ibf avg i(vbf) from=th1 to=th3
let i_cmst_na = -1e9*icm
let i_buf_na = -1e9*ibf
let i_pd_na = -1e9*(icm_pd+ibf_pd)
* clk edges into 100 fF, 10-90 %
meas tran cr1 when v(clk)=0.1*v(half)*2 rise=2 td=1u
meas tran cr2 when v(clk)=0.9*v(half)*2 rise=2 td=1u
meas tran cf1 when v(clk)=0.9*v(half)*2 fall=2 td=1u
meas tran cf2 when v(clk)=0.1*v(half)*2 fall=2 td=1u
let clk_rise_ns = 1e9*(cr2-cr1)
let clk_fall_ns = 1e9*(cf2-cf1)
* ic pin window while running
meas tran ic_min min v(ic) from=th1 to=th3
meas tran ic_max max v(ic) from=th1 to=th3
* temperature echo: V_SG of the bias stand-in's diode at 16 nA falls as temperature rises
meas tran vsg avg v(vbp) from=th1 to=th3
let vsg_bias_v = v(half)[0]*2 - vsg
echo "t_up_us = $&t_up_us"
echo "t_down_us = $&t_down_us"
echo "ith_hi_na = $ith_hi_na"
echo "ith_lo_na = $ith_lo_na"
echo "i_cmst_na = $&i_cmst_na"
echo "i_buf_na = $&i_buf_na"
echo "i_pd_na = $&i_pd_na"
echo "out_pd_v = $&out_pd"
echo "clk_pd_v = $&clk_pd"
echo "clk_rise_ns = $&clk_rise_ns"
echo "clk_fall_ns = $&clk_fall_ns"
echo "ic_min_v = $&ic_min"
echo "ic_max_v = $&ic_max"
echo "vsg_bias_v = $&vsg_bias_v"
wrdata cmst_delay.txt v(iref) v(hth) v(lth) v(out) v(clk) v(ic)
.endc
.end
