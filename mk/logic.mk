# calcore logic rules

RTL_SOURCES := rtl/calcore.sv
LOGIC_TB := tests/calcore_tb.sv

.PHONY: cosim test-logic

cosim: build/rtl/calcore_cosim

# Build the Icarus image that d_cosim loads
build/rtl/calcore_cosim: $(RTL_SOURCES) rtl/calcore_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s calcore_cosim -o $@ $^

build/rtl/calcore_tb.vvp: $(RTL_SOURCES) $(LOGIC_TB)
	@mkdir -p $(@D)
	iverilog -g2012 -s calcore_tb -o $@ $^

# Run the testbench, showing its progress, and fail unless it ends with no failed check
test-logic: build/rtl/calcore_tb.vvp
	{ vvp -n $<; echo $$? > build/rtl/calcore_tb.status; } | tee build/rtl/calcore_tb.log
	@[ "$$(cat build/rtl/calcore_tb.status)" = 0 ] && grep -q '^[0-9]* passed, 0 failed$$' build/rtl/calcore_tb.log
