* the buffer at the cal edge as in a decision of the search, for amp_modes and cal_edge
vdd vdd 0 {vdd}

* the decision rests on a few fc at the cal edge, and at the default reltol of 1e-3 it moved by 6.5 mv
* when identical netlist lines were reordered. 1e-4 agrees with 1e-5 within 0.3 mv and takes no longer.
.options reltol=1e-4

* reference through 1 kohm
vrefsource vrefs 0 dc 0.9
rref vrefs vref 1k

* cal through a kit buffer, as from the controller
vcal cal 0 dc 0 pulse(0 {vdd} 0.4u 1n 1n 10u 20u)
xbufcal cal 0 0 vdd vdd calb sky130_fd_sc_hd__buf_2

* bias, and the trim dac at code 64 with done low, as in a decision of the search
xbias vdd 0 pbias nbias ninob_bias
xdac vdd 0 vref pbias nbias 0 0 0 0 0 0 vdd 0 trim_up trim_down ninob_dac

* amplifier and switch network
* vinject sets a known input offset on inp, and carries the ac drive of amp_modes' open-loop run
vinject inp vref dc 0 ac 0
xamp vdd 0 inp inm out ccout trim_up trim_down nbias ninob_amp
xswitch vdd 0 calb vref out inm ccout ninob_switch

* latch input, idle, and the receiver load
xlatch vdd 0 out vref 0 q ninob_latch
rload out 0 20k
cload out 0 5p
