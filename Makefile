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
PROCESS := data/gmid/process.tcl
SIZES := build/sizes.tcl
PREDICTIONS := build/predictions.tcl
NETLIST := build/cells/cccii.spice
BENCHES := $(patsubst %,build/benches/cccii_%.sp,rx offset alpha zout phase supply headroom)
RESULTS := build/check/results.tcl
SIGNOFF_REPORT := build/signoff/cccii/report.json
DATASHEET := build/doc/datasheet_cccii.md
COMMITTED_DATASHEET := doc/datasheet_cccii.md
TOOL := bin/cisizer lib/cisizer/pkgIndex.tcl lib/cisizer/datafile.tcl lib/cisizer/spec.tcl

.PHONY: all sizes netlists benches check report layout test signoff lock clean

all: sizes netlists benches check report layout

# process file, only when missing
$(PROCESS):
	@echo "== characterize -> data/gmid, as $@ is missing"
	bin/cisizer characterize -spec $(SPEC) -out data/gmid

# sizes and predictions
sizes: $(SIZES)

$(SIZES) $(PREDICTIONS) &: $(SPEC) $(PROCESS) $(wildcard data/gmid/*.tbl) $(TOOL) \
		lib/cisizer/size.tcl lib/cisizer/predict.tcl lib/cisizer/gmid.tcl lib/cisizer/process.tcl
	@echo "== size -> $(SIZES) and $(PREDICTIONS)"
	bin/cisizer size -spec $(SPEC) -out build

# schematics and benches
netlists: $(NETLIST) $(BENCHES)

$(NETLIST): $(SIZES) $(TOOL) lib/cisizer/netlist.tcl
	@echo "== netlist cccii -> $@"
	bin/cisizer netlist -sizes $(SIZES) -out build

benches: $(BENCHES)

$(BENCHES) &: $(SPEC) $(SIZES) $(TOOL) lib/cisizer/netlist.tcl lib/cisizer/bench.tcl
	@echo "== bench cccii -> build/benches"
	bin/cisizer bench -spec $(SPEC) -sizes $(SIZES) -out build

# check and datasheet
check: $(RESULTS)

$(RESULTS): $(NETLIST) $(BENCHES) $(SIZES) $(PREDICTIONS) $(TOOL) lib/cisizer/check.tcl lib/cisizer/ngspice.tcl
	@echo "== check predictions against ngspice -> $@"
	bin/cisizer check -spec $(SPEC) -sizes $(SIZES) -netlist $(NETLIST) -benches build/benches -predictions $(PREDICTIONS)

report: $(DATASHEET)

$(DATASHEET): $(RESULTS) $(PREDICTIONS) $(wildcard $(SIGNOFF_REPORT)) $(TOOL) lib/cisizer/report.tcl
	@echo "== report -> $@"
	bin/cisizer report -predictions $(PREDICTIONS) -results $(RESULTS) -signoff $(SIGNOFF_REPORT) -out $@

# Write the committed doc/datasheet_cccii.md from build/. Only a datasheet
# of a whole passing signoff run that is newer than the netlist and the
# layout is copied, to avoid committing figures of an older core.
.PHONY: datasheet-commit

datasheet-commit: $(DATASHEET)
	@echo "== datasheet-commit: writes the committed $(COMMITTED_DATASHEET) from $(DATASHEET)"
	@if [[ ! -f $(SIGNOFF_REPORT) ]]; then \
		echo "datasheet-commit: $(SIGNOFF_REPORT) is missing, run make signoff first"; exit 1; \
	fi
	@for built in $(NETLIST) build/gds/cccii.gds; do \
		if [[ ! -f $$built || ! $(SIGNOFF_REPORT) -nt $$built ]]; then \
			echo "datasheet-commit: $(SIGNOFF_REPORT) is older than $$built, run make signoff first"; exit 1; \
		fi; \
	done
	@if ! grep -q '(SIGNOFF PASS), so the extracted figures are signed off' $(DATASHEET); then \
		echo "datasheet-commit: $(DATASHEET) is not of a whole passing signoff run"; exit 1; \
	fi
	cp $(DATASHEET) $(COMMITTED_DATASHEET)

# cell layout
layout: build/gds/cccii.gds

# Magic exits 0 after a Tcl error in its script, so the log and the GDS are
# checked instead of its exit status.
build/gds/cccii.gds: layout/cccii.tcl $(wildcard layout/lib/*.tcl) $(SIZES)
	@echo "== layout cccii -> $@ (log in $(@D)/cccii.magic.log)"
	@mkdir -p $(@D)
	@rm -f $@
	CCCII_SIZES=$(SIZES) CCCII_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/cccii.tcl \
		</dev/null >$(@D)/cccii.magic.log 2>&1
	@if grep -q '^Error parsing' $(@D)/cccii.magic.log || [[ ! -s $@ ]]; then \
		tail -n 30 $(@D)/cccii.magic.log; \
		echo "layout cccii failed, see $(@D)/cccii.magic.log"; \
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

# both signoff runs
signoff: all
	@status=0; \
	for config in signoff/cccii.toml signoff/cccfoa.toml; do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== report -> $(DATASHEET), with the extracted figures"; \
	bin/cisizer report -predictions $(PREDICTIONS) -results $(RESULTS) \
		-signoff $(SIGNOFF_REPORT) -out $(DATASHEET) || status=1; \
	exit $$status

# This copy is for developers only, because CI checks the lock and does
# not copy it.
lock:
	@echo "== lock copy"
	rsync -rl --chmod=u+w --exclude pending ../shared/lock/ .

clean:
	rm -rf build
