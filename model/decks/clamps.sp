ninob_amp open-loop clamps of the first-stage node and the output, cal high at code 64
vdd vdd 0 {vdd}

* reference through 1 kohm
vrefsource vrefs 0 dc 0.9
rref vrefs vref 1k

* cal through a kit buffer, as from the controller
vcal cal 0 dc 0
xbufcal cal 0 0 vdd vdd calb sky130_fd_sc_hd__buf_2

* bias, and the trim dac at code 64
xbias vdd 0 pbias nbias ninob_bias
xdac vdd 0 vref pbias nbias 0 0 0 0 0 0 vdd vdd trim_up trim_down ninob_dac

* amplifier and switch network
* vinject sets the input offset on inp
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
save v(vdd) v(out) v(vref) v(trim_up)

* closed loop, cal low, for the input that nulls the offset against the vref node
op
let null_v = v(vref) - v(out)
let drive_up = null_v + 20e-3
let drive_down = null_v - 20e-3
let supply = v(vdd)
set null_value = "$&null_v"
set up_value = "$&drive_up"
set down_value = "$&drive_down"
set supply_value = "$&supply"

* open loop at the null
alter @vcal[dc] = $supply_value
alter @vinject[dc] = $null_value
op
let stage1_balance_v = v(trim_up)
echo "stage1_balance_v = $&stage1_balance_v"

* open loop driven 20 mv either way, the levels kept as strings because each op is its own plot
alter @vinject[dc] = $up_value
op
let stage1 = v(trim_up)
let output = v(out)
set up_stage1 = "$&stage1"
set up_output = "$&output"
alter @vinject[dc] = $down_value
op
let stage1_low_v = $up_stage1
let stage1_high_v = v(trim_up)
if v(trim_up) < $up_stage1
  let stage1_low_v = v(trim_up)
  let stage1_high_v = $up_stage1
end
let output_low_v = $up_output
let output_high_v = v(out)
if v(out) < $up_output
  let output_low_v = v(out)
  let output_high_v = $up_output
end
echo "stage1_low_v = $&stage1_low_v"
echo "stage1_high_v = $&stage1_high_v"
echo "output_low_v = $&output_low_v"
echo "output_high_v = $&output_high_v"
.endc
.end
