# Logic: self-checking tests (Icarus), lint (Verilator) and synthesis check (Yosys)

# the register package goes first, since the others import it
LOGIC_PACKAGE := rtl/jorim_registers_pkg.sv
LOGIC_RTL := $(LOGIC_PACKAGE) $(filter-out $(LOGIC_PACKAGE),$(wildcard rtl/*.sv))
LOGIC_TESTS := identity window fcw_clear preset_loss band_step lms gear reset lock_levels
LOGIC_BUILD := build/logic
PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
VERILATOR ?= verilator
YOSYS ?= yosys

.PHONY: logic-test logic-test-verilator logic-lint logic-synth logic-bench

$(LOGIC_BUILD)/tb_%.vvp: tests/logic/tb_%.sv tests/logic/tb_common.svh $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wno-sensitivity-entire-vector -Wno-sensitivity-entire-array \
	  -I tests/logic -s tb_$* -o $@ $(LOGIC_RTL) $<

# every bench runs even after a failure, and the target fails if any did
logic-test: logic-lint $(LOGIC_TESTS:%=$(LOGIC_BUILD)/tb_%.vvp)
	@status=0; \
	for test in $(LOGIC_TESTS); do \
	  $(VVP) -n $(LOGIC_BUILD)/tb_$$test.vvp > $(LOGIC_BUILD)/$$test.log 2>&1; \
	  grep -E '^(PASS|FAIL)' $(LOGIC_BUILD)/$$test.log | tail -n 1; \
	  grep -q '^PASS' $(LOGIC_BUILD)/$$test.log || { status=1; grep -m 20 '^FAIL' $(LOGIC_BUILD)/$$test.log; }; \
	done; \
	exit $$status

# the same tests under Verilator, slower to build
logic-test-verilator:
	@mkdir -p $(LOGIC_BUILD)
	@status=0; \
	for test in $(LOGIC_TESTS); do \
	  $(VERILATOR) --binary --timing -j 4 -Wno-fatal -Wno-lint -Wno-style -Itests/logic \
	    --top-module tb_$$test -Mdir $(LOGIC_BUILD)/verilator_$$test \
	    $(LOGIC_RTL) tests/logic/tb_$$test.sv > $(LOGIC_BUILD)/verilator_$$test.build.log 2>&1 || status=1; \
	  $(LOGIC_BUILD)/verilator_$$test/Vtb_$$test > $(LOGIC_BUILD)/verilator_$$test.log 2>&1; \
	  grep -E '^(PASS|FAIL)' $(LOGIC_BUILD)/verilator_$$test.log | tail -n 1; \
	  grep -q '^PASS' $(LOGIC_BUILD)/verilator_$$test.log || status=1; \
	done; \
	exit $$status

# reset bench and the logic bench around the model, as signoff's bench logic runs them
logic-bench:
	$(PYTHON) model/logic.py --strict --run $(LOGIC_BUILD)/bench

logic-lint:
	$(VERILATOR) --lint-only -Wall -Wno-UNUSEDSIGNAL --top-module jorim_logic $(LOGIC_RTL)

logic-synth:
	@mkdir -p $(LOGIC_BUILD)
	$(YOSYS) -q -l $(LOGIC_BUILD)/synth.log \
	  -p "read_slang $(LOGIC_RTL) --top jorim_logic; synth -top jorim_logic; check -assert; stat" \
	  > /dev/null
	@grep -m 1 -E '^ +[0-9]+ +cells$$' $(LOGIC_BUILD)/synth.log
