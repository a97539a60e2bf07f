# SCIRE receiver lane

PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
export PDK_ROOT PDK

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells test lane clean

all: cells

cells: $(NETLISTS)

# netlist one leaf cell
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/cells -N $*.spice $<
	@test -s $@

test:
	$(PYTHON) -m pytest -q tests

lane: cells
	signoff sim signoff/scire.toml lane --corner tt

clean:
	rm -rf build
