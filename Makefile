# ==============================================================================
# Makefile  Empyx lane: tests, benches and sign-off
# ==============================================================================
PYTHON ?= python3
CONFIG := signoff/empyx.toml
CORNER ?= tt
RUNS   := build/signoff/empyx.sim

.PHONY: setup test lane logic bench check channel clean

# set-up
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# known-answer and netlist tests
test: setup
	$(PYTHON) -m pytest

# lane at one corner, with its eye at SIG
# The eye is copied even when a row is missed, and the row's status is
# returned after it.
lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER); status=$$?; \
	cp $(RUNS).lane/spec/lane/$(CORNER)/eye.png doc/eye_$(CORNER).png || exit 1; \
	exit $$status

# logic bench on Icarus, with the training trace of the bring-up case
logic: setup
	$(PYTHON) tests/logic/run_bench.py --build build/logic --trace build/logic/trace.json
	$(PYTHON) tests/logic/plot_trace.py build/logic/trace.json doc/training_trace.png

# one bench at one corner: make bench BENCH=ctle CORNER=ss_cold
bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# whole sign-off
check: setup
	signoff run $(CONFIG)

# channel ladder and its loss plot, regenerated
channel: setup
	$(PYTHON) -m model.channel

clean:
	rm -rf build
