* osc_guess.ctl: the guessed running state of the oscillator, included in a deck's .control block
* before its first settling run (osc_settle.ctl). The values are the ends of start-up transients at
* the process corners, 27 C, 1.8 V, with vz and the current taken at the high end, so the loop
* settles from above. R7 (design review) still holds: no bench measures from this state; every
* measured run starts from the end of a settling run and its post script checks the reference.
* icd_* are distances below vdd (nodes that hang from vdd), ic_* node voltages.
* Also the design's constant for the trim search: C(code) = (c0_units + code) unit cells.
set c0_units = 142
alterparam en0 = 1
alterparam icd_vbp = 0.97
alterparam ic_vz = 0.58
alterparam ic_y = 1.07
alterparam ic_x = 0.07
alterparam ic_g3 = 0.47
alterparam icd_cy = 0.55
alterparam icd_c3 = 0.57
alterparam ic_d4 = 0.25
alterparam icd_vbc = 0.88
alterparam ic_ncb = 0.47
alterparam ic_g = 0.47
