# chipinductor-sizer

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

export PDK := ihp-sg13g2
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the ihp-sg13g2 kit)
endif
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

SPEC := spec/cccfoa.spec
CELLS := cccii bobuf dac4
# cells with a drawn layout
LAYOUT_CELLS := cccii bobuf dac4
# cells with a committed datasheet, which only a whole passing signoff run
# writes
SIGNED_CELLS := cccii bobuf dac4
PROCESS := data/gmid/process.tcl
SIZES := build/sizes.tcl
PREDICTIONS := build/predictions.tcl
NETLISTS := $(CELLS:%=build/cells/%.spice)
BENCH_STAMPS := $(CELLS:%=build/stamps/%.benches)
LAYOUTS := $(LAYOUT_CELLS:%=build/gds/%.gds)
DATASHEETS := $(CELLS:%=build/doc/datasheet_%.md)
RESULTS := build/check/results.tcl
TOOL := bin/cisizer lib/cisizer/pkgIndex.tcl lib/cisizer/datafile.tcl lib/cisizer/spec.tcl lib/cisizer/cells.tcl \
	lib/cisizer/inductor.tcl
MODULES := $(CELLS:%=lib/cisizer/cells/%.tcl)

# JOBS, when set, bounds the parallel ngspice runs of the check
JOBS ?=

.PHONY: all sizes netlists benches check report layout test signoff lock clean

all: sizes netlists benches check report layout

# process file, only when missing
$(PROCESS):
	@echo "== characterize -> data/gmid, as $@ is missing"
	bin/cisizer characterize -spec $(SPEC) -out data/gmid

# sizes and predictions of every cell
sizes: $(SIZES)

$(SIZES) $(PREDICTIONS) &: $(SPEC) $(PROCESS) $(wildcard data/gmid/*.tbl) $(TOOL) $(MODULES) \
		lib/cisizer/size.tcl lib/cisizer/operating.tcl lib/cisizer/gmid.tcl lib/cisizer/process.tcl
	@echo "== size -> $(SIZES) and $(PREDICTIONS)"
	bin/cisizer size -spec $(SPEC) -out build

# schematics and benches
netlists: $(NETLISTS) $(BENCH_STAMPS)

build/cells/%.spice: $(SIZES) $(TOOL) lib/cisizer/cells/%.tcl lib/cisizer/netlist.tcl
	@echo "== netlist $* -> $@"
	bin/cisizer netlist -cell $* -spec $(SPEC) -sizes $(SIZES) -out build

benches: $(BENCH_STAMPS)

# The stamp stands for every bench of a cell, whose names only the cell
# module knows.
build/stamps/%.benches: $(SPEC) $(SIZES) $(TOOL) lib/cisizer/cells/%.tcl lib/cisizer/netlist.tcl lib/cisizer/bench.tcl
	@echo "== bench $* -> build/benches"
	bin/cisizer bench -cell $* -spec $(SPEC) -sizes $(SIZES) -out build
	@mkdir -p $(@D)
	@touch $@

# check and datasheets
check: $(RESULTS)

$(RESULTS): $(NETLISTS) $(BENCH_STAMPS) $(SIZES) $(PREDICTIONS) $(TOOL) $(MODULES) \
		lib/cisizer/check.tcl lib/cisizer/ngspice.tcl
	@echo "== check predictions against ngspice -> $@"
	bin/cisizer check -spec $(SPEC) -sizes $(SIZES) -benches build/benches -predictions $(PREDICTIONS) \
		$(if $(JOBS),-jobs $(JOBS))

report: $(DATASHEETS)

.SECONDEXPANSION:
build/doc/datasheet_%.md: $(RESULTS) $(PREDICTIONS) $$(wildcard build/signoff/$$*/report.json) $(TOOL) \
		lib/cisizer/cells/%.tcl lib/cisizer/report.tcl
	@echo "== report $* -> $@"
	bin/cisizer report -cell $* -spec $(SPEC) -predictions $(PREDICTIONS) -results $(RESULTS) \
		-signoff build/signoff/$*/report.json -out $@

# Write the committed datasheets from build/. Only a datasheet of a whole
# passing signoff run that is newer than the cell's netlist and layout is
# copied, to avoid committing figures of an older cell.
.PHONY: datasheet-commit

datasheet-commit: $(SIGNED_CELLS:%=build/doc/datasheet_%.md)
	@for cell in $(SIGNED_CELLS); do \
		report=build/signoff/$$cell/report.json; \
		datasheet=build/doc/datasheet_$$cell.md; \
		echo "== datasheet-commit: writes the committed doc/datasheet_$$cell.md from $$datasheet"; \
		if [[ ! -f $$report ]]; then \
			echo "datasheet-commit: $$report is missing, run make signoff first"; exit 1; \
		fi; \
		for built in build/cells/$$cell.spice build/gds/$$cell.gds; do \
			if [[ ! -f $$built || ! $$report -nt $$built ]]; then \
				echo "datasheet-commit: $$report is older than $$built, run make signoff first"; exit 1; \
			fi; \
		done; \
		if ! grep -q '(SIGNOFF PASS), so the extracted figures are signed off' $$datasheet; then \
			echo "datasheet-commit: $$datasheet is not of a whole passing signoff run"; exit 1; \
		fi; \
	done
	@for cell in $(SIGNED_CELLS); do \
		echo "cp build/doc/datasheet_$$cell.md doc/datasheet_$$cell.md"; \
		cp build/doc/datasheet_$$cell.md doc/datasheet_$$cell.md; \
	done

# cell layouts
layout: $(LAYOUTS)

# Magic exits 0 after a Tcl error in its script, so the log and the GDS are
# checked instead of its exit status.
build/gds/%.gds: layout/%.tcl $(wildcard layout/lib/*.tcl) $(SIZES)
	@echo "== layout $* -> $@ (log in $(@D)/$*.magic.log)"
	@mkdir -p $(@D)
	@rm -f $@
	LAYOUT_SIZES=$(SIZES) LAYOUT_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl \
		</dev/null >$(@D)/$*.magic.log 2>&1
	@if grep -q '^Error parsing' $(@D)/$*.magic.log || [[ ! -s $@ ]]; then \
		tail -n 30 $(@D)/$*.magic.log; \
		echo "layout $* failed, see $(@D)/$*.magic.log"; \
		rm -f $@; exit 1; \
	fi

# gm/ID tables and process file
.PHONY: characterize check-tables

characterize:
	@echo "== characterize -> data/gmid"
	bin/cisizer characterize -spec $(SPEC) -out data/gmid

check-tables:
	@echo "== characterize -> build/gmid, compared with data/gmid"
	rm -rf build/gmid
	bin/cisizer characterize -spec $(SPEC) -out build/gmid
	diff -r data/gmid build/gmid

# unit tests
test:
	@echo "== unit tests"
	tclsh tests/all.tcl

# every signoff run, the block's last
signoff: all
	@status=0; \
	for config in $(CELLS:%=signoff/%.toml) signoff/cccfoa.toml; do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	for cell in $(CELLS); do \
		echo "== report -> build/doc/datasheet_$$cell.md, with the extracted figures"; \
		bin/cisizer report -cell $$cell -spec $(SPEC) -predictions $(PREDICTIONS) -results $(RESULTS) \
			-signoff build/signoff/$$cell/report.json -out build/doc/datasheet_$$cell.md || status=1; \
	done; \
	exit $$status

# This copy is for developers only, because CI checks the lock and does
# not copy it.
lock:
	@echo "== lock copy"
	rsync -rl --chmod=u+w --exclude pending ../shared/lock/ .

clean:
	rm -rf build
