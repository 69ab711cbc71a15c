# phoquad: build, run and test.  Everything lands under build/ (never committed).
#   make netlist      xschem leaf cells -> build/xschem/CELL.spice
#   make typical      the multiplier at typical: K, product error, X and Y THD
#   make layout       the drawn core: build/layout/core.gds from layout/core.tcl, and its netlist
#   make test         the Tcl tests, then `signoff run` on each configuration in signoff/
#   make sweep        the recorded sweeps: predistortion diode size (R1) -> runs/
#   make vce-table    every npn block's largest VCE and smallest VCB at every corner (R3) -> runs/
#   make crossings    each block's shortest bench at the crossing corners (outside CI) -> runs/crossings.md
#   make mismatch     24 fixed-seed mismatch samples at tt of dc_grid, x_thd, y_thd, x_ft -> runs/mismatch.md
#   make trim-mismatch the trim bench on the same 24 samples, before and after, at 27, -40 and 85 C -> runs/trim_mismatch.md
#   make plots        the datasheet's curves at tt (extracted core) -> doc/*.png, and doc/core_layout.png
#   make overload     recovery from 150 % of full scale on either input, five corners -> runs/overload.md
#   make area         device area of every leaf cell -> runs/area.md; with CORE_AREA_UM2=N (the drawn
#                     core's core.area_um2 from signoff/core.toml's run), the whole IP's estimated area
#   make datasheet    doc/datasheet.md from doc/datasheet.in.md, one CI run's signoff folders and runs/:
#                     make datasheet RUN=<ci>/build/signoff/phoquad CORE_RUN=<ci>/build/signoff/core RUN_NAME='...'
#   make linearity    the real-number model's DC map and THD against level at tt, fast_hot, slow_hot -> runs/linearity.md
SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCH      := $(wildcard xschem/*.sch)
NETS     := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist typical test tcltest signoff sweep vce-table crossings mismatch trim-mismatch xgm-offset linearity plots overload area datasheet clean
all: netlist

netlist: $(NETS)

# xschem wants a writable home with a .xschem folder; CI runs with an empty HOME,
# so give it one under build/.  undo_type memory lets several runs start together.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/xhome/.xschem
	HOME=$(CURDIR)/build/xhome xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; cat build/xschem/$*.log; rm -f $@; exit 1; }

include layout/layout.mk

typical: netlist layout
	tclsh scripts/typical.tcl

tcltest:
	@mkdir -p build; p=0; f=0; bad=0; for t in tests/*.test; do \
	  tclsh $$t 2>&1 | tee build/$$(basename $$t).out; rc=$${PIPESTATUS[0]}; \
	  line=$$(grep -E 'Total[[:space:]]+[0-9]+[[:space:]]+Passed' build/$$(basename $$t).out | tail -n 1); \
	  if [ -z "$$line" ]; then echo "FAILED: $$t printed no tcltest summary"; bad=1; continue; fi; \
	  p=$$((p + $$(echo "$$line" | awk '{print $$5}'))); f=$$((f + $$(echo "$$line" | awk '{print $$9}'))); \
	  test $$rc -eq 0 || bad=1; \
	done; echo "tcltest: $$p passed, $$f failed"; test $$bad -eq 0 -a $$f -eq 0

signoff: netlist layout
	@mkdir -p build; rc=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; signoff run $$c 2>&1 | tee build/signoff-$$(basename $$c .toml).log; \
	  r=$${PIPESTATUS[0]}; last=$$(tail -n 1 build/signoff-$$(basename $$c .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) rc=1;; esac; \
	  test $$r -eq 0 || rc=1; \
	done; exit $$rc

test: tcltest signoff

sweep: netlist
	tclsh scripts/sweep_predist.tcl

vce-table: netlist layout
	tclsh scripts/vce_table.tcl

crossings: netlist layout
	tclsh scripts/crossings.tcl

mismatch: netlist layout
	tclsh scripts/mismatch.tcl

trim-mismatch: netlist layout
	tclsh scripts/trim_mismatch.tcl

xgm-offset: netlist
	tclsh scripts/xgm_offset.tcl

linearity: netlist layout
	tclsh scripts/linearity.tcl

plots: netlist layout doc/core_layout.png
	tclsh scripts/plots.tcl

overload: netlist layout
	tclsh scripts/overload.tcl

area: netlist
	tclsh scripts/area.tcl $(CORE_AREA_UM2)

datasheet: netlist
	tclsh scripts/datasheet.tcl $(RUN) $(CORE_RUN) "$(RUN_NAME)"

clean:
	rm -rf build spec
