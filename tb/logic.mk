# CALIBRATION LOGIC
LOGIC_RTL := rtl/vband_cal.sv
LOGIC_COSIM_RTL := rtl/vband_cal_cosim.sv $(LOGIC_RTL)
LOGIC_TB := tb/vband_cal_tb.sv
LOGIC_RESET_TB := tb/vband_cal_reset_tb.sv
LOGIC_COMMON := tb/vband_cal_bench.svh
LOGIC_COSIM := build/rtl/vband_cal_cosim.vvp
LOGIC_SMOKE := build/tb/cosim_smoke

.PHONY: logic-test logic-bench cosim cosim-smoke logic-synth

# SELF-CHECKING TESTBENCH AND RESET TEST
build/tb/vband_cal_tb.vvp: $(LOGIC_RTL) $(LOGIC_TB) $(LOGIC_COMMON)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -I tb -o $@ $(filter %.sv,$^)

build/tb/vband_cal_reset_tb.vvp: $(LOGIC_RTL) $(LOGIC_RESET_TB) $(LOGIC_COMMON)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -I tb -o $@ $(filter %.sv,$^)

logic-test: build/tb/vband_cal_tb.vvp build/tb/vband_cal_reset_tb.vvp
	vvp -n build/tb/vband_cal_tb.vvp
	vvp -n build/tb/vband_cal_reset_tb.vvp

logic-synth:
	yosys -q -p "read_verilog -sv $(LOGIC_RTL); synth -top vband_cal; check -assert"

# SIGNOFF COMMAND BENCH
logic-bench:
	SIGNOFF_DIR=build/tb/logic bash tb/run_logic.sh

# D_COSIM IMAGE
# d_cosim loads the compiled image through ivlng; the wrapper must be the only root.
$(LOGIC_COSIM): $(LOGIC_COSIM_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s vband_cal_cosim -o $@ $^

cosim: $(LOGIC_COSIM)

# SMOKE DECK
# ngspice lowers the case of a sim_args path, so the deck reaches the image
# through a lower-case link in its own run folder.
cosim-smoke: $(LOGIC_COSIM)
	@mkdir -p $(LOGIC_SMOKE)
	ln -sfn $(CURDIR) $(LOGIC_SMOKE)/root
	sed 's|$$ROOT|./root|g' tests/cases/cosim_smoke.sp > $(LOGIC_SMOKE)/cosim_smoke.sp
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(LOGIC_SMOKE)/
	cd $(LOGIC_SMOKE) && PDK=ihp-sg13g2 ngspice -b cosim_smoke.sp > run.log 2>&1 \
	  || { grep -E '^[a-z_0-9]+ = ' run.log; exit 1; }
	grep -E '^[a-z_0-9]+ = |^Total analysis time' $(LOGIC_SMOKE)/run.log
