#!/usr/bin/env python3
"""Write netlist/ninob_dac.spice, the trim reference and its 127-unit binary array."""

import pathlib
import sys

BITS = 7
DIODE_UNITS = 64
SEGMENTS = 6
UNIT_W = 0.5
UNIT_L = 20
RD_SEGMENTS = 12

HEADER = """\
* written by scripts/write_dac.py, edit the script and rerun it
.subckt ninob_dac vdd vss vref pbias nbias t0 t1 t2 t3 t4 t5 t6 trim_up trim_down

* reference ota, fb on the diode side so that the pass device closes the loop negatively
xm1 oa fb tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm2 gate vref tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm3 oa oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm4 gate oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm5 tail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1.25 ua, low gm for the loop
* dominant pole at the pass gate, split between the rails so that the gate starts near its
* working point after a supply ramp instead of slewing from either rail
xc1 gate vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2 gate vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* pass device into r_d, and its copy into the reference units
xm6 fb gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=12 as=3.48 ad=3.48 ps=24.58 pd=24.58
xm7 sum gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=12 as=3.48 ad=3.48 ps=24.58 pd=24.58

* diode driver
* the unit gates hold about 95 pf, which a plain diode at 4 ua would take some 20 us to charge and
* settle. a second ota drives them instead and holds sum at vref, so xm6 and xm7 see the same drain.
* xm14 keeps sum a low-impedance node for that loop and carries only the offset of xm8 and xm9
* over its 100 kohm once settled. it saturates near 2 ua, so sum rises well above vref at power-up
* and xm13 charges the gates. it returns to vref rather than fb to keep the two loops apart.
xm8 ob sum tail2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm9 diode vref tail2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm10 ob ob vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm11 diode ob vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* 10 ua tail, for slew into the unit gates
xm12a tail2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm12b tail2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm13 vdd sum diode vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ start-up boost, off once sum falls to fb
xm14 vref vss sum sum sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ about 130 kohm near balance
"""

UNIT_NOTE = """\
* each unit is six l=20 segments in series (l=120 in all) at high overdrive, so that one unit
* current varies by about 0.35 % (1 sigma) and the msb transition stays within 0.15 lsb at 3 sigma.
* the kit's models end at l=20, and w=0.42 at l=20 fails the bsim4 pclm check at ss, hence w=0.5.
"""


def mos(name, drain, gate, source, bulk, model, w, l):
    area = round(0.29 * w, 4)
    perimeter = round(2 * (w + 0.29), 4)
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} "
            f"w={w} l={l} as={area} ad={area} ps={perimeter} pd={perimeter}")


def resistor(label, prefix, top, bottom, segments):
    lines = [f"* {label}"]
    upper = top
    for segment in range(segments):
        lower = bottom if segment == segments - 1 else f"{prefix}{segment}"
        lines.append(f"x{prefix}{segment} {upper} {lower} vss sky130_fd_pr__res_high_po w=1 l=57.7")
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


def netlist():
    lines = [HEADER]
    lines += resistor("r_d, twelve segments equal to r_b in ninob_bias", "rd", "fb", "vss", RD_SEGMENTS)

    lines.append("")
    lines.append(UNIT_NOTE.rstrip())
    lines.append(f"* reference units, {DIODE_UNITS} in all")
    for index in range(DIODE_UNITS):
        lines += unit(f"d{index}", "sum")

    for bit in range(BITS):
        lines.append("")
        lines.append(f"* bit {bit}, {2 ** bit} units")
        lines.append(mos(f"xi{bit}n", f"tb{bit}", f"t{bit}", "vss", "vss", "nfet_01v8", 0.42, 0.15))
        lines.append(mos(f"xi{bit}p", f"tb{bit}", f"t{bit}", "vdd", "vdd", "pfet_01v8_lvt", 0.84, 0.35))
        lines.append(mos(f"xs{bit}u", "trim_up", f"t{bit}", f"g{bit}", "vss", "nfet_01v8", 1, 0.5))
        lines.append(mos(f"xs{bit}d", "trim_down", f"tb{bit}", f"g{bit}", "vss", "nfet_01v8", 1, 0.5))
        for index in range(2 ** bit):
            lines += unit(f"u{bit}_{index}", f"g{bit}")

    lines += [
        "",
        "* estimated wire loads",
        "cw_diode diode vss 150f",
        "cw_sum sum vss 100f",
        "cw_trim_up trim_up vss 60f",
        "cw_trim_down trim_down vss 60f",
        "cw_gate gate vss 10f",
        "",
        ".ends ninob_dac",
    ]
    return "\n".join(lines) + "\n"


def main():
    root = pathlib.Path(__file__).resolve().parent.parent
    target = root / "netlist" / "ninob_dac.spice"
    if len(sys.argv) > 1:
        target = pathlib.Path(sys.argv[1])
    target.write_text(netlist())


if __name__ == "__main__":
    main()
