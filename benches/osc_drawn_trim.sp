Lahtik osc_drawn_trim: the trim search on the drawn whole oscillator, 27 C, 1.8 V
* The row drawn_freq_after_trim of signoff/lahtik_osc.toml: signoff simulates the extracted
* lahtik_osc whole (its six drawn leaves and the top's wiring, flat), so the fixture of the leaves'
* benches (osc_fixture.inc, whose .ic names the schematic's hierarchical nodes) is not used. One
* transient from power-down (enable rising at 2 us, as in osc_drawn), paused at the end of each
* code's window (stop, alter the trim pins, resume), so every code runs on from the state the last
* one left and no DC operating point is used (R7):
*   1. code 32 until 450 us (the reference within 1 % of its end: startup_time); its last two whole
*      periods predict the first code as if T went as C = (c0u + code) unit cells;
*   2. that code; its period and code 32's fit T = a + b*code (the comparator's delays are the
*      constant a), which gives the code x where T = 1/32.768 kHz;
*   3. the two codes about x, floor(x) and floor(x) + 1 (held in 0-63);
*   4. the pair's own slope places 32.768 kHz again; the code nearest it runs too unless it is
*      one of the pair.
* A code switched in mid-period moves charge onto vc (a unit's gate waits at vdd while off), so each
* window holds the period that holds the switch, one guard period and two whole periods:
*   window = 4.4 * T_expected + 2 us.
* The deck writes the run (v(clk), the reference probe) and a plot of the codes with the times at
* which each took effect; benches/osc_drawn_trim.py measures every window from the raw file and
* picks the code nearest 32.768 kHz.
.include trim_code.inc
.param code=32
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 2u 0 2.1u {vdd})
xosc vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 clk lahtik_osc
cload clk 0 100f
* reference probe (as in osc_fixture.inc): a unit PMOS copy whose gate follows vbp through an ideal
* buffer; its drain current into 0.9 V is I_u, for the post script's check that the bias is alive
* and settled over each measured window
evbp vbpc 0 xosc.vbp 0 1
xprobe pr vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
vprobe pr 0 0.9
* reltol 1e-4 as in osc_fixture.inc (the period needs it)
.option reltol=1e-4
.save v(clk) v(vdd) i(vprobe)
.control
set num_threads=1
set filetype=binary
* C(code) in unit cells of the drawn capacitor with its wiring (osc_guess.ctl's c0_units): only
* step 1 uses it, for a first guess; the fit of step 2 does not
let c0u = 125
let tt = 30.517578125e-6
* code 32 until the first pause (trim_code.inc's default)
stop when time = 450u
tran 0.2u 2500u
let half = v(vdd)[0]/2
let vs = v(vdd)[0]
* --- step 1: the last two whole periods of code 32 before the pause
meas tran e2 when v(clk)=$&half rise=last
let q = e2 - 1u
meas tran e1 when v(clk)=$&half rise=last to=$&q
let q = e1 - 1u
meas tran e0 when v(clk)=$&half rise=last to=$&q
let t32 = (e2 - e0)/2
let c1 = floor((c0u + 32)*tt/t32 - c0u + 0.5)
let c1 = c1 - (c1 - 63)*(c1 gt 63) - c1*(c1 lt 0)
echo "drawn trim: code 32 period $&t32 s, first guess code $&c1"
set clist = ( 32 )
set tlist = ( 0 )
let tsw = time[length(time) - 1]
let cnow = c1
let texp = t32*(c0u + c1)/(c0u + 32)
let texp = texp + (t32 - texp)*(t32 gt texp)
.include osc_drawn_code.ctl
let t1 = tper
* --- step 2: fit T = a + b*code through code 32 and the first guess
let slope = t32/(c0u + 32)
if c1 ne 32
  let slope = (t1 - t32)/(c1 - 32)
end
if slope le 0
  let slope = t32/(c0u + 32)
end
let x = c1 + (tt - t1)/slope
let clo = floor(x)
let clo = clo - (clo - 62)*(clo gt 62) - clo*(clo lt 0)
let chi = clo + 1
echo "drawn trim: fit slope $&slope s a code; 32.768 kHz at code $&x"
* --- step 3: floor(x), then floor(x) + 1
let cnow = clo
let texp = t1 + slope*(clo - c1)
let texp = texp + (t1 - texp)*(t1 gt texp)
.include osc_drawn_code.ctl
let tlo = tper
let cnow = chi
let texp = tlo + slope
.include osc_drawn_code.ctl
let thi = tper
* --- step 4: the pair's own slope (thi - tlo: both settled, one code apart) places 32.768 kHz again;
* if the nearest code to that point is not one of the pair, it runs too (code 32's period, taken
* while the reference still settles from its start-up overshoot, can leave the fit a code or two
* off)
let s2 = thi - tlo
if s2 le 0
  let s2 = slope
end
let cnext = floor(clo + (tt - tlo)/s2 + 0.5)
let cnext = cnext - (cnext - 63)*(cnext gt 63) - cnext*(cnext lt 0)
if (cnext lt clo) or (cnext gt chi)
  let cnow = cnext
  let texp = tlo + s2*(cnext - clo)
  let texp = texp + (tlo - texp)*(tlo gt texp)
  .include osc_drawn_code.ctl
end
write osc_drawn_trim.raw v(clk) v(vdd) i(vprobe)
setplot new
compose codes values $clist
compose starts values $tlist
write osc_drawn_trim_codes.raw codes starts
.endc
.end
