PYTHON ?= python3
CONFIG := signoff/rimpix.toml
CORNER ?= typical
BENCH ?= frame

.PHONY: all deps rtl gmid layout bench frame test signoff ci clean

all: rtl

# PYTHON PACKAGES
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# LOGIC
rtl: build/rtl/sequencer_cosim.vvp build/rtl/phases.sp build/rtl/phases_test.sp

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv benches/lib/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $^

build/rtl/phases.sp: rtl/sequencer.sv benches/lib/phases_tb.sv rimpix/phases.py
	mkdir -p build/rtl
	$(PYTHON) -m rimpix.phases $@

build/rtl/phases_test.sp: rtl/sequencer.sv benches/lib/phases_tb.sv rimpix/phases.py
	mkdir -p build/rtl
	$(PYTHON) -m rimpix.phases --test $@

# SIZING TABLES
gmid:
	$(PYTHON) -m rimpix.gmid
	$(PYTHON) -m rimpix.gmid --process ss --temp -20
	$(PYTHON) -m rimpix.gmid --process ff --temp 85

# DRAWN CORE
# The kit's PCells are made by a Python that holds the klayout module, or by klayout -b where none is given.
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CORE_SOURCES := layout/csa_core.py layout/pcell.py spice/csa_core.sp spice/csa_amp.sp spice/csa_feedback.sp spice/inj_cell.sp

# The latch-up reach is measured on every part of each N+ diffusion, which the kit's deck does not do (rule LU.b).
layout: deps build/gds/csa_core.gds
	$(PYTHON) -m rimpix.latchup build/gds/csa_core.gds

build/gds/csa_core.gds: $(CORE_SOURCES)
	KLAYOUT_PYTHON=$(KLAYOUT_PYTHON) $(PYTHON) layout/csa_core.py $@

# ONE BENCH AT ONE CORNER
bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# MAIN JOB: a frame sequence at typical and its plot
# The plot is made even when signoff sim exits non-zero for a missed row.
frame: deps rtl
	-signoff sim $(CONFIG) frame --corner typical
	$(PYTHON) -m rimpix.plot frame build/signoff/rimpix.sim.frame/spec/frame/typical doc/frame_typical.png

test: deps rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

ci:
	bash .ci/run

clean:
	rm -rf build
