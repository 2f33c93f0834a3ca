ninob_bias start-up, from a 5 us supply ramp and from the zero-current state with the supply up
.include benches/bias_start_rig.spice
.end
