ninob calibration, 20 mV threshold shift on one input device
.include build/faults/ninob_fault_one.spice
.include benches/calibrate_rig.spice
.include benches/calibrate_run.spice
xtop vdd 0 vref vout clk rst_n done ck rstb cmp t0 t1 t2 t3 t4 t5 t6 cal strobe fin ninob_fault_one
.end
