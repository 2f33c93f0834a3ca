MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUT_GDS := $(DRAWN:%=build/layout/%.gds)
TAP_TRACES := $(DRAWN:%=build/layout/%.taps)

.PHONY: layout layout_plot

layout: $(LAYOUT_GDS) $(TAP_TRACES)

# magic reports a script error and still exits 0, so the target is removed first and checked after
build/layout/%.gds: layout/%.tcl layout/procs.tcl
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	test -s $@

# every ring and dummy on a rail through metal, which extraction and lvs cannot see
build/layout/%.taps: build/layout/%.gds layout/metal_nets.py
	$(PYTHON_EXE) layout/metal_nets.py $< > $@.log; status=$$?; cat $@.log; test $$status -eq 0
	mv $@.log $@

layout_plot: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: layout/plot_layout.py build/layout/%.gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/$*.gds $@ 800
