ninob_dac trim transfer of the closed-loop buffer, settled output at each of the 128 codes
vdd vdd 0 {vdd}

* reference through 1 kohm
vrefsource vrefs 0 dc 0.9
rref vrefs vref 1k

* bias, dac and the buffer in normal mode, done high unless stepped below
xbias vdd 0 pbias nbias ninob_bias
xdac vdd 0 vref pbias nbias t0 t1 t2 t3 t4 t5 t6 done trim_up trim_down ninob_dac
vdone done 0 dc {vdd}
xamp vdd 0 vref inm out ccout trim_up trim_down nbias ninob_amp
xswitch vdd 0 0 vref out inm ccout ninob_switch

* idle latch on the output, and the receiver load
xlatch vdd 0 out vref 0 q ninob_latch
rload out 0 20k
cload out 0 5p

* trim bits as a staircase of the 128 codes, code k held from k to k + 1 s with 0.1 s edges
* the dc values set code 64 for the operating points below
vt0 t0 0 dc 0 pulse(0 {vdd} 0.95 0.1 0.1 0.9 2)
vt1 t1 0 dc 0 pulse(0 {vdd} 1.95 0.1 0.1 1.9 4)
vt2 t2 0 dc 0 pulse(0 {vdd} 3.95 0.1 0.1 3.9 8)
vt3 t3 0 dc 0 pulse(0 {vdd} 7.95 0.1 0.1 7.9 16)
vt4 t4 0 dc 0 pulse(0 {vdd} 15.95 0.1 0.1 15.9 32)
vt5 t5 0 dc 0 pulse(0 {vdd} 31.95 0.1 0.1 31.9 64)
vt6 t6 0 dc {vdd} pulse(0 {vdd} 63.95 0.1 0.1 63.9 128)

.control
save v(vdd) v(out) v(xdac.gate) v(trim_up) v(trim_down)
op
let i_ref_ua = 4 * @m.xdac.xm6a.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let ota_out_v = v(xdac.gate)
let vout_64_v = v(out)
echo "i_ref_ua = $&i_ref_ua"
echo "ota_out_v = $&ota_out_v"
echo "vout_64_v = $&vout_64_v"

* headroom at code 64: the top segment of an msb unit (to trim_up), an lsb unit (to trim_down),
* a reference unit and the centre unit (to vdd)
let msb_unit_margin_mv = (@m.xdac.xu6_0_0.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xu6_0_0.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let lsb_unit_margin_mv = (@m.xdac.xu0_0_0.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xu0_0_0.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let ref_unit_margin_mv = (@m.xdac.xd0_0.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xd0_0.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let centre_unit_margin_mv = (@m.xdac.xcentre_0.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xcentre_0.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let trim_up_v = v(trim_up)
let trim_down_v = v(trim_down)
echo "msb_unit_margin_mv = $&msb_unit_margin_mv"
echo "lsb_unit_margin_mv = $&lsb_unit_margin_mv"
echo "ref_unit_margin_mv = $&ref_unit_margin_mv"
echo "centre_unit_margin_mv = $&centre_unit_margin_mv"
echo "trim_up_v = $&trim_up_v"
echo "trim_down_v = $&trim_down_v"

* centre unit held on trim_down, as while the search runs
let supply = v(vdd)
set supply_value = "$&supply"
set vout_64_value = "$&vout_64_v"
alter @vdone[dc] = 0
op
let centre_step_mv = (v(out) - $vout_64_value) * 1e3
echo "centre_step_mv = $&centre_step_mv"
alter @vdone[dc] = $supply_value

* one point per code, each from the last
* a dc sweep of the code fell back to a whole gmin-stepping operating point at every code.
* steps of 1 s are far longer than any time constant here, so with gear each code's point is
* its operating point, reached from the last in a few newton iterations.
option method=gear
tran 0.1 128 0 1

* one line per code, 50 ms before the next edge starts, from the run on a 0.1 s grid.
* the post script reads the file from the run folder
linearize v(out)
echo "# code vout_v" > trim_codes.txt
let code = 0
while code < 128
  let value = v(out)[10 * code + 9]
  echo "$&code $&value" >> trim_codes.txt
  let code = code + 1
end
.endc
.end
