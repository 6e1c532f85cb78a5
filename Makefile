BUILD := build
IVERILOG := iverilog -g2012

RTL := rtl/sar_control.sv
GENERATED := cells/dac_array.sp cells/sar_adc.sp

.PHONY: all cosim netlists logic-bench test clean

all: cosim netlists

cosim: $(BUILD)/sar_control_cosim.vvp

$(BUILD)/sar_control_cosim.vvp: $(RTL) rtl/sar_control_cosim.sv | $(BUILD)
	$(IVERILOG) -s sar_control_cosim -o $@ $^

$(BUILD)/tb_sar_control.vvp: $(RTL) benches/logic/tb_sar_control.sv | $(BUILD)
	$(IVERILOG) -s tb_sar_control -o $@ $^

# the committed netlists must equal what their generators write
netlists:
	tclsh scripts/gen_dac_array.tcl > $(BUILD)/dac_array.sp
	cmp $(BUILD)/dac_array.sp cells/dac_array.sp
	tclsh scripts/gen_vcm_ladder.tcl > $(BUILD)/vcm_ladder.sp
	cmp $(BUILD)/vcm_ladder.sp cells/vcm_ladder.sp
	tclsh scripts/gen_sar_adc.tcl $(BUILD)/sar_adc.sp
	cmp $(BUILD)/sar_adc.sp cells/sar_adc.sp

logic-bench: $(BUILD)/tb_sar_control.vvp
	vvp -n $< | tee $(BUILD)/logic_bench.log | grep -v '^\$$finish\|finish called'

test:
	tclsh tests/run.tcl

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
