# SCIRE receiver lane

PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
export PDK_ROOT PDK

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells setup test lane model plots trace review crossed sweep clean

all: cells

# Python packages of the tests and the lane; xschem, ngspice, signoff, Icarus and Yosys come with the machine image
setup: build/setup.done

build/setup.done:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy scipy scikit-rf matplotlib "cocotb>=2,<3"
	@for tool in xschem ngspice signoff iverilog yosys; do \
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

model: setup cells
	signoff sim signoff/scire.toml model --corner tt

# plots of doc/: the channels from the model alone, the eyes and bathtub from the model bench at tt
# signoff sim exits non-zero while the bench's settling rows stand pending, so only the copy can fail here
MODEL_TT := build/signoff/scire.sim.model/spec/model/tt
plots: setup cells
	$(PYTHON) -m model.channel --plot doc/channel_loss.png
	rm -f $(MODEL_TT)/*.png
	-signoff sim signoff/scire.toml model --corner tt
	cp $(MODEL_TT)/eye_long.png $(MODEL_TT)/eye_short.png $(MODEL_TT)/bathtub_long.png doc/

# the adaptation's training trace on the long and short channels, from the model bench at tt; the
# cases' results are removed first, so that a trace from an earlier run cannot be plotted
TRACE_RUN = model from schematic blocks at tt around the RTL in Icarus, made by signoff sim signoff/scire.toml model --corner tt (make trace)
trace: setup cells
	rm -f $(MODEL_TT)/adapt/long.json $(MODEL_TT)/adapt/short.json
	-signoff sim signoff/scire.toml model --corner tt
	$(PYTHON) -m model.adapt_trace $(MODEL_TT)/adapt doc/training_trace.png \
	  --run "$(TRACE_RUN) at commit $$(git rev-parse --short HEAD)"

# benches that the design review asked for, at every corner; the logs stay in build/review
REVIEW := divider slicer_offset eq_ac eq_compression eq_headroom demux_chain deser bias pad_capacitance \
  limamp pwrdet det_cmp det_sel det_trim pwrdet_trim power
CORNERS := tt ss_hot ss_cold ff_cold
review: setup cells
	@mkdir -p build/review
	for bench in $(REVIEW); do for corner in $(CORNERS); do \
	  signoff sim signoff/scire.toml $$bench --corner $$corner | tee build/review/$$bench.$$corner.txt; \
	done; done

# the block benches at the crossed corners of benches/crossed.toml, outside CI; the logs (signoff's
# output and ngspice's log) stay in build/crossed. Each bench runs its crossings one after another, so
# `make -j2 crossed` runs two benches side by side and never one bench twice at once. Failed runs are
# listed and fail the target. demux_chain comes first: its four crossings take an hour in one slot,
# while the other benches share the second.
CROSSED := demux_chain return_loss pad_capacitance boost eq_ac eq_headroom eq_compression divider bias limamp \
  pwrdet det_cmp slicer deser
CROSSINGS := ss_cold_hv ff_hot_lv rc_fast_q_slow rc_slow_q_fast
crossed: $(CROSSED:%=build/crossed/%)
	@failed=$$(cat $(CROSSED:%=build/crossed/%.failed)); \
	  if [ -n "$$failed" ]; then echo "crossed: failed runs:$$failed"; exit 1; fi; \
	  echo "crossed: every bench ran at every crossing; logs in build/crossed"

.PHONY: $(CROSSED:%=build/crossed/%)
$(CROSSED:%=build/crossed/%): setup cells
	@mkdir -p build/crossed
	@bench=$(notdir $@); : > $@.failed; for corner in $(CROSSINGS); do \
	  echo "crossed: $$bench at $$corner started $$(date +%T)"; \
	  /usr/bin/time -f "%U %S" -o $@.$$corner.cpu \
	    signoff sim benches/crossed.toml $$bench --corner $$corner > $@.$$corner.txt 2>&1; status=$$?; \
	  cp build/signoff/crossed.sim.$$bench/spec/$$bench/$$corner/run.log $@.$$corner.run.log 2> /dev/null; \
	  cpu=$$(tail -n 1 $@.$$corner.cpu | awk '{print $$1 + $$2}'); \
	  echo "crossed: $$bench at $$corner ended $$(date +%T), exit $$status, $$cpu CPU seconds"; \
	  [ $$status -eq 0 ] || echo " $$bench/$$corner" >> $@.failed; \
	done

# the channel sweep of doc/channel_sweep.md, outside CI: benches/sweep.toml's bench at tt and ss_hot,
# side by side, each through signoff sim with one core; the logs and each corner's table stay in
# build/sweep, and build/sweep/tables.md joins the tables. The target fails when a corner fails to
# run or a case misses the aim.
SWEEP_CORNERS := tt ss_hot
sweep: setup cells
	@rm -rf build/sweep && mkdir -p build/sweep
	@for corner in $(SWEEP_CORNERS); do \
	  ( echo "sweep: $$corner started $$(date +%T)"; \
	    /usr/bin/time -f "%U %S" -o build/sweep/$$corner.cpu \
	      signoff sim benches/sweep.toml sweep --corner $$corner --out build/sweep/$$corner -j 1 \
	      > build/sweep/$$corner.txt 2>&1; echo $$? > build/sweep/$$corner.exit; \
	    cpu=$$(tail -n 1 build/sweep/$$corner.cpu | awk '{print $$1 + $$2}'); \
	    echo "sweep: $$corner ended $$(date +%T), exit $$(cat build/sweep/$$corner.exit), $$cpu CPU seconds" ) & \
	done; wait
	@failed=""; for corner in $(SWEEP_CORNERS); do \
	  table=build/sweep/$$corner/spec/sweep/$$corner/sweep_$$corner.md; \
	  if [ "$$(cat build/sweep/$$corner.exit)" = 0 ] && [ -s $$table ]; then cat $$table; echo; \
	  else failed="$$failed $$corner"; fi; done > build/sweep/tables.md; \
	  grep -h "^Cases that miss" build/sweep/tables.md; echo "sweep: tables in build/sweep/tables.md"; \
	  [ -z "$$failed" ] || { echo "sweep: failed to run at$$failed; see build/sweep/*.txt"; exit 1; }; \
	  ! grep -q "^Cases that miss the aim: [1-9]" build/sweep/tables.md || { echo "sweep: cases miss the aim"; exit 1; }

clean:
	rm -rf build
