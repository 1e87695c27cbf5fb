# pinsig: second-order CBSC delta-sigma modulator on SKY130

SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pinsig.toml

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists stimulus typ corners crossings overload blocks layout layout-gds layout-png model sndr overload-model decimator decimator-flow test datasheet clean

all: netlists

# NETLISTS
# xschem writes the top level as a commented .subckt; the sed makes it a real one so
# that the hand-written levels above can instantiate it.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem/raw $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory' -o build/xschem/raw $< >build/xschem/raw/$*.log 2>&1
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/raw/$*.spice >$@

clean:
	rm -rf build

# STIMULUS
# The first-integrator benches read committed PWL files; tests check that they match their generator.
stimulus:
	$(PYTHON) meas/stimulus.py

# TYPICAL RUN
# The agreement bench at typical: the whole modulator on transistors, 200 cycles from reset at each of the
# five DC inputs of the function rows, with the model fitted once; the fit and the five runs go a third of the
# cores at a time (bench/agreement.py).
typ: netlists build/layout/integrator1.gds
	$(SIGNOFF) sim $(CONFIG) agreement --corner tt

# CORNER RUNS
# The same at slow and fast. int1_step at slow also runs the fixed-seed mismatch samples of its row.
corners: netlists build/layout/integrator1.gds
	$(SIGNOFF) sim $(CONFIG) agreement --corner slow
	$(SIGNOFF) sim $(CONFIG) agreement --corner fast
	$(SIGNOFF) sim $(CONFIG) int1_step --corner slow

# CROSSINGS
# Each block's shortest bench once at the corners that the specification's ranges allow but the sign-off
# configuration does not hold, which bench/crossings.toml adds to it, on the extracted integrator1 as in CI.
# int1_step covers both integrators' blocks, bias and ctrl's clock and reset drivers; sleep covers the
# power-down state; the agreement bench covers the latch, the rest of ctrl and the loop at the five inputs of
# the function row. A corner's run fails when a bench fails or misses a row. `make -j4 crossings` runs all four
# corners at once. Results go to doc/crossings.md.
CROSSINGS := ss_cold_low_rc ff_hot_low_supply ff_hot_low_supply_high_rc ss_hot_low_supply_high_rc

crossings: $(addprefix crossing-,$(CROSSINGS))

crossing-%: netlists build/layout/integrator1.gds
	@status=0; for bench in int1_step sleep agreement; do \
	    out=build/crossings/$*/$$bench; rm -rf $$out; mkdir -p $$out; echo "== $$bench $*"; \
	    $(SIGNOFF) sim bench/crossings.toml $$bench --corner $* --out $$out >$$out.txt 2>&1 || status=1; \
	    grep -E '^(row|$$bench $*:)' $$out.txt | cut -c1-400; \
	    if grep -q '^row .*missed' $$out.txt; then status=1; fi; \
	done; exit $$status

RUN_CORNER := $(PYTHON) bench/run_corner.py

# OVERLOAD RUN
# +1.2 FS and -1.2 FS for 20 cycles each, then 0.5 FS, on transistors at the slow and fast corners.
overload: netlists
	status=0; for corner in slow fast; do \
	    echo "== overload $$corner"; $(RUN_CORNER) bench/overload.sp $$corner --out build/overload/$$corner --post meas/overload.py || status=1; \
	done; exit $$status

# BLOCK DECKS
# Every deck of bench/blocks at typical, slow and fast (doc/blocks.md). A run fails when ngspice fails, when
# one of its measures fails or prints nothing, or when its failures figure is not 0. The ngspice CPU time of
# every run is added up at the end.
BLOCKS := ctrl_drivers ctrl_sequence isrc_charge isrc_static latch_decide zcd_delay

blocks: netlists
	@status=0; total=0; for deck in $(BLOCKS); do for corner in tt slow fast; do \
	    out=build/blocks/$$deck/$$corner; rm -rf $$out; mkdir -p $$out; echo "== $$deck $$corner"; \
	    $(RUN_CORNER) bench/blocks/$$deck.sp $$corner --out $$out >$$out/figures.txt; result=$$?; \
	    grep -E '^[a-z][a-z0-9_]* = ' $$out/figures.txt; \
	    if [ $$result -ne 0 ]; then status=1; \
	    elif grep -q -e 'failed!' -e '^Error' $$out/run.log; then echo "$$deck at $$corner: a measure failed"; status=1; \
	    elif grep -qE '^[a-z][a-z0-9_]* = *$$' $$out/figures.txt; then echo "$$deck at $$corner: a figure is empty"; status=1; \
	    elif grep '^failures = ' $$out/figures.txt | grep -qv '^failures = 0$$'; then echo "$$deck at $$corner: checks failed"; status=1; fi; \
	    total=$$(awk -v total=$$total '/^ngspice_cpu_s = / { total += $$3 } END { print total }' $$out/figures.txt); \
	done; done; echo "blocks_cpu_s = $$total"; exit $$status

# LONG SPECTRUM
# The sndr bench at one corner (fit, then 2^16 cycles of the model), and the spectrum's PNG. The plot
# needs matplotlib.
sndr: netlists build/layout/integrator1.gds
	rm -rf build/sndr/$(CORNER)
	$(SIGNOFF) sim $(CONFIG) sndr --corner $(CORNER) --out build/sndr/$(CORNER)
	$(PYTHON) meas/spectrum.py build/sndr/$(CORNER)/spec/sndr/$(CORNER)/model_output.txt --plot build/sndr/$(CORNER)/spectrum.png

# The same input sequence through the model fitted at each corner.
overload-model:
	status=0; for corner in slow fast; do \
	    $(MAKE) model CORNER=$$corner || status=1; \
	    echo "== overload, model $$corner"; $(PYTHON) bench/overload_model.py build/model/$$corner --out build/overload/model_$$corner || status=1; \
	done; exit $$status

# LAYOUT
# Magic draws integrator1 in batch; the GDS is remade every time, since it takes seconds.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout-gds:
	@mkdir -p build/layout
	@rm -f build/layout/integrator1.gds
	$(MAGIC) layout/integrator1.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s build/layout/integrator1.gds

# The committed picture of the layout in doc/; needs a Python with KLayout's module.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout-png: layout-gds
	$(KLAYOUT_PYTHON) doc/layout_integrator1.py

layout: layout-gds netlists
	$(SIGNOFF) run signoff/integrator1.toml
	$(SIGNOFF) sim $(CONFIG) int1_step --corner tt
	$(SIGNOFF) sim $(CONFIG) int1_linearity --corner tt

# MODEL
# The model command bench fits the loop model's parameters at one corner from block simulations; the
# sndr and agreement benches repeat the same fit inside their own runs.
CORNER ?= tt

# The GDS is made only when it is missing, so that runs at two corners at once can share it.
model: netlists build/layout/integrator1.gds
	rm -rf build/model/$(CORNER)/run
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)/run
	cp build/model/$(CORNER)/run/spec/model/$(CORNER)/params.svh build/model/$(CORNER)/params.svh

build/layout/integrator1.gds: layout/integrator1.tcl layout/draw.tcl
	$(MAKE) layout-gds

# DECIMATOR
# The self-checking testbench in Icarus, and the stock OpenROAD flow with its slack and violation figures.
decimator:
	bench/decimator.sh

decimator-flow:
	flow/decimator_flow.sh

# DATASHEET
# doc/datasheet.md and its plots from the last signoff run of each configuration. It fails when a report is
# missing or a source has changed since the run. The plots need matplotlib, which CI does not install.
datasheet:
	$(PYTHON) meas/datasheet.py

# TESTS AND SIGN-OFF
test: netlists layout-gds
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status
