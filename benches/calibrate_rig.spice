* supply, reference, clock and reset through 1 kohm
vsup vdd 0 pwl(0 0 2u {vdd})
vrefsource vrefs 0 pwl(0 0 2u 0.9)
rref vrefs vref 1k
vclk clks 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 4u 0 4.001u {vdd})
rrst rsts rst_n 1k

* receiver load
rload vout 0 20k
cload vout 0 5p

* search controller
abridgein [ck rstb cmp] [dck drstb dcmp] bridgein
.model bridgein adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
acontroller [dck drstb dcmp] [dt6 dt5 dt4 dt3 dt2 dt1 dt0 dcal dstrobe dfin] controller
.model controller d_cosim(simulation="$ROOT/build/ninob_cal_cosim.so")
abridgeout [dt6 dt5 dt4 dt3 dt2 dt1 dt0 dcal dstrobe dfin] [t6 t5 t4 t3 t2 t1 t0 cal strobe fin] bridgeout
.model bridgeout dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

* reltol 2e-3 cut the run from 127 s to 87 s of one core at tt and moved no printed figure beyond its last digit
.options reltol=2e-3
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
