PDK_ROOT ?= /opt/pdk
CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
BENCH ?= rotate
CORNER ?= tt
SAMPLES ?= 0

.PHONY: all rotate sim test signoff check plots clean crossings layout model logic flow breakdown vtstep unmute array

all: build/sequencer.spice

build/sequencer.v: rtl/sequencer.sv scripts/synth.tcl
	@mkdir -p build
	TMPDIR=/tmp yosys -q -l build/synth.log -c scripts/synth.tcl

build/sequencer.spice: build/sequencer.v scripts/spice_netlist.py
	$(PYTHON) scripts/spice_netlist.py $< $(CELLS_SPICE) $@

# main bench at the typical corner
rotate: all layout
	signoff sim signoff/rotator.toml rotate --corner tt --samples 0

# any bench at any corner: make sim BENCH=coverage CORNER=ss_hot SAMPLES=0
sim: all layout
	signoff sim signoff/rotator.toml $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# model parameters from block runs at tt, and the model against the transistors
model: all layout
	signoff sim signoff/rotator.toml model --corner tt --samples 0 --out build/sim-model
	@mkdir -p build/model
	cp build/sim-model/spec/model/tt/rotator.params build/model/rotator.tt.params

# sequencer bench and reset test around the model
logic: all layout
	signoff sim signoff/rotator.toml logic --corner tt --samples 0 --out build/sim-logic

# sequencer through the stock OpenROAD flow on sky130hd
flow:
	signoff sim signoff/rotator.toml flow --corner tt --samples 0 --out build/sim-flow

# input-referred noise of each block at tt, outside CI
breakdown: all layout
	signoff sim signoff/rotator.toml noise --corner tt --samples 0 --out build/sim-breakdown
	$(PYTHON) measure/breakdown.py build/sim-breakdown/spec/noise/tt | tee build/breakdown.txt

# corners within the specified ranges that the locked set leaves out
CROSSINGS := ss_cold_1v98 ff_hot_1v62 ff_cold_rc_high ff_hot_rc_high ss_cold_rc_low ss_hot_rc_low \
	sf_hot_1v62 sf_cold_1v98 sf_cold_1v62 sf_hot_1v98 fs_hot_1v62 fs_cold_1v98 fs_cold_1v62 fs_hot_1v98
HOT_CROSSINGS := ff_hot_1v62 ff_hot_rc_high ss_hot_rc_low sf_hot_1v62 sf_hot_1v98 fs_hot_1v62 fs_hot_1v98
ROTATE_CROSSINGS := ss_cold_rc_low ff_hot_rc_high

SHORT_BENCHES := lattice coverage bandwidth stability startup wake
CROSSED_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(SHORT_BENCHES),build/crossed/$(bench)-$(corner).txt)) \
	$(foreach corner,$(HOT_CROSSINGS),build/crossed/pd-$(corner).txt) \
	$(foreach corner,$(ROTATE_CROSSINGS),build/crossed/rotate-$(corner).txt)

# every short bench once at each crossing, figure lines in build/crossings.txt; make -j runs them side by side
crossings: $(CROSSED_RUNS)
	@cat $(CROSSED_RUNS) > build/crossings.txt
	@cat build/crossings.txt

build/crossed/%.txt: build/sequencer.spice build/gds/ota.gds $(wildcard spice/*.spice benches/*.sp benches/*.spice benches/*.ctl) \
	benches/crossed.toml
	@mkdir -p build/crossed
	@bench=$(word 1,$(subst -, ,$*)); corner=$(word 2,$(subst -, ,$*)); \
	at=""; if [ $$bench = lattice ]; then at="--at vicm=0.5,0.6"; fi; \
	signoff sim benches/crossed.toml $$bench --corner $$corner --samples 0 $$at \
	  --out build/sim-cross-$* > build/sim-cross-$*.log 2>&1; \
	grep "^$$bench $$corner" build/sim-cross-$*.log > $@ \
	  || echo "$$bench $$corner: no figures, see build/sim-cross-$*.log" > $@

# phase settling after a VT step and after unmuting, outside CI
# each run takes one core, so make -j2 runs the two corners side by side
VTSTEP_RUNS := build/settle/vtstep-tt.txt build/settle/vtstep-ss_cold.txt
UNMUTE_RUNS := build/settle/unmute-ss_cold.txt build/settle/unmute-ff_hot.txt
SETTLE_INPUTS := build/sequencer.spice build/gds/ota.gds $(wildcard spice/*.spice benches/*.sp benches/*.spice) \
	benches/midvt.ctl benches/guesses.ctl benches/settling.toml measure/settle.py measure/phase.py measure/run.py

vtstep: $(VTSTEP_RUNS)
	@cat $(VTSTEP_RUNS)

unmute: $(UNMUTE_RUNS)
	@cat $(UNMUTE_RUNS)

build/settle/vtstep-%.txt: $(SETTLE_INPUTS)
	@mkdir -p build/settle
	@signoff sim benches/settling.toml vtstep --corner $* --samples 0 -j 1 --out build/sim-settle-vtstep-$* \
	  > build/sim-settle-vtstep-$*.log 2>&1 || { cat build/sim-settle-vtstep-$*.log; exit 1; }
	@grep "^vtstep $*" build/sim-settle-vtstep-$*.log > $@

# each sample's figures and the worst of them; a sample that does not settle fails the target after printing them all
build/settle/unmute-%.txt: $(SETTLE_INPUTS)
	@mkdir -p build/settle
	@signoff sim benches/settling.toml unmute --corner $* --samples 5 -j 1 --out build/sim-settle-unmute-$* \
	  > build/sim-settle-unmute-$*.log 2>&1; status=$$?; \
	{ echo "unmute $*, each sample and the worst:"; \
	  $(PYTHON) measure/settle.py --samples build/sim-settle-unmute-$*/spec/unmute 2>&1; } > $@.part; \
	worst=$$?; if [ $$status -ne 0 ] || [ $$worst -ne 0 ]; then cat build/sim-settle-unmute-$*.log $@.part; exit 1; fi
	@mv $@.part $@

# four channels steered on the model: the model bench at each locked corner side by side under make -j,
# then one table at a time on JOBS cores, outside CI
ARRAY_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
JOBS ?= 8
MODEL_INPUTS := build/sequencer.spice build/gds/ota.gds $(wildcard spice/*.spice model/decks/*.sp benches/*.ctl) \
	model/params.py measure/model.py
TABLE_INPUTS := model/rotator.sv rtl/sequencer.sv benches/model_phase_tb.sv measure/array_table.py

array: build/array/steering.txt build/array/echo.txt build/plotenv/bin/python
	build/plotenv/bin/python scripts/array_plots.py
	@cat build/array/steering.txt build/array/echo.txt

build/array/params-%.txt: $(MODEL_INPUTS)
	@mkdir -p build/array
	@signoff sim signoff/rotator.toml model --corner $* --samples 0 --out build/sim-array-model-$* \
	  > build/sim-array-model-$*.log 2>&1 || { cat build/sim-array-model-$*.log; exit 1; }
	cp build/sim-array-model-$*/spec/model/$*/rotator.params $@

build/array/table-%.txt: build/array/params-%.txt $(TABLE_INPUTS) | $(foreach c,$(ARRAY_CORNERS),build/array/params-$(c).txt)
	$(PYTHON) measure/array_table.py --params $< --corner $* --out $@ --jobs $(JOBS)

# one table at a time
build/array/table-ss_cold.txt: | build/array/table-tt.txt
build/array/table-ss_hot.txt: | build/array/table-ss_cold.txt
build/array/table-ff_cold.txt: | build/array/table-ss_hot.txt
build/array/table-ff_hot.txt: | build/array/table-ff_cold.txt

build/array/steering.txt: $(foreach c,$(ARRAY_CORNERS),build/array/table-$(c).txt) measure/steering.py
	$(PYTHON) measure/steering.py steer build/array --jobs $(JOBS) > /dev/null

build/array/echo.txt: build/array/steering.txt build/array/params-tt.txt benches/array_echo_tb.sv
	$(PYTHON) measure/steering.py echo build/array --params build/array/params-tt.txt > /dev/null

test:
	$(PYTHON) -m pytest -q tests

# every configuration, each in its own run folder
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))
CELL_RUNS := $(filter-out signoff-rotator,$(SIGNOFF_RUNS))
.PHONY: $(SIGNOFF_RUNS)

signoff: $(SIGNOFF_RUNS)

# signoff's own commands (the flow, a fault's build) must not join this make's job server
$(SIGNOFF_RUNS): signoff-%: all layout
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run signoff/$*.toml

# the drawn cells side by side, then the channel with the tests beside it on one core
check: all layout
	$(MAKE) -j4 --output-sync=target $(CELL_RUNS)
	$(MAKE) -j2 --output-sync=target test signoff-rotator
	@echo "pending (signoff/pending):"
	@cat signoff/pending

# datasheet curves from typical-corner runs
plots: all layout build/plotenv/bin/python
	signoff sim signoff/rotator.toml coverage --corner tt --samples 0
	signoff sim signoff/rotator.toml bandwidth --corner tt --samples 0
	signoff sim signoff/rotator.toml wake --corner tt --samples 0
	for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/rotator.toml model --corner $$corner --samples 0 --out build/sim-plots-model-$$corner || exit 1; \
	done
	build/plotenv/bin/python scripts/plots.py
	$(PYTHON_EXE) scripts/layout_plot.py

build/plotenv/bin/python: requirements-plots.txt
	$(PYTHON) -m venv build/plotenv
	build/plotenv/bin/python -m pip install -q -r requirements-plots.txt
	touch $@

# drawn cells from the kit's device generators
DRAWN := ota lattice quadrature gm_unit
layout: $(foreach cell,$(DRAWN),build/gds/$(cell).gds)

# magic's log goes beside the GDS and is printed only on failure
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$*.tcl \
	  < /dev/null > build/gds/$*.log 2>&1 || { cat build/gds/$*.log; exit 1; }
	@test -s $@ || { cat build/gds/$*.log; echo "layout/$*.tcl wrote no $@"; exit 1; }

clean:
	rm -rf build
