# Danmir: netlists, characterisation, tests and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CORNER ?= tt
CELL ?= drccm
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := drccm pmirror ibias bias
CELLS2 := pdrccm nmirror nibias
CELLS3 := pdbias npdbias
IPS := danmir danmir2 pdbias npdbias
LAYOUTS := $(CELLS) $(CELLS2) $(IPS)
BENCHES := gain transfer ac thd noise loop step startup
BENCHES2 := gain_p transfer_p ac_p thd_p noise_p loop_p step_p startup_p difference common_mode \
  crosstalk nmirror_ratio
BENCHES3 := transfer_zb gain_zb ac_zb ac_zb_load loop_zb step_zb step_zb_load startup_zb noise_zb \
  thd_zb open_zb
BENCHES4 := transfer_zb_p gain_zb_p ac_zb_p ac_zb_p_load loop_zb_p step_zb_p step_zb_p_load startup_zb_p \
  noise_zb_p thd_zb_p open_zb_p difference_zb common_mode_zb
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := ss_3v6_cold ff_3v0_hot ff_wcs ss_bcs
SHORT_BENCHES := gain ac loop step startup
SHORT_BENCHES2 := gain_p ac_p loop_p step_p startup_p difference common_mode crosstalk
SHORT_BENCHES3 := gain_zb ac_zb ac_zb_load loop_zb step_zb step_zb_load startup_zb open_zb
SHORT_BENCHES4 := gain_zb_p ac_zb_p ac_zb_p_load loop_zb_p step_zb_p step_zb_p_load startup_zb_p open_zb_p \
  difference_zb common_mode_zb
LONG_THD_CORNERS := tt ss

.PHONY: all packages netlists layout pictures wires characterise test cf-sweep crossings crossings1 crossings2 crossings_zb crossings_zb2 model long-thd datasheet clean

all: characterise

# Python packages from requirements.txt; pip installs only what is missing
packages: build/packages.stamp

build/packages.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# leaf netlists from xschem
netlists: $(CELLS:%=build/xschem/%.spice) $(CELLS2:%=build/xschem/%.spice) $(CELLS3:%=build/xschem/%.spice) \
  build/leaves.spice build/leaves2.spice build/leaves3.spice build/danmir_top.spice build/danmir2_top.spice

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@" >&2; rm -f $@; exit 1; }

# the same cells with their .subckt lines restored, for plain ngspice runs
build/leaves.spice: $(CELLS:%=build/xschem/%.spice)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $^ > $@

# the leaves of the second channel, the same way
build/leaves2.spice: $(CELLS2:%=build/xschem/%.spice)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $^ > $@

# the zero-bias photodiode return, the same way
build/leaves3.spice: $(CELLS3:%=build/xschem/%.spice)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $^ > $@

# the whole IP for its LVS: the leaves, danmir_core and danmir, with no wire loads
build/danmir_top.spice: build/leaves.spice netlist/danmir_core.spice netlist/danmir.spice
	{ grep -v '^\.end$$' build/leaves.spice; sed '/^\.include/d' netlist/danmir_core.spice netlist/danmir.spice; } > $@

# the whole of danmir2 for its LVS, the same way
build/danmir2_top.spice: build/leaves.spice build/leaves2.spice netlist/danmir2_core.spice netlist/danmir2.spice
	{ grep -hv '^\.end$$' build/leaves.spice build/leaves2.spice; \
	  sed '/^\.include/d' netlist/danmir2_core.spice netlist/danmir2.spice; } > $@

# drawn cells: one Magic script a cell, then the latch-up and wide-line rules,
# and the LEF abstract of each IP
layout: $(LAYOUTS:%=build/layout/%.gds) $(IPS:%=build/layout/%.lef) | packages
	$(PYTHON) layout/rules.py $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1 \
	  || { tail -n 20 build/layout/$*.log; exit 1; }
	@if grep -E '^(Error|Cannot|Couldn)|invalid command|can.t read' build/layout/$*.log >&2; then \
	  rm -f $@; exit 1; fi
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/$*.log)" >&2; exit 1; }

build/layout/%.lef: build/layout/%.gds layout/lef.tcl
	@rm -f $@
	cd build/layout && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lef.tcl < /dev/null > $*.lef.log 2>&1 \
	  || { tail -n 20 build/layout/$*.lef.log; exit 1; }
	@if grep -E '^(Error|Cannot|Couldn)|invalid command|can.t read' build/layout/$*.lef.log >&2; then \
	  rm -f $@; exit 1; fi
	@grep -q '^END LIBRARY' $@ || { echo "magic wrote no whole $@ (see build/layout/$*.lef.log)" >&2; rm -f $@; exit 1; }

# the assembled IPs source every leaf script, and danmir2 that of danmir too
build/layout/danmir.gds: $(CELLS:%=layout/%.tcl)
build/layout/danmir2.gds: layout/danmir.tcl $(CELLS:%=layout/%.tcl) $(CELLS2:%=layout/%.tcl)

# the zero-bias returns share their drawing procedures
build/layout/pdbias.gds build/layout/npdbias.gds: layout/zb_return.tcl

# so do the regulated mirrors, and the IPs draw them again
build/layout/drccm.gds build/layout/pdrccm.gds build/layout/danmir.gds build/layout/danmir2.gds: \
  layout/regulated_mirror.tcl

# pictures of the drawn cells for the documents
pictures: $(LAYOUTS:%=build/layout/%.gds) | packages
	for cell in $(LAYOUTS); do $(PYTHON_EXE) layout/picture.py build/layout/$$cell.gds doc/$$cell.png || exit 1; done

# Capacitance of the tracks between the leaves for the benches: each net of the
# extracted IP less the same net in the extracted leaves, for both IPs
wires: netlists layout
	signoff extract signoff/danmir_top.toml danmir
	signoff extract signoff/danmir.toml $(CELLS)
	$(PYTHON) scripts/wires.py --extracted build/extracted --out netlist/wires.spice \
	  --run "make wires (signoff extract of danmir in signoff/danmir_top.toml and of its leaves in signoff/danmir.toml)"
	signoff extract signoff/danmir2_top.toml danmir2
	signoff extract signoff/danmir2.toml $(CELLS) $(CELLS2)
	$(PYTHON) scripts/wires.py --ip danmir2 --extracted build/extracted --out netlist/wires2.spice \
	  --run "make wires (signoff extract of danmir2 in signoff/danmir2_top.toml and of its leaves in signoff/danmir2.toml)"

# every bench of danmir, danmir2, the zero-bias connection and the pair at zero
# bias once at one corner, through the sign-off tool's own runner
characterise: netlists layout
	@mkdir -p build/char
	@{ for bench in $(BENCHES); do \
	  signoff sim signoff/danmir.toml $$bench --corner $(CORNER) || exit 1; \
	done; \
	for bench in $(BENCHES2); do \
	  signoff sim signoff/danmir2.toml $$bench --corner $(CORNER) || exit 1; \
	done; \
	for bench in $(BENCHES3); do \
	  signoff sim signoff/danmir_zb.toml $$bench --corner $(CORNER) || exit 1; \
	done; \
	for bench in $(BENCHES4); do \
	  signoff sim signoff/danmir2_zb.toml $$bench --corner $(CORNER) || exit 1; \
	done; } 2>&1 | tee build/char/$(CORNER).txt

# short benches at the crossings of the specification's ranges, recorded with
# every run's exit code, failures included
# (make crossings1, crossings2, crossings_zb or crossings_zb2 runs one configuration)
crossings: crossings1 crossings2 crossings_zb crossings_zb2

crossings1: netlists layout
	@$(call crossing_runs,corners/crossings.toml,$(SHORT_BENCHES),crossings1) | tee records/crossings.txt
	@! grep -q '^exit [1-9]' records/crossings.txt

crossings2: netlists layout
	@$(call crossing_runs,corners/crossings2.toml,$(SHORT_BENCHES2),crossings2) | tee records/crossings2.txt
	@! grep -q '^exit [1-9]' records/crossings2.txt

crossings_zb: netlists layout
	@$(call crossing_runs,corners/crossings_zb.toml,$(SHORT_BENCHES3),crossings_zb) | tee records/crossings_zb.txt
	@! grep -q '^exit [1-9]' records/crossings_zb.txt

crossings_zb2: netlists layout
	@$(call crossing_runs,corners/crossings_zb2.toml,$(SHORT_BENCHES4),crossings_zb2) | tee records/crossings_zb2.txt
	@! grep -q '^exit [1-9]' records/crossings_zb2.txt

define crossing_runs
{ echo "$$ make $(3)"; \
for corner in $(CROSSINGS); do \
  for bench in $(2); do \
    echo "$$ signoff sim $(1) $$bench --corner $$corner"; \
    signoff sim $(1) $$bench --corner $$corner; \
    echo "exit $$?"; \
  done; \
done; } 2>&1
endef

# danmir_model fitted at one corner from the extracted core, beside its transistors
model: netlists layout
	signoff sim signoff/danmir.toml model --corner $(CORNER)

# long model spectra, one record a corner, failed runs included
long-thd: netlists layout
	@status=0; for corner in $(LONG_THD_CORNERS); do \
	  $(PYTHON) -m model.long_thd --corner $$corner > records/long-thd-$$corner.txt || status=1; \
	  cat records/long-thd-$$corner.txt; \
	done; exit $$status

# the datasheet and the README's results tables, from the last full sign-off
# runs of signoff/danmir.toml, signoff/danmir2.toml, signoff/danmir_zb.toml and signoff/danmir2_zb.toml
# and the records
datasheet: | packages
	$(PYTHON) scripts/datasheet.py --run build/signoff/danmir --records records --doc doc --readme README.md \
	  --run2 build/signoff/danmir2 --config2 signoff/danmir2.toml \
	  --run3 build/signoff/danmir_zb --config3 signoff/danmir_zb.toml \
	  --run4 build/signoff/danmir2_zb --config4 signoff/danmir2_zb.toml

cf-sweep: netlists | packages
	$(PYTHON) scripts/cf_sweep.py --cell $(CELL) --corner $(CORNER)

test: netlists layout
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build spec
