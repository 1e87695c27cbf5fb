# pinsig: second-order CBSC delta-sigma modulator on SKY130

SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pinsig.toml

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists stimulus typ corners test clean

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
# The whole modulator on transistors at typical, at the five DC inputs of the function row.
typ: netlists
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt

# CORNER RUNS
# The same at slow and fast. int1_step at slow also runs the fixed-seed mismatch samples of its row.
corners: netlists
	$(SIGNOFF) sim $(CONFIG) modulator --corner slow
	$(SIGNOFF) sim $(CONFIG) modulator --corner fast
	$(SIGNOFF) sim $(CONFIG) int1_step --corner slow

# TESTS AND SIGN-OFF
test: netlists
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status
