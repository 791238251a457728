# Lahtik: 32.768 kHz nanowatt sleep clock on SKY130.
#   make all                          the oscillator at typical: the trim bench at tt, 27 C, 1.8 V
#   make test                         pytest, the pending list, then `signoff run` on each
#                                     configuration in signoff/, with each bench's time
#   make sim BENCH=startup CORNER=ss_0c_1v50     one bench at one corner
#   make blocks CORNER=tt_27c_1v80    the block benches of the design review (cap_cv, cmst_delay,
#                                     mirrors, noise, bias_char), one after the other
#   make layout [LEAVES=lahtik_cap]   draw the leaves and the whole lahtik_osc (or only those named) in Magic
#                                     (layout/lahtik_layout.tcl) into build/layout
#   make extracted                    the drawn capacitor's netlist for the benches (tools/cap_extracted.py)
#   make cut                          regenerate the bias loop cut
#   make guess                        regenerate benches/osc_guess.ctl (the running state the
#                                     oscillator benches settle from) from osc_state runs at tt
SHELL := /bin/bash
PYTHON ?= python3
CONFIG ?= signoff/lahtik.toml
BENCH ?= trim
CORNER ?= tt_27c_1v80
BLOCK_BENCHES := cap_cv cmst_delay mirrors noise bias_char bias_settle

.PHONY: all test pytest signoff sim blocks pending cut clean layout guess extracted

all: extracted
	signoff sim $(CONFIG) trim --corner tt_27c_1v80

test: pytest pending layout extracted signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn leaves' configurations run on one core each beside the oscillator's (lahtik.toml, on
# every core), whose mismatch and corner runs keep the machine busy: their DRC, LVS and extraction
# are single-threaded and would otherwise add their whole time to CI's. The whole's (lahtik_osc)
# gets four: its four runs of the flat extracted whole (osc_drawn at tt, osc_drawn_trim at tt, ss,
# ff) took 685-1088 s each in run N (the CI of dccf873; README), and its 32 mismatch samples
# (osc_drawn_range at ss and ff) 5,829 core-seconds. Each log is printed whole, in order, after its run; any verdict that
# is not 0 fails the target.
LEAF_CONFIGS = $(filter-out signoff/lahtik.toml signoff/%.limits.toml,$(wildcard signoff/*.toml))
JOBS_lahtik_osc = 4

signoff:
	@set -e; mkdir -p build/ci; rm -f build/ci/*.status; pids=""; \
	for config in $(LEAF_CONFIGS); do \
	  name=$$(basename $$config .toml); jobs=1; if [ "$$name" = lahtik_osc ]; then jobs=$(JOBS_lahtik_osc); fi; \
	  ( status=0; signoff run $$config -j $$jobs > build/ci/$$name.log 2>&1 || status=$$?; \
	    $(PYTHON) tools/bench_times.py build/signoff/$$name >> build/ci/$$name.log 2>&1 || status=1; \
	    echo $$status > build/ci/$$name.status ) & pids="$$pids $$!"; \
	done; \
	echo "== signoff run signoff/lahtik.toml"; status=0; signoff run signoff/lahtik.toml || status=$$?; \
	$(PYTHON) tools/bench_times.py build/signoff/lahtik || status=1; \
	wait $$pids; \
	for config in $(LEAF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config (one core, beside lahtik.toml)"; cat build/ci/$$name.log; \
	  leaf=$$(cat build/ci/$$name.status 2>/dev/null || echo 1); [ "$$leaf" = 0 ] || status=1; \
	done; \
	exit $$status

# the drawn leaves, from the kit's device generators, and the whole lahtik_osc (build/layout/CELL.mag
# and .gds; never committed)
layout:
	mkdir -p build
	LAHTIK_LEAVES="$(LEAVES)" magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lahtik_layout.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@grep -q 'LAYOUT ERROR' build/layout.log && { grep -A8 'LAYOUT ERROR' build/layout.log; exit 1; } || true
	@ls build/layout/*.gds

# the drawn capacitor's extracted netlist in the schematic's form (tools/cap_extracted.py), which
# signoff/lahtik.toml gives the oscillator's benches (build/extracted; never committed)
extracted: layout
	signoff extract signoff/lahtik_cap.toml lahtik_cap > build/extract.log 2>&1 || { tail -20 build/extract.log; exit 1; }
	$(PYTHON) tools/cap_extracted.py

pending:
	@echo "== signoff/pending (not met or not built yet)"; cat signoff/pending

sim: extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

blocks: extracted
	@set -e; for bench in $(BLOCK_BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER); done

# generated bench (the file says so): the bias loop cut
cut:
	$(PYTHON) benches/loop_cut.py

# generated bench input (the file says so): the guessed running state at 0, 27 and 70 C
guess: extracted
	$(PYTHON) tools/osc_guess.py

clean:
	rm -rf build tests/cases/testgen_*
