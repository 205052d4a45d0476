# pll_vco layout from its Magic script
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: build/layout/pll_vco.gds build/layout/pll_vco.merged.spice

build/layout/pll_vco.gds: layout/pll_vco.tcl
	mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/pll_vco.gds
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pll_vco.tcl > magic.log 2>&1
	@grep -q "^pll_vco: " build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }

# The netlist every bench simulates: Magic's capacitance extraction with the schematic's net names
# (signoff extract), then the fingers of one device, which carry the same current, merged into one instance
# with m (tools/merge_parallel.py): the same circuit with about a quarter of the device evaluations.
build/layout/pll_vco.merged.spice: build/layout/pll_vco.gds analog/pll_vco.spice tools/merge_parallel.py
	signoff extract signoff/vco.toml pll_vco > build/layout/extract.log 2>&1 || { tail -20 build/layout/extract.log; exit 1; }
	python3 tools/merge_parallel.py build/extracted/pll_vco.spice $@

# picture of the drawn cell for the documents
.PHONY: layout-png
layout-png: build/layout/pll_vco.gds
	$(PYTHON_EXE) -c 'import sys, klayout.lay as lay; view = lay.LayoutView(); view.set_config("background-color", "#ffffff"); view.set_config("grid-visible", "false"); view.load_layout(sys.argv[1], True); view.load_layer_props(sys.argv[2]); view.max_hier(); view.zoom_fit(); view.save_image(sys.argv[3], 1800, 300)' build/layout/pll_vco.gds $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/layout_vco.png
