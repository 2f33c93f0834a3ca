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

* gate resistances, read on a schematic copy of the switch network whose ports follow the drawn one's
.include build/copies/ninob_switch_copy.spice
xswitch_copy vdd 0 0 switch_vref switch_out switch_inm switch_ccout ninob_switch_copy
eswitch_vref switch_vref 0 vref 0 1
eswitch_out switch_out 0 out 0 1
eswitch_inm switch_inm 0 inm_gate 0 1
eswitch_ccout switch_ccout 0 ccout 0 1

* reference gate closed at 0.9 v, for its on-resistance only
xgates vdd 0 vdd gates gates gates gates ninob_switch_copy
vgates gates 0 0.9

* headroom, read on a schematic copy because signoff renumbers the drawn amplifier's devices.
* sensing sources hold the copy's ports at the amplifier's, so it draws nothing from the loop,
* and with the same fingers and a capacitance-only extraction its devices sit at the same point.
.include build/copies/ninob_amp_copy.spice
xamp_copy vdd 0 copy_inp copy_inm copy_out copy_ccout copy_up copy_down copy_nbias ninob_amp_copy
ecopy_inp copy_inp 0 vref 0 1
ecopy_inm copy_inm 0 inm 0 1
ecopy_out copy_out 0 out 0 1
ecopy_ccout copy_ccout 0 ccout 0 1
ecopy_up copy_up 0 trim_up 0 1
ecopy_down copy_down 0 trim_down 0 1
ecopy_nbias copy_nbias 0 nbias 0 1

* second-stage gm on a copy of the amplifier, its gate and drain later held at the loop's operating point
* the copy's driver starts off, because a driver at full current sent the first operating point to a false solution
xgm vdd 0 vref vref gm_out gm_out gm_up gm_down nbias ninob_amp
vgm_up gm_up 0 dc {vdd} ac 0
vgm_out gm_out 0 dc 0.9

.control
save v(inm) i(vprobe) v(vref) v(trim_up) v(out) i(vgm_out)
op

* operating point
let ron_fb_ohm = 1 / (@m.xswitch_copy.xfeedback_n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xswitch_copy.xfeedback_p.msky130_fd_pr__pfet_01v8_lvt[gds])
let ron_miller_ohm = 1 / (@m.xswitch_copy.xmiller_n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xswitch_copy.xmiller_p.msky130_fd_pr__pfet_01v8_lvt[gds])
let ron_ref_ohm = 1 / (@m.xgates.xreference_n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xgates.xreference_p.msky130_fd_pr__pfet_01v8_lvt[gds])
let vout_dc_v = v(out)
echo "ron_fb_ohm = $&ron_fb_ohm"
echo "ron_ref_ohm = $&ron_ref_ohm"
echo "ron_miller_ohm = $&ron_miller_ohm"
echo "vout_dc_v = $&vout_dc_v"

* vds less vdsat of every device that is not diode-connected
let headroom_min_mv = 1e3
foreach device xq1 xq2 xq3 xq4 xta1 xta2 xta3 xta4 xta5 xtb1 xtb2 xtb3 xtb4 xtb5 xcas_up xcas_down xsink xsink_cascode xref1 xref2
  let headroom = (abs(@m.xamp_copy.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp_copy.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
  echo "headroom_{$device}_mv = $&headroom"
  if headroom < headroom_min_mv
    let headroom_min_mv = headroom
  end
end
foreach device xload_up xdrive xpsource xpsource_sink
  let headroom = (abs(@m.xamp_copy.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp_copy.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
  echo "headroom_{$device}_mv = $&headroom"
  if headroom < headroom_min_mv
    let headroom_min_mv = headroom
  end
end
echo "headroom_min_mv = $&headroom_min_mv"
let gds2_us = @m.xamp_copy.xdrive.msky130_fd_pr__pfet_01v8_lvt[gds] * 1e6
let gmsink_ms = @m.xamp_copy.xsink.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e3
let gdssink_us = @m.xamp_copy.xsink_cascode.msky130_fd_pr__nfet_01v8_lvt[gds] * 1e6
echo "gds2_us = $&gds2_us"
echo "gmsink_ms = $&gmsink_ms"
echo "gdssink_us = $&gdssink_us"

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
* steps up to 10 ns, since nothing moves for the first 3 us and the step settles in about 100 ns
tran 1n 6u 0 10n
meas tran out_before avg v(out) from=2.5u to=3u
meas tran out_after avg v(out) from=5.5u to=6u
meas tran out_peak max v(out) from=3u to=5u
let overshoot_pct = 100 * (out_peak - out_after) / (out_after - out_before)

echo "overshoot_pct = $&overshoot_pct"
.endc
.end
