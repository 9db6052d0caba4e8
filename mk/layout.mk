# Drawn op-amp: GDS from the layout script through Magic's device generators, and its picture

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout

.PHONY: opamp-gds opamp-plot opamp-extracted

BUILD_TARGETS += opamp-gds

opamp-gds: build/gds/opamp.gds

build/gds/opamp.gds: layout/opamp.tcl
	@test -n "$(PDK_ROOT)" || { echo "opamp-gds: PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(LAYOUT_DIR) build/gds
	cd $(LAYOUT_DIR) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/opamp.tcl ../gds/opamp.gds > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@grep -q '^opamp: wrote ../gds/opamp.gds' $(LAYOUT_DIR)/magic.log || { grep -i error $(LAYOUT_DIR)/magic.log; exit 1; }
	@test -s $@

# Datasheet picture of the drawn op-amp (flow/plot_layout.py, KLayout)
opamp-plot: build/gds/opamp.gds
	$(or $(PYTHON_EXE),python3) flow/plot_layout.py $< $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/plots/opamp_layout.png 1200x520

# Extraction with the fingers merged into multi-finger devices, which the modulator's
# configuration simulates; signoff checks it against the schematic and Magic's capacitance.
BUILD_TARGETS += opamp-extracted

opamp-extracted: build/extracted/opamp_merged.spice

build/extracted/opamp_merged.spice: build/gds/opamp.gds cells/opamp.spice layout/merge_fingers.py
	signoff extract signoff/opamp.toml opamp
	$(PYTHON) layout/merge_fingers.py build/extracted/opamp.spice $@
