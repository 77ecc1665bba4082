# sagmar: build, test and run the lane.
PYTHON ?= python3
CONFIG := signoff/sagmar.toml

.PHONY: all setup build check-generated test lane bench selfheat crossed signoff clean

all: build

# The Python packages the project imports (numpy, matplotlib, pytest).
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# Everything generated from source, remade on every build: the channel netlist, the benches'
# stimulus files and the logic bench's synthetic lane (the tests then check that the committed
# copies equal what was made); the logic's lint and synthesis check, and the model program with
# the logic bench (Verilator), which the benches `model`, `lane` and `logic` run.
build: setup
	$(PYTHON) channel/gen_channel.py
	$(PYTHON) benches/gen_backend_stim.py
	$(PYTHON) benches/gen_sidedemux_stim.py
	$(PYTHON) benches/gen_sidedemux_nodeset.py
	$(PYTHON) model/gen_logic_params.py
	$(MAKE) -s rtl-lint model

# The generated files as committed must equal what their generators just made (a hand edit of a
# generated file fails here).
GENERATED := channel/channel.sp benches/backend_stim.inc benches/sidedemux_stim.inc benches/sidedemux_nodeset.inc \
             tests/cases/model_params_logic.txt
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

# The CTLE's response and the latch's clock-to-sampling delay at slow_hot with the npn13G2
# self-heating network on and off (a bound on what the lane's figures leave out; not in CI).
selfheat: setup
	$(PYTHON) benches/selfheat.py

# Each block's shortest bench at the crossed corners (benches/crossed/crossed.toml), outside CI,
# one ngspice at a time (doc/crossed_corners.rst; about 155 CPU-minutes).
crossed: build
	bash benches/crossed/run.sh

# The whole sign-off, as CI runs it.
signoff: build
	signoff run $(CONFIG)

# The logic (rtl/rules.mk), the model, firmware and their benches (model/rules.mk).
-include rtl/rules.mk
-include model/rules.mk

clean:
	rm -rf build
