Lahtik osc_state: the settled running state of the oscillator at the deck's temperature and supply
* Input of tools/osc_guess.py, which writes benches/osc_guess.ctl (the guessed running state that
* every oscillator bench settles from). No row. From the guess nearest the deck's temperature
* and process (osc_guess.ctl), one settling run (osc_settle.ctl) of 300 us at code 32;
* benches/osc_state.py prints the slow nodes at its last rising crossing of vc through
* 0.12 V (ic_* node voltages, icd_* distances below vdd) and how far the reference current moved
* over its last four periods.
.include osc_fixture.inc
.include trim_code.inc
.control
set num_threads=1
set filetype=binary
set tsettle = 300u
set tc = $temp
.include osc_guess.ctl
set settle_raw = osc_state.raw
.include osc_settle.ctl
.endc
.end
