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

* code on the pins before and after the re-calibration
let loaded_at = recal_start - 100n
let window_end = recal_done + 2u
if window_end gt time[length(time) - 1]
  echo "error: the run ends before the offset window"
end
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

* offset over 1 us from 1 us after done
let window_start = recal_done + 1u
meas tran vout_after avg v(vout) from=$&window_start to=$&window_end
let recal_offset_mv = (vout_after - 0.9) * 1e3

* settling into 0.5 mv of the offset window's mean, from the last cal fall
* the open decision leaves vout far outside the band, so a run in which it starts inside is void
meas tran vout_open find v(vout) at=$&cal_last
if abs(vout_open - vout_after) lt 0.5m
  echo "error: vout at the last cal fall is within the settling band"
end
let outside = (abs(v(vout) - vout_after) ge 0.5m) * (time ge cal_last)
let last_outside = vecmax(outside * time)
let next_sample = vecmin(time + (time le last_outside))
if next_sample gt time[length(time) - 1]
  echo "error: vout ends outside the band"
end
meas tran vout_last find v(vout) at=$&last_outside
meas tran vout_next find v(vout) at=$&next_sample
let excess_last = abs(vout_last - vout_after) - 0.5m
let excess_next = abs(vout_next - vout_after) - 0.5m
let settled_at = last_outside + (next_sample - last_outside) * excess_last / (excess_last - excess_next)
let recal_settling_us = (settled_at - cal_last) * 1e6

echo "recal_offset_mv = $&recal_offset_mv"
echo "recal_time_us = $&recal_time_us"
echo "recal_settling_us = $&recal_settling_us"
echo "recal_code = $&recal_code"
echo "powerup_code = $&powerup_code"
echo "loaded_code = $&loaded_code"

* timing diagram for the datasheet, on the 10 ns grid of the transient
let plot_start = recal_start - 0.3u
let plot_end = recal_done + 1.2u
set measured = $curplot
linearize v(vout) v(cal) v(strobe) v(done) v(idle)
let first = floor(mean(time lt {$measured}.plot_start) * length(time) + 0.5)
let final = floor(mean(time le {$measured}.plot_end) * length(time) + 0.5) - 1
let time_s = time[first, final]
let vout_v = v(vout)[first, final]
let cal_v = v(cal)[first, final]
let strobe_v = v(strobe)[first, final]
let done_v = v(done)[first, final]
let idle_v = v(idle)[first, final]
set source = $curplot
setplot new
let time_s = {$source}.time_s
let vout_v = {$source}.vout_v
let cal_v = {$source}.cal_v
let strobe_v = {$source}.strobe_v
let done_v = {$source}.done_v
let idle_v = {$source}.idle_v
setscale time_s
set numdgt=5
set wr_singlescale
set wr_vecnames
wrdata recal_wave.txt vout_v cal_v strobe_v done_v idle_v

.endc

.include benches/calibrate_rig.spice
.end
