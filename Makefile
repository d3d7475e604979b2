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

.PHONY: all cosim test test-logic test-meas calibrate signoff step-study clean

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

# Maximum time step against PCE, whole core at code 3, typical.
step-study: cosim
	$(TCLSH) scripts/step_study.tcl

clean:
	rm -rf $(COSIM_DIR) $(LOGIC_DIR)
