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
