ninob closed-loop settling of one decision from each rail, code 64 after 600 ns open at code 0 or 127
vdd vdd 0 {vdd}

* a 0.2 mv band needs node errors well below it, and the default reltol allows 0.9 mv at 0.9 v.
* 1e-5 moved the settle times by under 0.5 ns at tt.
.options reltol=1e-4

* event times, and the code held while the loop is open
.param rail_code=0
.param open_at=0.5u
.param close_at=1.1u
.param edge=200p

* reference through 1 kohm
vrefsource vrefs 0 dc 0.9
rref vrefs vref 1k

* cal through a kit buffer, as from the controller
vcal cal 0 pwl(0 0 {open_at} 0 {open_at + edge} {vdd} {close_at} {vdd} {close_at + edge} 0)
xbufcal cal 0 0 vdd vdd calb sky130_fd_sc_hd__buf_2

* trim bits at code 64, and at rail_code while cal is high
.func level(code, weight) {vdd * (floor(code / weight) - 2 * floor(code / (2 * weight)))}
vt0 t0 0 pwl(0 {level(64, 1)} {open_at} {level(64, 1)} {open_at + edge} {level(rail_code, 1)} {close_at} {level(rail_code, 1)} {close_at + edge} {level(64, 1)})
vt1 t1 0 pwl(0 {level(64, 2)} {open_at} {level(64, 2)} {open_at + edge} {level(rail_code, 2)} {close_at} {level(rail_code, 2)} {close_at + edge} {level(64, 2)})
vt2 t2 0 pwl(0 {level(64, 4)} {open_at} {level(64, 4)} {open_at + edge} {level(rail_code, 4)} {close_at} {level(rail_code, 4)} {close_at + edge} {level(64, 4)})
vt3 t3 0 pwl(0 {level(64, 8)} {open_at} {level(64, 8)} {open_at + edge} {level(rail_code, 8)} {close_at} {level(rail_code, 8)} {close_at + edge} {level(64, 8)})
vt4 t4 0 pwl(0 {level(64, 16)} {open_at} {level(64, 16)} {open_at + edge} {level(rail_code, 16)} {close_at} {level(rail_code, 16)} {close_at + edge} {level(64, 16)})
vt5 t5 0 pwl(0 {level(64, 32)} {open_at} {level(64, 32)} {open_at + edge} {level(rail_code, 32)} {close_at} {level(rail_code, 32)} {close_at + edge} {level(64, 32)})
vt6 t6 0 pwl(0 {level(64, 64)} {open_at} {level(64, 64)} {open_at + edge} {level(rail_code, 64)} {close_at} {level(rail_code, 64)} {close_at + edge} {level(64, 64)})

* bias and the trim dac, done low as in a decision of the search
xbias vdd 0 pbias nbias ninob_bias
xdac vdd 0 vref pbias nbias t0 t1 t2 t3 t4 t5 t6 0 trim_up trim_down ninob_dac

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
save v(vdd) v(out) v(calb) v(trim_up)
let runs = 0
foreach code 0 127
  if runs > 0
    alterparam rail_code = $code
    reset
  end
  let runs = runs + 1

  * 2.5 us of closed loop after the cal fall
  tran 0.5n 3.65u 0 2n
  meas tran supply find v(vdd) at=0.1u
  let half = supply / 2
  meas tran cal_fall when v(calb)=$&half fall=1
  meas tran open_output find v(out) at=1.09u
  let final_start = cal_fall + 2.3u
  let final_end = cal_fall + 2.5u
  meas tran final avg v(out) from=$&final_start to=$&final_end

  * last time out stands outside 0.2 mv of its final value
  let outside = (abs(v(out) - final) ge 0.2e-3) * (time gt cal_fall)
  let settle_ns = (vecmax(outside * time) - cal_fall) * 1e9
  if $code = 0
    echo "settle_from_low_ns = $&settle_ns"
    wrdata settle_from_low.txt v(out)
  else
    echo "settle_from_high_ns = $&settle_ns"
    wrdata settle_from_high.txt v(out)
  end
end
.endc
.end
