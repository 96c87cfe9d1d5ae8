PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= tt
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
LOOP_RUN := build/loop/transistor_$(CORNER)

.PHONY: setup test unit signoff results layout loop vco pump lockwin pfd filter plots divider-check ring-top cp-amp-check cp-match-check vmon-check \
	crossing-passives crossing-checks \
	loop-behavioural loop-swap loop-runs loop-settling icp-table flow

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# main job: the whole transistor loop of 100 cycles at one corner, outside sign-off, with its plot
loop: setup layout
	rm -rf $(LOOP_RUN)
	cd benches && $(PYTHON) -m pllbench.swaps --blocks all --corner $(CORNER) --dir $(CURDIR)/$(LOOP_RUN)
	$(PYTHON) benches/pllbench/plot_loop.py $(LOOP_RUN) --corner $(CORNER) \
		--run "make loop CORNER=$(CORNER)" --out $(LOOP_RUN)/lock_transient_$(CORNER).png

# the settling run on rate stand-ins alone, fitted as the loop bench fits it
loop-settling: setup
	cd benches && $(PYTHON) -m pllbench.swaps --settling --corner $(CORNER)

# the loop bench of sign-off: fits, settling run on rate stand-ins and ten-cycle transistor run
loop-runs: setup
	signoff sim signoff/pll.toml loop --corner $(CORNER)

vco pump lockwin pfd filter: setup
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

# the datasheet's plots at tt; the lock transient and the phase noise come from the last make loop and
# make jitter at tt, which take 40 and 6 CPU minutes and are not rerun here
plots: setup layout
	test -s build/loop/transistor_tt/lock_transient_tt.png || { echo "plots: run make loop first" >&2; exit 1; }
	test -s build/jitter/phase_noise_tt.png || { echo "plots: run make jitter first" >&2; exit 1; }
	VCO_FULL_GRID=1 signoff sim signoff/pll.toml vco --corner tt
	$(PYTHON) benches/pllbench/plot_vco.py build/signoff/pll.sim.vco/spec/vco/tt/vco_curves.csv --output doc/vco_tuning_tt.png
	$(PYTHON_EXE) layout/plot_layout.py --out doc/ring_layout.png
	cp build/loop/transistor_tt/lock_transient_tt.png build/jitter/phase_noise_tt.png doc/

# drawn cells: each Magic script writes its GDS into build/gds
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := pll_ring pll_bank

layout: $(addprefix build/extracted/,$(addsuffix .spice,$(LAYOUT_CELLS)))

# signoff reads the GDS too, so make must not remove it as an intermediate
.SECONDARY: $(addprefix build/gds/,$(addsuffix .gds,$(LAYOUT_CELLS)))

# the benches simulate the drawn blocks from the sign-off's own extraction
build/extracted/%.spice: build/gds/%.gds analog/%.spice
	signoff extract signoff/ring.toml $*
	test -s $@

build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	rm -f $@
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	test -s $@ || { tail -20 build/gds/$*.log; echo "layout: $@ was not written" >&2; exit 1; }

# results table of the datasheet and README from the last sign-off run, named by RUN
RUN ?=
results:
	@test -n "$(RUN)" || { echo "results: give RUN, the run that made build/signoff (e.g. RUN='.ci/run on abc1234')" >&2; exit 1; }
	cd benches && $(PYTHON) -m pllbench.results --run "$(RUN)"

# tests: unit tests of the measurements, then the whole sign-off of every configuration
test: setup unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@set -e; for config in $(SIGNOFF_CONFIGS); do signoff run $$config; done

divider-check:
	benches/run_deck.sh benches/divider.sp $(CORNER)

# band 0 with vctrl at vdd on the extracted ring, the fastest the ring runs at a corner or crossing
ring-top: layout
	cd benches && $(PYTHON) -m pllbench.ring_top $(CORNER)

cp-amp-check:
	benches/run_deck.sh benches/cp_amp.sp $(CORNER)

cp-match-check:
	benches/run_deck.sh benches/cp_match.sp $(CORNER)

vmon-check:
	benches/run_deck.sh benches/vmon.sp $(CORNER)

# crossings of the corners' ranges, outside sign-off; the check decks take a crossing as CORNER
CROSSINGS := slow_cold fast_hot fast_passives_high slow_passives_low
CHECK_DECKS := cp_match cp_amp divider vmon

# the passives against the transistors for one bench: BENCH=bias, vco, pump or lockwin, and CROSSING to run one
CROSSING ?=
crossing-passives: setup
	cd benches && $(PYTHON) -m pllbench.crossing $(BENCH) $(addprefix --crossing ,$(CROSSING))

# every deck runs, and the target fails at the end if any of them failed
crossing-checks:
	@failed=""; for crossing in $(CROSSINGS); do for deck in $(CHECK_DECKS); do \
		echo "$$deck at $$crossing"; benches/run_deck.sh benches/$$deck.sp $$crossing || failed="$$failed $$deck:$$crossing"; \
	done; done; if [ -n "$$failed" ]; then echo "failed:$$failed" >&2; exit 1; fi

# closed loop from any mix of behavioural and transistor blocks, outside sign-off
BLOCKS ?=
ICP_TABLE ?= $(CURDIR)/model/icp_table.csv
BEHAVIOURAL_TABLE = $(CURDIR)/build/loop/icp_behavioural.csv

# the behavioural oscillator has its own gain, so its pump codes come from its own table
$(BEHAVIOURAL_TABLE): benches/pllbench/icp_table.py $(wildcard benches/behavioural/*.spice)
	$(PYTHON) benches/pllbench/icp_table.py --behavioural --out $@ --dir build/loop/icp_behavioural

loop-behavioural: setup $(BEHAVIOURAL_TABLE)
	cd benches && $(PYTHON) -m pllbench.swaps --corner $(CORNER) --icp-table $(BEHAVIOURAL_TABLE)

loop-swap: setup
	cd benches && $(PYTHON) -m pllbench.swaps --corner $(CORNER) --blocks "$(BLOCKS)" --icp-table $(ICP_TABLE)

# pump code table, regenerated whenever the oscillator group changes
icp-table: setup
	$(PYTHON) benches/pllbench/icp_table.py

# oscillator group: bias bench and tail-current noise
.PHONY: bias osc-noise

bias: setup
	signoff sim signoff/pll.toml bias --corner $(CORNER)

osc-noise: layout
	benches/run_deck.sh benches/osc_noise.sp $(CORNER)

# jitter budget of the oscillator group at 1.2 GHz, an estimate from the schematic
.PHONY: jitter
JITTER_PLOT ?= $(CURDIR)/build/jitter/phase_noise_$(CORNER).png
jitter: setup
	cd benches && $(PYTHON) -m pllbench.jitter --corner $(CORNER) --plot $(JITTER_PLOT) \
		--run "make jitter CORNER=$(CORNER)"

# control logic: the gain calibration's codes and g on the fits of tests/cases, and the logic bench
.PHONY: gain-table logic

gain-table:
	$(PYTHON) benches/pllbench/calibration.py tests/cases/fits_b93bd50_tt.txt tests/cases/fits_b93bd50_slow.txt \
		tests/cases/fits_b93bd50_fast.txt tests/cases/fits_58fd0db_slow_cold.txt tests/cases/fits_58fd0db_fast_hot.txt

logic: setup
	signoff sim signoff/pll.toml logic

# pll_ctrl through the stock OpenROAD flow into build/flow, timed at slow and fast, and its
# gate-level reset test
flow:
	$(PYTHON) flow/run_flow.py
