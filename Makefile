# Citmora build, main job and tests

KIT := $(PDK_ROOT)/ihp-sg13g2
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

CELLS := bias mem_core mem_copy cmfb_ota thr_bank comparator clock_driver
NETLISTS := $(CELLS:%=build/xschem/%.spice)
ENCODER := build/encoder/encoder.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build tools lock ramp test test-own signoff runs clean cpu

all: build ramp

LAYOUT := build/layout/comparison_cell.gds
PYTHON_EXE ?= python3

build: tools $(NETLISTS) $(ENCODER) $(LAYOUT)

tools:
	@tclsh scripts/check_tools.tcl

build/xschem/%.spice: cells/%.sch scripts/netlist_cells.tcl
	tclsh scripts/netlist_cells.tcl $<

$(ENCODER) build/encoder/encoder.v &: rtl/encoder.sv scripts/synth_encoder.tcl
	mkdir -p build/encoder
	yosys -q -l build/encoder/yosys.log -c scripts/synth_encoder.tcl

# LAYOUT of the comparison cell. Magic waits at its prompt after an error, so it reads /dev/null.
.PHONY: layout render
layout: $(LAYOUT)

$(LAYOUT): layout/comparison_cell.tcl layout/extblock.py
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/comparison_cell.tcl < /dev/null > build/layout/magic.log 2>&1
	$(PYTHON_EXE) layout/extblock.py $@

# The layout picture for the documents, made on request
render: doc/comparison_cell.png

doc/comparison_cell.png: $(LAYOUT) layout/render.py
	$(PYTHON_EXE) layout/render.py $(LAYOUT) $@

# The locked limits are copied, never edited.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# MAIN JOB: the slow ramp at the typical corner
RAMP_LOG ?= build/signoff/citmora.sim.ramp/spec/ramp/tt/run.log

ramp: build
	@echo "ramp: 163 conversions of the whole quantizer at tt, about 19 minutes of one core; nothing more is printed until it ends"
	signoff sim signoff/citmora.toml ramp --corner tt
	@$(MAKE) --no-print-directory ramp-codes

# ngspice echoes a vector inside the quotes of its echo, so the code line reads "codes ...".
.PHONY: ramp-codes
ramp-codes:
	@grep -hE '^"?codes ' $(RAMP_LOG) | sed -e 's/^"//' -e 's/"$$//' | grep . \
		|| { echo "ramp-codes: no code line in $(RAMP_LOG)" >&2; exit 1; }

# TESTS
# The ramp's code line is printed from the signoff run's own log, so CI proves the
# main job's print step without a second ramp.
test: build test-own signoff
	@$(MAKE) --no-print-directory ramp-codes RAMP_LOG=build/signoff/citmora/spec/ramp/tt/run.log

test-own: build test-rules
	tclsh tests/run_tests.tcl --selftest
	tclsh tests/run_tests.tcl
	tclsh scripts/mismatch_budget.tcl --selftest
	tclsh tests/run_headroom_tests.tcl
	tclsh tests/run_model_tests.tcl
	tclsh tests/run_logic_tests.tcl
	tclsh tests/run_flow_tests.tcl
	tclsh scripts/linearity.tcl --selftest
	tclsh scripts/datasheet_tables.tcl --selftest
	tclsh scripts/run_times.tcl --selftest

# layout/rules.py, the project's own measure of LU.b and the wide-line spacing
.PHONY: test-rules
test-rules:
	tclsh tests/run_rules_tests.tcl

# The configurations run side by side, so that one's faults and tail share the cores
# with the other's rows. Each one's output is printed when both have ended.
signoff: build
	@pids=""; for config in $(CONFIGS); do \
		signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

clean:
	rm -rf build

# Wall time of every run folder of the last sign-off, summed by bench
cpu:
	tclsh scripts/run_times.tcl

# RUNS, recorded outside CI
RUNDIR := build/runs

runs: runs/vt_sweep/result.txt runs/input_tau/result.txt

runs/vt_sweep/result.txt: runs/vt_sweep/vt_sweep.sp
runs/input_tau/result.txt: runs/input_tau/input_tau.sp build/xschem/bias.spice \
	build/xschem/mem_core.spice build/xschem/cmfb_ota.spice build/xschem/mem_copy.spice

# ngspice expands no variables in .lib lines and finds the .spiceinit only in
# its working folder, so each run gets its own folder and a filled-in copy.
runs/%/result.txt:
	mkdir -p $(RUNDIR)/$*
	cp $(KIT)/libs.tech/ngspice/.spiceinit $(RUNDIR)/$*/
	sed -e 's|\$$PDK_ROOT|$(PDK_ROOT)|' -e 's|^\.include |.include $(CURDIR)/|' \
		$(@D)/$*.sp > $(RUNDIR)/$*/$*.sp
	cd $(RUNDIR)/$* && ngspice -b $*.sp > $*.log 2>&1
	{ echo "run $$(date -u +%F), $$(ngspice -v | grep -o 'ngspice-[0-9.]*' | head -1)"; \
		grep '^$*:' $(RUNDIR)/$*/$*.log; } > $@

# CROSSINGS of the specification's ranges, recorded outside CI
CROSSINGS := ss_cold_hv ff_hot_lv sf_cold sf_hot fs_cold fs_hot ss_hot_bcs ss_cold_bcs ff_cold_wcs
CROSSING_BENCHES := steps cmfb startup headroom hold cell_hold cell_steps
CROSSING_LINES := $(foreach crossing,$(CROSSINGS),$(CROSSING_BENCHES:%=$(RUNDIR)/crossings/$(crossing).%.txt))

# Two simulations at a time by default, for a shared machine; CROSSING_JOBS=8 uses
# every core of an idle one.
CROSSING_JOBS ?= 2
.PHONY: crossings
crossings: build
	rm -rf $(RUNDIR)/crossings
	$(MAKE) --no-print-directory -j$(CROSSING_JOBS) runs/crossings/result.txt

runs/crossings/result.txt: $(CROSSING_LINES)
	{ echo "run $$(date -u +%F), $$(ngspice -v | grep -o 'ngspice-[0-9.]*' | head -1)"; \
		cat $^; } > $@
	@! grep -qE ': no figure|not measured' $@ \
		|| { echo "crossings: a bench failed or printed no figure, see $@" >&2; exit 1; }

# One line for each crossing and bench, with signoff's verdict on each row of the bench.
# A run that fails still gets its line, so the sim's own exit status is not used.
# The drawn cell's benches (cell_*) come from its own configuration.
$(RUNDIR)/crossings/%.txt: runs/crossings/crossings.toml runs/crossings/cell_crossings.toml runs/crossings/corners.toml
	@mkdir -p $(@D)
	@set -- $(subst ., ,$*); \
	case $$2 in cell_*) config=runs/crossings/cell_crossings.toml ;; *) config=runs/crossings/crossings.toml ;; esac; \
	signoff sim $$config $$2 --corner $$1 --samples 0 -j 1 \
		--out $(RUNDIR)/crossings/$* > $(RUNDIR)/crossings/$*.log 2>&1; \
	rows=$$(awk '/^row /{sub(/^row /, ""); printf "%s%s", (n++ ? " | " : ""), $$0}' \
		$(RUNDIR)/crossings/$*.log); \
	if [ -n "$$rows" ]; then echo "$$1 $$2: $$rows"; \
	else echo "$$1 $$2: no figure, $$(tail -n 1 $(RUNDIR)/crossings/$*.log)"; fi > $@

# DATASHEET PLOTS, made on request from the tables in runs/datasheet, which
# scripts/datasheet_tables.tcl takes from a finished signoff run
.PHONY: plots
plots:
	$(PYTHON_EXE) scripts/plots.py

# LINEARITY, recorded outside CI: the model's transfer curve at every corner, with
# parameters from the model bench
.PHONY: linearity
linearity: build
	tclsh scripts/linearity.tcl

# MISMATCH BUDGET, recorded outside CI: each cell group alone with mismatch, against
# the 30-sample rows of the last `signoff run signoff/citmora.toml`
.PHONY: mismatch-budget
mismatch-budget: build
	tclsh scripts/mismatch_budget.tcl
