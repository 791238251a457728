Lahtik osc_drawn: the drawn whole oscillator at the leaves' tt trim code (34), tt
* The row of signoff/lahtik_osc.toml: signoff simulates the extracted lahtik_osc whole (its six
* drawn leaves and the top's wiring, flat), so the fixture of the other benches (osc_fixture.inc,
* whose .ic names the schematic's hierarchical nodes) is not used: the run starts from power-down
* with enable rising at 2 us, as the startup bench does, at code 34 (the trim search's code at
* tt_27c_1v80 on the extracted leaves under the schematic top, trim bench, 2026-12-26, C0 = 112
* cells), and runs 650 us. benches/osc_drawn.py
* prints osc_drawn.f_khz, the mean over the whole periods after 480 us (the reference settles to
* within 1 % of its end in about 410 us at tt: bias_startup), and the ratio of the last period to
* that mean.
.include trim_code.inc
.param code=34
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 2u 0 2.1u {vdd})
xosc vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 clk lahtik_osc
cload clk 0 100f
* reltol 1e-4 as in osc_fixture.inc (the period needs it); KLU: 120 us of the flat whole took 153 s
* of one core against 214 s with the sparse solver, its clk edges within 0.02 us (2026-12-25)
.option reltol=1e-4 klu
.save v(clk)
.control
set num_threads=1
set filetype=binary
tran 0.2u 650u
write osc_drawn.raw
.endc
.end
