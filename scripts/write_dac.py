#!/usr/bin/env python3
import pathlib
import sys

BITS = 7
REFERENCE_UNITS = 17
SEGMENTS = 6
UNIT_W = 0.5
UNIT_L = 20
RD_SEGMENTS = 12
PORTS = "vdd vss vref pbias nbias t0 t1 t2 t3 t4 t5 t6 done trim_up trim_down"
STAMP = "* written by scripts/write_dac.py, edit the script and rerun it"

REFERENCE = """\
* reference ota, fb on the diode side so that the pass device closes the loop negatively
* l=4 for a low offset, which sets i_ref directly
xm1 oa fb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2 gate vref tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm3 oa oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm4 gate oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm5 tail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1.25 ua, low gm for the loop
* dominant pole at the pass gate, all of it to vdd, so that above the loop's bandwidth the gate
* follows the supply and the pass device and its copy carry no supply ripple into the units
xc1 gate vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2 gate vdd sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* start-up pull-down, because the capacitors hold the pass gate at vdd through a supply ramp.
* kick rises with the bias and falls again once fb passes the threshold of xm17, below vref.
xm15 gate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm16 kick pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ about 0.18 ua
xm17 kick fb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* pass device into r_d, four equal parts, and a fifth part as the copy into the reference units
* the copy keeps the unit gates out of this loop. seventeen reference units rather than 68 keep
* the calibration transient under two minutes, and their mismatch only scales every unit alike.
* a unit is i_ref / 68 rather than i_ref / 64, which leaves the largest step under 0.5 mv over
* mismatch at ss_cold, where the bias and tail mirrors can lower the first stage's gm by a tenth.
* the pass device is split so that the copy has its exact geometry, because the kit's threshold
* shift depends on width and a narrower copy moved the step by 6 % at tt.
xm6a fb gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 as=0.87 ad=0.87 ps=6.58 pd=6.58
xm6b fb gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 as=0.87 ad=0.87 ps=6.58 pd=6.58
xm6c fb gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 as=0.87 ad=0.87 ps=6.58 pd=6.58
xm6d fb gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 as=0.87 ad=0.87 ps=6.58 pd=6.58
xm7 sum gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ i_ref / 4

* diode driver
* the unit gates hold about 95 pf, which a plain diode at 4 ua would take some 20 us to charge
* and settle. a second ota drives them instead and holds sum at vref, so the pass device and xm7 see equal
* drains. xm14 keeps sum a low-impedance node for that loop and carries only the offset of xm8
* to xm11 once settled, so those are large: 2 mv of offset is 0.7 % of the unit current.
* xm14 returns to vref rather than fb to keep the two loops apart.
xm8 ob sum tail2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm9 diode vref tail2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm10 ob ob vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xm11 diode ob vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
* 10 ua tail, for slew into the unit gates
xm12a tail2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm12b tail2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm13 vdd sum diode vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ start-up boost, off once sum falls to vref
xm14 vref vss sum sum sky130_fd_pr__pfet_01v8_lvt w=3 l=9 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ about 140 kohm near balance
"""

UNIT_NOTE = """\
* each unit is six l=20 segments in series (l=120 in all) at high overdrive, so that one unit
* current varies by about 0.4 % (1 sigma) and the msb transition stays near 0.15 lsb at 3 sigma.
* the kit models end at l=20, and w=0.42 at l=20 fails the bsim4 pclm check at ss, hence w=0.5.
"""

CENTRE_NOTE = """\
* centre unit, on trim_down while done is low, so that the search ends on the code nearest the
* reference and not on the one below it. a whole unit gives half a step here, because a bit moves
* its units from one side to the other. after done it is steered to vdd rather than cut off, so
* that the load on the unit gates does not change.
"""

WIRES = """\
* estimated wire loads
cw_diode diode vss 150f
cw_sum sum vss 100f
cw_gate gate vss 10f
cw_kick kick vss 5f
cw_trim_up trim_up vss 60f
cw_trim_down trim_down vss 60f
"""

# both loops broken: ota output to the pass gates, diode driver output to the unit gates
PROBE_EDITS = [
    ("xm6a fb gate vdd", "xm6a fb gate_pass vdd"),
    ("xm6b fb gate vdd", "xm6b fb gate_pass vdd"),
    ("xm6c fb gate vdd", "xm6c fb gate_pass vdd"),
    ("xm6d fb gate vdd", "xm6d fb gate_pass vdd"),
    ("xm7 sum gate vdd", "xm7 sum gate_pass vdd"),
    ("xm9 diode vref", "xm9 driver vref"),
    ("xm11 diode ob", "xm11 driver ob"),
]

BENCH = """\
ninob_dac trim reference loops, tian probes at the pass gate and at the unit gates
{stamp}
vdd vdd 0 {{vdd}}

* reference through 1 kohm
vrefsource vrefs 0 dc 0.9
rref vrefs vref 1k

* bias, the dac at code 64 with both loops broken, and the buffer that loads trim_up and trim_down
xbias vdd 0 pbias nbias ninob_bias
xdac vdd 0 vref pbias nbias 0 0 0 0 0 0 vdd vdd trim_up trim_down gate gate_pass driver diode trim_ref_dac
xamp vdd 0 vref inm out ccout trim_up trim_down nbias ninob_amp
xswitch vdd 0 0 vref out inm ccout ninob_switch
rload out 0 20k
cload out 0 5p

* probe in the wire from the ota output to the pass gates
vprobe gate_pass gate dc 0 ac 0
iprobe 0 gate_pass dc 0 ac 0

* probe in the wire from the diode driver to the unit gates
vprobe2 diode driver dc 0 ac 0
iprobe2 0 diode dc 0 ac 0

.control
save v(gate_pass) i(vprobe) v(diode) i(vprobe2)
op
let i_ref_ua = 4 * @m.xdac.xm6a.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let pass_gate_v = v(gate_pass)
let pass_vds_mv = @m.xdac.xm6a.msky130_fd_pr__pfet_01v8_lvt[vds] * 1e3
let pass_vdsat_mv = @m.xdac.xm6a.msky130_fd_pr__pfet_01v8_lvt[vdsat] * 1e3
let diode_v = v(diode)
echo "i_ref_ua = $&i_ref_ua"
echo "pass_gate_v = $&pass_gate_v"
echo "pass_vds_mv = $&pass_vds_mv"
echo "pass_vdsat_mv = $&pass_vdsat_mv"
echo "diode_v = $&diode_v"

* reference loop, voltage injection then current injection
alter @vprobe[acmag] = 1
ac dec 20 10 1g
set voltage_run = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 1g
let vv = {{$voltage_run}}.v(gate_pass)
let iv = {{$voltage_run}}.i(vprobe)
let loop = -1 / (1 - 1 / (2 * (iv * v(gate_pass) - vv * i(vprobe)) + vv + i(vprobe)))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac reference_dc find loop_db at=10
meas ac reference_ugb when loop_db=0
meas ac loop_phase find loop_deg at=reference_ugb
* phase wrapped into (-360, 0]
if loop_phase > 0
  let loop_phase = loop_phase - 360
end
let reference_margin_deg = 180 + loop_phase
let ugb_mhz = reference_ugb / 1e6
let dc_gain_db = reference_dc
echo "reference_margin_deg = $&reference_margin_deg"
echo "ugb_mhz = $&ugb_mhz"
echo "dc_gain_db = $&dc_gain_db"
set reference_margin = "$&reference_margin_deg"
alter @iprobe[acmag] = 0

* diode driver loop
alter @vprobe2[acmag] = 1
ac dec 20 10 1g
set voltage_run = $curplot
alter @vprobe2[acmag] = 0
alter @iprobe2[acmag] = 1
ac dec 20 10 1g
let vv = {{$voltage_run}}.v(diode)
let iv = {{$voltage_run}}.i(vprobe2)
let loop = -1 / (1 - 1 / (2 * (iv * v(diode) - vv * i(vprobe2)) + vv + i(vprobe2)))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac diode_dc find loop_db at=10
meas ac diode_ugb when loop_db=0
meas ac diode_phase find loop_deg at=diode_ugb

* the row takes the worse of the two loops
if diode_phase > 0
  let diode_phase = diode_phase - 360
end
let diode_margin_deg = 180 + diode_phase
let diode_ugb_mhz = diode_ugb / 1e6
let diode_dc_gain_db = diode_dc
echo "diode_margin_deg = $&diode_margin_deg"
echo "diode_ugb_mhz = $&diode_ugb_mhz"
echo "diode_dc_gain_db = $&diode_dc_gain_db"
let phase_margin_deg = $reference_margin
if diode_margin_deg < phase_margin_deg
  let phase_margin_deg = diode_margin_deg
end
echo "phase_margin_deg = $&phase_margin_deg"
.endc

{cell}
.end
"""


def mos(name, drain, gate, source, bulk, model, w, l):
    area = round(0.29 * w, 4)
    perimeter = round(2 * (w + 0.29), 4)
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} "
            f"w={w} l={l} as={area} ad={area} ps={perimeter} pd={perimeter}")


def resistor(prefix, top, bottom, segments):
    lines = []
    upper = top
    for segment in range(segments):
        lower = bottom if segment == segments - 1 else f"{prefix}{segment}"
        lines.append(f"x{prefix}{segment} {upper} {lower} vss sky130_fd_pr__res_high_po w=1 l=56.3")
        upper = lower
    return lines


def unit(prefix, top):
    lines = []
    upper = top
    for segment in range(SEGMENTS):
        lower = "vss" if segment == SEGMENTS - 1 else f"{prefix}_{segment}"
        lines.append(mos(f"x{prefix}_{segment}", upper, "diode", lower, "vss",
                         "nfet_01v8", UNIT_W, UNIT_L))
        upper = lower
    return lines


def body():
    lines = [REFERENCE, "* r_d, twelve segments equal to r_b in ninob_bias"]
    lines += resistor("rd", "fb", "vss", RD_SEGMENTS)
    lines += ["", UNIT_NOTE.rstrip(), f"* reference units, {REFERENCE_UNITS} in all"]
    for index in range(REFERENCE_UNITS):
        lines += unit(f"d{index}", "sum")
    lines += ["", CENTRE_NOTE.rstrip()]
    lines.append(mos("xidn", "doneb", "done", "vss", "vss", "nfet_01v8", 0.42, 0.15))
    lines.append(mos("xidp", "doneb", "done", "vdd", "vdd", "pfet_01v8_lvt", 0.84, 0.35))
    lines.append(mos("xscd", "trim_down", "doneb", "centre", "vss", "nfet_01v8", 1, 0.5))
    lines.append(mos("xscv", "vdd", "done", "centre", "vss", "nfet_01v8", 1, 0.5))
    lines += unit("centre", "centre")
    for bit in range(BITS):
        lines += ["", f"* bit {bit}, {2 ** bit} units"]
        lines.append(mos(f"xi{bit}n", f"tb{bit}", f"t{bit}", "vss", "vss", "nfet_01v8", 0.42, 0.15))
        lines.append(mos(f"xi{bit}p", f"tb{bit}", f"t{bit}", "vdd", "vdd", "pfet_01v8_lvt", 0.84, 0.35))
        lines.append(mos(f"xs{bit}u", "trim_up", f"t{bit}", f"g{bit}", "vss", "nfet_01v8", 1, 0.5))
        lines.append(mos(f"xs{bit}d", "trim_down", f"tb{bit}", f"g{bit}", "vss", "nfet_01v8", 1, 0.5))
        for index in range(2 ** bit):
            lines += unit(f"u{bit}_{index}", f"g{bit}")
    lines += ["", WIRES.rstrip()]
    return "\n".join(lines) + "\n"


def cell():
    return f"{STAMP}\n.subckt ninob_dac {PORTS}\n\n{body()}\n.ends ninob_dac\n"


def probe_cell():
    text = body()
    for old, new in PROBE_EDITS:
        if text.count(old) != 1:
            sys.exit(f"write_dac.py: probe edit '{old}' matches {text.count(old)} lines")
        text = text.replace(old, new)
    ports = f"{PORTS} gate gate_pass driver diode"
    return f".subckt trim_ref_dac {ports}\n\n{text}\n.ends trim_ref_dac"


def main():
    root = pathlib.Path(__file__).resolve().parent.parent
    (root / "netlist" / "ninob_dac.spice").write_text(cell())
    (root / "benches" / "trim_ref.sp").write_text(BENCH.format(stamp=STAMP, cell=probe_cell()))


if __name__ == "__main__":
    main()
