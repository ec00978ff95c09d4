# Drawn cells: one Magic script a cell, written to build/layout

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := comparator bias

.PHONY: layout

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null > $*.magic.log 2>&1
	@test -s $@

# datasheet plots, committed with this rule
PYTHON_EXE ?= python3

.PHONY: layout-plots

layout-plots: $(DRAWN:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@
