# ------------------------------------------------------------------------------------------
# survey.mk   PD-release survey over 90 corner combinations
# ------------------------------------------------------------------------------------------

SURVEY_JOBS ?= 6

.PHONY: survey

# Writes signoff/scratch_survey.toml, runs every combination in its own folder under
# build/signoff/survey_* and records the table in doc/survey.rst.
survey:
	$(PYTHON) tools/survey.py --jobs $(SURVEY_JOBS)
