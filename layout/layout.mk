# Core layout and the core's whole netlist, for signoff/core.toml.
#   make layout              build/layout/core.gds (Magic, then the rppd markers) and build/core/core.spice
#   make doc/core_layout.png the datasheet's picture of the layout, from build/layout/core.png
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout
layout: build/layout/core.gds build/core/core.spice

# core.tcl reads its device sizes from the predist, quad and ygm netlists.  Magic ends
# in its prompt when the script fails, so stdin is closed and the GDS is
# checked for.
build/layout/core.gds: layout/core.tcl layout/extblock.py build/xschem/predist.spice build/xschem/quad.spice build/xschem/ygm.spice
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/layout/core.log 2>&1 || true
	@test -s $@ || { tail -n 20 build/layout/core.log; echo "layout/core.tcl wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

build/core/core.spice: build/xschem/predist.spice build/xschem/ygm.spice build/xschem/quad.spice spice/core.spice
	@mkdir -p build/core
	{ echo "* core and its leaf cells, joined by layout/layout.mk"; cat $^; } >$@

# Picture of the drawn core, for the datasheet
.PHONY: layout-png
layout-png: build/layout/core.png
build/layout/core.png: build/layout/core.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ 400

doc/core_layout.png: build/layout/core.png
	cp $< $@
