ninob re-calibration aborted in the fall-back search, typical run of the whole circuit
.include netlist/ninob.spice
xtop vdd 0 vref vout clk rst_n done ck rstb cmp t0 t1 t2 t3 t4 t5 t6 cal strobe fin ninob

* code 76 loaded through the power-up wait, whose last edge is at 14.2 us
vload load 0 pwl(0 0 3u 0 3.001u {vdd} 14.25u {vdd} 14.251u 0)

* done rises at 15.2 us and the window of 72 to 79 starts 128 cycles later, at 28.0 us.
* its decisions end at 31.9 us on the window edge, and the fall-back's first strobe cycle ends at 33.2 us,
* which is the edge that must sample idle low.
vidle idle 0 pwl(0 0 2u {vdd} 33.155u {vdd} 33.156u 0)

abridgeabort [idle load 0 0 0 0 vdd 0 0 vdd vdd 0 0]
+ [didle dload dint3 dint2 dint1 dint0 dload6 dload5 dload4 dload3 dload2 dload1 dload0] bridgein

.csparam half = {vdd / 2}

.control
save v(vout) v(done) v(cal) v(strobe) v(idle) v(clk) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 10n 36.3u 0 50n

* the edge that samples idle low must end the strobe cycle of the fall-back's first decision
meas tran idle_fall when v(idle)=$&half fall=1
meas tran abort_edge when v(clk)=$&half rise=1 td=$&idle_fall
meas tran strobe_rise when v(strobe)=$&half rise=4
meas tran strobe_fall when v(strobe)=$&half fall=4
meas tran cal_fall when v(cal)=$&half fall=4
let trial = 0
let weight = 64
foreach bit t6 t5 t4 t3 t2 t1 t0
  meas tran level find v($bit) at=$&strobe_rise
  let trial = trial + weight * (level gt half)
  let weight = weight / 2
end
if trial ne 64
  echo "error: trial code $&trial in the strobe cycle, not the fall-back's first 64"
end
if idle_fall lt strobe_rise
  echo "error: idle fell before the strobe cycle"
end
if abs(strobe_fall - abort_edge) gt 5n
  echo "error: strobe fell at $&strobe_fall s, not at the edge at $&abort_edge s"
end
if abs(cal_fall - abort_edge) gt 5n
  echo "error: cal fell at $&cal_fall s, not at the edge at $&abort_edge s"
end

* done rises after the load, falls at the re-calibration and rises after the abort
meas tran recal_start when v(done)=$&half fall=1
meas tran abort_done when v(done)=$&half rise=2
let window_start = abort_done + 1u
let window_end = abort_done + 2u
if window_end gt time[length(time) - 1]
  echo "error: the run ends before the offset window"
end
meas tran vout_after avg v(vout) from=$&window_start to=$&window_end
let abort_offset_mv = (vout_after - 0.9) * 1e3

let abort_code = 0
let weight = 64
foreach bit t6 t5 t4 t3 t2 t1 t0
  meas tran level find v($bit) at=$&window_end
  let abort_code = abort_code + weight * (level gt half)
  let weight = weight / 2
end

* recovery into 0.5 mv of the offset window's mean, from the edge
* the open decision leaves vout far outside the band, so a run in which it starts inside is void
meas tran vout_open find v(vout) at=$&abort_edge
if abs(vout_open - vout_after) lt 0.5m
  echo "error: vout at the abort is within the settling band"
end
let outside = (abs(v(vout) - vout_after) ge 0.5m) * (time ge abort_edge)
let last_outside = vecmax(outside * time)
let next_sample = vecmin(time + (time le last_outside))
if next_sample gt time[length(time) - 1]
  echo "error: vout ends outside the band"
end
meas tran vout_last find v(vout) at=$&last_outside
meas tran vout_next find v(vout) at=$&next_sample
let excess_last = abs(vout_last - vout_after) - 0.5m
let excess_next = abs(vout_next - vout_after) - 0.5m
let recovered_at = last_outside + (next_sample - last_outside) * excess_last / (excess_last - excess_next)
let abort_recovery_us = (recovered_at - abort_edge) * 1e6
let idle_lead_ns = (abort_edge - idle_fall) * 1e9

echo "abort_recovery_us = $&abort_recovery_us"
echo "abort_code = $&abort_code"
echo "abort_offset_mv = $&abort_offset_mv"
echo "idle_lead_ns = $&idle_lead_ns"

* timing diagram for the datasheet, on the 10 ns grid of the transient
let plot_start = recal_start - 0.3u
let plot_end = abort_done + 1.2u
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
wrdata abort_wave.txt vout_v cal_v strobe_v done_v idle_v

.endc

.include benches/calibrate_rig.spice
.end
