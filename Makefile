# sagmar: build, test and run the lane.
PYTHON ?= python3
CONFIG := signoff/sagmar.toml

.PHONY: all setup build check-generated test lane bench signoff clean

all: build

# The Python packages the project imports (numpy, matplotlib, pytest).
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# Everything generated from source, remade on every build: the channel netlist and the benches'
# stimulus files (the tests then check that the committed copies equal what was made).
build: setup
	$(PYTHON) channel/gen_channel.py
	$(PYTHON) benches/gen_backend_stim.py
	$(PYTHON) benches/gen_sidedemux_stim.py
	$(PYTHON) benches/gen_sidedemux_nodeset.py

# The generated files as committed must equal what their generators just made (a hand edit of a
# generated file fails here).
GENERATED := channel/channel.sp benches/backend_stim.inc benches/sidedemux_stim.inc benches/sidedemux_nodeset.inc
check-generated: build
	git diff --exit-code --stat -- $(GENERATED) || { echo "generated files differ from their generators' output"; exit 1; }

# The tests that CI runs: generated files, measurement code, stimulus, interpolator code map,
# channel, post scripts.
test: build check-generated
	$(PYTHON) -m pytest -q tests

# The lane at the typical corner, printing its figures (about 20 CPU-minutes).
lane: setup
	signoff sim $(CONFIG) lane --corner tt

# One block bench at tt: make bench BENCH=pi
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner tt

# The whole sign-off, as CI runs it.
signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
