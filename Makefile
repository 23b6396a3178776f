# ==============================================================================
# Makefile  Empyx lane: tests, benches and sign-off
# ==============================================================================
PYTHON ?= python3
CONFIG := signoff/empyx.toml
CORNER ?= tt
RUNS   := build/signoff/empyx.sim

.PHONY: setup test layout layout-plot lane lane-mismatch logic flow bench check crossed channel slicer-trim clean

# set-up
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# known-answer and netlist tests
test: setup
	$(PYTHON) -m pytest

# slicer3 layout, drawn by Magic from the kit's generators
# Magic does not stop on a script error in batch mode, so its log is searched
# and the GDS must exist. EXTBlock goes over the rppd resistors afterwards.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout:
	mkdir -p build/layout
	rm -f build/layout/slicer3.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/slicer3.tcl < /dev/null > build/layout/magic.log 2>&1; \
	status=$$?; \
	if [ $$status -ne 0 ] || grep -q -i "^error\|error while\|invalid command" build/layout/magic.log || [ ! -s build/layout/slicer3.gds ]; then \
	  grep -i -B2 -A4 "error\|invalid" build/layout/magic.log | head -40; \
	  echo "layout: Magic did not write build/layout/slicer3.gds cleanly, see build/layout/magic.log"; exit 1; \
	fi
	$(KLAYOUT_PYTHON) layout/extblock.py build/layout/slicer3.gds

# layout picture for the datasheet
layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/slicer3.gds doc/slicer3_layout.png

# lane at one corner, with its eye at SIG and the model's margin scan
# signoff sim prints a bench's figures only at its end, so the bench's own log
# is followed meanwhile. The plots are copied even when a row is missed, and
# the row's status is returned after it.
LANE_LOG := $(RUNS).lane/spec/lane/$(CORNER)/command.log

lane: setup
	rm -f $(LANE_LOG); \
	tail -n +1 -F $(LANE_LOG) 2>/dev/null & follower=$$!; \
	signoff sim $(CONFIG) lane --corner $(CORNER); status=$$?; \
	kill $$follower; \
	cp $(RUNS).lane/spec/lane/$(CORNER)/eye.png doc/eye_$(CORNER).png || exit 1; \
	cp $(RUNS).lane/spec/lane/$(CORNER)/margin.png doc/margin_$(CORNER).png || exit 1; \
	exit $$status

# mismatch samples of the calibrated lane at ss_cold, outside CI
# The sign-off tool draws at least two samples, from its fixed seed 0. Each
# sample measures its own raw offsets through CAL and trains on them, so the
# lane runs with that sample's trims.
lane-mismatch: setup
	mkdir -p build
	signoff sim $(CONFIG) lane --corner ss_cold --samples 2 --seed 0 --out build/lane-mismatch 2>&1 | tee build/lane-mismatch.txt

# logic bench on Icarus, with the training trace of the bring-up case
logic: setup
	$(PYTHON) tests/logic/run_bench.py --build build/logic --trace build/logic/trace.json
	$(PYTHON) tests/logic/plot_trace.py build/logic/trace.json doc/training_trace.png

# stock OpenROAD flow of the logic, then OpenSTA on the routed result at each
# Liberty corner in a session of its own
FLOW_WORK  ?= build/flow
FLOW_CORES ?= 4
FLOW_MAKE  := $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
              WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=$(FLOW_CORES)
FLOW_OUT   := $(abspath $(FLOW_WORK))/results/ihp-sg13g2/empyx_logic/base

flow:
	mkdir -p $(FLOW_WORK)
	TMPDIR=/tmp $(FLOW_MAKE) finish
	for corner in slow fast; do \
	  FLOW_RESULTS=$(FLOW_OUT) FLOW_CORNER=$$corner FLOW_SDC=$(CURDIR)/flow/constraint.sdc \
	  openroad -no_init -no_splash -exit flow/sta.tcl > $(FLOW_WORK)/sta_$$corner.rpt 2>&1 || exit 1; \
	done

# one bench at one corner: make bench BENCH=ctle CORNER=ss_cold
bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# whole sign-off
check: setup
	signoff run $(CONFIG)

# block benches at the crossed corners, outside CI
# Benches run side by side and the corners of one bench in turn, because a
# bench's runs share one folder.
CROSSED         := signoff/crossed/empyx_crossed.toml
CROSSED_CORNERS := ss_cold_high ff_hot_low ss_passive_fast ff_passive_slow
CROSSED_BENCHES := afe_dc afe_idle afe_pulse ctle slicer clk_buf demux thr_dac
JOBS            ?= 4

crossed: setup
	mkdir -p build/crossed
	printf '%s\n' $(CROSSED_BENCHES) | xargs -P $(JOBS) -I BENCH sh -c \
	  'for corner in $(CROSSED_CORNERS); do signoff sim $(CROSSED) BENCH --corner $$corner \
	     > build/crossed/BENCH.$$corner.txt 2>&1 || echo "BENCH $$corner: exit $$?"; done'
	grep -h '^row ' build/crossed/*.txt | grep -v ', met on\|, measured on' || true

# slicer trim law at every code from -31 to +31, outside CI
# The slicer bench is copied with the whole code list and run under a
# configuration of its own, because CI runs the binary codes alone.
TRIM_CODES := 0 $(shell seq 1 31) $(shell seq -1 -1 -31)

slicer-trim: setup
	mkdir -p build/slicer_trim
	sed 's/^set codes   = .*/set codes   = ( $(TRIM_CODES) )/' benches/slicer.sp > build/slicer_trim/slicer_trim.sp
	printf '%s\n' 'include = "signoff/empyx.toml"' 'name    = "slicer_trim"' '' '[[bench]]' \
	  'name     = "slicer_trim"' 'deck     = "build/slicer_trim/slicer_trim.sp"' \
	  'may_fail = ["tck", "tout"]' 'minutes  = 240' > build/slicer_trim/slicer_trim.toml
	signoff sim build/slicer_trim/slicer_trim.toml slicer_trim --corner $(CORNER)

# channel ladder and its loss plot, regenerated
channel: setup
	$(PYTHON) -m model.channel

clean:
	rm -rf build
