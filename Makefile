# =============================================================================
#  Makefile      felpre build, runs and tests
# =============================================================================
CONFIG ?= signoff/felpre.toml
REPORT ?= build/signoff/felpre/report.json
CORE_REPORT ?= build/signoff/felpre_core/report.json
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# tool check and progress lines
# $(call need,TOOLS) stops with the name of the first missing tool, before a
# script deeper down fails on it with a less helpful message.
need = @for tool in $(1); do command -v $$tool >/dev/null 2>&1 || \
	{ echo "make $@: $$tool is not installed or not on PATH" >&2; exit 1; }; done
start = @echo "== make $@: $(1) started at $$(date +%H:%M:%S)"
done = @echo "== make $@: done at $$(date +%H:%M:%S)"

.PHONY: all help deps build cosim layout model plots typical signoff crossings cmfb-range logic flow test sweep records model-plot datasheet-plots datasheet-table clean

all: build

help:
	@echo "make targets:"
	@echo "  build            co-simulation image, drawn core and compiled model (cosim, layout, model)"
	@echo "  typical          whole circuit at tt from power-up with its logic, about 6 minutes"
	@echo "  test             tests of the project's own measurements"
	@echo "  signoff          every row at every corner, as CI runs it"
	@echo "  logic            reset test and self-checking bench of felpre_ctrl"
	@echo "  flow             felpre_ctrl through the stock OpenROAD flow"
	@echo "  crossings        block benches at the crossings of the supply, temperature and process ranges"
	@echo "  cmfb-range       load current on both outputs that the CMFB holds, at ss_cold and ff_hot"
	@echo "  layout           drawn core into build/layout/felpre_core.gds"
	@echo "  plots            picture of the drawn core"
	@echo "  sweep            input pair width against output noise per unit of signal"
	@echo "  model-plot       Verilog-A model against the transistors at tt"
	@echo "  records          long runs of the model, results under doc/records"
	@echo "  datasheet-plots  typical curves of the datasheet, extracted core at tt"
	@echo "  datasheet-table  datasheet characteristics from the last sign-off run"
	@echo "  deps             python packages of requirements.txt"
	@echo "  clean            remove build"

# python packages of the measurements and tests
deps:
	$(call need,$(PYTHON))
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

build: cosim layout model

# co-simulation image of the control logic
cosim:
	$(call need,ngspice iverilog bash)
	$(call start,Icarus image of felpre_ctrl)
	bash scripts/build_cosim.sh
	$(done)

# Verilog-A model, compiled by OpenVAF
model:
	$(call need,openvaf)
	mkdir -p build/model
	openvaf -o build/model/felpre.osdi model/felpre.va

# drawn core, GDS in build/layout
# Magic exits 0 after a Tcl error, so the GDS itself is checked.
layout:
	$(call need,magic)
	$(call start,Magic drawing of felpre_core)
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) $(CURDIR)/layout/felpre_core.tcl > magic.log 2>&1 </dev/null; \
	    status=$$?; grep -E "^felpre_core|felpre_core.tcl:" magic.log; \
	    test $$status -eq 0 && test -s felpre_core.gds || { tail -n 20 magic.log; exit 1; }
	$(done)

# picture of the drawn core
plots: layout
	$(call need,$(KLAYOUT_PYTHON))
	$(KLAYOUT_PYTHON) scripts/layout_plot.py

# whole circuit at typical, with its figures
typical: deps build
	$(call need,signoff ngspice)
	$(call start,function bench at tt (about 6 minutes))
	signoff sim $(CONFIG) function --corner tt
	$(done)

# every row at every corner
signoff: deps build
	$(call need,signoff ngspice iverilog vvp yosys openroad klayout)
	signoff run $(CONFIG) -j $$(nproc)

# block benches and the function bench at the range crossings, outside CI
crossings: deps build
	$(call need,signoff ngspice)
	signoff sim crossings/felpre.toml loop startup gain rectify function -j 2

# control logic around the model, and its OpenROAD flow
# load current that the CMFB holds, outside CI
cmfb-range: deps build
	$(call need,signoff ngspice)
	$(call start,CMFB load sweeps at ss_cold and ff_hot (about 8 minutes))
	signoff sim plots/felpre.toml cmfb_range --corner ss_cold,ff_hot -j 2
	$(done)

logic: deps
	$(call need,signoff iverilog vvp ngspice openvaf)
	$(call start,logic bench)
	signoff sim $(CONFIG) logic
	$(done)

flow: deps
	$(call need,signoff yosys openroad klayout)
	$(call start,OpenROAD flow of felpre_ctrl (1 to 3 minutes))
	signoff sim $(CONFIG) flow
	$(done)

test: deps
	$(PYTHON) -m pytest -q tests

# model against the transistors at tt, plot from the model bench's run folder
model-plot: deps build
	$(call need,signoff ngspice)
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) scripts/model_plot.py

# long runs of the model, results committed under doc/records
records: deps build
	$(call need,signoff ngspice)
	signoff sim $(CONFIG) model --corner tt
	nice -n 10 $(PYTHON) scripts/model_records.py

# input pair width against output noise per unit of signal
sweep: deps
	$(call need,ngspice)
	$(PYTHON) scripts/input_sweep.py

# typical curves of the datasheet, extracted core at tt
datasheet-plots: deps build
	$(call need,signoff ngspice)
	signoff sim plots/felpre.toml spectrum response loop startup --corner tt -j 2
	$(PYTHON) scripts/datasheet_plots.py build/signoff/felpre_plots.sim.spectrum+response+loop+startup

# datasheet tables from the sign-off reports, after make signoff and the core's run
# The specification's idd row holds at tt alone, so the supply current at every
# corner comes from a run of its own.
datasheet-table: deps build
	$(call need,signoff ngspice)
	signoff sim plots/felpre.toml idd -j 2
	$(PYTHON) scripts/results_table.py --rst $(REPORT) $(CORE_REPORT) \
	    --sim build/signoff/felpre_plots.sim.idd --write doc/datasheet.rst

clean:
	rm -rf build spec
