* osc_guess.ctl: the guessed running state of the oscillator, included in a deck's .control block
* before its first settling run (osc_settle.ctl). The values are the end of a settling run at tt,
* 27 C, 1.8 V (trim bench, issue 7's blocks); dt is the reference's start-up flag, low once it has
* seen the operating point. R7 (design review) still holds: no bench measures from this state; every
* measured run starts from the end of a settling run and its post script checks the reference.
* icd_* are distances below vdd (nodes that hang from vdd), ic_* node voltages.
* Also the design's constant for the trim search: C(code) = (c0_units + code) unit cells.
set c0_units = 142
alterparam en0 = 1
alterparam icd_vbp = 0.965
alterparam ic_vz = 0.499
alterparam ic_y = 0.986
alterparam ic_x = 0.08
alterparam ic_g3 = 0.483
alterparam icd_cy = 0.547
alterparam icd_c3 = 0.565
alterparam ic_d4 = 0.283
alterparam icd_vbc = 0.88
alterparam ic_ncb = 0.47
alterparam ic_g = 0.46
alterparam ic_vg16 = 0.56
alterparam ic_b = 0.12
alterparam ic_d = 0.378
alterparam ic_vgx = 0.454
alterparam ic_td = 0.449
alterparam ic_dt = 0
