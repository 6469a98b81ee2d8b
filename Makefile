# =============================================================================
#  Makefile      felpre build, runs and tests
# =============================================================================
CONFIG ?= signoff/felpre.toml
REPORT ?= build/signoff/felpre/report.json
CORE_REPORT ?= build/signoff/felpre_core/report.json
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all deps build cosim layout model plots typical signoff crossings logic flow test sweep records model-plot datasheet-plots datasheet-table clean

all: build

# python packages of the measurements and tests
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

build: cosim layout model

# co-simulation image of the control logic
cosim:
	bash scripts/build_cosim.sh

# Verilog-A model, compiled by OpenVAF
model:
	mkdir -p build/model
	openvaf -o build/model/felpre.osdi model/felpre.va

# drawn core, GDS in build/layout
# Magic exits 0 after a Tcl error, so the GDS itself is checked.
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) $(CURDIR)/layout/felpre_core.tcl > magic.log 2>&1 </dev/null; \
	    status=$$?; grep -E "^felpre_core|felpre_core.tcl:" magic.log; \
	    test $$status -eq 0 && test -s felpre_core.gds || { tail -n 20 magic.log; exit 1; }

# picture of the drawn core
plots: layout
	$(KLAYOUT_PYTHON) scripts/layout_plot.py

# whole circuit at typical, with its figures
typical: deps build
	signoff sim $(CONFIG) function --corner tt

# every row at every corner
signoff: deps build
	signoff run $(CONFIG) -j $$(nproc)

# block benches and the function bench at the range crossings, outside CI
crossings: deps build
	signoff sim crossings/felpre.toml loop startup gain rectify function -j 2

# control logic around the model, and its OpenROAD flow
logic: deps
	signoff sim $(CONFIG) logic

flow: deps
	signoff sim $(CONFIG) flow

test: deps
	$(PYTHON) -m pytest -q tests

# model against the transistors at tt, plot from the model bench's run folder
model-plot: deps build
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) scripts/model_plot.py

# long runs of the model, results committed under doc/records
records: deps build
	signoff sim $(CONFIG) model --corner tt
	nice -n 10 $(PYTHON) scripts/model_records.py

# input pair width against output noise per unit of signal
sweep: deps
	$(PYTHON) scripts/input_sweep.py

# typical curves of the datasheet, extracted core at tt
datasheet-plots: deps build
	signoff sim plots/felpre.toml spectrum response loop startup --corner tt -j 2
	$(PYTHON) scripts/datasheet_plots.py build/signoff/felpre_plots.sim.spectrum+response+loop+startup

# datasheet tables from the sign-off reports, after make signoff and the core's run
# The specification's idd row holds at tt alone, so the supply current at every
# corner comes from a run of its own.
datasheet-table: deps build
	signoff sim plots/felpre.toml idd -j 2
	$(PYTHON) scripts/results_table.py --rst $(REPORT) $(CORE_REPORT) \
	    --sim build/signoff/felpre_plots.sim.idd --write doc/datasheet.rst

clean:
	rm -rf build spec
