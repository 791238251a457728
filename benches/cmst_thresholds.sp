Lahtik cmst_thresholds: lahtik_cmst alone, the two thresholds of ic's current on slow ramps
* The drawn leaf's own row (signoff simulates its extracted netlist). The thresholds are the unit
* copies' currents: out falls when the current sunk from ic rises above I1 + I2 and rises when it
* falls below I2, so they are set by the ratio of the cascoded unit copies that the layout must
* hold (and by their wiring: I2 on the wrong node, I1 steered the wrong way, a copy with another
* finger width move them).
* vbp comes from a diode of the unit copy (pfet_01v8 W=12 L=20, as in lahtik_bias) fed 16 nA by an
* ideal source of the bench; ic is sunk by an ideal current (the VCCS's part), with 10 fF for its
* output; out drives 20 fF (the steering switches' gates and lahtik_buf's input). vg16, not
* connected inside this revision, is held at 0.39 V (M16's gate at tt).
* Two transients: coarse ramps at 0.2 nA/us find both thresholds roughly, then slow ramps at
* 0.01 nA/us across a 2 nA window around each (from 1.5 nA on the near side of the coarse value,
* which a slow edge shifts away) give ith_hi_na and ith_lo_na (out through vdd/2);
* ratio = ith_hi_na/ith_lo_na = (I1 + I2)/I2. The ramp's delay term is under 0.01 nA at 0.01 nA/us.
vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}
ven en 0 {vdd}
iu vbp 0 16n
xd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vvg16 vg16 0 0.39
.param sel=1 chi=31 clo=15.5
.param a1={chi-1.5} a2={chi+0.5} a3={clo+1.5} a4={clo-0.5}
bref iref 0 V = (sel < 1.5) ? pwl(time, 0,12, 10u,12, 14u,26, 64u,36, 72u,20, 112u,12, 116u,12)
+ : pwl(time, 0,12, 10u,12, 14u,a1, 214u,a2, 218u,a3, 418u,a4, 422u,a4)
bic ic 0 I = 1n*v(iref)
cic ic 0 10f
cout out 0 20f
xcm vdd 0 en vbp vg16 ic out lahtik_cmst
.save v(out) v(iref) v(half) v(ic)
.control
set num_threads=1
alterparam sel=1
reset
tran 50n 116u 0 0.2u
meas tran c_hi find v(iref) when v(out)=v(half) fall=1 td=1u
meas tran c_lo find v(iref) when v(out)=v(half) rise=1 td=64u
alterparam chi=$&c_hi
alterparam clo=$&c_lo
alterparam sel=2
reset
tran 50n 422u 0 0.2u
meas tran f_hi find v(iref) when v(out)=v(half) fall=1 td=1u
meas tran f_lo find v(iref) when v(out)=v(half) rise=1 td=216u
let ratio = f_hi/f_lo
echo "ith_hi_na = $&f_hi"
echo "ith_lo_na = $&f_lo"
echo "ratio = $&ratio"
.endc
.end
