Lahtik trim_step: frequency at the codes that bound every step, in one transient
* At the corner's process, 27 C, 1.8 V. A settling run from a guessed running state at code 0
* (osc_guess.ctl, osc_settle.ctl; st = 0 holds every trim pin low and moves the schedule past the
* end) starts the measured run (.ic, osc_fixture.inc): codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32;
* code 0 held tfirst, each next code thold (code n of the list from t_n = tfirst + (n-1)*thold).
* The steps that bound every step are the first (0-1) and each binary carry (1-2, 3-4, 7-8, 15-16,
* 31-32; 2-3 comes free); a step at a higher code is smaller, so code 63 is not run.
* benches/trim_step.py measures the whole periods after the one that holds each change, up to the
* next change (the same schedule is written there; one whole period at least, down to 25 kHz) and
* prints trim_step.max_step_pct,
* the largest step between those neighbours. The measured run steps at most 0.05 us: at 0.1 us
* about one period in twenty came out 0.5 % short in the first cut (docs/failures.md, "trim_step
* read 0.925 % at ss"); at 0.05 us the periods of one code agreed within 0.05 % (this issue's
* scratch run at tt).
.include osc_fixture.inc
.param st=0 tfirst=85u thold=85u
.param t1={tfirst+1-st} t2={tfirst+thold+1-st} t3={tfirst+2*thold+1-st} t4={tfirst+3*thold+1-st}
.param t5={tfirst+4*thold+1-st} t6={tfirst+5*thold+1-st} t7={tfirst+6*thold+1-st}
.param t8={tfirst+7*thold+1-st} t9={tfirst+8*thold+1-st} t10={tfirst+9*thold+1-st}
* trim pins: the bits of the schedule's codes (each pin changes only where its bit does)
vt0 trim0 0 pwl(0 0 {t1} {vdd*0*st} {t1+0.1u} {vdd*1*st} {t2} {vdd*1*st} {t2+0.1u} {vdd*0*st} {t3} {vdd*0*st} {t3+0.1u} {vdd*1*st} {t4} {vdd*1*st} {t4+0.1u} {vdd*0*st} {t5} {vdd*0*st} {t5+0.1u} {vdd*1*st} {t6} {vdd*1*st} {t6+0.1u} {vdd*0*st} {t7} {vdd*0*st} {t7+0.1u} {vdd*1*st} {t8} {vdd*1*st} {t8+0.1u} {vdd*0*st} {t9} {vdd*0*st} {t9+0.1u} {vdd*1*st} {t10} {vdd*1*st} {t10+0.1u} {vdd*0*st})
vt1 trim1 0 pwl(0 0 {t2} {vdd*0*st} {t2+0.1u} {vdd*1*st} {t4} {vdd*1*st} {t4+0.1u} {vdd*0*st} {t5} {vdd*0*st} {t5+0.1u} {vdd*1*st} {t6} {vdd*1*st} {t6+0.1u} {vdd*0*st} {t7} {vdd*0*st} {t7+0.1u} {vdd*1*st} {t8} {vdd*1*st} {t8+0.1u} {vdd*0*st} {t9} {vdd*0*st} {t9+0.1u} {vdd*1*st} {t10} {vdd*1*st} {t10+0.1u} {vdd*0*st})
vt2 trim2 0 pwl(0 0 {t4} {vdd*0*st} {t4+0.1u} {vdd*1*st} {t6} {vdd*1*st} {t6+0.1u} {vdd*0*st} {t7} {vdd*0*st} {t7+0.1u} {vdd*1*st} {t8} {vdd*1*st} {t8+0.1u} {vdd*0*st} {t9} {vdd*0*st} {t9+0.1u} {vdd*1*st} {t10} {vdd*1*st} {t10+0.1u} {vdd*0*st})
vt3 trim3 0 pwl(0 0 {t6} {vdd*0*st} {t6+0.1u} {vdd*1*st} {t8} {vdd*1*st} {t8+0.1u} {vdd*0*st} {t9} {vdd*0*st} {t9+0.1u} {vdd*1*st} {t10} {vdd*1*st} {t10+0.1u} {vdd*0*st})
vt4 trim4 0 pwl(0 0 {t8} {vdd*0*st} {t8+0.1u} {vdd*1*st} {t10} {vdd*1*st} {t10+0.1u} {vdd*0*st})
vt5 trim5 0 pwl(0 0 {t10} {vdd*0*st} {t10+0.1u} {vdd*1*st})
.control
set num_threads=1
set filetype=binary
set tsettle = 100u
set tc = 27
.include osc_guess.ctl
set settle_raw = trim_step_start.raw
.include osc_settle.ctl
alterparam st = 1
reset
option temp=27
* tfirst + 10*thold
tran 0.05u 935u
write trim_step.raw
.endc
.end
