Lahtik cmst_trnoise: one seeded transient-noise run of the comparator against the .noise estimate
* Block bench (not a row; design review, round 2, T1). The noise bench estimates each threshold
* crossing's time jitter as sigma_t = sqrt(S_I*B)/s, S_I the one-sided white noise of the current
* at the comparison, s the ramp's slope and B = 1/(2 t_d) the decision's noise band (benches/noise.py,
* docs/notes/cmst_buf.md, "Jitter sum on paper"). This bench checks that model on the built
* comparator: lahtik_cmst (out through lahtik_buf into 100 fF) compares an ideal triangle of Ic
* with the loop's slopes at tt (0.95 nA/us up, 1.43 nA/us down: I1/T_up and I1/T_down at
* I_u = 16 nA, T = 30.5 us), reversing 3 us after each ideal crossing of the threshold, 60 cycles,
* twice: without noise, then with a white current of S_I = 1e-26 A^2/Hz (about the copies' 2q(I1 + I2)
* at the top crossing) added to Ic by a trnoise source (Gaussian samples every 50 ns, rms NA:
* one-sided density 2*NA^2*NT far below 10 MHz, against a decision band near 0.4 MHz), seeded (rndseed 11). benches/cmst_trnoise.py pairs
* each decision of the noisy run with that of the clean run and prints the rms of the difference at
* the top (clk falls) and the bottom (clk rises) crossings against the estimate with t_d from the
* clean run. The comparator's own device noise is not in a transient (ngspice simulates noise in a
* transient only from trnoise sources): the .noise bench carries it; this run checks the band and
* the slopes by which a current noise becomes time jitter.
* Thresholds first, as cmst_delay finds them: coarse ramps at 0.2 nA/us, then 0.01 nA/us across
* a 1 nA window. Bias: the stand-in of cmst_delay (a unit PMOS diode on an ideal 16 nA sink).
.param sel=1 chi=32 clo=16 fhi=32 flo=16 na=0
.param su=0.95 sd=1.43 trev=3
.param hmax={fhi+su*trev} lmin={flo-sd*trev}
.param tu={1u*(hmax-lmin)/su} td={1u*(hmax-lmin)/sd}
.param a1={chi-0.8} a2={chi+0.2} a3={clo+0.8} a4={clo-0.2}
vsup vdd 0 {vdd}
ven en 0 {vdd}
vhalf half 0 {vdd/2}
* stand-in for lahtik_bias (as in cmst_delay)
xpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.6 ps=24.6
ib vbp 0 16n
* the ideal input current sunk from ic (1 V of iref = 1 nA): the threshold searches (sel 1, 2),
* then the triangle (sel 3): from 10 us on, cycles of tcyc, up from lmin at su for tu, down at sd
.param tcyc={tu+td}
bref iref 0 V = (sel < 1.5) ? pwl(time, 0,12, 10u,12, 14u,28, 54u,36, 62u,20, 102u,12, 110u,12)
+ : (sel < 2.5) ? pwl(time, 0,12, 10u,12, 14u,a1, 114u,a2, 118u,a3, 218u,a4, 222u,a4)
+ : lmin + ((time < 10u) ? 0 : ((time - 10u - tcyc*floor((time - 10u)/tcyc) < tu)
+   ? su*1e6*(time - 10u - tcyc*floor((time - 10u)/tcyc))
+   : (hmax - lmin) - sd*1e6*(time - 10u - tcyc*floor((time - 10u)/tcyc) - tu)))
bic ic 0 I = 1n*v(iref)
* the noise: white current added to the sunk Ic (zero in the clean run)
inz ic 0 dc 0 trnoise({na} 50n 0 0)
cic ic 0 10f
vvg16 vg16 0 0.39
xcm vdd 0 en vbp vg16 ic out lahtik_cmst
xbf vdd 0 en out clk lahtik_buf
cclk clk 0 100f
* decisions are read on clk: out itself, a starved stage, can pause near mid-rail for tens of ns
.save v(out) v(clk) v(iref) v(half) i(vsup)
* reltol 1e-4: at the default 1e-3 the clean run's top decisions scattered by 34 ns from cycle to cycle
.option reltol=1e-4
.control
set num_threads=1
set rndseed=11
* --- coarse thresholds
alterparam sel=1
reset
tran 50n 110u 0 0.2u
meas tran c_hi find v(iref) when v(clk)=v(half) fall=1 td=1u
meas tran c_lo find v(iref) when v(clk)=v(half) rise=1 td=1u
alterparam chi=$&c_hi
alterparam clo=$&c_lo
* --- slow thresholds
alterparam sel=2
reset
tran 50n 222u 0 0.2u
meas tran f_hi find v(iref) when v(clk)=v(half) fall=1 td=1u
meas tran f_lo find v(iref) when v(clk)=v(half) rise=1 td=1u
set ith_hi_na = "$&f_hi"
set ith_lo_na = "$&f_lo"
alterparam fhi=$&f_hi
alterparam flo=$&f_lo
* --- the triangle, 60 cycles, clean then noisy (the cycle: (hmax - lmin)*(1/su + 1/sd) us)
let ncyc = 60
let tcyc = 1e-6*(f_hi - f_lo + (0.95 + 1.43)*3)*(1/0.95 + 1/1.43)
let tend = 10e-6 + ncyc*tcyc
set tend = "$&tend"
set tcyc = "$&tcyc"
let tu_s = 1e-6*(f_hi - f_lo + (0.95 + 1.43)*3)/0.95
set tu_s = "$&tu_s"
alterparam sel=3
alterparam na=0
reset
tran 50n $tend 0 50n
wrdata cmst_trnoise_clean.txt v(clk)
* S_I = 2*NA^2*NT = 1e-26 A^2/Hz with NT = 50 ns: NA = 0.316 nA
alterparam na=0.3162n
reset
tran 50n $tend 0 50n
wrdata cmst_trnoise_noisy.txt v(clk)
echo "ith_hi_na = $ith_hi_na"
echo "ith_lo_na = $ith_lo_na"
echo "tcyc_s = $tcyc"
echo "tu_s = $tu_s"
.endc
.end
