ninob closed-loop buffer slewing on a 0.4 v reference step, normal mode at code 64
vdd vdd 0 {vdd}

* reference through 1 kohm, up to 1.3 v and back
* the step stays above 0.9 v because on a step down to 0.5 v the tails follow the falling output into
* triode and the slope sags, which never happens while a decision settles with inp at vref
vrefsource vrefs 0 pwl(0 0.9 1u 0.9 1.001u 1.3 3u 1.3 3.001u 0.9)
rref vrefs vref 1k

* cal low through a kit buffer, as from the controller
vcal cal 0 dc 0
xbufcal cal 0 0 vdd vdd calb sky130_fd_sc_hd__buf_2

* bias, and the trim dac at code 64
xbias vdd 0 pbias nbias ninob_bias
xdac vdd 0 vref pbias nbias 0 0 0 0 0 0 vdd vdd trim_up trim_down ninob_dac

* amplifier and switch network
xamp vdd 0 vref inm out ccout trim_up trim_down nbias ninob_amp
xswitch vdd 0 calb vref out inm ccout ninob_switch

* latch input, idle, and the receiver load
xlatch vdd 0 out vref 0 q ninob_latch
rload out 0 20k
cload out 0 5p

* wire loads of the top level
.include benches/top_wires.spice
cw_cal calb 0 20f

.control
save v(out)
tran 0.5n 5u 0 2n
wrdata slew_out.txt v(out)

* mean slope from 20 to 80 % of each edge
* the largest slope is not used, because the miller zero lets out jump by about 0.08 v at twice
* the slew rate in the first few ns
meas tran rise_start when v(out)=0.98 rise=1
meas tran rise_end when v(out)=1.22 rise=1
meas tran fall_start when v(out)=1.22 fall=1
meas tran fall_end when v(out)=0.98 fall=1
let slew_rise_v_per_us = 0.24 / (rise_end - rise_start) * 1e-6
let slew_fall_v_per_us = 0.24 / (fall_end - fall_start) * 1e-6
echo "slew_rise_v_per_us = $&slew_rise_v_per_us"
echo "slew_fall_v_per_us = $&slew_fall_v_per_us"
.endc
.end
