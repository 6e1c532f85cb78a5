BUILD := build
PDK_ROOT ?= /opt/pdk
IVERILOG := iverilog -g2012

RTL := rtl/sar_control.sv
GENERATED := cells/dac_array.sp cells/sar_adc.sp

.PHONY: all cosim netlists layout layout-plot model logic-bench flow test crossings trim-drift transitions plots clean

all: cosim netlists layout

cosim: $(BUILD)/sar_control_cosim.vvp

$(BUILD)/sar_control_cosim.vvp: $(RTL) rtl/sar_control_cosim.sv | $(BUILD)
	$(IVERILOG) -s sar_control_cosim -o $@ $^

$(BUILD)/tb_sar_control.vvp: $(RTL) model/sar_model.sv benches/logic/tb_sar_control.sv | $(BUILD)
	$(IVERILOG) -s tb_sar_control -o $@ $^

# the real-number model around the conversion control, for runs by hand; benches/model.tcl builds its own
model: $(BUILD)/tb_model.vvp

$(BUILD)/tb_model.vvp: $(RTL) model/sar_model.sv model/tb_model.sv | $(BUILD)
	$(IVERILOG) -s tb_model -o $@ $^

# the committed netlists must equal what their generators write
netlists:
	tclsh scripts/gen_dac_array.tcl > $(BUILD)/dac_array.sp
	cmp $(BUILD)/dac_array.sp cells/dac_array.sp
	tclsh scripts/gen_vcm_ladder.tcl > $(BUILD)/vcm_ladder.sp
	cmp $(BUILD)/vcm_ladder.sp cells/vcm_ladder.sp
	tclsh scripts/gen_sar_adc.tcl $(BUILD)/sar_adc.sp
	cmp $(BUILD)/sar_adc.sp cells/sar_adc.sp

# magic exits 0 when its script fails, so the gds must be new
layout: | $(BUILD)
	rm -f $(BUILD)/layout/dac_array.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc scripts/draw_dac_array.tcl < /dev/null > $(BUILD)/layout.log 2>&1
	test -s $(BUILD)/layout/dac_array.gds || { grep -i error $(BUILD)/layout.log; false; }

layout-plot: layout
	$${PYTHON_EXE:-python3} scripts/plot_layout.py $(BUILD)/layout/dac_array.gds dac_array doc/dac_array.png 1000

$(BUILD)/tb_reset.vvp: $(RTL) benches/logic/tb_reset.sv | $(BUILD)
	$(IVERILOG) -s tb_reset -o $@ $^

logic-bench: $(BUILD)/tb_sar_control.vvp $(BUILD)/tb_reset.vvp
	vvp -n $(BUILD)/tb_reset.vvp | tee $(BUILD)/reset_test.log | grep -v '^\$$finish\|finish called'
	vvp -n $< | tee $(BUILD)/logic_bench.log | grep -v '^\$$finish\|finish called'

# the conversion control through the stock OpenROAD flow, from scratch in build/flow
flow:
	tclsh flow/run.tcl

test:
	tclsh tests/run.tcl

# each block's bench once at the crossings of the specification's ranges, outside CI
crossings: all
	signoff run crossings/crossings.toml --only spec -j $(shell nproc) -v | tee $(BUILD)/crossings.log

# the trim made at 27 C and read at -40 and 125 C, on the 40 mismatch samples of the trim row
trim-drift: | $(BUILD)
	signoff sim signoff/adc.toml vcm_trim --corner tt --samples 40 --out $(BUILD)/trim_drift | tee $(BUILD)/trim_drift.log

# the converter's transitions at the search's thresholds by bisection on the extracted array, outside CI
TRANSITION_CORNER ?= tt
transitions: all
	signoff sim transitions/transitions.toml transitions --corner $(TRANSITION_CORNER) --samples 0 -j 1 --out $(BUILD)/transitions_$(TRANSITION_CORNER) > $(BUILD)/transitions_$(TRANSITION_CORNER).log 2>&1; \
		status=$$?; cat $(BUILD)/transitions_$(TRANSITION_CORNER).log; exit $$status

# curves of the datasheet from the run folders of the last signoff run of signoff/adc.toml
plots:
	python3 scripts/plot_datasheet.py $(BUILD)/signoff/adc doc

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
