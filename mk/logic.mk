# ============================================================================
# logic.mk   Wake sequencer: RTL benches, gate netlist, co-simulation
# ============================================================================

LOGIC_RTL          := rtl/wake_seq.sv
LOGIC_BUILD        := build/logic
WAKE_SEQ_BUILD     := build/wake_seq
LOGIC_IVERILOG     := iverilog -g2012 -Wall
LOGIC_VVP          := vvp -n
LOGIC_STDCELL      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_LIBERTY      := $(LOGIC_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_CELL_SPICE   := $(LOGIC_STDCELL)/spice/sg13g2_stdcell.spice

.PHONY: logic gates cosim

# ---------------------------------------------------------------------------
# RTL benches
# ---------------------------------------------------------------------------
$(LOGIC_BUILD)/%.vvp: tb/%.sv $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	@$(LOGIC_IVERILOG) -s $* -o $@ $(LOGIC_RTL) $<

# The failures figure adds the Icarus testbench's to those of the RTL around the receiver
# model (benches/wake_seq_model.sp), which needs signoff's SIGNOFF_* variables.
logic: $(LOGIC_BUILD)/wake_seq_tb.vvp $(LOGIC_BUILD)/wake_seq_reset_tb.vvp $(WAKE_SEQ_BUILD)/wake_seq.vvp model
	@$(LOGIC_VVP) $(LOGIC_BUILD)/wake_seq_tb.vvp > $(LOGIC_BUILD)/wake_seq_tb.log
	@$(LOGIC_VVP) $(LOGIC_BUILD)/wake_seq_reset_tb.vvp > $(LOGIC_BUILD)/wake_seq_reset_tb.log
	@grep -h '^unknown_outputs = ' $(LOGIC_BUILD)/wake_seq_reset_tb.log
	@$(PYTHON) -m ample_rx sequence-bench --icarus-log $(LOGIC_BUILD)/wake_seq_tb.log

# ---------------------------------------------------------------------------
# Gate netlist
# ---------------------------------------------------------------------------
# abc can hang when TMPDIR is a long path, so it is pointed at /tmp.
$(WAKE_SEQ_BUILD)/wake_seq_gates.sp: $(LOGIC_RTL) flow/synth.tcl
	@mkdir -p $(WAKE_SEQ_BUILD)
	@TMPDIR=/tmp SYNTH_RTL=$(LOGIC_RTL) SYNTH_LIBERTY=$(LOGIC_LIBERTY) \
	  SYNTH_CELL_SPICE=$(LOGIC_CELL_SPICE) SYNTH_OUT=$(WAKE_SEQ_BUILD) \
	  yosys -q -l $(WAKE_SEQ_BUILD)/synth.log -c flow/synth.tcl

gates: $(WAKE_SEQ_BUILD)/wake_seq_gates.sp
	@grep -A12 'cells$$' $(WAKE_SEQ_BUILD)/wake_seq_gates.stat

# ---------------------------------------------------------------------------
# Co-simulation image for d_cosim
# ---------------------------------------------------------------------------
$(WAKE_SEQ_BUILD)/wake_seq.vvp: $(LOGIC_RTL)
	@mkdir -p $(WAKE_SEQ_BUILD)
	@$(LOGIC_IVERILOG) -s wake_seq -o $@ $(LOGIC_RTL)

cosim: $(WAKE_SEQ_BUILD)/wake_seq.vvp
	@echo "d_cosim image: $<"
