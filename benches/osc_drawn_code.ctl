* osc_drawn_code.ctl: one window of the drawn whole's trim search (benches/osc_drawn_trim.sp),
* included in its .control block while the transient is paused. Sets the trim pins to code $&cnow
* (alter of trim_pins.inc's sources, at the supply $&vs), adds the code and its switch time $&tsw to
* the lists clist and tlist, resumes for 4.4 * texp + 2 us (the period that holds the switch, one
* guard period, two whole periods, at the expected period texp), then leaves in tper the mean of the
* two whole periods (the second to the fourth rising clk edge after the switch) and in tsw the time
* of the next pause.
let pin = (cnow - 2*floor(cnow/2))*vs
alter vt0 dc = $&pin
let pin = (floor(cnow/2) - 2*floor(cnow/4))*vs
alter vt1 dc = $&pin
let pin = (floor(cnow/4) - 2*floor(cnow/8))*vs
alter vt2 dc = $&pin
let pin = (floor(cnow/8) - 2*floor(cnow/16))*vs
alter vt3 dc = $&pin
let pin = (floor(cnow/16) - 2*floor(cnow/32))*vs
alter vt4 dc = $&pin
let pin = (floor(cnow/32) - 2*floor(cnow/64))*vs
alter vt5 dc = $&pin
set cstr = "$&cnow"
set tstr = "$&tsw"
set clist = ( $clist $cstr )
set tlist = ( $tlist $tstr )
let tend = tsw + 4.4*texp + 2u
delete all
stop when time = $&tend
resume
meas tran wa when v(clk)=$&half rise=2 td=$&tsw
meas tran wb when v(clk)=$&half rise=4 td=$&tsw
let tper = (wb - wa)/2
let tsw = time[length(time) - 1]
echo "drawn trim: code $cstr from $tstr s, period $&tper s"
