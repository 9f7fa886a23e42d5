# ------------------------------------------------------------------------------------------
# corners90.mk   Gain bench over 90 corner combinations
# ------------------------------------------------------------------------------------------

CORNERS90_JOBS ?= 6
CORNERS90_ONLY ?=

.PHONY: corners90

# Writes signoff/scratch_corners90.toml, runs the gain bench at every combination and at tt
# under build/signoff/corners90_*, and records the table in doc/corners90.rst. The runs
# simulate the extracted core, so the layout is drawn first. CORNERS90_ONLY takes corner
# names with commas for a partial run.
corners90: layout
	$(PYTHON) tools/corners90.py --jobs $(CORNERS90_JOBS) $(if $(CORNERS90_ONLY),--only $(CORNERS90_ONLY))
