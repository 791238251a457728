* osc_window.ctl: the length $tstop of a measuring run, included in a deck's .control block just
* before the run's tran. A run restarted from a settling run's end state (osc_settle.ctl) needs its
* first clk edge, which closes the period that holds the restart, and then $nper whole periods. In
* the 120 trim_range samples of run E (CI of commit 4a0349f) the first edge came at 0.80-0.98 of a
* period, and the settling run's period lay within 2.3 % of the restarted run's. So from the
* settling run's last period $tper, at code $cset, scaled to the run's code $crun:
*   tstop = (nper + 1) * 1.075 * tper * r + 2 us,   r = max(1, (c0_units + crun)/(c0_units + cset))
* which leaves at least a tenth of a period and 2 us after the last edge needed. r is C's ratio, an
* upper bound of the period's (the comparator's delays do not grow with C); a lower code keeps
* r = 1. The fixed windows this replaces (140 us, and 75 / 105 us in trim_range) held 21 kHz at any
* code and corner, so most runs simulated one or two periods more than their post scripts need.
let wr = ($c0_units + $crun)/($c0_units + $cset)
let wr = wr + (1 - wr)*(wr lt 1)
let wt = ($nper + 1)*1.075*$tper*wr + 2e-6
set tstop = "$&wt"
echo "window: $tstop s for $nper whole periods at code $crun (settling period $tper s at code $cset)"
