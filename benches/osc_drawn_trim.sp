Lahtik osc_drawn_trim: the trim search on the drawn whole oscillator, 27 C, 1.8 V
* The row drawn_freq_after_trim of signoff/lahtik_osc.toml: signoff simulates the extracted
* lahtik_osc whole (its six drawn leaves and the top's wiring, flat), so the fixture of the leaves'
* benches (osc_fixture.inc, whose .ic names the schematic's hierarchical nodes) is not used. One
* transient from power-down (enable rising at 2 us, as in osc_drawn), paused at the end of each
* code's window (stop, alter the trim pins, resume), so every code runs on from the state the last
* one left and no DC operating point is used (R7):
*   1. code 32 until 450 us (the reference within 1 % of its end: startup_time); its last two whole
*      periods guess a code c1 as if T went as C = (c0u + code) unit cells;
*   2. c1, whose period guesses c2 the same way (the code four from c1 towards the target if the
*      guess lies within three codes of c1);
*   3. the fit T = a + b*code through c1 and c2 (the comparator's delays are the constant a) places
*      1/32.768 kHz at x; cb, the code nearest x, runs unless it ran already;
*   4. cb's neighbour on the target's side runs unless it ran already: the codes run then hold the
*      target between two neighbours wherever the range holds it.
* Code 32's period only starts the search: the reference is still coming down from its start-up
* overshoot there, and a fit through it put tt's target 1.6-4 codes off.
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
* reltol 1e-4 and KLU as in osc_drawn.sp (the period needs the first; the second takes the flat
* whole's time down by about a third)
.option reltol=1e-4 klu
.save v(clk) v(vdd) i(vprobe)
.control
set num_threads=1
set filetype=binary
* C(code) in unit cells of the drawn capacitor with its wiring (osc_guess.ctl's c0_units), for the
* proportional guesses of steps 1 and 2; the fit of step 3 does not use it
let c0u = 122
let tt = 30.517578125e-6
* code 32 until the first pause (trim_code.inc's default)
stop when time = 450u
tran 0.2u 2500u
let half = v(vdd)[0]/2
let vs = v(vdd)[0]
* --- step 1: the last two whole periods of code 32 before the pause guess c1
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
* --- step 2: c1's period guesses c2 the same way; if that lies within three codes of c1, c2 is the
* code four from c1 towards 32.768 kHz (a higher code is slower; away from the range's end if that
* one is outside it), so that the fit has two codes at least four apart: at 450-600 us the reference
* still comes down by about 0.4 % from one window to the next (16.88 -> 16.81 nA at tt), more than
* half a code's step, which two neighbouring codes read as slope (design failures 55)
let c2 = floor((c0u + c1)*tt/t1 - c0u + 0.5)
let c2 = c2 - (c2 - 63)*(c2 gt 63) - c2*(c2 lt 0)
if abs(c2 - c1) lt 4
  let c2 = c1 + 4 - 8*(t1 gt tt)
  if c2 lt 0
    let c2 = c1 + 4
  end
  if c2 gt 63
    let c2 = c1 - 4
  end
end
let cnow = c2
let texp = t1*(c0u + c2)/(c0u + c1)
let texp = texp + (t1 - texp)*(t1 gt texp)
.include osc_drawn_code.ctl
let t2 = tper
* --- step 3: the fit T = a + b*code through c1 and c2 (both after 450 us; the comparator's delays are
* a) places 32.768 kHz at x; cb, the code nearest x, runs unless it ran already
let slope = (t2 - t1)/(c2 - c1)
if slope le 0
  let slope = t2/(c0u + c2)
end
let x = c2 + (tt - t2)/slope
let cb = floor(x + 0.5)
let cb = cb - (cb - 63)*(cb gt 63) - cb*(cb lt 0)
echo "drawn trim: fit slope $&slope s a code; 32.768 kHz at code $&x"
let tb = t1
if cb eq c2
  let tb = t2
end
if (cb ne c1) and (cb ne c2)
  let cnow = cb
  let texp = t2 + slope*(cb - c2)
  let texp = texp + (t2 - texp)*(t2 gt texp)
  .include osc_drawn_code.ctl
  let tb = tper
end
* --- step 4: cb's neighbour on 32.768 kHz's side (one code faster if cb is slow, else one slower)
* runs unless it ran already or lies outside 0-63, so that the codes run hold the target between two
* neighbours wherever the range holds it
let cn = cb + 1 - 2*(tb gt tt)
if (cn ge 0) and (cn le 63) and (cn ne c1) and (cn ne c2)
  let cnow = cn
  let texp = tb + slope*(cn - cb)
  let texp = texp + (tb - texp)*(tb gt texp)
  .include osc_drawn_code.ctl
end
write osc_drawn_trim.raw v(clk) v(vdd) i(vprobe)
setplot new
compose codes values $clist
compose starts values $tlist
write osc_drawn_trim_codes.raw codes starts
.endc
.end
