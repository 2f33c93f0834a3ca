ninob_amp loop gain and phase margin as a unity-gain buffer, normal mode
vdd vdd 0 {vdd}

* reference through 1 kohm, stepped by 10 mV for the overshoot check
vrefsource vrefs 0 dc 0.9 pulse(0.9 0.91 3u 1n 1n 10u 20u)
rref vrefs vref 1k

* blocks that are not cells of the amplifier's own configuration
.include netlist/ninob_bias.spice
.include netlist/ninob_dac.spice
.include netlist/ninob_switch.spice
.include netlist/ninob_latch.spice

* bias, and the trim dac at the code given, 64 unless swept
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
* the probe sits between the feedback gate and the amplifier's inm, so the global loop is broken and the miller loop is not
xamp vdd 0 vref inm out ccout trim_up trim_down nbias ninob_amp
xswitch vdd 0 0 vref out inm_gate ccout ninob_switch
vprobe inm inm_gate dc 0 ac 0
iprobe 0 inm dc 0 ac 0

* latch input, idle, and the receiver load
xlatch vdd 0 out vref 0 q ninob_latch
rload out 0 20k
cload out 0 5p

* wire loads of the top level
.include benches/top_wires.spice

* reference gate closed at 0.9 v, for its on-resistance only
xgates vdd 0 vdd gates gates gates gates ninob_switch
vgates gates 0 0.9

* second-stage gm on a copy of the amplifier, its gate and drain later held at the loop's operating point
* the copy's driver starts off, because a driver at full current sent the first operating point to a false solution
xgm vdd 0 vref vref gm_out gm_out gm_up gm_down nbias ninob_amp
vgm_up gm_up 0 dc {vdd} ac 0
vgm_out gm_out 0 dc 0.9

.control
save v(inm) i(vprobe) v(vref) v(trim_up) v(out) i(vgm_out)
op

* operating point
let ron_fb_ohm = 1 / (@m.xswitch.xfeedback_n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xswitch.xfeedback_p.msky130_fd_pr__pfet_01v8_lvt[gds])
let ron_miller_ohm = 1 / (@m.xswitch.xmiller_n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xswitch.xmiller_p.msky130_fd_pr__pfet_01v8_lvt[gds])
let ron_ref_ohm = 1 / (@m.xgates.xreference_n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xgates.xreference_p.msky130_fd_pr__pfet_01v8_lvt[gds])
let vout_dc_v = v(out)
echo "ron_fb_ohm = $&ron_fb_ohm"
echo "ron_ref_ohm = $&ron_ref_ohm"
echo "ron_miller_ohm = $&ron_miller_ohm"
echo "vout_dc_v = $&vout_dc_v"

* second-stage gm, from the copy's drain current at 10 hz
let up_dc = v(trim_up)
let out_dc = v(out)
set up_value = "$&up_dc"
set out_value = "$&out_dc"
alter @vgm_up[dc] = $up_value
alter @vgm_out[dc] = $out_value
alter @vgm_up[acmag] = 1
ac lin 1 10 10
let gm2_ms = -real(i(vgm_out)) * 1e3
echo "gm2_ms = $&gm2_ms"
alter @vgm_up[acmag] = 0

* tian probe, voltage injection then current injection
alter @vprobe[acmag] = 1
ac dec 20 1 1g
set voltage_run = $curplot
let a1 = v(trim_up) / (v(inm) - v(vref))
let a2 = v(out) / v(trim_up)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 1g
let vv = {$voltage_run}.v(inm)
let iv = {$voltage_run}.i(vprobe)
let loop = -1 / (1 - 1 / (2 * (iv * v(inm) - vv * i(vprobe)) + vv + i(vprobe)))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let a1_mag = db({$voltage_run}.a1)
let a2_mag = db({$voltage_run}.a2)
meas ac dc_gain_db find loop_db at=10
meas ac a1_db find a1_mag at=10
meas ac a2_db find a2_mag at=10
meas ac ugb when loop_db=0
meas ac loop_phase find loop_deg at=ugb
let phase_margin_deg = 180 + loop_phase
let ugb_mhz = ugb / 1e6
echo "dc_gain_db = $&dc_gain_db"
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugb_mhz = $&ugb_mhz"
echo "a1_db = $&a1_db"
echo "a2_db = $&a2_db"
wrdata loop_gain.txt loop_db loop_deg

* closed-loop small step
tran 1n 6u
meas tran out_before avg v(out) from=2.5u to=3u
meas tran out_after avg v(out) from=5.5u to=6u
meas tran out_peak max v(out) from=3u to=5u
let overshoot_pct = 100 * (out_peak - out_after) / (out_after - out_before)

echo "overshoot_pct = $&overshoot_pct"
.endc
.end
