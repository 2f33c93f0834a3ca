* timing diagram for the datasheet on the 10 ns grid of the transient, included last in the deck's
* control block, because it leaves a plot of its own current. the deck sets plot_start, plot_end
* and the file name in the variable wave.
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
wrdata $wave vout_v cal_v strobe_v done_v idle_v
