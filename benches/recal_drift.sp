ninob offset drift over temperature at the code that the search finds at 27 C
vsup vdd 0 pwl(0 0 2u {vdd})

* reference through 1 kohm
vrefsource vrefs 0 pwl(0 0 2u 0.9)
rref vrefs vref 1k

* trim bits and done follow the supply, each through a gain of 0 or 1 that the search sets
et6 t6 0 vdd 0 0
et5 t5 0 vdd 0 0
et4 t4 0 vdd 0 0
et3 t3 0 vdd 0 0
et2 t2 0 vdd 0 0
et1 t1 0 vdd 0 0
et0 t0 0 vdd 0 0
efin fin 0 vdd 0 0

* bias, dac and the buffer in normal mode
xbias vdd 0 pbias nbias ninob_bias
xdac vdd 0 vref pbias nbias t0 t1 t2 t3 t4 t5 t6 fin trim_up trim_down ninob_dac
xamp vdd 0 vref inm out ccout trim_up trim_down nbias ninob_amp
xswitch vdd 0 0 vref out inm ccout ninob_switch

* idle latch, receiver load and wire loads
xlatch vdd 0 out vref 0 q ninob_latch
rload out 0 20k
cload out 0 5p
.include benches/top_wires.spice

.options reltol=2e-3
.control
save v(out) v(vref)

* the output settles to a few microvolts within 10 us of the ramp's start, and a new trial within 1 us
let settle = 10u
let step = 1u

* search at 27 C
* fin is low while searching, so the centre unit lowers the output by half a step as in the controller
option temp=27
let drift_code = 0
let weight = 64
let decide_at = settle
let search_end = settle + 6 * step + 2u
foreach bit t6 t5 t4 t3 t2 t1 t0
  alter e$bit gain = 1
  delete all
  stop when time > $&decide_at
  if weight eq 64
    tran 10n $&search_end 0 50n
  else
    resume
  end
  let average_from = decide_at - 200n
  meas tran vout_trial avg v(out) from=$&average_from to=$&decide_at
  meas tran vref_trial avg v(vref) from=$&average_from to=$&decide_at
  if vout_trial le vref_trial
    let drift_code = drift_code + weight
  else
    alter e$bit gain = 0
  end
  let weight = weight / 2
  let decide_at = decide_at + step
end

* code found, done high
alter efin gain = 1
delete all
resume
let window_start = search_end - 1u
meas tran vout_held avg v(out) from=$&window_start to=$&search_end
let offset_mv = (vout_held - 0.9) * 1e3
set code = "$&drift_code"
set offset_27 = "$&offset_mv"

* the same code at either end, each from its own supply ramp
* every transient starts a plot of its own, so the figures are carried over in variables
foreach temperature -40 125
  option temp=$temperature
  tran 10n 12u 0 50n
  meas tran vout_held avg v(out) from=11u to=12u
  let offset_mv = (vout_held - 0.9) * 1e3
  if $temperature lt 27
    set offset_cold = "$&offset_mv"
  else
    set offset_hot = "$&offset_mv"
  end
end

let drift_code = $code
let drift_offset_27_mv = $offset_27
let drift_offset_cold_mv = $offset_cold
let drift_offset_hot_mv = $offset_hot
let cold_slope = abs(drift_offset_cold_mv - drift_offset_27_mv) / 67
let hot_slope = abs(drift_offset_hot_mv - drift_offset_27_mv) / 98
let drift_mv_per_c = cold_slope
if hot_slope gt cold_slope
  let drift_mv_per_c = hot_slope
end

echo "drift_code = $&drift_code"
echo "drift_offset_27_mv = $&drift_offset_27_mv"
echo "drift_offset_cold_mv = $&drift_offset_cold_mv"
echo "drift_offset_hot_mv = $&drift_offset_hot_mv"
echo "drift_mv_per_c = $&drift_mv_per_c"
.endc
.end
