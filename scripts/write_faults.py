#!/usr/bin/env python3
"""Write the threshold-fault copies of the drawn amplifier and the top into build/faults.

Each copy renames the extracted ninob_amp and the top, and points every finger of the
chosen input devices at a renamed copy of the kit's nfet_01v8_lvt whose delvto carries
the case's shift on top of the corner shift and the mismatch draw that the kit already
puts there. A finger is found by its gate and its two diffusion nets, which the layout
names as the schematic does, and the fingers' widths must add up to the device's.
"""
import os
import re
import sys
from pathlib import Path

from reduce_extracted import joined

KIT_DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
SHIFTED_DEVICE = "ninob_shifted_nfet_01v8_lvt"
KIT_MODELS = "sky130A/libs.tech/combined/continuous/models_fet.spice"
EXTRACTED = "build/extracted/ninob_amp_reduced.spice"

# quad: xq1 (pair a) and xq3 (pair b) on inp, xq2 (pair a) and xq4 (pair b) on inm
# one_12mv is the model bench's second calibration, whose residual lies well inside a code at tt, ss_cold and ff_hot
FAULTS = {
    "one": (["xq1"], 0.020),
    "same": (["xq1", "xq3"], 0.020),
    "opposite": (["xq1", "xq4"], 0.020),
    "one_12mv": (["xq1"], 0.012),
}


class FaultError(Exception):
    pass


def subcircuit(text, name, where):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise FaultError(f"{where} has no subcircuit {name}")
    return match[0]


def shifted_device(pdk_root, shift):
    path = Path(pdk_root) / KIT_MODELS
    if not path.is_file():
        raise FaultError(f"PDK_ROOT={pdk_root} holds no sky130A models ({path} is missing)")
    text = subcircuit(path.read_text(), KIT_DEVICE, path)
    text, renamed = re.subn(rf"(?i)(^\.subckt\s+|^\.ends\s+){KIT_DEVICE}\b", rf"\g<1>{SHIFTED_DEVICE}", text, flags=re.M)
    text, shifted = re.subn(r"(?im)^(\+\s*delvto\s*=\s*\{)", rf"\g<1>{shift:g}+", text)
    if renamed != 2 or shifted != 1:
        raise FaultError(f"{path}: expected one .subckt/.ends pair and one delvto in {KIT_DEVICE}")
    return text


def width(fields):
    for field in fields:
        if field.lower().startswith("w="):
            return float(field[2:])
    raise FaultError(f"no width in '{' '.join(fields)}'")


def faulted_amplifier(schematic, extracted, case, devices):
    drawn = subcircuit(extracted, "ninob_amp", EXTRACTED)
    drawn = re.sub(r"(?im)^(\.subckt|\.ends)\s+ninob_amp\b", rf"\1 ninob_amp_fault_{case}", drawn)
    lines = joined(drawn)
    for device in devices:
        found = [line.split() for line in joined(schematic) if line.split() and line.split()[0].lower() == device]
        if len(found) != 1 or found[0][5] != KIT_DEVICE:
            raise FaultError(f"netlist/ninob_amp.spice has no single {KIT_DEVICE} named {device}")
        drain, gate, source = found[0][1:4]
        fingers = [n for n, line in enumerate(lines) if len(line.split()) > 5
                   and line.split()[5] == KIT_DEVICE and line.split()[2] == gate
                   and {line.split()[1], line.split()[3]} == {drain, source}]
        total = sum(width(lines[n].split()) for n in fingers)
        if abs(total - width(found[0])) > 0.01 * width(found[0]):
            raise FaultError(f"{EXTRACTED}: the fingers of {device} ({gate} between {drain} and {source}) "
                             f"add up to w={total:g}, not w={width(found[0]):g}")
        for n in fingers:
            lines[n] = re.sub(rf"(?<!\S){KIT_DEVICE}(?!\S)", SHIFTED_DEVICE, lines[n])
    return "\n".join(lines)


def faulted_top(top, case):
    text = subcircuit(top, "ninob", "netlist/ninob.spice")
    text = re.sub(r"(?im)^(\.subckt|\.ends)\s+ninob\b", rf"\1 ninob_fault_{case}", text)
    text, count = re.subn(r"(?im)^(x\S*\s.*\s)ninob_amp\s*$", rf"\1ninob_amp_fault_{case}", text)
    if count != 1:
        raise FaultError(f"netlist/ninob.spice instantiates ninob_amp {count} times, not once")
    return text


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else Path(".")
    out = root / "build" / "faults"
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise FaultError("PDK_ROOT is not set")
        schematic = (root / "netlist" / "ninob_amp.spice").read_text()
        extracted = (root / EXTRACTED).read_text()
        top = (root / "netlist" / "ninob.spice").read_text()
        out.mkdir(parents=True, exist_ok=True)
        for case, (devices, shift) in FAULTS.items():
            text = "\n\n".join([
                f"* written by scripts/write_faults.py from {EXTRACTED}: {shift * 1e3:g} mV on {', '.join(devices)}",
                shifted_device(pdk_root, shift), faulted_amplifier(schematic, extracted, case, devices),
                faulted_top(top, case)])
            (out / f"ninob_fault_{case}.spice").write_text(text + "\n")
    except (FaultError, OSError) as error:
        print(f"write_faults: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
