# Danmir: netlists, characterisation, tests and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CORNER ?= tt
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := drccm pmirror ibias bias
BENCHES := gain transfer ac thd noise loop step startup
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists characterise test cf-sweep clean

all: characterise

# leaf netlists from xschem
netlists: $(CELLS:%=build/xschem/%.spice) build/leaves.spice

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@" >&2; rm -f $@; exit 1; }

# the same cells with their .subckt lines restored, for plain ngspice runs
build/leaves.spice: $(CELLS:%=build/xschem/%.spice)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $^ > $@

# every bench once at one corner, through the sign-off tool's own runner
characterise: netlists
	@mkdir -p build/char
	@for bench in $(BENCHES); do \
	  signoff sim signoff/danmir.toml $$bench --corner $(CORNER) || exit 1; \
	done 2>&1 | tee build/char/$(CORNER).txt

cf-sweep: netlists
	$(PYTHON) scripts/cf_sweep.py --corner $(CORNER)

test: netlists
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build spec
