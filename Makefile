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

SIZES := cells/cccii_sizes.tcl

.PHONY: all netlists layout test signoff lock clean

all: netlists layout

# schematics
netlists: build/cells/cccii.spice

build/cells/cccii.spice: scripts/netlist_cccii.tcl $(SIZES)
	@echo "== netlist cccii -> $@"
	@mkdir -p $(@D)
	tclsh scripts/netlist_cccii.tcl $(SIZES) $@

# layouts
layout: build/gds/cccii.gds

# Magic exits 0 after a Tcl error in its script, so the log and the GDS are
# checked instead of its exit status.
build/gds/cccii.gds: layout/cccii.tcl $(wildcard layout/lib/*.tcl) $(SIZES)
	@echo "== layout cccii -> $@ (log in $(@D)/cccii.magic.log)"
	@mkdir -p $(@D)
	@rm -f $@
	CCCII_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/cccii.tcl \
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
	bin/cisizer characterize -spec spec/cccfoa.spec -out data/gmid

check-tables:
	@echo "== characterize -> build/gmid, compared with data/gmid"
	rm -rf build/gmid
	bin/cisizer characterize -spec spec/cccfoa.spec -out build/gmid
	diff -r data/gmid build/gmid

test:
	@echo "== unit tests"
	tclsh tests/all.tcl

signoff: all
	@status=0; \
	for config in signoff/cccii.toml signoff/cccfoa.toml; do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# Developers only. CI never copies the lock, it checks it.
lock:
	@echo "== lock copy"
	rsync -rl --chmod=u+w --exclude pending ../shared/lock/ .

clean:
	rm -rf build
