# lucid-gmc: `make` runs the flow and sign-off on the default design, `make test` the tests

# The kit's defaults come first, because MAGIC below expands them at once.
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

DESIGN ?= ref_ota
SIZES  := design/ref_ota.sizes.tcl design/lin_ota.sizes.tcl
CELLS  := gmc_ota gmc_bias ref_ota lin_net rc_ladder bal_ladder
MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

# Every built view and the sign-off of the default design stand until a source changes, so that
# `make test` after `make` builds and signs off nothing twice.
SOURCES := $(shell git ls-files 2>/dev/null || find . -path ./build -prune -o -type f -print)

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all setup cells netlist layout charts chart-check im3check sizes sizes-check signoff tune sweep test clean

all: signoff

setup: build/.setup

build/.setup: scripts/setup.sh
	bash scripts/setup.sh
	mkdir -p build && touch $@

# rebuilt netlists, which signoff compares with the committed cells/
cells: build/.cells

build/.cells: build/.setup $(SOURCES)
	./lucid-gmc netlist $(SIZES) build/cells
	touch $@

# renew the committed netlists after a change of sizes
netlist: build/.setup
	./lucid-gmc netlist $(SIZES) cells

# Each cell gets its own Magic session, because Magic 8.3 drops the resistor implant (86/20) from
# a resistor cell that it already wrote to GDS earlier in the same session.
layout: build/.layout

build/.layout: build/.setup $(SOURCES)
	mkdir -p build/gds build/runs/magic
	cd build/runs/magic && for cell in $(CELLS); do \
		$(MAGIC) $(CURDIR)/layout/$$cell.tcl </dev/null || exit 1; \
	done
	touch $@

# Every chart table and its plot, outside CI: 15 runs of about 10 s each on the cores there are
charts: build/.setup
	./lucid-gmc charts specs/charts.tcl charts
	./lucid-gmc plots specs/charts.tcl charts doc/charts

# one table rebuilt from the plan, which signoff compares with the committed one
chart-check: build/.chart-check

build/.chart-check: build/.setup $(SOURCES)
	./lucid-gmc charts specs/charts.tcl build/charts --only nfet_01v8_lvt:tt
	touch $@

# the two-tone checks of the committed tables
im3check: build/.setup
	./lucid-gmc im3check specs/im3_checks.tcl charts

# renew the committed sizes files from the specs and the charts
sizes: build/.setup
	./lucid-gmc size specs/ref_ota.tcl design/ref_ota.sizes.tcl
	./lucid-gmc size specs/lin_ota.tcl design/lin_ota.sizes.tcl

# both sizes files rebuilt, which signoff compares with the committed ones
sizes-check: build/.sizes-check

build/.sizes-check: build/.setup $(SOURCES)
	mkdir -p build/design
	./lucid-gmc size specs/ref_ota.tcl build/design/ref_ota.sizes.tcl > build/design/ref_ota.size.txt
	./lucid-gmc size specs/lin_ota.tcl build/design/lin_ota.sizes.tcl > build/design/lin_ota.size.txt
	touch $@

signoff: build/signoff/$(DESIGN).out

# the verdict is kept only when signoff exits 0 (PASS or OPEN)
build/signoff/%.out: build/.cells build/.layout build/.chart-check build/.sizes-check $(SOURCES)
	mkdir -p build/signoff
	signoff run signoff/$*.toml | tee $@.part
	mv $@.part $@

# The tune stage, outside CI: the model's best pair per corner starts the search over both codes at
# the five corners on the schematic, which writes design/lin_ota.trims.csv by its rule; no target
# that CI or a fault's build runs comes here
tune: cells
	./lucid-gmc tune

# lin_ota's IM3 beside ref_ota over amplitude and tone frequency at tt outside CI, plotted into doc/
sweep: cells
	tclsh benches/sweep.tcl

test: build/.cells build/.layout build/.chart-check build/.sizes-check build/signoff/ref_ota.out
	bash tests/run

clean:
	rm -rf build
