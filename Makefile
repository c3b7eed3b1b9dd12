# Alcyra build

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)

.PHONY: all netlists test pytest signoff channel model clean

all: netlists layout extracted

# Every test: measurement and logic tests, then every sign-off configuration
test: all pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: all
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config || status=1; done; exit $$status

# Main job: the channel's model at the typical corner from the committed parameters, about a minute
model:
	python3 scripts/model_bench.py --params model/params_tt.txt --dir build/model/tt

# The channel's tone on transistors at the typical corner, with its table (44 to 49 minutes a corner in CI)
# The table is printed even when a row misses, and the exit status stays that of signoff.
channel: all
	@echo "signoff sim signoff/alcyra.toml tone --corner tt"; \
	  status=0; signoff sim signoff/alcyra.toml tone --corner tt || status=$$?; \
	  cat build/signoff/alcyra.sim.tone/spec/table.md || [ $$status -ne 0 ] || status=1; \
	  exit $$status

netlists: $(NETLISTS)

# Run xschem without a display, with its own home folder; several runs at once need their own undo store.
# Its exit code is not used because -q returns nonzero for some clean schematics,
# so the netlist itself is checked for the subcircuit header and its devices.
build/netlists/%.spice: xschem/%.sch
	@mkdir -p build/netlists build/xschem-home/.xschem
	@rm -f $@
	-HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlists -N $*.spice $< >/dev/null 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ && grep -q '^\*\*\.ends' $@ && grep -qi '^[xmc]' $@ || { echo "netlist of $* is missing or empty"; rm -f $@; exit 1; }

-include mk/*.mk

clean:
	rm -rf build
