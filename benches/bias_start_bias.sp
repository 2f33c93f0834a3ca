ninob_bias start-up with the bias drawn, from a 5 us supply ramp and from the zero-current state with the supply up
.include netlist/ninob_amp.spice
.include netlist/ninob_dac.spice
.include netlist/ninob_switch.spice
.include benches/bias_start_rig.spice
.end
