MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUT_GDS := build/layout/ninob_amp.gds

.PHONY: layout layout_plot

layout: $(LAYOUT_GDS)

# magic reports a script error and still exits 0, so the target is removed first and checked after
$(LAYOUT_GDS): layout/ninob_amp.tcl
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/ninob_amp.tcl < /dev/null
	test -s $@

layout_plot: doc/ninob_amp_layout.png

doc/ninob_amp_layout.png: layout/plot_layout.py $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT_GDS) $@ 800
