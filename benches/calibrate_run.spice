* power-up calibration, idle and load low
abridgehold [0 0 0 0 0 0 0 0 0 0 0 0 0] [didle dload dint3 dint2 dint1 dint0 dload6 dload5 dload4 dload3 dload2 dload1 dload0] bridgein

* steps of up to 50 ns between clock edges moved no printed figure
.tran 10n 26.5u 0 50n
.control
save v(vdd) v(vout) v(done) v(cal) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) i(vsup)
run
meas tran supply find v(vdd) at=3u
let half = supply / 2

* reset release at 4 us
meas tran done_at when v(done)=$&half rise=1
meas tran cal_at when v(cal)=$&half rise=1
let cal_done_us = (done_at - 4u) * 1e6

* untrimmed: last 1 us of the wait, before the first decision's 0.4 us closed phase
let before_end = cal_at - 0.4u
let before_start = before_end - 1u
meas tran vout_before avg v(vout) from=$&before_start to=$&before_end
let offset_before_trim_mv = (vout_before - 0.9) * 1e3

* trimmed: 1 us starting 1 us after done
let after_start = done_at + 1u
let after_end = done_at + 2u
meas tran vout_after avg v(vout) from=$&after_start to=$&after_end
meas tran supply_after avg i(vsup) from=$&after_start to=$&after_end
let offset_after_trim_mv = (vout_after - 0.9) * 1e3
let supply_current_ua = -supply_after * 1e6

* searched code
let code = 0
let weight = 64
foreach bit t6 t5 t4 t3 t2 t1 t0
  meas tran level find v($bit) at=$&after_end
  let code = code + weight * (level gt half)
  let weight = weight / 2
end

echo "offset_before_trim_mv = $&offset_before_trim_mv"
echo "offset_after_trim_mv = $&offset_after_trim_mv"
echo "cal_done_us = $&cal_done_us"
echo "supply_current_ua = $&supply_current_ua"
echo "code = $&code"
.endc
