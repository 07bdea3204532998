# ------------------------------------------------------------------------------
# logic.mk  build and tests of the converter logic
# ------------------------------------------------------------------------------

LOGIC_RTL   := rtl/bripipe_align.sv rtl/bripipe_correct.sv rtl/bripipe_calibrate.sv rtl/bripipe_chain.sv \
               rtl/bripipe_logic.sv
LOGIC_TESTS := model/bripipe_model.sv tests/logic/bripipe_logic_tb.sv
LOGIC_BUILD := build/logic

.PHONY: rtl test-logic test-cosim logic-reset logic-bench

# image that d_cosim loads through ivlng
rtl: $(LOGIC_BUILD)/bripipe_logic.vvp

$(LOGIC_BUILD)/bripipe_logic.vvp: $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -s bripipe_logic -o $@ $(LOGIC_RTL)

# self-checking testbench on the real-number model
$(LOGIC_BUILD)/bripipe_logic_tb.vvp: $(LOGIC_RTL) $(LOGIC_TESTS)
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -s bripipe_logic_tb -o $@ $(LOGIC_RTL) $(LOGIC_TESTS)

test-logic: $(LOGIC_BUILD)/bripipe_logic_tb.vvp
	vvp -n $< > $(LOGIC_BUILD)/bripipe_logic_tb.log; status=$$?; \
	cat $(LOGIC_BUILD)/bripipe_logic_tb.log; \
	test $$status -eq 0 && grep -q "^failures = 0$$" $(LOGIC_BUILD)/bripipe_logic_tb.log

# the logic inside ngspice, driven and read through bridges
test-cosim: $(LOGIC_BUILD)/bripipe_logic.vvp
	ngspice -b tests/cases/cosim_smoke.sp > $(LOGIC_BUILD)/cosim_smoke.log 2>&1; status=$$?; \
	grep -E "^[a-z0-9_]+ = |cosim_smoke:" $(LOGIC_BUILD)/cosim_smoke.log; \
	test $$status -eq 0 && grep -q "cosim_smoke: PASS" $(LOGIC_BUILD)/cosim_smoke.log

# reset test: prints the count of unknown output bits, and fails if any
$(LOGIC_BUILD)/bripipe_reset_tb.vvp: $(LOGIC_RTL) tests/logic/bripipe_reset_tb.sv
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -s bripipe_reset_tb -o $@ $(LOGIC_RTL) tests/logic/bripipe_reset_tb.sv

logic-reset: $(LOGIC_BUILD)/bripipe_reset_tb.vvp
	@vvp -n $< | tee $(LOGIC_BUILD)/bripipe_reset_tb.log; \
	grep -q "^unknown_outputs = 0$$" $(LOGIC_BUILD)/bripipe_reset_tb.log

# Both figures of the logic bench for sign-off. The counts are judged there,
# so only a crash, a time-out or a missing figure fails the target.
logic-bench: $(LOGIC_BUILD)/bripipe_logic_tb.vvp $(LOGIC_BUILD)/bripipe_reset_tb.vvp
	@vvp -n $(LOGIC_BUILD)/bripipe_logic_tb.vvp > $(LOGIC_BUILD)/bripipe_logic_tb.log; bench=$$?; \
	vvp -n $(LOGIC_BUILD)/bripipe_reset_tb.vvp > $(LOGIC_BUILD)/bripipe_reset_tb.log; reset=$$?; \
	cat $(LOGIC_BUILD)/bripipe_logic_tb.log $(LOGIC_BUILD)/bripipe_reset_tb.log; \
	test $$bench -eq 0 && test $$reset -eq 0 && \
	grep -q "^failures = [0-9][0-9]*$$" $(LOGIC_BUILD)/bripipe_logic_tb.log && \
	grep -q "^unknown_outputs = [0-9][0-9]*$$" $(LOGIC_BUILD)/bripipe_reset_tb.log
