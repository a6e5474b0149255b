# Etavolt build and sign-off

PYTHON := build/venv/bin/python
CONFIG := signoff/etavolt.toml
BENCHES := function sparam noise p1db trim startup input_dc model logic
CORNER ?= tt

# a Python with the klayout module, for the layout and its tests
PYTHON_EXE ?= python3
export PYTHON_EXE

.PHONY: all venv typical bench pytest signoff test clean trim300 trim300-report layout layout-png crossings \
	datasheet datasheet-runs datasheet-plots logic flow flow-png records model-params grid noise-table \
	route-loads views merged

all: typical

# make the Python environment
$(PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check scikit-rf numpy pytest

venv: $(PYTHON)

# run the whole LNA at one corner, one bench after another
# Every bench runs before the status is returned, so one miss never hides the other results.
typical: $(PYTHON) merged
	@status=0; \
	for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) > build/typical.$$bench.log 2>&1 || status=1; \
		grep -E "^$$bench |^row " build/typical.$$bench.log || cat build/typical.$$bench.log; \
	done; \
	exit $$status

# run one bench, as in make bench BENCH=sparam CORNER=slow_hot
bench: $(PYTHON) merged
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# run the trim bench with 300 mismatch samples at both process extremes
# Each corner takes about 12 minutes on two cores, so start it in the background.
# The report sets the status, because signoff sim also judges the power row at the
# corner's own supply, which the specification holds at typical only.
TRIM_JOBS ?= 2
TRIM_OUT ?= build/trim300
TRIM_CORNERS := slow_cold fast_cold

trim300: $(PYTHON) merged
	@mkdir -p $(TRIM_OUT); \
	status=0; \
	for corner in $(TRIM_CORNERS); do \
		echo "== trim, 300 samples at $$corner"; \
		signoff sim -j $(TRIM_JOBS) --out $(TRIM_OUT)/$$corner $(CONFIG) trim --corner $$corner --samples 300 \
			> $(TRIM_OUT)/$$corner.log 2>&1 || echo "note: signoff sim exited non-zero, see $(TRIM_OUT)/$$corner.log"; \
		grep -E "^row " $(TRIM_OUT)/$$corner.log || tail -5 $(TRIM_OUT)/$$corner.log; \
	done; \
	$(MAKE) --no-print-directory trim300-report TRIM_OUT=$(TRIM_OUT) || status=1; \
	exit $$status

# print the spread, codes and worst error of the last trim300 runs
trim300-report: $(PYTHON)
	$(PYTHON) -m etavolt.trim_range --samples 300 $(addprefix $(TRIM_OUT)/,$(TRIM_CORNERS))

# draw every drawn block with the kit's npn13G2 cell and PCells, leaves before the top level
# The kit's PCells load through KLAYOUT_PATH.
DRAWN := lna_core bias_ptat trim_dac etavolt_lna

layout:
	@$(PYTHON_EXE) -c "import klayout.db" || { echo "error: $(PYTHON_EXE) has no klayout module; set PYTHON_EXE"; exit 1; }
	@for block in $(DRAWN); do \
		echo "KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/$$block.py"; \
		KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/$$block.py || exit 1; \
	done

# join the parallel MOS fingers of the drawn blocks' extractions, and write their npn13G2 units as drawn
# Magic writes each finger of a drawn MOS as a device of its own (about 1,500 in the trim DAC), which slows every
# transient tenfold; etavolt/merge_fingers.py joins them as the schematic writes them. signoff's extraction writes
# parallel npn13G2 units as one wider device where their count equals an Nx of the schematic, so
# etavolt/npn_units.py writes each such group as the schematic's devices again. The macro's and the bias core's
# configurations read their netlists through [vars] extracted, emptied here to take Magic's own.
MERGED := bias_ptat trim_dac etavolt_lna

merged: $(PYTHON) layout
	@mkdir -p build/merged
	@for block in $(MERGED); do \
		case $$block in etavolt_lna|bias_ptat) vars="-D extracted=" ;; *) vars="" ;; esac; \
		rm -f build/merged/$$block.spice; \
		signoff extract $$vars signoff/$$block.toml $$block > build/merged/$$block.log 2>&1 \
			|| { cat build/merged/$$block.log; exit 1; }; \
		$(PYTHON) -m etavolt.merge_fingers build/extracted/$$block.spice build/merged/$$block.fingers.spice || exit 1; \
		$(PYTHON) -m etavolt.npn_units signoff/$$block.toml build/merged/$$block.fingers.spice \
			build/merged/$$block.spice || exit 1; \
	done

# print the top level's route loads for bench/routes.sp, from the macro's extraction less the blocks' own
# make merged has left Magic's netlists of the macro, bias_ptat and trim_dac in build/extracted.
route-loads: $(PYTHON) merged
	signoff extract signoff/lna_core.toml
	$(PYTHON) -m etavolt.route_loads --extracted build/extracted

# gather what a chip team takes: layout, abstract, netlists, Touchstone files at four corners and the model
# Each corner's sparam run is kept as build/views-runs/sparam_CORNER, and its log beside it.
VIEWS := build/views
VIEW_RUNS := build/views-runs
VIEW_CORNERS := tt slow_cold slow_hot fast_cold

views: $(PYTHON) merged
	@rm -rf $(VIEWS) && mkdir -p $(VIEWS)/spice $(VIEWS)/sparam $(VIEWS)/model $(VIEW_RUNS)
	cp build/layout/etavolt_lna.gds build/layout/etavolt_lna.lef $(VIEWS)/
	cp design/*.sp $(VIEWS)/spice/
	cp build/extracted/etavolt_lna.spice $(VIEWS)/spice/etavolt_lna_extracted.spice
	cp build/merged/etavolt_lna.spice $(VIEWS)/spice/etavolt_lna_extracted_joined.spice
	@for corner in $(VIEW_CORNERS); do \
		echo "== sparam at $$corner"; \
		log=$(VIEW_RUNS)/sparam_$$corner.log; \
		signoff sim -j 1 --out $(VIEW_RUNS)/sparam_$$corner signoff/etavolt_lna.toml sparam --corner $$corner > $$log 2>&1 \
			|| { tail -5 $$log; echo "error: sparam at $$corner failed, see $$log"; exit 1; }; \
		cp $(VIEW_RUNS)/sparam_$$corner/spec/sparam/$$corner/sparam.s2p $(VIEWS)/sparam/etavolt_lna_$$corner.s2p || exit 1; \
	done
	cp model/etavolt_lna.sv model/etavolt_lna_tt.svh $(VIEWS)/model/
	@find $(VIEWS) -type f | sort

# write the layout pictures for the docs
layout-png: layout
	@for block in $(DRAWN); do \
		$(PYTHON_EXE) layout/png.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; \
	done

# run each block's shortest benches once at the crossings of process, supply, temperature and passives
# The crossings stay outside CI. Each run's log is kept as build/crossings/CORNER.BENCH.log.
CROSSING_CONFIG := bench/crossings.toml
CROSSING_CORNERS := slow_cold_hv fast_hot_lv slowhbt_fastrc_cold slowhbt_fastrc_hot fasthbt_slowrc_cold fasthbt_slowrc_hot
CROSSING_BENCHES := sparam noise startup input_dc bias_chain bias_loop supply_step

crossings: $(PYTHON) merged
	@mkdir -p build/crossings; \
	status=0; \
	for corner in $(CROSSING_CORNERS); do \
		for bench in $(CROSSING_BENCHES); do \
			log=build/crossings/$$corner.$$bench.log; \
			signoff sim -j 1 --out build/crossings/$$corner.$$bench $(CROSSING_CONFIG) $$bench --corner $$corner > $$log 2>&1 || status=1; \
			grep -E "^$$bench $$corner|^row " $$log || { echo "$$bench at $$corner printed no figures, see $$log"; status=1; }; \
		done; \
	done; \
	exit $$status

# run sparam and noise over the 27-point PVT grid, extracted core
# Each corner's three temperatures run side by side in one run folder, and the record's
# status is nonzero when a point misses a target of the extracted core or has no figure.
GRID_CONFIG := bench/grid.toml
GRID_OUT ?= build/grid
GRID_JOBS ?= 3
GRID_CORNERS := $(foreach process,ss tt ff,$(foreach supply,1v08 1v2 1v32,$(process)_$(supply)))
GRID_LABEL ?= make grid $(shell date -u +%Y-%m-%d)

grid: $(PYTHON) merged
	@mkdir -p $(GRID_OUT); \
	for corner in $(GRID_CORNERS); do \
		for bench in sparam noise; do \
			log=$(GRID_OUT)/$$corner.$$bench.log; \
			echo "== $$bench at $$corner, -20, 27 and 85 C"; \
			signoff sim -j $(GRID_JOBS) --out $(GRID_OUT)/$$corner.$$bench $(GRID_CONFIG) $$bench --corner $$corner \
				--at temp=-20,27,85 > $$log 2>&1 || echo "note: $$bench at $$corner exited non-zero, see $$log"; \
		done; \
	done; \
	$(PYTHON) -m etavolt.grid report $(GRID_OUT) --label "$(GRID_LABEL)" > $(GRID_OUT)/grid.rst; \
	status=$$?; cat $(GRID_OUT)/grid.rst; exit $$status

# list each instance's part of the noise figure at one corner, as in make noise-table CORNER=slow_hot
NOISE_TABLE_OUT := build/noise_table

noise-table: $(PYTHON) merged
	signoff sim --out $(NOISE_TABLE_OUT)/$(CORNER) $(CONFIG) noise --corner $(CORNER)
	$(PYTHON) -m etavolt.noise_table $(NOISE_TABLE_OUT)/$(CORNER)/spec/noise/$(CORNER) --init $(NOISE_TABLE_OUT)/$(CORNER)/spice

# run the benches behind the datasheet's plots, extracted core at the four corners
# Each run is kept as build/datasheet/BENCH_CORNER, and its log beside it.
DATASHEET_RUNS := build/datasheet
DATASHEET_CORNERS := tt slow_cold slow_hot fast_cold
DATASHEET_CONFIG := bench/datasheet.toml

datasheet-runs: $(PYTHON) merged
	@mkdir -p $(DATASHEET_RUNS); \
	status=0; \
	for corner in $(DATASHEET_CORNERS); do \
		for bench in sparam noise_sweep startup p1db; do \
			log=$(DATASHEET_RUNS)/$${bench}_$$corner.log; \
			echo "== $$bench at $$corner"; \
			signoff sim -j 1 --out $(DATASHEET_RUNS)/$${bench}_$$corner $(DATASHEET_CONFIG) $$bench --corner $$corner > $$log 2>&1 || status=1; \
			grep -E "^$$bench $$corner" $$log || { echo "$$bench at $$corner printed no figures, see $$log"; status=1; }; \
		done; \
	done; \
	exit $$status

# draw the datasheet's plots from the last runs and records
DATASHEET_LABEL ?= make datasheet $(shell date -u +%Y-%m-%d)

datasheet-plots: $(PYTHON)
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || build/venv/bin/pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m etavolt.datasheet --runs $(DATASHEET_RUNS) --records $(RECORDS) --out doc --label "$(DATASHEET_LABEL)"

datasheet: datasheet-runs records
	$(MAKE) --no-print-directory datasheet-plots

# write the model's long sweeps as CSV records, from its fit at each corner
# A corner whose model row misses still gets its records, and the status says so.
RECORDS ?= build/records
MODEL_OUT ?= build/model
MODEL_CORNERS := tt slow_cold slow_hot fast_cold

records: $(PYTHON) merged
	@mkdir -p $(MODEL_OUT); \
	status=0; \
	for corner in $(MODEL_CORNERS); do \
		echo "== model at $$corner"; \
		signoff sim --out $(MODEL_OUT)/$$corner $(CONFIG) model --corner $$corner > $(MODEL_OUT)/$$corner.log 2>&1 || status=1; \
		grep -E "^model |^row " $(MODEL_OUT)/$$corner.log || tail -5 $(MODEL_OUT)/$$corner.log; \
	done; \
	$(PYTHON) -m etavolt.model_records $(RECORDS) \
		--params $(foreach corner,$(MODEL_CORNERS),$(MODEL_OUT)/$(corner)/spec/model/$(corner)/etavolt_lna_$(corner).svh) || status=1; \
	exit $$status

# refit the model's default parameters at tt
model-params: $(PYTHON) merged
	signoff sim --out $(MODEL_OUT)/tt $(CONFIG) model --corner tt
	cp $(MODEL_OUT)/tt/spec/model/tt/etavolt_lna_tt.svh model/etavolt_lna_tt.svh

# run the trim controller's testbench on its RTL, or on NETLIST at gate level
logic: $(PYTHON)
	@mkdir -p build/logic
	$(PYTHON) -m etavolt.logic --dir build/logic $(if $(NETLIST),--netlist $(NETLIST))

# run the trim controller through the kit's stock OpenROAD flow
FLOW_WORK ?= build/flow

flow:
	flow/run.sh $(FLOW_WORK)

# write the routed layout picture for the docs
flow-png: flow
	$(PYTHON_EXE) layout/png.py $(FLOW_WORK)/results/ihp-sg13g2/trim_ctrl/base/6_final.gds doc/trim_ctrl_layout.png \
		--layers $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp --width 800 --margin 2 --white

pytest: $(PYTHON)
	$(PYTHON) -m pytest -v tests

# judge every configuration, then list what is still open
signoff: $(PYTHON) merged
	@status=0; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build
