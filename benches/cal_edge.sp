ninob_switch at the cal edge, charge left on the floating miller plate and its share of the decision
* vinject holds the input on the latch's threshold, so that only the edge moves the output while cal is high
.include benches/decision_rig.spice

* wire loads of the top level, kept out of the rig because the model bench does not follow nested includes
.include benches/top_wires.spice
cw_cal calb 0 20f

.control
save v(vdd) v(out) v(vref) v(ccout) v(trim_up) v(calb) v(xswitch.hold)

op
let null_v = v(vref) - v(out)
let supply = v(vdd)
set null_value = "$&null_v"
set supply_value = "$&supply"
alter @vinject[dc] = $null_value

* the plate is read 1 ns before the hold gate starts to turn off and 10 ns after it is off, so its
* step is mostly the hold's own charge less what the dummy takes back. hot, the second stage is still
* taking up the other gates' charge then, and the step moves by about 0.04 mv with the time step.
tran 0.5n 1.2u 0 2n
let half = $supply_value / 2
let low = $supply_value / 10
let high = $supply_value * 0.9
meas tran cal_rise when v(calb)=$&half rise=1
meas tran hold_start when v(xswitch.hold)=$&low rise=1
meas tran hold_end when v(xswitch.hold)=$&high rise=1
let before_time = hold_start - 1n
let after_time = hold_end + 10n
let plate_v = v(ccout) - v(trim_up)
meas tran plate_before find plate_v at=$&before_time
meas tran plate_after find plate_v at=$&after_time
let plate_step_mv = (plate_after - plate_before) * 1e3
let hold_open_ns = (hold_start - cal_rise) * 1e9

* with the input on the latch's threshold, the output error at the strobe is the edge's own share
* of the decision, 0.7 us after cal rises as in the search
let strobe_time = cal_rise + 0.7u
let error_v = v(out) - v(vref)
meas tran strobe_error find error_v at=$&strobe_time
let edge_strobe_mv = strobe_error * 1e3

echo "plate_step_mv = $&plate_step_mv"
echo "hold_open_ns = $&hold_open_ns"
echo "edge_strobe_mv = $&edge_strobe_mv"
.endc
.end
