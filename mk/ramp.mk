# ------------------------------------------------------------------------------------------
# ramp.mk   Supply ramps of the whole macro against READY
# ------------------------------------------------------------------------------------------

RAMP_JOBS ?= 3

.PHONY: macro_supply_ramp

# Writes signoff/scratch_ramp.toml, runs the working-supply sweep and the 1 us, 100 us and
# 10 ms ramps at every locked corner, and records them in doc/supply_ramp.rst. The 10 ms
# ramps clock the sequencer 40000 times and take hours each.
macro_supply_ramp: gates layout
	$(PYTHON) tools/supply_ramp.py --jobs $(RAMP_JOBS)
