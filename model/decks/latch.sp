ninob_latch resolving threshold, the smallest input difference decided right within the strobe cycle after the opposite decision
vdd vdd 0 {vdd}

* the threshold is near 1 uv at tt, where reltol 1e-5 and 1e-6 agree within 1 %
.options reltol=1e-5

* difference of the first decision, of the trial, and when it changes
.param previous=-10e-3
.param trial=1e-3
.param change_at=0.25u
.param edge=10n

* reference through 1 kohm, and out from its own source through 1 kohm into the receiver's 5 pF
vrefsource vrefs 0 dc 0.9
rref vrefs vref 1k
voutsource outs 0 pwl(0 {0.9 + previous} {change_at} {0.9 + previous} {change_at + edge} {0.9 + trial})
rout outs out 1k
cload out 0 5p

* two strobe cycles of 100 ns, 0.4 us apart, through a kit buffer as from the controller
vstrobe strobe 0 pulse(0 {vdd} 0.1u 200p 200p 99.8n 0.4u)
xbufstrobe strobe 0 0 vdd vdd strobeb sky130_fd_sc_hd__buf_2

xlatch vdd 0 out vref strobeb q ninob_latch

* wire loads of the top level
cw_vout out 0 60f
cw_vref vref 0 80f
cw_strobe strobeb 0 15f

.control
save v(vdd) v(q)

* the controller takes cmp at the clock edge that ends each strobe cycle, 100 ns after it rose,
* so q is read 0.5 ns before it to leave the cmp buffer and the controller's input its delay
let first_read = 0.1995u
let trial_read = 0.5995u

* 12 halvings of the logarithm of the difference between 1 nv and 5 mv, each side after the opposite decision.
* a side that turns over on every trial prints the bottom of the range, about 1 nv.
let largest = 5e-3
let smallest = 1e-9
let steps = 12
let runs = 0
foreach side 1 -1
  let sign = $side
  let wrong = smallest
  let right = largest
  let step = 0
  while step <= steps
    let size = sqrt(wrong * right)
    if step = 0
      let size = largest
    end
    let previous_v = -sign * 10e-3
    let trial_v = sign * size
    alterparam previous = $&previous_v
    alterparam trial = $&trial_v
    if runs > 0
      reset
    end
    let runs = runs + 1
    tran 0.1n 0.65u
    meas tran supply find v(vdd) at=0.05u
    meas tran first_q find v(q) at=$&first_read
    meas tran trial_q find v(q) at=$&trial_read
    let high_before = first_q gt supply / 2
    let high_after = trial_q gt supply / 2
    if high_before = (sign gt 0)
      echo "error: the first decision at 10 mV came out the wrong way"
    end
    if step = 0
      if high_after <> (sign gt 0)
        echo "error: a difference of 5 mV is not resolved within the strobe cycle"
      end
    else
      if high_after = (sign gt 0)
        let right = size
      else
        let wrong = size
      end
    end
    let step = step + 1
  end
  let threshold_mv = right * 1e3
  if sign > 0
    echo "latch_threshold_up_mv = $&threshold_mv"
  else
    echo "latch_threshold_down_mv = $&threshold_mv"
  end
end
.endc
.end
