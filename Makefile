NGSPICE_SCRIPTS ?= /usr/local/share/ngspice/scripts
VERILATOR ?= verilator
IVERILOG ?= iverilog
VVP ?= vvp
TCLSH ?= tclsh

COSIM_DIR := build/cosim
COSIM_OBJ := harvest_cal_cosim_obj_dir
COSIM_LIB := $(COSIM_DIR)/harvest_cal_cosim.so
COSIM_SOURCES := rtl/harvest_cal.sv rtl/harvest_cal_cosim.sv
LOGIC_DIR := build/logic

.PHONY: all cosim layout pex pictures crossings test test-logic test-meas calibrate signoff step-study clean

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
test: test-logic test-meas

test-logic:
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -g2012 -o $(LOGIC_DIR)/harvest_cal_tb rtl/harvest_cal.sv tests/logic/harvest_cal_tb.sv
	$(VVP) -n $(LOGIC_DIR)/harvest_cal_tb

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

clean:
	rm -rf $(COSIM_DIR) $(LOGIC_DIR) $(LAYOUT_DIR) $(PEX_DIR)
