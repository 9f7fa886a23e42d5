# ============================================================================
# layout.mk   Drawn rx_core and its picture
# ============================================================================

LAYOUT_GDS   := build/gds/rx_core.gds
LAYOUT_IMAGE := doc/images/rx_core_layout.png

.PHONY: layout layout-image

# The script takes half a second, so it runs every time.
layout:
	@$(PYTHON) layout/rx_core.py

layout-image: layout
	@$(PYTHON) doc/images/plot_layout.py $(LAYOUT_GDS) $(LAYOUT_IMAGE)
