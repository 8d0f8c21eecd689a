# aloteg: thermoelectric cold-start and always-on 1.2 V supply macro on SKY130.
#   make sim    the main job: the whole-circuit cold start at 50 mV EMF, typical corner
#   make test   what CI runs: the whole sign-off, the unit tests of the project's
#               measurement code, and the pending list
SHELL := /bin/bash
CONFIG := signoff/aloteg.toml
PYTHON ?= /usr/bin/python3
JOBS ?= $(shell nproc)

.PHONY: sim test signoff unit pending clean rtl layout crossings coldstarts coldstarts-selfref start40 plots datasheet
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.tcl,build/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

rtl: build/rtl/aloteg_trim_sar

# trim SAR and the tester's code sweep, for the trim bench's d_cosim instance
build/rtl/aloteg_trim_sar: benches/trim_cosim.sv rtl/aloteg_trim_sar.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ benches/trim_cosim.sv rtl/aloteg_trim_sar.sv

# The run takes about 4 minutes on one core. signoff prints its figures at the end, so the
# deck's progress lines are echoed from its log while it runs.
sim: rtl layout
	@echo "make sim: whole-circuit cold start at 50 mV EMF, tt, schematic blocks with the extracted LDO core (about 4 minutes)"
	@rm -rf build/sim; shown=""; \
	 signoff sim $(CONFIG) system --corner tt --out build/sim -j $(JOBS) --at emf=0.05 --at store0=0 > build/sim.log 2>&1 & pid=$$!; \
	 while kill -0 $$pid 2>/dev/null; do \
	   sleep 5; line=$$(cat build/sim/spec/system/*/run.log 2>/dev/null | grep '^progress:' | tail -n 1); \
	   if [ -n "$$line" ] && [ "$$line" != "$$shown" ]; then echo "  $$line"; shown="$$line"; fi; \
	 done; wait $$pid; status=$$?; cat build/sim.log; exit $$status

test: unit signoff pending

unit:
	@if ls tests/test_*.py >/dev/null 2>&1; then $(PYTHON) -m pytest -q tests; \
	 else echo "unit: no measurement code with tests yet"; fi

# drawn cells: one Magic script each, from the kit's device generators
layout: $(LAYOUTS)

# Magic exits 0 after a Tcl error in the script, so its log is read too, and the old GDS
# goes first so that a failed script can't leave it standing
build/%.gds: layout/%.tcl $(wildcard layout/lib/*.tcl) | build
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/$*.magic.log 2>&1 \
	 || { tail -n 20 build/$*.magic.log; exit 1; }
	@if grep -q '^Error' build/$*.magic.log; then grep '^Error' build/$*.magic.log; rm -f $@; exit 1; fi
	@test -s $@ || { echo "$@ was not written"; exit 1; }

# Every configuration in signoff/ runs at once, each with its own log. signoff's last line
# is the verdict: SIGNOFF PASS, OPEN (all that failed is pending), FAIL or ERROR. Only
# SIGNOFF PASS is signed off; FAIL and ERROR fail this target.
signoff: rtl layout | build
	@pids=(); for config in $(CONFIGS); do \
	   name=$$(basename $$config .toml); \
	   signoff run $$config -j $(JOBS) > build/signoff-$$name.log 2>&1 & pids+=($$!); \
	 done; for pid in $${pids[@]}; do wait $$pid || true; done; \
	 status=0; for config in $(CONFIGS); do \
	   name=$$(basename $$config .toml); log=build/signoff-$$name.log; \
	   echo "==== signoff run $$config"; cat $$log; \
	   last=$$(tail -n 1 $$log); \
	   case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "sign-off failed: $$config: $$last"; status=1;; esac; \
	 done; exit $$status

# each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.md)
crossings: rtl layout
	JOBS=$(JOBS) crossings/run.sh

# the whole-circuit cold start at ss_cold and ff_hot, outside CI (doc/coldstart-corners.md)
coldstarts: rtl layout
	crossings/coldstarts.sh

# the start from rest at 40 mV on the harvest's transistor current, drawn blocks extracted,
# at tt, ss_cold and ss_rclow, outside CI (doc/start40.md; about 5 minutes on 3 cores)
start40: rtl layout
	crossings/start40.sh

# the self-referenced cold start at tt over 10 mismatch samples (about 10 minutes on 8 cores)
coldstarts-selfref: rtl layout
	crossings/coldstarts_selfref.sh

# the datasheet's curves, from fresh bench runs at tt into build/plots (about 6 minutes)
plots: rtl layout
	$(PYTHON) doc/plots/plot.py

# the datasheet's measured corners, from a full sign-off run's values:
#   make datasheet COMMIT=<sha> COMMAND="<the command that ran it>"
datasheet:
	$(PYTHON) doc/plots/corners.py --commit $(COMMIT) --command "$(COMMAND)" \
	  build/signoff/aloteg/spec/values.csv build/signoff/aloteg_ldo/spec/values.csv \
	  build/signoff/aloteg_trimcmp/spec/values.csv build/signoff/aloteg_clamp/spec/values.csv \
	  build/signoff/aloteg_bias/spec/values.csv

pending:
	@echo "---- signoff/pending: figures not yet met and parts not yet built"; cat signoff/pending

clean:
	rm -rf build

build:
	mkdir -p build
