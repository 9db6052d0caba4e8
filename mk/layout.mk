# Drawn op-amp: GDS from the layout script through Magic's device generators, and its picture

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout

.PHONY: opamp-gds opamp-plot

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
