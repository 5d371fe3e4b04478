LOGIC_MK        := $(lastword $(MAKEFILE_LIST))
LOGIC_RTL       := rtl/litos_cal.sv rtl/litos_cal_cosim.sv
LOGIC_COSIM_DIR := build/cosim
LOGIC_COSIM_LIB := $(LOGIC_COSIM_DIR)/litos_cal_cosim.so
VLNGGEN         ?= /usr/local/share/ngspice/scripts/vlnggen

.PHONY: logic lint-logic

logic: $(LOGIC_COSIM_LIB)

# vlnggen takes its output name from a .v argument only, so with .sv sources
# it writes a bare ".so", which is renamed here. ngspice exits with status 0
# even when the script quits early, so the library itself is the success test.
# The -- keeps ngspice from taking the Verilator options as its own.
$(LOGIC_COSIM_LIB): $(LOGIC_RTL) $(LOGIC_MK)
	mkdir -p $(LOGIC_COSIM_DIR)
	rm -rf $(LOGIC_COSIM_DIR)/_obj_dir $(LOGIC_COSIM_DIR)/.so $@
	cd $(LOGIC_COSIM_DIR) && ngspice -- $(VLNGGEN) -j 2 \
	    --top-module litos_cal_cosim $(abspath $(LOGIC_RTL)) > vlnggen.log 2>&1
	@test -f $(LOGIC_COSIM_DIR)/.so || \
	    { cat $(LOGIC_COSIM_DIR)/vlnggen.log; echo "vlnggen produced no library"; exit 1; }
	mv $(LOGIC_COSIM_DIR)/.so $@

lint-logic: $(LOGIC_RTL)
	verilator --lint-only -Wall --top-module litos_cal rtl/litos_cal.sv
	verilator --lint-only -Wall --top-module litos_cal_cosim $(LOGIC_RTL)
	yosys -q -p "read_slang rtl/litos_cal.sv; synth -top litos_cal"
