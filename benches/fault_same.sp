ninob calibration, 20 mV threshold shift on two input devices of one branch
.include build/faults/ninob_fault_same.spice
.include benches/calibrate_rig.spice
.include benches/calibrate_run.spice
xtop vdd 0 vref vout clk rst_n done ck rstb cmp t0 t1 t2 t3 t4 t5 t6 cal strobe fin ninob_fault_same
.end
