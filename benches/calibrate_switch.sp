ninob calibration at power-up with the switch network drawn, typical run of the whole circuit
.include netlist/ninob_bias.spice
.include netlist/ninob_amp.spice
.include netlist/ninob_dac.spice
.include netlist/ninob_latch.spice
.include netlist/ninob.spice
.include benches/calibrate_rig.spice
.include benches/calibrate_run.spice
xtop vdd 0 vref vout clk rst_n done ck rstb cmp t0 t1 t2 t3 t4 t5 t6 cal strobe fin ninob
.end
