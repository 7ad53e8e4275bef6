# ============================================================================
# Makefile   Logic bench of sunquad_ctrl around the model
# ============================================================================

ROOT   := $(abspath ../..)
RUN    ?= $(ROOT)/build/logic_bench
PYTHON ?= python3

.PHONY: bench clean

bench:
	$(PYTHON) run.py --run $(RUN)

clean:
	rm -rf $(RUN)
