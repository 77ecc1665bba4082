# sagmar: build, test and run the lane.
PYTHON ?= python3
CONFIG := signoff/sagmar.toml

.PHONY: all build test lane corners signoff channel plots clean

all: build

# Everything generated from source: the channel netlist and the bench stimulus.
build: channel/channel.sp

channel/channel.sp: channel/gen_channel.py
	$(PYTHON) channel/gen_channel.py

# The tests that CI runs: measurement code, stimulus, interpolator code map, channel, post scripts.
test: build
	$(PYTHON) -m pytest -q tests

# The lane at the typical corner, printing its figures (about 10 CPU-minutes).
lane: build
	signoff sim $(CONFIG) lane --corner tt

# One block bench at tt: make bench BENCH=pi
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner tt

# The whole sign-off, as CI runs it.
signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
