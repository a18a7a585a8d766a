SIGNOFF_CONFIG := signoff/heightshaper.toml
# the drawn core first: its run takes a minute, the channel's most of the half hour
SIGNOFF_CONFIGS := signoff/heightshaper_core.toml signoff/heightshaper.toml
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)

.PHONY: all rtl layout picture plots channel logic flow crossings test signoff clean

all: rtl

rtl: build/cal_sar.vvp

build/cal_sar.vvp: rtl/cal_sar.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/core.py $@

picture: doc/core_layout.png

doc/core_layout.png: build/gds/core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py build/gds/core.gds $@

# the datasheet's plots from the folder of the last `make signoff`
plots: picture
	$(PYTHON) doc/plots.py build/signoff/heightshaper

# the main job: the whole channel at the typical corner
channel: rtl
	signoff sim $(SIGNOFF_CONFIG) channel --corner tt

# the logic's testbench around the model and its reset test, without the sign-off command
logic:
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic $(PYTHON) benches/logic.py > build/logic/figures.txt
	cat build/logic/figures.txt
	grep -q '^failures = 0$$' build/logic/figures.txt
	grep -q '^unknown_outputs = 0$$' build/logic/figures.txt

# the logic through the stock OpenROAD flow, timed at slow and fast
flow:
	signoff sim $(SIGNOFF_CONFIG) flow --corner tt

# each block's shortest bench at the crossings of the specification's ranges that the locked
# corners do not hold; results in build/crossings, recorded in doc/crossings.md
CROSSING_BENCHES := csa stability replica replica_buffer dac divider comparator startup psrr
CROSSING_CORNERS := ss_cold_high ff_hot_low ss_cold_fast_passives ff_hot_slow_passives

crossings: rtl $(CROSSING_BENCHES:%=build/crossings/%.log)

build/crossings/%.log: crossings/crossings.toml
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	    signoff sim crossings/crossings.toml $* --corner $$corner --samples 0 || echo "$* $$corner: FAILED"; \
	done > $@.part 2>&1
	mv $@.part $@

# every configuration, every bench at every corner, as the sign-off does it
signoff: rtl build/gds/core.gds
	status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: rtl logic build/gds/core.gds
	$(PYTHON_EXE) -m pytest -q tests
	$(PYTHON_EXE) layout/rules.py build/gds/core.gds
	$(MAKE) signoff

clean:
	rm -rf build
