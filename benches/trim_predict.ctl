* trim_predict.ctl: one step of the trim search, included in a deck's .control block. Runs the
* oscillator at code $cfrom, 27 C, the deck's supply, from the fed-back state, for a window that
* holds two whole periods after the first edge (osc_window.ctl, from the period $tper at code
* $cset); writes $praw; from the mean of two whole periods after the first clk edge past $tmeas
* (the period that holds the run's start is left out) predicts the code nearest 32.768 kHz,
*   code = (c0_units + cfrom)*T_target/T(cfrom) - c0_units      (rounded, held inside 1..62)
* since C(code) = (c0_units + code) unit cells and the comparator's delays are a small part of T.
* Sets $cnext, and $tper, $cset to this run's period and code. The deck sets cfrom, cset, praw and
* tmeas first (c0_units: osc_guess.ctl).
alterparam code = $cfrom
set crun = $cfrom
set nper = 2
.include osc_window.ctl
reset
option temp=27
tran 0.1u $tstop
meas tran ta when v(clk)=0.9 rise=1 td=$tmeas
meas tran tb when v(clk)=0.9 rise=3 td=$tmeas
let pfrom = (tb - ta)/2
write $praw
let cc = floor(($c0_units + $cfrom)*30.517578125e-6/pfrom - $c0_units + 0.5)
let cc = cc - (cc - 62)*(cc gt 62) - (cc - 1)*(cc lt 1)
set pfrom = "$&pfrom"
set cnext = "$&cc"
echo "trim search: period $pfrom s at code $cfrom (27 C), predicts code $cnext"
* the runs that follow take their windows from this run's period (osc_window.ctl)
set tper = $pfrom
set cset = $cfrom
