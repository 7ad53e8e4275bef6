# ============================================================================
# Makefile   Sunquad netlists, tests and sign-off
# ============================================================================

export PDK      ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

CORNER   ?= tt

.PHONY: all netlists test signoff loop loop-behavioural clean

all: netlists

# ----------------------------------------------------------------------------
# Leaf netlists from xschem
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# ----------------------------------------------------------------------------
# Quick tests and sign-off
# ----------------------------------------------------------------------------

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/sunquad.toml

# ----------------------------------------------------------------------------
# Loop runs at one corner
# ----------------------------------------------------------------------------

loop: netlists
	$(PYTHON) benches/loop/loop.py --corner $(CORNER)

loop-behavioural:
	@mkdir -p build/loop/behavioural
	iverilog -g2012 -s loop_top -o build/loop/behavioural/loop_top.vvp \
	  benches/loop/loop_top.sv rtl/*.sv
	cp benches/loop/behavioural.sp build/loop/behavioural/
	cd build/loop/behavioural && ngspice -b behavioural.sp > behavioural.log 2>&1
	$(PYTHON) benches/loop/behavioural.py build/loop/behavioural

clean:
	rm -rf build
