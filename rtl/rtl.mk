# RX16 logic: co-simulation library and checks

RTL_DIR    := rtl
COSIM_DIR  := build/cosim
RTL_SOURCES := $(RTL_DIR)/rx_deser.sv $(RTL_DIR)/cdr_pd.sv $(RTL_DIR)/cdr_loop.sv \
               $(RTL_DIR)/rx_resume.sv $(RTL_DIR)/rx_boost.sv $(RTL_DIR)/freq_acq.sv \
               $(RTL_DIR)/offset_cal.sv $(RTL_DIR)/prbs_chk.sv $(RTL_DIR)/train_seq.sv \
               $(RTL_DIR)/rx_regs.sv $(RTL_DIR)/rx_digital.sv
COSIM_TOP  := $(RTL_DIR)/rx16_cosim.v
COSIM_LIB  := $(COSIM_DIR)/rx16_cosim.so

COCOTB_DIR := build/cocotb
COCOTB_EXE := $(COCOTB_DIR)/rx_digital

.PHONY: cosim cocotb rtl-lint rtl-synth rtl-test

cosim: $(COSIM_LIB)

# Build rx_digital for cocotb once, for every bench that trains the logic on the link model
cocotb: $(COCOTB_EXE)

$(COCOTB_EXE): $(RTL_DIR)/*.sv model/training.py $(RTL_DIR)/rtl.mk
	rm -rf $(COCOTB_DIR)
	mkdir -p build
	$(PYTHON) model/training.py build $(COCOTB_DIR) > $(COCOTB_DIR).log 2>&1 || { tail -20 $(COCOTB_DIR).log; exit 1; }
	@echo "built $@"

# Build in a clean folder, because vlnggen refuses to run beside an old
# inputs.h, and check for the library, because ngspice exits 0 when the
# Verilator build fails.
$(COSIM_LIB): $(RTL_SOURCES) $(COSIM_TOP) $(RTL_DIR)/rtl.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -- vlnggen --top-module rx16_cosim \
	    $(abspath $(COSIM_TOP)) $(abspath $(RTL_SOURCES)) > vlnggen.log 2>&1
	@test -f $@ || { tail -20 $(COSIM_DIR)/vlnggen.log; echo "vlnggen did not build $@"; exit 1; }
	@echo "built $@"

rtl-lint:
	verilator --lint-only -Wall --top-module rx16_cosim $(RTL_SOURCES) $(COSIM_TOP)

rtl-synth:
	yosys -q -p "read_slang $(RTL_SOURCES) --top rx_digital; synth -flatten -top rx_digital; stat"

rtl-test:
	python3 -m pytest -q tests/test_rtl.py
