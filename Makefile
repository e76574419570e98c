CELLS := lna_input notch_core lna_output bias_gm decap
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/pienotch_lna.toml
PYTHON ?= python3

.PHONY: all netlists test pytest signoff plots clean

all: netlists
	$(PYTHON) -m pienotch.summary $(CONFIG)

netlists: $(NETLISTS)

# xschem may exit 1 with no netlist when HOME has no .xschem folder, so the
# folder is made first and the netlist is checked after each run.
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x -o build/netlist --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "$@: incomplete netlist"; rm -f $@; exit 1; }

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build

plots: netlists
	signoff sim $(CONFIG) trim --corner tt
	$(PYTHON) -m pienotch.plots build/signoff/pienotch_lna.sim.trim/spec/trim/tt doc/plots/s21_s11_tt.png

# Every bench at the crossing corners of benches/crossings.toml, outside CI
.PHONY: crossings
crossings: netlists
	$(PYTHON) -m pienotch.crossings benches/crossings.toml doc/crossings.rst
