# The logic (rtl/): lint and synthesis check, and the reset test in Icarus.
RTL_SRC := rtl/sagmar_pkg.sv rtl/regs.sv rtl/prbs7.sv rtl/margin_cnt.sv rtl/cdr_filter.sv \
           rtl/train_seq.sv rtl/sagmar_ctrl.sv

.PHONY: rtl-lint reset-test

# Verilator's lint with every warning, then Yosys (read_slang) synthesis: any warning, a failed
# check (undriven or multiply driven nets, combinational loops) or a latch fails.
rtl-lint:
	@mkdir -p build/logic
	verilator --lint-only -Wall --top-module sagmar_ctrl $(RTL_SRC)
	yosys -q -l build/logic/yosys.log -p "read_slang $(RTL_SRC) --top sagmar_ctrl; \
	  synth -top sagmar_ctrl; check -assert; select -assert-none t:\$$*latch* t:\$$_DLATCH_* t:\$$_SR_*"
	@! grep -n '^Warning' build/logic/yosys.log
	@echo "rtl-lint: verilator and yosys clean"

# Every output bit unknown after reset (x or z), bus_rdata included on a read of each address, and
# every output and register that differs from its reset value, with the word clock stopped while
# the reset is held (benches/logic/reset_tb.sv). The lines reset_unknown_outputs = N and
# reset_wrong_values = M must be printed, else the target fails. Icarus's compile
# messages go to build/logic/reset_tb_compile.log (printed when the compile fails): they are its
# notices that an always_comb with constant bit selects is sensitive to the whole vector.
reset-test:
	@mkdir -p build/logic
	@iverilog -g2012 -o build/logic/reset_tb.vvp -s reset_tb $(RTL_SRC) benches/logic/reset_tb.sv \
	  > build/logic/reset_tb_compile.log 2>&1 || { cat build/logic/reset_tb_compile.log; exit 1; }
	@vvp -n build/logic/reset_tb.vvp > build/logic/reset_tb.log; rc=$$?; cat build/logic/reset_tb.log; \
	  test $$rc -eq 0 && grep -Eq '^reset_unknown_outputs = [0-9]+$$' build/logic/reset_tb.log \
	  && grep -Eq '^reset_wrong_values = [0-9]+$$' build/logic/reset_tb.log

# The logic's size and timing before the flow's placement: the flow's own synthesis step (flow/config.mk,
# ORFS `synth`) into build/logic/synth (as the flow runs it, flattened) and build/logic/synth_hier
# (the same with SYNTH_HIERARCHICAL=1, every module kept: cells and area by module), then OpenSTA on
# the flattened netlist with the SDC (5 % derate) at the kit's slow corner, no wires. Prints the
# stat tables (`stat -liberty` on the slow Liberty), the worst setup and hold paths on the word
# clock, its ten worst endpoints, and the reset's recovery check (asynchronous group: the reset net
# is not buffered before the flow's placement, so that figure is the unbuffered net's).
LOGIC_SYNTH_MAKE = $(MAKE) -s -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk
.PHONY: logic-size
logic-size:
	@test -n "$(FLOW_HOME)" || { echo "logic-size: FLOW_HOME is not set"; exit 1; }
	@rm -rf build/logic/synth build/logic/synth_hier; mkdir -p build/logic/synth build/logic/synth_hier
	@cd build/logic/synth && $(LOGIC_SYNTH_MAKE) synth > synth.log 2>&1 || { tail -30 synth.log; exit 1; }
	@cd build/logic/synth_hier && $(LOGIC_SYNTH_MAKE) SYNTH_HIERARCHICAL=1 synth > synth.log 2>&1 || { tail -30 synth.log; exit 1; }
	@echo "== flattened, as the flow runs it"; cat build/logic/synth/reports/ihp-sg13g2/sagmar_ctrl/base/synth_stat.txt
	@echo "== hierarchy kept"; cat build/logic/synth_hier/reports/ihp-sg13g2/sagmar_ctrl/base/synth_stat.txt
	@printf '%s\n' "read_liberty $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
	  "read_verilog build/logic/synth/results/ihp-sg13g2/sagmar_ctrl/base/1_2_yosys.v" "link_design sagmar_ctrl" \
	  "read_sdc flow/sagmar_ctrl.sdc" "report_checks -path_delay max -path_group wclk -fields {fanout} -digits 3" \
	  "report_checks -path_delay min -path_group wclk -digits 3" \
	  "report_checks -path_delay max -path_group wclk -format end -group_path_count 10 -digits 3" \
	  "report_checks -path_delay max -path_group asynchronous -format end -digits 3" "exit" \
	  | sta -no_init -no_splash > build/logic/sta_slow.log 2>&1 || { tail -30 build/logic/sta_slow.log; exit 1; }
	@cat build/logic/sta_slow.log
