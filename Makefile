SIGNOFF_CONFIG := signoff/heightshaper.toml
# the drawn core first: its run takes a minute, the channel's most of the half hour
SIGNOFF_CONFIGS := signoff/heightshaper_core.toml signoff/heightshaper.toml
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)

.PHONY: all rtl layout picture plots channel logic flow crossings counting-records model-records model-inl model-temperature model-mismatch test signoff clean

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

# the main job: the whole channel at the typical corner, every block from its schematic. signoff
# wants the core's layout to exist even though sim does not extract it
channel: rtl build/gds/core.gds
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

# records of the counting channel at the typical and the slow cold corner, recorded in the datasheet
COUNTING_CORNERS ?= tt,ss_cold

counting-records: rtl build/gds/core.gds
	mkdir -p $(RECORDS)
	signoff sim records/counting.toml counting_records --corner $(COUNTING_CORNERS) -j $(JOBS) \
	    --out $(RECORDS)/counting > $(RECORDS)/counting.log 2>&1 || echo "counting records: FAILED" >> $(RECORDS)/counting.log
	cat $(RECORDS)/counting.log

# records on the real-number model, recorded in doc/model.md. every parameter file comes from the
# model bench's own run at its corner, in build/records
RECORDS := build/records
JOBS ?= 2
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
TEMPERATURES := temp_m20 temp_0 temp_27 temp_55 temp_85

model-records: model-inl model-temperature model-mismatch

model-inl: rtl
	mkdir -p $(RECORDS)
	for corner in $(MODEL_CORNERS); do \
	    signoff sim $(SIGNOFF_CONFIG) model --corner $$corner --out $(RECORDS)/model_$$corner && \
	    $(PYTHON) benches/model_records.py inl $(RECORDS)/model_$$corner/spec/model/$$corner/model.txt \
	        $(RECORDS)/inl_$$corner > $(RECORDS)/inl_$$corner.log || echo "inl $$corner: FAILED"; \
	done > $(RECORDS)/inl.log 2>&1
	cat $(RECORDS)/inl.log $(RECORDS)/inl_*.log

model-temperature: rtl
	mkdir -p $(RECORDS)
	for corner in $(TEMPERATURES); do \
	    signoff sim records/temperature.toml model --corner $$corner --out $(RECORDS)/temperature_$$corner || \
	    echo "model $$corner: FAILED"; \
	done > $(RECORDS)/temperature_runs.log 2>&1
	$(PYTHON) benches/model_records.py temperature --reference temp_27 \
	    $(foreach corner,$(TEMPERATURES),$(RECORDS)/temperature_$(corner)/spec/model/$(corner)) | tee $(RECORDS)/temperature.log

# the comparator's and the cutoff bench's fixed-seed mismatch samples at tt set the spread
model-mismatch: rtl
	mkdir -p $(RECORDS)
	signoff sim $(SIGNOFF_CONFIG) comparator --corner tt -j $(JOBS) --out $(RECORDS)/comparator > $(RECORDS)/comparator.log 2>&1
	signoff sim $(SIGNOFF_CONFIG) cutoff --corner tt -j $(JOBS) --out $(RECORDS)/cutoff > $(RECORDS)/cutoff.log 2>&1
	signoff sim $(SIGNOFF_CONFIG) model --corner tt --out $(RECORDS)/model_tt > $(RECORDS)/model_tt.log 2>&1
	$(PYTHON) benches/model_records.py mismatch $(RECORDS)/model_tt/spec/model/tt/model.txt $(RECORDS)/mismatch \
	    --comparator $(RECORDS)/comparator --cutoff $(RECORDS)/cutoff | tee $(RECORDS)/mismatch.log

# every configuration, every bench at every corner, as the sign-off does it
signoff: rtl build/gds/core.gds
	status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: rtl logic build/gds/core.gds
	$(PYTHON_EXE) -m pytest -q tests
	$(PYTHON_EXE) layout/rules.py build/gds/core.gds
	$(MAKE) signoff

clean:
	rm -rf build
