# ------------------------------------------------------------------------------------------
# survey.mk   PD-release survey over 90 corner combinations
# ------------------------------------------------------------------------------------------

SURVEY_JOBS ?= 6

.PHONY: survey

# Writes signoff/scratch_survey.toml, runs every combination in its own folder under
# build/signoff/survey_* and records the table in doc/survey.rst. The runs simulate the
# extracted core, so the layout is drawn first.
survey: layout
	$(PYTHON) tools/survey.py --jobs $(SURVEY_JOBS)
