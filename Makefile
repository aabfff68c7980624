# Virel build and checks

PYTHON ?= python3
CONFIG := signoff/virel.toml
ARRAY_CONFIG := signoff/virel_array.toml
SIGNOFF_JOBS ?= $(shell nproc)
RTL := rtl/trim_sequencer.sv rtl/trim_sequencer_cosim.sv

.PHONY: all deps rtl logic-test reset-test stimulus sizing unit-test test signoff calibration-nine calibration-seeds \
	crossings dynamic-seeds stream-residual clean layout layout-picture plots datasheet flow

# The rows of each bench and their figures; the calibration run also reports
# each sizing window and each trimmed unit as it goes
all: deps rtl layout
	@for bench in function calibration; do \
	  echo "== $$bench at tt"; \
	  $(PYTHON) -m virel.follow $(CONFIG) $$bench --corner tt || exit 1; \
	done

deps: build/.deps

build/.deps:
	@mkdir -p $(dir $@)
	$(PYTHON) -m pip install -q numpy pytest
	@touch $@

rtl: build/rtl/trim_sequencer.vvp

build/rtl/trim_sequencer.vvp: $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s trim_sequencer_cosim $(RTL)

logic-test reset-test: %-test: build/rtl/%_test.vvp
	vvp -n $<

build/rtl/%_test.vvp: benches/%_test.sv rtl/trim_sequencer.sv benches/sequencer_harness.svh
	@mkdir -p $(dir $@)
	iverilog -g2012 -I benches -o $@ -s $*_test $(filter %.sv,$^)

layout: build/layout/unit_array.gds

build/layout/unit_array.gds: layout/unit_array.py build/.layout-deps
	$(PYTHON) layout/unit_array.py --out $@

build/.layout-deps:
	@mkdir -p $(dir $@)
	$(PYTHON) -m pip install -q gdstk
	@touch $@

# The picture is committed; redraw it after a change to the layout
layout-picture: build/layout/unit_array.gds
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=doc/unit_array_layout.png

# Datasheet plots from the last `make signoff`; the PNG files are committed
plots: build/.plot-deps layout-picture
	$(PYTHON) -m virel.plots --out doc

# Results table of the datasheet from the last `make signoff`
RUN ?= signoff run of commit $(shell git rev-parse --short HEAD)
datasheet: plots
	$(PYTHON) -m virel.results --run "$(RUN)" --out doc/results.rst \
	  $(ARRAY_CONFIG)=build/signoff/virel_array/spec/values.csv $(CONFIG)=build/signoff/virel/spec/values.csv

build/.plot-deps:
	@mkdir -p $(dir $@)
	$(PYTHON) -m pip install -q numpy matplotlib
	@touch $@

# Sequencer through the stock OpenROAD flow, run in build/flow
flow:
	flow/run.sh

stimulus:
	$(PYTHON) -m virel.stimulus --out tests/cases

sizing:
	$(PYTHON) -m virel.sizing --out build/sizing

unit-test: deps
	$(PYTHON) -m pytest -q tests

# Run both configurations at once. The array's report is printed after the macro's, and
# the target fails if either run fails.
ARRAY_JOBS ?= 2
signoff: rtl layout
	@signoff run $(ARRAY_CONFIG) -j $(ARRAY_JOBS) > build/signoff-array.log 2>&1 & array=$$!; \
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS); macro=$$?; \
	wait $$array; array_status=$$?; \
	echo "== signoff run $(ARRAY_CONFIG)"; cat build/signoff-array.log; \
	test $$macro -eq 0 && test $$array_status -eq 0

test: unit-test signoff

calibration-nine: rtl layout
	signoff sim $(CONFIG) calibration --corner tt --at votes=1

# Calibration at tt on four more mismatch draws, outside CI. The log is kept in
# build/calibration-seeds.log, every seed runs even after one fails, and the
# target fails unless both rows are met on every seed.
SEEDS := 1 2 3 4
SEED_JOBS ?= 2
calibration-seeds: rtl layout
	@for seed in $(SEEDS); do \
	  echo "== calibration at tt, seed $$seed"; \
	  signoff sim $(CONFIG) calibration --corner tt --seed $$seed -j $(SEED_JOBS) \
	    --out build/signoff/calibration_seed$$seed; \
	done 2>&1 | tee build/calibration-seeds.log
	@test "$$(grep -c '^row trim_.*, met on' build/calibration-seeds.log)" -eq $$((2 * $(words $(SEEDS))))

# The model bench on sixteen mismatch draws at tt and ss_cold, with a seed that CI does not
# use, outside CI. The log is kept in build/dynamic-seeds.log, and the target fails unless
# every draw gives both the switching term and the SNDR.
DYNAMIC_SEED ?= 7
DYNAMIC_DRAWS := 16
dynamic-seeds: rtl layout
	@for corner in tt ss_cold; do \
	  echo "== model at $$corner, $(DYNAMIC_DRAWS) draws of seed $(DYNAMIC_SEED)"; \
	  signoff sim $(CONFIG) model --corner $$corner --samples $(DYNAMIC_DRAWS) --seed $(DYNAMIC_SEED) \
	    -j $(SIGNOFF_JOBS) --out build/signoff/dynamic_seeds_$$corner; \
	done 2>&1 | tee build/dynamic-seeds.log
	$(PYTHON) -m virel.seeds --samples $(DYNAMIC_DRAWS) build/signoff/dynamic_seeds_tt/spec/values.csv \
	  build/signoff/dynamic_seeds_ss_cold/spec/values.csv | tee -a build/dynamic-seeds.log

clean:
	rm -rf build

# Crossings of the ranges, outside CI; the log is kept in build/crossings.log
CROSSINGS := benches/crossings.toml
crossings: rtl layout
	@{ for corner in hot_res_high_tt hot_res_high_ff; do \
	    signoff sim $(CROSSINGS) noise --corner $$corner; done; \
	  signoff sim $(CROSSINGS) headroom --corner ss_cold --at vddd_offset=0.02; \
	  for corner in hot_low_supply_ff cold_res_low_ss; do \
	    signoff sim $(CROSSINGS) headroom --corner $$corner; done; \
	  signoff sim $(CROSSINGS) settling --corner cold_res_low_ss; } 2>&1 | tee build/crossings.log

# A long stream at tt with the bias lines and two gate levels probed, outside CI. The tone's
# third harmonic lies in the band. The log is kept in build/stream-residual.log.
STREAM_SAMPLES ?= 512
STREAM_CYCLES ?= 7
stream-residual: rtl layout
	$(PYTHON) -m virel.stimulus --samples $(STREAM_SAMPLES) --cycles $(STREAM_CYCLES) --out build/stream_residual
	signoff sim benches/stream.toml stream_residual --corner tt -j 1 --out build/signoff/stream_residual 2>&1 \
	  | tee build/stream-residual.log
