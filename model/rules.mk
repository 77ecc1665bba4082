# The lane model around the logic, the firmware, and their benches (Verilator).
#   make model         build/model/sagmar_model (the model program) and build/model/logic_bench
#   make logic-cases   runs the logic bench: a line a case, then failures = N and cases = M
#   make logic-bench   reset-test (rtl/rules.mk), then logic-cases
MODEL_RTL ?= $(RTL_SRC)
MODEL_SV  := model/sagmar_par.sv model/sagmar_rand.sv model/sm_tx.sv model/sm_frontend.sv \
             model/sm_latch.sv model/sm_mpre.sv model/sm_pi.sv model/sm_eye.sv model/sm_lane.sv \
             model/sm_system.sv
MODEL_FW  := firmware/sagmar_fw.c
MODEL_DEP := $(MODEL_RTL) $(MODEL_SV) $(MODEL_FW) firmware/sagmar_fw.h firmware/sagmar_regs.h model/rules.mk
# The model program runs at every corner: -O1. The logic bench runs once: -O0 compiles in less than
# half the time (45 against 105 CPU-seconds) and runs in 30 CPU-seconds instead of 9.
VERILATOR_MODEL = verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style -Wno-MULTITOP --timescale 1ps/1ps \
                  -CFLAGS -I$(CURDIR)/firmware

.PHONY: model logic-cases logic-bench

model: build/model/sagmar_model build/model/logic_bench

build/model/sagmar_model: $(MODEL_DEP) model/sagmar_model.sv
	@test -n "$(MODEL_RTL)" || { echo "model: the logic's source list (RTL_SRC of rtl/rules.mk) is empty"; exit 1; }
	@mkdir -p build/model
	$(VERILATOR_MODEL) -CFLAGS -O1 --top-module sagmar_model --Mdir build/model/obj_model -o $(CURDIR)/$@ \
	  $(MODEL_RTL) $(MODEL_SV) model/sagmar_model.sv $(MODEL_FW) > build/model/sagmar_model.build.log 2>&1 \
	  || { tail -40 build/model/sagmar_model.build.log; exit 1; }

build/model/logic_bench: $(MODEL_DEP) model/logic_bench.sv tests/cases/model_params_logic.txt
	@test -n "$(MODEL_RTL)" || { echo "model: the logic's source list (RTL_SRC of rtl/rules.mk) is empty"; exit 1; }
	@mkdir -p build/model
	$(VERILATOR_MODEL) -CFLAGS -O0 --top-module logic_bench --Mdir build/model/obj_bench -o $(CURDIR)/$@ \
	  $(MODEL_RTL) $(MODEL_SV) model/logic_bench.sv $(MODEL_FW) > build/model/logic_bench.build.log 2>&1 \
	  || { tail -40 build/model/logic_bench.build.log; exit 1; }

# The bench prints its cases and the counts; its exit status is non-zero only when it could not run.
logic-cases: build/model/logic_bench
	@mkdir -p build/model/logic_cases
	@build/model/logic_bench +params=tests/cases/model_params_logic.txt +out=build/model/logic_cases +verilator+quiet

logic-bench:
	@$(MAKE) -s reset-test
	@$(MAKE) -s logic-cases
