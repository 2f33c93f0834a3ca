ninob_dac trim transfer of the closed-loop buffer, operating point at each of the 128 codes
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

* trim bits from the code, 0 or {vdd} at each point of the sweep below
vcode code 0 dc 64
bt0 t0 0 v={vdd}*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))
bt1 t1 0 v={vdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
bt2 t2 0 v={vdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
bt3 t3 0 v={vdd}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
bt4 t4 0 v={vdd}*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
bt5 t5 0 v={vdd}*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
bt6 t6 0 v={vdd}*(floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128))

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

* one operating point per code, each from the last
dc vcode 0 127 1
set sweep = $curplot

* one line per code, the post script reads the file from the run folder
echo "# code vout_v" > trim_codes.txt
setplot const
let code = 0
while code < 128
  let value = {$sweep}.v(out)[code]
  echo "$&code $&value" >> trim_codes.txt
  let code = code + 1
end
.endc
.end
