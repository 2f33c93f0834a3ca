* offset and settling after a re-calibration or an abort, included in the deck's control block.
* the deck sets done_at, the rise of done that ends the sequence, and settle_from, the edge where the loop closes.

* offset over 1 us from 1 us after done
let window_start = done_at + 1u
let window_end = done_at + 2u
if window_end gt time[length(time) - 1]
  echo "error: the run ends before the offset window"
end
meas tran vout_after avg v(vout) from=$&window_start to=$&window_end
let offset_mv = (vout_after - 0.9) * 1e3

* settling into 0.5 mv of the offset window's mean
* the open decision leaves vout far outside the band, so a run in which it starts inside is void
meas tran vout_open find v(vout) at=$&settle_from
if abs(vout_open - vout_after) lt 0.5m
  echo "error: vout is within the settling band where the loop closes"
end
let outside = (abs(v(vout) - vout_after) ge 0.5m) * (time ge settle_from)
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
let settling_us = (settled_at - settle_from) * 1e6
