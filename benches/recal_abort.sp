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

* offset and recovery from the abort edge
let done_at = abort_done
let settle_from = abort_edge
.include benches/recal_settling.spice
let abort_offset_mv = offset_mv
let abort_recovery_us = settling_us

let abort_code = 0
let weight = 64
foreach bit t6 t5 t4 t3 t2 t1 t0
  meas tran level find v($bit) at=$&window_end
  let abort_code = abort_code + weight * (level gt half)
  let weight = weight / 2
end
let idle_lead_ns = (abort_edge - idle_fall) * 1e9

echo "abort_recovery_us = $&abort_recovery_us"
echo "abort_code = $&abort_code"
echo "abort_offset_mv = $&abort_offset_mv"
echo "idle_lead_ns = $&idle_lead_ns"

let plot_start = recal_start - 0.3u
let plot_end = abort_done + 1.2u
set wave = abort_wave.txt
.include benches/recal_wave.spice

.endc

.include benches/calibrate_rig.spice
.end
