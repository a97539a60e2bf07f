# SCIRE receiver lane

PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
export PDK_ROOT PDK

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells setup test lane review clean

all: cells

# Python packages of the tests and the lane; xschem, ngspice and signoff come with the machine image
setup: build/setup.done

build/setup.done:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy
	@for tool in xschem ngspice signoff; do \
	  command -v $$tool > /dev/null || { echo "setup: $$tool is missing from this machine"; exit 1; }; done
	@mkdir -p build $(HOME)/.xschem
	@touch $@

cells: $(NETLISTS)

# netlist one leaf cell
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/cells -N $*.spice $<
	@test -s $@

test: setup
	$(PYTHON) -m pytest -q tests

lane: setup cells
	signoff sim signoff/scire.toml lane --corner tt

# benches that the design review asked for, at every corner; the logs stay in build/review
REVIEW := divider slicer_offset eq_ac eq_compression eq_headroom demux_chain deser bias pad_capacitance
CORNERS := tt ss_hot ss_cold ff_cold
review: setup cells
	@mkdir -p build/review
	for bench in $(REVIEW); do for corner in $(CORNERS); do \
	  signoff sim signoff/scire.toml $$bench --corner $$corner | tee build/review/$$bench.$$corner.txt; \
	done; done

clean:
	rm -rf build
