* Trim pins of the oscillator benches: the bits of the parameter code (0-63), at the supply's level.
* The deck or the row gives code: trim_code.inc adds the benches' default (32); osc_drawn_range.sp,
* whose row sets code by `at`, includes this file alone (a later .param would override the row's).
vt0 trim0 0 {vdd*(code-2*floor(code/2))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 trim5 0 {vdd*(floor(code/32)-2*floor(code/64))}
