vdd vdd 0 {vdd}
vramp vdd_ramp 0 pwl(0 0 5u {vdd})

* reference through 1 kohm, one for each copy
vrefsource vrefs 0 dc 0.9
rref vrefs vref 1k
rref_dead vrefs vref_dead 1k

* ramped copy, the bias with the buffer and the dac at code 64 on its nets
xbias vdd_ramp 0 pbias nbias ninob_bias
xdac vdd_ramp 0 vref pbias nbias 0 0 0 0 0 0 vdd_ramp vdd_ramp trim_up trim_down ninob_dac
xamp vdd_ramp 0 vref inm out ccout trim_up trim_down nbias ninob_amp
xswitch vdd_ramp 0 0 vref out inm ccout ninob_switch
rload out 0 20k
cload out 0 5p

* copy held in the zero-current state at t = 0, supply already up
xbias_dead vdd 0 pbias_dead nbias_dead ninob_bias
xdac_dead vdd 0 vref_dead pbias_dead nbias_dead 0 0 0 0 0 0 vdd vdd trim_up_dead trim_down_dead ninob_dac
xamp_dead vdd 0 vref_dead inm_dead out_dead ccout_dead trim_up_dead trim_down_dead nbias_dead ninob_amp
xswitch_dead vdd 0 0 vref_dead out_dead inm_dead ccout_dead ninob_switch
rload_dead out_dead 0 20k
cload_dead out_dead 0 5p
.ic v(pbias_dead)={vdd} v(nbias_dead)=0

* core and start-up currents, read on a schematic copy of the bias whose ports follow the drawn one's
.include build/copies/ninob_bias_copy.spice
xbias_copy vdd_ramp 0 copy_pbias copy_nbias ninob_bias_copy
ebias_pbias copy_pbias 0 pbias 0 1
ebias_nbias copy_nbias 0 nbias 0 1
xbias_dead_copy vdd 0 copy_pbias_dead copy_nbias_dead ninob_bias_copy
ebias_dead_pbias copy_pbias_dead 0 pbias_dead 0 1
ebias_dead_nbias copy_nbias_dead 0 nbias_dead 0 1

.control
save @m.xbias_copy.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbias_dead_copy.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xbias_copy.xm6.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias_copy.xm7.msky130_fd_pr__pfet_01v8_lvt[id] v(xdac.diode)
tran 20n 40u

* settled values at the end of the run, and whether they still move
let core = @m.xbias_copy.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let core_dead = @m.xbias_dead_copy.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let startup = abs(@m.xbias_copy.xm6.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xbias_copy.xm7.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran core_end find core at=40u
meas tran core_late find core at=30u
meas tran dead_end find core_dead at=40u
meas tran dead_late find core_dead at=30u
meas tran startup_end find startup at=40u
meas tran diode_end find v(xdac.diode) at=40u

* start time is the last time the core current lies outside 10 % of its settled value.
* a core that never reaches 1 ua, or still drifts by 1 % over the last 10 us, prints 1000 us.
let outside = abs(core - core_end) gt 0.1 * core_end
let start_time_us = vecmax(time * outside) * 1e6
if core_end < 1e-6
  let start_time_us = 1000
end
if abs(core_end - core_late) > 0.01 * core_end
  let start_time_us = 1000
end
let outside_dead = abs(core_dead - dead_end) gt 0.1 * dead_end
let dead_start_us = vecmax(time * outside_dead) * 1e6
if dead_end < 1e-6
  let dead_start_us = 1000
end
if abs(dead_end - dead_late) > 0.01 * dead_end
  let dead_start_us = 1000
end

* the dac unit gates within 2 mv, about 1 % of the unit current
let outside_dac = abs(v(xdac.diode) - diode_end) gt 2e-3
let dac_start_us = vecmax(time * outside_dac) * 1e6

let i_ref_ua = core_end * 1e6
let startup_current_ua = startup_end * 1e6
echo "start_time_us = $&start_time_us"
echo "dead_start_us = $&dead_start_us"
echo "startup_current_ua = $&startup_current_ua"
echo "i_ref_ua = $&i_ref_ua"
echo "dac_start_us = $&dac_start_us"
.endc
