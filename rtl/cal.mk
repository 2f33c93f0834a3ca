CAL_SOURCES = rtl/ninob_cal.sv rtl/ninob_cal_cosim.sv
CAL_LIBRARY = build/ninob_cal_cosim.so
CAL_WORK = build/ninob_cal_cosim

.PHONY: cal-library
cal-library: $(CAL_LIBRARY)

# vlnggen names its output after the last .v argument, so with only .sv
# sources it writes a file called .so, which is renamed here. ngspice exits
# with 0 even when Verilator fails, so the file test is what stops the build.
$(CAL_LIBRARY): $(CAL_SOURCES)
	rm -rf $(CAL_WORK)
	mkdir -p $(CAL_WORK)
	cd $(CAL_WORK) && ngspice -b vlnggen $(addprefix $(CURDIR)/,$(CAL_SOURCES))
	test -f $(CAL_WORK)/.so
	mv $(CAL_WORK)/.so $@
