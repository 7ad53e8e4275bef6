# ============================================================================
# Makefile   Sunquad netlists, tests and sign-off
# ============================================================================

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

CORNER   ?= tt
FREF     ?=

.PHONY: all netlists test signoff path-drift loop loop-behavioural review tuning tuning-plot settling \
        band-settle injection fallback crossings model-bench cold-start-sweep blocks phase-noise-plot \
        jitter-plot delay-trim trim-write clean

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
	@if grep -q "IS MISSING" $@; then \
	  echo "xschem could not find a symbol of $<"; rm -f $@; exit 1; fi

# ----------------------------------------------------------------------------
# Quick tests and sign-off
# ----------------------------------------------------------------------------

test: netlists
	$(PYTHON) -m pytest -q -p no:cacheprovider tests benches

signoff: netlists
	signoff run signoff/sunquad.toml

# ----------------------------------------------------------------------------
# Loop runs at one corner
# ----------------------------------------------------------------------------

# FREF (Hz) runs the loop at another forwarded clock, in a run folder of its own
loop: netlists
	$(PYTHON) benches/loop/loop.py --corner $(CORNER) $(if $(FREF),--f-ref $(FREF))

loop-behavioural:
	@mkdir -p build/loop/behavioural
	iverilog -g2012 -s loop_top -o build/loop/behavioural/loop_top.vvp \
	  benches/loop/loop_top.sv rtl/*.sv
	cp benches/loop/behavioural.sp build/loop/behavioural/
	cd build/loop/behavioural && ngspice -b behavioural.sp > behavioural.log 2>&1
	$(PYTHON) benches/loop/behavioural.py build/loop/behavioural

# ----------------------------------------------------------------------------
# Review benches, at tt, ss and ff where the finding needs corners
# ----------------------------------------------------------------------------

# Each run has its own folder, so `make -j5 review` runs them side by side.
REVIEW := review-operating-tt review-operating-ss review-operating-ff review-toggle review-division

.PHONY: $(REVIEW)

review: $(REVIEW)

review-operating-tt review-operating-ss review-operating-ff: review-operating-%: netlists
	$(PYTHON) benches/review/r4_operating_point.py $*

review-toggle: netlists
	$(PYTHON) benches/review/r4_ref_toggle.py tt

review-division: netlists
	$(PYTHON) benches/review/r5_current_division.py --corner tt

# ----------------------------------------------------------------------------
# Block and model runs at one corner, outside CI
# ----------------------------------------------------------------------------

tuning: netlists
	$(PYTHON) benches/tuning/tuning.py --corner $(CORNER)

tuning-plot: netlists
	for corner in tt ss ff; do \
	  $(PYTHON) benches/tuning/tuning.py --corner $$corner || exit 1; done
	$(PYTHON) benches/tuning/plot_tuning.py

settling: netlists
	$(PYTHON) benches/tuning/settling.py --corner $(CORNER)

band-settle: netlists
	$(PYTHON) benches/bias_dac/band_settle.py --corner $(CORNER)

injection: netlists
	$(PYTHON) benches/injection/injection.py --corner $(CORNER)

fallback: netlists
	$(PYTHON) benches/fallback/fallback.py --corner $(CORNER)

crossings: netlists
	$(PYTHON) benches/crossings/crossings.py

path-drift: netlists
	$(PYTHON) benches/outpath/path_drift.py --corner $(CORNER)

delay-trim: netlists
	$(PYTHON) benches/delay_trim/delay_trim_bench.py $(CORNER)

trim-write: netlists
	$(PYTHON) benches/delay_trim/trim_write.py $(CORNER)

model-bench: netlists
	$(PYTHON) model/bench.py --corner $(CORNER)

cold-start-sweep: netlists
	$(PYTHON) model/cold_start_sweep.py --corner $(CORNER)

blocks: netlists
	$(PYTHON) benches/jitter/block_runs.py --corner $(CORNER)

phase-noise-plot:
	$(PYTHON) benches/jitter/plot_phase_noise.py build/model/tt/model_logic

jitter-plot:
	$(PYTHON) model/plot_jitter_transfer.py

clean:
	rm -rf build
