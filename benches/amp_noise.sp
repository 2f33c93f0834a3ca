ninob_amp output noise of the closed-loop buffer, normal mode
vdd vdd 0 {vdd}

* ngspice refuses .noise under klu, and this line, read after the configuration's klu option, selects sparse 1.3
.options sparse

* reference through 1 kohm
vrefsource vrefs 0 dc 0.9 ac 1
rref vrefs vref 1k

* blocks that are not cells of the amplifier's own configuration
.include netlist/ninob_bias.spice
.include netlist/ninob_dac.spice
.include netlist/ninob_switch.spice
.include netlist/ninob_latch.spice

* bias, and the trim dac at code 64
.param code=64
xbias vdd 0 pbias nbias ninob_bias
xdac vdd 0 vref pbias nbias t0 t1 t2 t3 t4 t5 t6 vdd trim_up trim_down ninob_dac
vt0 t0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vt1 t1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 t2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 t3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4 t4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt5 t5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vt6 t6 0 {vdd * (floor(code / 64) - 2 * floor(code / 128))}

* amplifier and switch network with cal low
xamp vdd 0 vref inm out ccout trim_up trim_down nbias ninob_amp
xswitch vdd 0 0 vref out inm ccout ninob_switch

* latch input, idle, and the receiver load
xlatch vdd 0 out vref 0 q ninob_latch
rload out 0 20k
cload out 0 5p

* wire loads of the top level
.include benches/top_wires.spice

.control
op
let vout_dc_v = v(out)
echo "vout_dc_v = $&vout_dc_v"

noise v(out) vrefsource dec 20 1k 100meg
setplot noise1
wrdata noise_density.txt onoise_spectrum

* density at 100 khz, a point of the sweep, since meas does not read noise plots
let index = 0
while frequency[index] < 99.99e3
  let index = index + 1
end
let noise_out_nv_per_rthz = onoise_spectrum[index] * 1e9
echo "noise_out_nv_per_rthz = $&noise_out_nv_per_rthz"

* integrated over the whole sweep
setplot noise2
let noise_out_uv_rms = onoise_total * 1e6
echo "noise_out_uv_rms = $&noise_out_uv_rms"
.endc
.end
