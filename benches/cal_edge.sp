ninob_switch at the cal edge, charge left on the floating miller plate and its share of the decision
vdd vdd 0 {vdd}

* the step rests on a few fc, as in amp_modes
.options reltol=1e-4

* reference through 1 kohm
vrefsource vrefs 0 dc 0.9
rref vrefs vref 1k

* cal through a kit buffer, as from the controller
vcal cal 0 dc 0 pulse(0 {vdd} 0.4u 1n 1n 10u 20u)
xbufcal cal 0 0 vdd vdd calb sky130_fd_sc_hd__buf_2

* bias, and the trim dac at code 64 with done low, as in a decision of the search
xbias vdd 0 pbias nbias ninob_bias
xdac vdd 0 vref pbias nbias 0 0 0 0 0 0 vdd 0 trim_up trim_down ninob_dac

* amplifier and switch network
* vinject holds the input on the latch's threshold, so that only the edge moves the output while cal is high
vinject inp vref dc 0
xamp vdd 0 inp inm out ccout trim_up trim_down nbias ninob_amp
xswitch vdd 0 calb vref out inm ccout ninob_switch

* latch input, idle, and the receiver load
xlatch vdd 0 out vref 0 q ninob_latch
rload out 0 20k
cload out 0 5p

* wire loads of the top level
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
