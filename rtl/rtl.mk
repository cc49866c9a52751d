# Controller lint, logic benches and d_cosim library

RTL_CTRL := rtl/fentherm_ctrl.sv
RTL_COSIM := rtl/fentherm_cosim.sv
RTL_MODEL := rtl/fentherm_model.sv
LOGIC_DIR := build/logic
COSIM_DIR := build/cosim

.PHONY: lint logic cosim cosim-smoke

# Lint and synthesis check
# Crossings after synthesis
# window must reach exactly one flop clocked by clk_ptat and done exactly one
# clocked by clk, each the first flop of its synchroniser, and that flop must
# reach only the second. The done synchroniser has a synchronous clear, so
# only the window synchroniser is checked for flops driven directly.
lint:
	verilator --lint-only -Wall $(RTL_CTRL)
	verilator --lint-only -Wall --top-module fentherm_cosim $(RTL_COSIM) $(RTL_CTRL)
	verilator --lint-only -Wall --timing --no-sched-zero-delay $(RTL_MODEL)
	@mkdir -p $(LOGIC_DIR)
	rm -f $(LOGIC_DIR)/fentherm_ctrl.blif
	yosys -q -l $(LOGIC_DIR)/yosys.log -p 'read_slang $(RTL_CTRL); synth -top fentherm_ctrl; check -assert; select -assert-none t:$$*latch* t:$$_DLATCH*; write_blif $(LOGIC_DIR)/fentherm_ctrl.blif'
	tclsh rtl/crossings.tcl $(LOGIC_DIR)/fentherm_ctrl.blif \
	    window clk_ptat 'window_sync[0]' direct \
	    'window_sync[0]' clk_ptat 'window_sync[1]' direct \
	    done clk 'done_sync[0]' gated \
	    'done_sync[0]' clk 'done_sync[1]' gated

# Logic benches
# Lint runs first and stops the benches when it fails. A nonzero count is a
# result, not a tool failure, so after lint only a crash or a missing result
# line stops make here.
$(LOGIC_DIR)/%.vvp: tb/%.sv $(RTL_CTRL) $(RTL_MODEL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s $* $< $(RTL_CTRL) $(RTL_MODEL)

logic: lint $(LOGIC_DIR)/fentherm_ctrl_tb.vvp $(LOGIC_DIR)/fentherm_reset_tb.vvp
	vvp -n $(LOGIC_DIR)/fentherm_ctrl_tb.vvp > $(LOGIC_DIR)/fentherm_ctrl_tb.log || { cat $(LOGIC_DIR)/fentherm_ctrl_tb.log; exit 1; }
	@cat $(LOGIC_DIR)/fentherm_ctrl_tb.log
	@grep -q '^failures = [0-9][0-9]*$$' $(LOGIC_DIR)/fentherm_ctrl_tb.log || { echo "logic bench printed no failures line"; exit 1; }
	vvp -n $(LOGIC_DIR)/fentherm_reset_tb.vvp > $(LOGIC_DIR)/fentherm_reset_tb.log || { cat $(LOGIC_DIR)/fentherm_reset_tb.log; exit 1; }
	@cat $(LOGIC_DIR)/fentherm_reset_tb.log
	@grep -q '^reset_unknowns = [0-9][0-9]*$$' $(LOGIC_DIR)/fentherm_reset_tb.log || { echo "reset test printed no reset_unknowns line"; exit 1; }

# d_cosim library
# vlnggen names its output after a .v source and falls back to ".so" for .sv,
# so we rename it. It compiles with -fpic and Verilator's -Os. We clear the
# compiler flags from the environment so that no -march=native gets in, and
# stop if one does anyway.
cosim: $(COSIM_DIR)/fentherm_cosim.so

$(COSIM_DIR)/fentherm_cosim.so: $(RTL_COSIM) $(RTL_CTRL)
	rm -rf $(COSIM_DIR)/vlnggen
	mkdir -p $(COSIM_DIR)/vlnggen
	cd $(COSIM_DIR)/vlnggen && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS -u MAKEFLAGS -u MFLAGS \
	    ngspice vlnggen -- --build-jobs 2 --top-module fentherm_cosim \
	    ../../../$(RTL_COSIM) ../../../$(RTL_CTRL) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@! grep -q 'march=native' $(COSIM_DIR)/vlnggen/vlnggen.log || { echo "vlnggen compiled with -march=native"; exit 1; }
	@test -f $(COSIM_DIR)/vlnggen/.so || { cat $(COSIM_DIR)/vlnggen/vlnggen.log; echo "vlnggen wrote no library"; exit 1; }
	mv $(COSIM_DIR)/vlnggen/.so $@

# d_cosim smoke run
cosim-smoke: $(COSIM_DIR)/fentherm_cosim.so
	ngspice -b tests/cosim/cosim_smoke.sp > $(COSIM_DIR)/cosim_smoke.log 2>&1 || { cat $(COSIM_DIR)/cosim_smoke.log; exit 1; }
	@grep -E '^(count|expected|ratio) = ' $(COSIM_DIR)/cosim_smoke.log
	@grep -q '^count = [0-9]' $(COSIM_DIR)/cosim_smoke.log || { cat $(COSIM_DIR)/cosim_smoke.log; echo "smoke run printed no count"; exit 1; }
