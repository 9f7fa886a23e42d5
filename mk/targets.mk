# ============================================================================
# targets.mk   Two-tone, operating-margin and crossing runs outside CI
# ============================================================================

TARGET_JOBS ?= 2

.PHONY: two_tone two_tone_stages margins crossings

# Each target writes its own scratch configuration (signoff/scratch_*.toml), which the
# sign-off loop leaves out, and exits non-zero when any run fails.
two_tone: setup
	$(PYTHON) tools/two_tone.py --jobs $(TARGET_JOBS)

# Per-stage intercepts at fast, on the schematic core
two_tone_stages: setup
	$(PYTHON) tools/two_tone.py --stages --corners fast --jobs 1

margins: setup
	$(PYTHON) tools/two_tone.py --margins --with-core --jobs $(TARGET_JOBS)

crossings: setup
	$(PYTHON) tools/crossings.py --jobs $(TARGET_JOBS)
