ninob_amp in both modes, open-loop poles with cal high and the calibration decision
.include benches/decision_rig.spice

* wire loads of the top level, kept out of the rig because the model bench does not follow nested includes
.include benches/top_wires.spice
cw_cal calb 0 20f

.control
save v(vdd) v(out) v(vref) v(inp) v(inm) v(trim_up) v(trim_down) v(calb)

* closed loop, cal low
op
let offset_mv = (v(out) - 0.9) * 1e3
let vref_mv = (v(vref) - 0.9) * 1e3
echo "offset_mv = $&offset_mv"
echo "vref_mv = $&vref_mv"

* the trials null the error against the vref node, which is what the latch sees
let null_v = v(vref) - v(out)
let inject_up = null_v + 40e-6
let inject_down = null_v - 40e-6
let supply = v(vdd)
set null_value = "$&null_v"
set up_value = "$&inject_up"
set down_value = "$&inject_down"
set supply_value = "$&supply"

* forward gain with the miller capacitor on, cal low
* with the loop closed the inputs carry a large common-mode signal, which inflates this ratio
* at low frequency, so only its unity crossing is used
alter @vinject[acmag] = 1
ac dec 20 1 1g
let closed_db = db(v(out) / (v(inp) - v(inm)))
meas ac closed_ugb when closed_db=0 fall=1
let closed_ugb_mhz = closed_ugb / 1e6
echo "closed_ugb_mhz = $&closed_ugb_mhz"
alter @vinject[acmag] = 0

* open loop, cal high, offset nulled at the input
alter @vcal[dc] = $supply_value
alter @vinject[dc] = $null_value
op
let open_out_mv = (v(out) - v(vref)) * 1e3
let open_first_stage_mv = (v(trim_up) - v(trim_down)) * 1e3
echo "open_out_mv = $&open_out_mv"
echo "open_first_stage_mv = $&open_first_stage_mv"

alter @vinject[acmag] = 1
ac dec 20 1 1g
let open_db = db(v(out) / (v(inp) - v(inm)))
let first_db = db(v(trim_up) / (v(inp) - v(inm)))
let second_db = db(v(out) / v(trim_up))
meas ac open_low find open_db at=10
meas ac first_low find first_db at=10
meas ac second_low find second_db at=10
let open_corner = open_low - 3
let first_corner = first_low - 3
let second_corner = second_low - 3
meas ac open_pole when open_db=$&open_corner fall=1
meas ac first_pole when first_db=$&first_corner fall=1
meas ac second_pole when second_db=$&second_corner fall=1
let open_gain_db = open_low
let a1_open_db = first_low
let a2_open_db = second_low
let open_pole_khz = open_pole / 1e3
let a1_pole_khz = first_pole / 1e3
let a2_pole_mhz = second_pole / 1e6
let tau1_us = 1e6 / (2 * pi * open_pole)
echo "open_gain_db = $&open_gain_db"
echo "open_pole_khz = $&open_pole_khz"
echo "tau1_us = $&tau1_us"
echo "a1_open_db = $&a1_open_db"
echo "a1_pole_khz = $&a1_pole_khz"
echo "a2_open_db = $&a2_open_db"
echo "a2_pole_mhz = $&a2_pole_mhz"
alter @vinject[acmag] = 0
alter @vcal[dc] = 0

* decision trials, each from the closed-loop operating point
* each trial ends 0.1 us after the strobe. settle time is 1000 us when the error never reaches 40 mV by then
alter @vinject[dc] = $up_value
tran 1n 1.2u 0 2n
let half = $supply_value / 2
meas tran cal_rise when v(calb)=$&half rise=1
let strobe_time = cal_rise + 0.7u
let error_v = v(out) - v(vref)
meas tran strobe_error find error_v at=$&strobe_time

* first-stage step at the cal edge
let kick_before = cal_rise - 10n
let kick_after = cal_rise + 20n
meas tran first_before find v(trim_up) at=$&kick_before
meas tran first_after find v(trim_up) at=$&kick_after
let first_stage_kick_mv = (first_after - first_before) * 1e3
echo "first_stage_kick_mv = $&first_stage_kick_mv"

let reached = (abs(error_v) ge 0.04) * (time gt cal_rise)
let crossing = reached * time + (1 - reached) * (cal_rise + 1e-3)
let decision_up_mv = strobe_error * 1e3
let settle_up_us = (vecmin(crossing) - cal_rise) * 1e6
echo "decision_up_mv = $&decision_up_mv"
echo "settle_up_us = $&settle_up_us"
set decision_up_value = "$&decision_up_mv"

alter @vinject[dc] = $down_value
tran 1n 1.2u 0 2n
let half = $supply_value / 2
meas tran cal_rise when v(calb)=$&half rise=1
let strobe_time = cal_rise + 0.7u
let error_v = v(out) - v(vref)
meas tran strobe_error find error_v at=$&strobe_time
let reached = (abs(error_v) ge 0.04) * (time gt cal_rise)
let crossing = reached * time + (1 - reached) * (cal_rise + 1e-3)
let decision_down_mv = strobe_error * 1e3
let settle_down_us = (vecmin(crossing) - cal_rise) * 1e6
echo "decision_down_mv = $&decision_down_mv"
echo "settle_down_us = $&settle_down_us"

* smaller decision, negative when either trial has the wrong sign
let decision_min_mv = -decision_down_mv
if $decision_up_value < decision_min_mv
  let decision_min_mv = $decision_up_value
end
echo "decision_min_mv = $&decision_min_mv"

* input offset at which the decision turns over, interpolated between the trials
* it prints 1000 mV when the two trials do not differ
let decision_span = $decision_up_value - decision_down_mv
let decision_offset_mv = 1000
if abs(decision_span) > 1e-6
  let decision_offset_mv = -0.04 * ($decision_up_value + decision_down_mv) / decision_span
end
echo "decision_offset_mv = $&decision_offset_mv"
.endc
.end
