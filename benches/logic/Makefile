# ============================================================================
# Makefile   Icarus benches and d_cosim smoke run of sunquad_ctrl
# ============================================================================

ROOT   := $(abspath ../..)
RUN    ?= $(ROOT)/build/logic
RTL    := $(sort $(wildcard $(ROOT)/rtl/*.sv))
PYTHON ?= python3

IVERILOG := iverilog -g2012
NGSPICE  := ngspice

.PHONY: all bench reset directed cosim lint synth clean

all: reset directed cosim

# Reset test, then the cocotb bench around the model
bench: reset
	$(MAKE) -s -C ../logic_bench bench RUN=$(RUN) PYTHON=$(PYTHON)

# ----------------------------------------------------------------------------
# Icarus benches
# ----------------------------------------------------------------------------

$(RUN)/%.vvp: %.sv $(RTL)
	@mkdir -p $(RUN)
	$(IVERILOG) -s $* -o $@ $< $(RTL)

reset: $(RUN)/tb_reset.vvp
	cd $(RUN) && vvp -n tb_reset.vvp

directed: $(RUN)/tb_directed.vvp
	cd $(RUN) && vvp -n tb_directed.vvp

# ----------------------------------------------------------------------------
# d_cosim smoke run
# ----------------------------------------------------------------------------

# The deck names the vvp file without a path, so it runs inside RUN.
cosim: $(RUN)/sunquad_cosim.vvp cosim_smoke.sp
	cp cosim_smoke.sp $(RUN)/
	cd $(RUN) && $(NGSPICE) -b cosim_smoke.sp

# ----------------------------------------------------------------------------
# Lint and synthesis
# ----------------------------------------------------------------------------

lint:
	verilator --lint-only -Wall --top-module sunquad_ctrl $(RTL)

synth:
	@mkdir -p $(RUN)
	cd $(RUN) && TMPDIR=/tmp yosys -q -p 'read_slang $(RTL); synth -top sunquad_ctrl; stat' \
	  -l synth.log
	@grep -A3 'cells$$' $(RUN)/synth.log | head -1

clean:
	rm -rf $(RUN)
