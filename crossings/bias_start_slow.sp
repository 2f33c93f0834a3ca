ninob_bias start-up from a 1 ms supply ramp
vramp vdd 0 pwl(0 0 1m {vdd})

* reference through 1 kohm
vrefsource vrefs 0 dc 0.9
rref vrefs vref 1k

* bias with the buffer and the dac at code 64 on its nets
xbias vdd 0 pbias nbias ninob_bias
xdac vdd 0 vref pbias nbias 0 0 0 0 0 0 vdd vdd trim_up trim_down ninob_dac
xamp vdd 0 vref inm out ccout trim_up trim_down nbias ninob_amp
xswitch vdd 0 0 vref out inm ccout ninob_switch
rload out 0 20k
cload out 0 5p

* core and start-up currents, read on a schematic copy of the bias whose ports follow the drawn one's
.include build/copies/ninob_bias_copy.spice
xbias_copy vdd 0 copy_pbias copy_nbias ninob_bias_copy
ebias_pbias copy_pbias 0 pbias 0 1
ebias_nbias copy_nbias 0 nbias 0 1

.control
save v(vdd) @m.xbias_copy.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xbias_copy.xm6.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias_copy.xm7.msky130_fd_pr__pfet_01v8_lvt[id] v(xdac.diode)
tran 1u 1.05m 0 1u

* settled values at the end of the run, and whether they still move
let core = @m.xbias_copy.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let startup = abs(@m.xbias_copy.xm6.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xbias_copy.xm7.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran core_end find core at=1.05m
meas tran core_late find core at=1.04m
meas tran startup_end find startup at=1.05m
meas tran diode_end find v(xdac.diode) at=1.05m
meas tran supply_end find v(vdd) at=1.05m

* start time as in benches/bias_start.sp, from the start of the ramp
let outside = abs(core - core_end) gt 0.1 * core_end
let start_time_us = vecmax(time * outside) * 1e6
if core_end < 1e-6
  let start_time_us = 10000
end
if abs(core_end - core_late) > 0.01 * core_end
  let start_time_us = 10000
end

* the same start, counted from the supply reaching 1.62 v on the linear ramp.
* a core already settled by then gives 0, never a negative time.
let in_range_us = 1e3 * 1.62 / supply_end
if in_range_us > 1e3
  let in_range_us = 1e3
end
let start_in_range_us = start_time_us - in_range_us
if start_in_range_us < 0
  let start_in_range_us = 0
end

* the dac unit gates within 2 mv of their settled value
let outside_dac = abs(v(xdac.diode) - diode_end) gt 2e-3
let dac_start_us = vecmax(time * outside_dac) * 1e6

let i_ref_ua = core_end * 1e6
let startup_current_ua = startup_end * 1e6
echo "start_time_us = $&start_time_us"
echo "start_in_range_us = $&start_in_range_us"
echo "startup_current_ua = $&startup_current_ua"
echo "i_ref_ua = $&i_ref_ua"
echo "dac_start_us = $&dac_start_us"
.endc
.end
