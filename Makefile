CELLS := lna_input notch_core lna_output bias_gm decap
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/pienotch_lna.toml
CORE_CONFIG := signoff/notch_core.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
JOBS ?= 2
PARALLEL ?= 1
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: all netlists layout layout-plot model model-records test pytest signoff plots clean

all: netlists layout model
	$(PYTHON) -m pienotch.summary $(CONFIG)

netlists: $(NETLISTS)

# xschem may exit 1 with no netlist when HOME has no .xschem folder, so the
# folder is made first and the netlist is checked after each run.
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x -o build/netlist --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "$@: incomplete netlist"; rm -f $@; exit 1; }

model: build/model/pienotch_lna.osdi

build/model/pienotch_lna.osdi: model/pienotch_lna.va
	@mkdir -p build/model
	openvaf $< -o $@

# Magic exits 0 when its script stops on an error, so the log is checked
# for one and the GDS for its presence.
layout: build/layout/notch_core.gds

build/layout/notch_core.gds: layout/notch_core.tcl
	@rm -rf build/layout && mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/notch_core.tcl < /dev/null > build/magic_layout.log 2>&1
	@! grep -q '^Error' build/magic_layout.log && test -s $@ || { tail -20 build/magic_layout.log; rm -f $@; echo "$@: layout script failed"; exit 1; }

layout-plot: doc/plots/notch_core_layout.png

doc/plots/notch_core_layout.png: build/layout/notch_core.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run even when the first one fails.
signoff: netlists layout model
	@status=0; signoff run $(CONFIG) || status=1; signoff run $(CORE_CONFIG) || status=1; exit $$status

clean:
	rm -rf build

plots: netlists layout model
	signoff sim $(CONFIG) trim --corner tt --samples 0 --out build/plots
	$(PYTHON) -m pienotch.plots build/plots/spec/trim/tt doc/plots/s21_s11_tt.png

# The model over temperature and supply at each process corner, outside CI
model-records: netlists layout model
	$(PYTHON) -m pienotch.records doc/model_records.rst --jobs 1 --parallel 2

# Every bench at the crossing corners of benches/crossings.toml, outside CI
.PHONY: crossings
crossings: netlists layout model
	$(PYTHON) -m pienotch.crossings benches/crossings.toml doc/crossings.rst --jobs $(JOBS) --parallel $(PARALLEL)
