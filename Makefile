NGSPICE_SCRIPTS ?= /usr/local/share/ngspice/scripts
VERILATOR ?= verilator
IVERILOG ?= iverilog
VVP ?= vvp
TCLSH ?= tclsh

COSIM_DIR := build/cosim
COSIM_OBJ := harvest_cal_cosim_obj_dir
COSIM_LIB := $(COSIM_DIR)/harvest_cal_cosim.so
COSIM_SOURCES := rtl/harvest_strobe_gate.sv rtl/harvest_cal.sv rtl/harvest_cal_cosim.sv
LOGIC_DIR := build/logic

.PHONY: all cosim layout pex pictures crossings test test-logic test-strobe-gate test-meas calibrate signoff step-study comparator-noise clean

all: cosim

# COSIM LIBRARY
# The same steps as ngspice's vlnggen script, which only accepts sources named *.v.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(VERILATOR) --Mdir $(COSIM_OBJ) --prefix Vlng --CFLAGS -fpic --cc \
		--top-module harvest_cal_cosim $(addprefix $(CURDIR)/,$(COSIM_SOURCES))
	cd $(COSIM_DIR)/$(COSIM_OBJ) && \
		echo '/* Generated */' > inouts.h && \
		sed -n 's/.*VL_IN\([0-9]*\)(&\([^)]*)\).*/VL_DATA(\1,\2/p' Vlng.h > inputs.h && \
		sed -n 's/.*VL_OUT\([0-9]*\)(&\([^)]*)\).*/VL_DATA(\1,\2/p' Vlng.h > outputs.h
	cd $(COSIM_DIR) && $(VERILATOR) --Mdir $(COSIM_OBJ) --prefix Vlng --CFLAGS -fpic \
		--CFLAGS -I$(NGSPICE_SCRIPTS)/src --cc --build --build-jobs 2 --exe \
		$(NGSPICE_SCRIPTS)/src/verilator_main.cpp $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp \
		--top-module harvest_cal_cosim $(addprefix $(CURDIR)/,$(COSIM_SOURCES))
	cd $(COSIM_DIR) && g++ --shared $(COSIM_OBJ)/verilator_shim.o $(COSIM_OBJ)/verilated.o \
		$(COSIM_OBJ)/verilated_threads.o $(COSIM_OBJ)/Vlng__ALL.a -pthread -lpthread \
		-o harvest_cal_cosim.so

# LAYOUT
# One Magic script a drawn block, run in build/layout, writing NAME.mag and NAME.gds there.
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout
LAYOUT_BLOCKS := $(basename $(notdir $(wildcard layout/*.tcl)))

layout: $(addprefix $(LAYOUT_DIR)/,$(addsuffix .gds,$(LAYOUT_BLOCKS)))

$(LAYOUT_DIR)/%.gds: layout/%.tcl
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	test -s $@

# PARASITIC EXTRACTION
# Flat, capacitance only, one device a switch in the schematic's nf form.
PEX_DIR := build/pex
PEX_BLOCKS ?= bridge

# Smallest wiring capacitor kept, in fF
PEX_CTHRESH ?= 1

pex: $(addprefix $(PEX_DIR)/,$(addsuffix .spice,$(PEX_BLOCKS)))

$(PEX_DIR)/%.spice: $(LAYOUT_DIR)/%.gds circuits/%.spice scripts/extract.tcl scripts/merge_fingers.tcl
	rm -rf $(PEX_DIR)/$*
	mkdir -p $(PEX_DIR)/$*
	cd $(PEX_DIR)/$* && PEX_CELL=$* PEX_LAYOUT=$(CURDIR)/$(LAYOUT_DIR) PEX_CTHRESH=$(PEX_CTHRESH) \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/scripts/extract.tcl < /dev/null > extract.log 2>&1 \
		|| { tail -20 extract.log; exit 1; }
	$(TCLSH) scripts/merge_fingers.tcl $(PEX_DIR)/$*/$*.flat.spice circuits/$*.spice $* $@

# TESTS
test: test-logic test-strobe-gate test-meas

test-logic:
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -g2012 -o $(LOGIC_DIR)/harvest_cal_tb rtl/harvest_strobe_gate.sv rtl/harvest_cal.sv tests/logic/harvest_cal_tb.sv
	$(VVP) -n $(LOGIC_DIR)/harvest_cal_tb

# The flow maps the strobe gate to kit cells, so the kit's functional models
# must give the same trace as the behavioural gate.
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

test-strobe-gate:
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -g2012 -o $(LOGIC_DIR)/strobe_gate_rtl tests/logic/strobe_gate_tb.sv rtl/harvest_strobe_gate.sv
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -Wno-timescale -o $(LOGIC_DIR)/strobe_gate_kit \
		tests/logic/strobe_gate_tb.sv flow/harvest_strobe_gate.v $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	$(VVP) -n $(LOGIC_DIR)/strobe_gate_rtl > $(LOGIC_DIR)/strobe_gate_rtl.log
	$(VVP) -n $(LOGIC_DIR)/strobe_gate_kit > $(LOGIC_DIR)/strobe_gate_kit.log
	grep -q '^reset_samples = [1-9]' $(LOGIC_DIR)/strobe_gate_rtl.log
	grep -q '^strobe_high_samples = [1-9]' $(LOGIC_DIR)/strobe_gate_rtl.log
	! grep -q ' x$$' $(LOGIC_DIR)/strobe_gate_kit.log
	diff $(LOGIC_DIR)/strobe_gate_rtl.log $(LOGIC_DIR)/strobe_gate_kit.log
	@echo "PASS strobe gate: kit cells and behavioural gate give the same trace"

test-meas:
	$(TCLSH) tests/meas/all.tcl

# SIMULATION
# One calibrate run at the typical corner, 6 dBm into 250 ohm.
calibrate: cosim
	signoff sim signoff/harvest.toml calibrate --corner typical --at pin_dbm=6 --at rload=250

signoff: cosim
	signoff run signoff/harvest.toml

# Turn-on, turn-off and overlap of each switch at a fixed code, schematic
# only, at typical.
CODE ?= 3

.PHONY: switching
switching:
	signoff sim signoff/harvest.toml switching --schematic --corner typical --at pin_dbm=6 --at rload=250 --at code=$(CODE)
	signoff sim signoff/harvest.toml switching --schematic --corner typical --at pin_dbm=10 --at rload=450 --at code=$(CODE)

# Maximum time step against PCE, whole core at code 3, typical.
step-study: cosim
	$(TCLSH) scripts/step_study.tcl

# Forced-code staircase on the whole core at the three corners: the calibrate
# deck with the search skipped, each code held FORCED_T_CODE from FORCED_T_START.
# FORCED_OPTIONS adds an .options line, for tolerance studies judged per code.
FORCED_DBM ?= 0,6,10
FORCED_LOAD ?= 250
FORCED_T_CODE ?= 250n
FORCED_T_START ?= 520n
FORCED_OPTIONS ?=
FORCED_OUT ?= build/forced/run

.PHONY: forced-codes
forced-codes: cosim
	mkdir -p build/forced
	sed -e 's/^\.param search=.*/.param search=0/' -e 's/^\.param staircase=.*/.param staircase=1/' \
		-e '/^\.param t_code=/d' -e '/^\.param t_start=/d' \
		-e '$(if $(FORCED_OPTIONS),s/^\.tran /.options $(FORCED_OPTIONS)\n.tran /,)' \
		benches/calibrate.sp > build/forced/forced.sp
	printf 'include = "signoff/harvest.toml"\n\n[[bench]]\nname = "forced"\ndeck = "build/forced/forced.sp"\npost = "tclsh meas/calibrate_report.tcl"\nminutes = 40\n' \
		> build/forced/forced.toml
	signoff sim build/forced/forced.toml forced --corner typical,slow_cold,fast_hot -j 2 \
		--at pin_dbm=$(FORCED_DBM) --at rload=$(FORCED_LOAD) --at t_code=$(FORCED_T_CODE) \
		--at t_start=$(FORCED_T_START) --out $(FORCED_OUT)

# reltol and trtol against PCE, whole core at code 3, typical.
.PHONY: tolerance-study
tolerance-study: cosim
	$(TCLSH) scripts/tolerance_study.tcl

# PICTURES
# The layout PNGs in doc/, drawn from the built GDS.
pictures: layout
	for block in $(LAYOUT_BLOCKS); do \
		klayout -zz -r scripts/layout_png.py -rd gds=$(LAYOUT_DIR)/$$block.gds -rd png=doc/$$block.png || exit 1; \
	done

# CROSSINGS
# The shortest bench of each block at every crossing, once, outside CI. A row
# missed at a crossing is recorded in its log, and the next bench still runs.
CROSSING_DIR := build/crossings
CROSSINGS := ss_cold_low,ss_hot,ff_cold,ff_hot_low,sf,fs,tt_high,tt_low
CROSSING_CORES ?= 6

crossings: cosim layout pex
	mkdir -p $(CROSSING_DIR)
	-signoff sim crossings/crossings.toml tracking offset --corner $(CROSSINGS) -j $(CROSSING_CORES) \
		--out $(CROSSING_DIR)/blocks > $(CROSSING_DIR)/blocks.log 2>&1
	-signoff sim crossings/crossings.toml startup --corner $(CROSSINGS) -j $(CROSSING_CORES) \
		--at pin_dbm=0 --at rload=250 --out $(CROSSING_DIR)/startup_0dbm > $(CROSSING_DIR)/startup_0dbm.log 2>&1
	-signoff sim crossings/crossings.toml startup --corner $(CROSSINGS) -j $(CROSSING_CORES) \
		--at pin_dbm=10 --at rload=450 --out $(CROSSING_DIR)/startup_10dbm > $(CROSSING_DIR)/startup_10dbm.log 2>&1

# COMPARATOR NOISE
# An estimate at the three corners, outside CI.
comparator-noise:
	signoff sim signoff/harvest.toml comparator_noise --corner typical,slow_cold,fast_hot -j 3 \
		--out build/comparator_noise

# MODEL AND SWEEPS
# Parameters for the logic bench, and the model sweeps with their transistor
# points and plots, all outside CI.
MODEL_DIR ?= build/model

.PHONY: model-params sweeps sweep-plots
model-params:
	$(TCLSH) benches/model/params.tcl $(MODEL_DIR)

sweeps: layout pex model-params
	$(TCLSH) scripts/sweeps.tcl $(MODEL_DIR)/sweeps
	$(TCLSH) scripts/plot_sweeps.tcl

sweep-plots:
	$(TCLSH) scripts/plot_sweeps.tcl

# DATASHEET RECORDS
# Small tables in doc/results from recorded runs, and the plots drawn from
# them. The RF cycle needs device currents, so it is a schematic run. The
# search record and the figures table come from a whole signoff run of
# signoff/harvest.toml, named by RUN.
RECORD_DIR := build/records
SPEC_DIR ?= build/signoff/harvest/spec
RUN ?= signoff run signoff/harvest.toml

.PHONY: record-rf-cycle record-run datasheet-plots
record-rf-cycle:
	-signoff sim signoff/harvest.toml switching --schematic --corner typical --at pin_dbm=6 --at rload=250 \
		--at code=2 --out $(RECORD_DIR)/switching
	$(TCLSH) scripts/record_results.tcl rf_cycle \
		$(RECORD_DIR)/switching/spec/switching/typical_code_2.0_pin_dbm_6.0_rload_250.0/switching.dat \
		doc/results/rf_cycle_6dbm.dat

record-run:
	$(TCLSH) scripts/record_results.tcl search $(wildcard $(SPEC_DIR)/calibrate/typical_pin_dbm_6*_rload_250*/search.dat) \
		doc/results/search_6dbm.dat
	$(TCLSH) scripts/datasheet_table.tcl $(SPEC_DIR)/values.csv "$(RUN)" doc/results/figures.rst

datasheet-plots:
	$(TCLSH) scripts/plot_records.tcl rf_cycle doc/results/rf_cycle_6dbm.dat doc/rf_cycle_6dbm.png
	$(TCLSH) scripts/plot_records.tcl search doc/results/search_6dbm.dat doc/search_6dbm.png

# RESET TEST, LOGIC BENCH AND FLOW
# vvp exits 0 after $fatal, so each run must also have printed its figure.
RESET_DIR ?= build/reset
LOGIC_BENCH_DIR ?= build/logic_bench
FLOW_DIR ?= build/flow
LOGIC_CORNERS := typical slow_cold fast_hot
LOGIC_RTL := rtl/harvest_strobe_gate.sv rtl/harvest_cal.sv
MODEL_SOURCE ?= model/harvest_model.sv
MODEL_PARAMS_DIR ?= tests/cases/model

.PHONY: test-reset logic-bench flow

test-reset:
	mkdir -p $(RESET_DIR)
	$(IVERILOG) -g2012 -o $(RESET_DIR)/harvest_cal_reset_tb $(LOGIC_RTL) tests/reset/harvest_cal_reset_tb.sv
	$(VVP) -n $(RESET_DIR)/harvest_cal_reset_tb > $(RESET_DIR)/reset.log 2>&1; status=$$?; \
		cat $(RESET_DIR)/reset.log; \
		test $$status -eq 0 && grep -q '^unknown_outputs = [0-9]' $(RESET_DIR)/reset.log

# One run at the model parameters of each corner, each printing its own count. Plusargs in
# LOGIC_BENCH_FLAGS reach every corner, for example +tail_mv=10 +tail_ns=800 for the VOUT tail.
LOGIC_BENCH_FLAGS ?=

logic-bench:
	mkdir -p $(LOGIC_BENCH_DIR)
	$(IVERILOG) -g2012 -o $(LOGIC_BENCH_DIR)/harvest_cal_bench $(LOGIC_RTL) $(MODEL_SOURCE) \
		tests/logic/harvest_cal_bench.sv
	for corner in $(LOGIC_CORNERS); do \
		$(VVP) -n $(LOGIC_BENCH_DIR)/harvest_cal_bench +corner=$$corner \
			+model_params=$(MODEL_PARAMS_DIR)/$$corner.params $(LOGIC_BENCH_FLAGS) > $(LOGIC_BENCH_DIR)/$$corner.log 2>&1; \
		status=$$?; \
		cat $(LOGIC_BENCH_DIR)/$$corner.log; \
		test $$status -eq 0 && grep -q '^failures = [0-9]' $(LOGIC_BENCH_DIR)/$$corner.log || exit 1; \
	done

flow:
	$(TCLSH) flow/flow.tcl $(FLOW_DIR)

clean:
	rm -rf $(COSIM_DIR) $(LOGIC_DIR) $(LAYOUT_DIR) $(PEX_DIR)
