# ============================================================================
# model.mk   Verilog-A model of rx_analog, compiled by OpenVAF
# ============================================================================

MODEL_VA   := model/ample_rx.va
MODEL_OSDI := build/model/ample_rx.osdi

.PHONY: model

model: $(MODEL_OSDI)

$(MODEL_OSDI): $(MODEL_VA)
	@mkdir -p $(dir $@)
	openvaf $(MODEL_VA) -o $@
