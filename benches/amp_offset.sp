ninob_amp input-referred offset of the unity-gain buffer at trim code 64
vdd vdd 0 {vdd}

* reference through 1 kohm
vrefsource vrefs 0 dc 0.9
rref vrefs vref 1k

* bias, and the trim dac at the reset code, 64
* done is low, as the controller holds it from reset until the search ends
xbias vdd 0 pbias nbias ninob_bias
xdac vdd 0 vref pbias nbias 0 0 0 0 0 0 vdd 0 trim_up trim_down ninob_dac

* buffer in normal mode
xamp vdd 0 vref inm out ccout trim_up trim_down nbias ninob_amp
xswitch vdd 0 0 vref out inm ccout ninob_switch

* receiver load
rload out 0 20k
cload out 0 5p

.control
save v(out) v(trim_up) v(trim_down) i(vdd)
op
* loop gain above 1000 makes vout - vref the input-referred offset within 0.1 percent
let offset_mv = (v(out) - 0.9) * 1e3
let first_stage_mv = (v(trim_up) - v(trim_down)) * 1e3
let supply_ua = -i(vdd) * 1e6
echo "offset_mv = $&offset_mv"
echo "first_stage_mv = $&first_stage_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
