ninob re-calibration during link idle, typical run of the whole circuit
.include netlist/ninob.spice
xtop vdd 0 vref vout clk rst_n done ck rstb cmp t0 t1 t2 t3 t4 t5 t6 cal strobe fin ninob

* link idle from the supply ramp on, interval 0
vidle idle 0 pwl(0 0 2u {vdd})

* one load, sampled at the edge at 24.4 us
* the run stops when done rises at 24.3 us and sets load_code to the searched code + 2 before the pulse
vload load 0 pwl(0 0 24.35u 0 24.351u {vdd} 24.45u {vdd} 24.451u 0)
vload_code6 load_code6 0 dc 0
vload_code5 load_code5 0 dc 0
vload_code4 load_code4 0 dc 0
vload_code3 load_code3 0 dc 0
vload_code2 load_code2 0 dc 0
vload_code1 load_code1 0 dc 0
vload_code0 load_code0 0 dc 0

abridgerecal [idle load 0 0 0 0 load_code6 load_code5 load_code4 load_code3 load_code2 load_code1 load_code0]
+ [didle dload dint3 dint2 dint1 dint0 dload6 dload5 dload4 dload3 dload2 dload1 dload0] bridgein

.csparam supply = {vdd}
.csparam half = {vdd / 2}

.control
save v(vout) v(done) v(cal) v(strobe) v(idle) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)

* power-up search
stop when v(done) > $&half
tran 10n 45.2u 0 50n
let stopped_at = time[length(time) - 1]
if stopped_at gt 24.35u
  echo "error: done rose at $&stopped_at s, after the load pulse had begun"
end

* load the searched code + 2
let powerup_code = 0
let weight = 64
foreach bit t6 t5 t4 t3 t2 t1 t0
  let level = v($bit)
  let powerup_code = powerup_code + weight * (level[length(level) - 1] gt half)
  let weight = weight / 2
end
let target = powerup_code + 2
if target gt 127
  let target = 127
end
let rest = target
let weight = 64
foreach source vload_code6 vload_code5 vload_code4 vload_code3 vload_code2 vload_code1 vload_code0
  let level = supply * (rest ge weight)
  let rest = rest - weight * (rest ge weight)
  alter $source dc = $&level
  let weight = weight / 2
end
delete all
resume

* done falls at the load, rises 1 us later, falls at the re-calibration and rises at its end
meas tran load_done when v(done)=$&half rise=2
meas tran recal_start when v(done)=$&half fall=2
meas tran recal_done when v(done)=$&half rise=3
meas tran cal_last when v(cal)=$&half fall=last
let recal_time_us = (recal_done - recal_start) * 1e6
if cal_last lt recal_start
  echo "error: no decision after the re-calibration began"
end
if cal_last gt recal_done
  echo "error: a decision after done rose"
end

* offset and settling from the last cal fall
let done_at = recal_done
let settle_from = cal_last
.include benches/recal_settling.spice
let recal_offset_mv = offset_mv
let recal_settling_us = settling_us

* code on the pins before and after the re-calibration
let loaded_at = recal_start - 100n
let loaded_code = 0
let recal_code = 0
let weight = 64
foreach bit t6 t5 t4 t3 t2 t1 t0
  meas tran level find v($bit) at=$&loaded_at
  let loaded_code = loaded_code + weight * (level gt half)
  meas tran level find v($bit) at=$&window_end
  let recal_code = recal_code + weight * (level gt half)
  let weight = weight / 2
end
if loaded_code ne target
  echo "error: code $&loaded_code on the pins after the load of $&target"
end

echo "recal_offset_mv = $&recal_offset_mv"
echo "recal_time_us = $&recal_time_us"
echo "recal_settling_us = $&recal_settling_us"
echo "recal_code = $&recal_code"
echo "powerup_code = $&powerup_code"
echo "loaded_code = $&loaded_code"

let plot_start = recal_start - 0.3u
let plot_end = recal_done + 1.2u
set wave = recal_wave.txt
.include benches/recal_wave.spice
.endc

.include benches/calibrate_rig.spice
.end
