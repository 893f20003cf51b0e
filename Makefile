# Citmora build, main job and tests

KIT := $(PDK_ROOT)/ihp-sg13g2
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

CELLS := bias mem_core mem_copy cmfb_ota thr_bank comparator clock_driver
NETLISTS := $(CELLS:%=build/xschem/%.spice)
ENCODER := build/encoder/encoder.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build tools lock ramp test test-own signoff runs clean

all: build ramp

build: tools $(NETLISTS) $(ENCODER)

tools:
	@tclsh scripts/check_tools.tcl

build/xschem/%.spice: cells/%.sch scripts/netlist_cells.tcl
	tclsh scripts/netlist_cells.tcl $<

$(ENCODER) build/encoder/encoder.v &: rtl/encoder.sv scripts/synth_encoder.tcl
	mkdir -p build/encoder
	yosys -q -l build/encoder/yosys.log -c scripts/synth_encoder.tcl

# The locked limits are copied, never edited.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# MAIN JOB: the slow ramp at the typical corner
ramp: build
	signoff sim signoff/citmora.toml ramp --corner tt
	@grep -h '^codes' build/signoff/citmora.sim.ramp/spec/ramp/tt/run.log

# TESTS
test: build test-own signoff

test-own: build
	tclsh tests/run_tests.tcl --selftest
	tclsh tests/run_tests.tcl

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build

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
