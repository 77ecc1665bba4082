# sagmar: build, test and run the lane.
PYTHON ?= python3
CONFIG := signoff/sagmar.toml

.PHONY: all setup build check-generated test lane bench selfheat crossed plots eyes flow signoff clean layout reset-sweep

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
	$(PYTHON) benches/gen_backend_stress.py
	$(PYTHON) benches/gen_sidedemux_stim.py
	$(PYTHON) benches/gen_sidedemux_nodeset.py
	$(PYTHON) model/gen_logic_params.py
	$(MAKE) -s rtl-lint model

# The generated files as committed must equal what their generators just made (a hand edit of a
# generated file fails here).
GENERATED := channel/channel.sp benches/backend_stim.inc benches/backend_control.inc benches/sidedemux_stim.inc benches/sidedemux_nodeset.inc \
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

# The reset sweep: the side-demux bench's retimers and dividers with the chip reset pin's release at
# eight positions across one ck_d period, at tt, slow_hot, slow_cold and fast_cold (one corner after
# another, two runs at once; about 2 CPU-minutes a corner); not in CI. Its figures are recorded in
# doc/benches.rst, Reset sweep.
SWEEP_CORNERS := tt slow_hot slow_cold fast_cold
reset-sweep: build
	for corner in $(SWEEP_CORNERS); do SWEEP_JOBS=2 signoff sim $(CONFIG) reset_sweep --corner $$corner || exit 1; done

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

# doc/bathtub.png, doc/shmoo.png and doc/training.png: the model with the firmware at tt and slow_hot,
# on the parameter files the model bench writes from each corner's block runs (about 4 CPU-minutes a
# corner; remade when a block, the channel or the parameter scripts change), then the model program's
# bench (its bathtub at the model bench's 64 words a point, BATHTUB_WORDS of benches/lane.py), train
# (with its trace) and shmoo jobs on them, seed 1 (the lane's seed; the rows take the worst of seeds
# 1..4), and model/plots.py. Not in CI.
PLOT_CORNERS := tt slow_hot
PLOT_RUNS    := build/plots
PLOT_SEED    := 1
PLOT_BWORDS  := 64
PLOT_SHMOO   := +ostep=1 +tstep=3 +words=16
PLOT_PARDEP  := $(wildcard analog/*.sp) channel/channel.sp benches/lane.py benches/modelpar.py benches/latch.sp

$(PLOT_RUNS)/%/model_params.txt: $(PLOT_PARDEP) | build/model/sagmar_model
	signoff sim $(CONFIG) model --corner $*
	@mkdir -p $(@D)
	cp build/signoff/sagmar.sim.model/spec/model/$*/model_params.txt $@

plots: setup build/model/sagmar_model $(foreach c,$(PLOT_CORNERS),$(PLOT_RUNS)/$(c)/model_params.txt)
	@set -e; for c in $(PLOT_CORNERS); do \
	  d=$(PLOT_RUNS)/$$c; rm -rf $$d/bench $$d/train $$d/shmoo; mkdir -p $$d/bench $$d/train $$d/shmoo; \
	  echo "model at $$c: bench, train (trace), shmoo"; \
	  build/model/sagmar_model +params=$$d/model_params.txt +job=bench +seed=$(PLOT_SEED) +bwords=$(PLOT_BWORDS) +out=$$d/bench > $$d/bench/model.log; \
	  build/model/sagmar_model +params=$$d/model_params.txt +job=train +seed=$(PLOT_SEED) +out=$$d/train \
	    +trace=$$d/train/train_trace.csv > $$d/train/model.log; \
	  build/model/sagmar_model +params=$$d/model_params.txt +job=shmoo +seed=$(PLOT_SEED) +out=$$d/shmoo \
	    $(PLOT_SHMOO) > $$d/shmoo/model.log; \
	done
	$(PYTHON) model/plots.py $(PLOT_RUNS) doc $(PLOT_CORNERS)

# doc/eye_tt.png and doc/eye_slow_hot.png: the CTLE-output eye of the lane bench's run at each
# corner, drawn by benches/plot_eye.py from the run folder that `signoff sim ... lane` leaves (the
# bench is run first where no such folder exists: ~15 CPU-minutes a corner). Not in CI.
EYE_CORNERS := tt slow_hot
EYE_RUNS    := build/signoff/sagmar.sim.lane/spec/lane
eyes: build
	@set -e; for c in $(EYE_CORNERS); do \
	  [ -f $(EYE_RUNS)/$$c/lane/lane.txt ] || signoff sim $(CONFIG) lane --corner $$c; \
	  $(PYTHON) benches/plot_eye.py $(EYE_RUNS)/$$c doc/eye_$$c.png "sagmar lane at $$c, CTLE output (lane bench; latch extracted)"; \
	done

# The logic through the kit's stock OpenROAD flow in build/flow (flow/run_flow.py; bench flow), then
# the routed block's picture into doc/.
flow:
	$(PYTHON) flow/run_flow.py
	cp build/flow/logic_layout.png doc/logic_layout.png

# The drawn latch (layout/latch.py: the kit's PCells and the npn13G2 of sg13g2_pr.gds, wired by explicit
# shapes): build/gds/latch.gds and doc/latch_layout.png, remade on every call.
PDK_ROOT ?= /opt/pdk
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/latch.py

build/gds/latch.gds: layout/latch.py
	$(MAKE) -s layout

# The whole sign-off, as CI runs it.
signoff: build
	signoff run $(CONFIG)

# The logic (rtl/rules.mk), the model, firmware and their benches (model/rules.mk).
-include rtl/rules.mk
-include model/rules.mk

clean:
	rm -rf build
