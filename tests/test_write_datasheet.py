import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
import write_datasheet  # noqa: E402


DRAWN = ["ninob_amp", "ninob_switch", "ninob_latch", "ninob_bias"]


# one value per row at tt, at its limit unless given, and a run folder per bench, with the drawn
# blocks extracted in the whole circuit's and each block extracted in its own configuration
def signoff_folder(tmp_path, monkeypatch, value=None):
    fault_copy = tmp_path / "ninob_fault_one.spice"
    fault_copy.write_text("* written by scripts/write_faults.py from build/extracted/ninob_amp_reduced.spice: 20 mV on xq1\n")
    monkeypatch.setattr(write_datasheet, "FAULT_COPY", fault_copy)
    for name, path in write_datasheet.CONFIGS.items():
        folder = tmp_path / name / "spec"
        folder.mkdir(parents=True)
        config = write_datasheet.read_config(path)
        lines = ["row,where,value,unit,netlist"]
        for row in config["spec"]:
            figure = value if value is not None else row.get("min", row.get("max", 0.0))
            lines.append(f"{row['name']},tt,{figure},,schematic")
            run = folder / row["figure"].split(".")[0] / "tt"
            run.mkdir(parents=True, exist_ok=True)
            bench = row["figure"].split(".")[0]
            # a fault bench holds a renamed copy of the amplifier in place of the cell
            extracted = [block for block in DRAWN if block == name
                         or name == "ninob" and not (bench.startswith("fault_") and block == "ninob_amp")]
            # signoff names its own extraction by Magic and a configured one by the project
            source = "Magic" if name != "ninob" else "the project"
            cells = "".join(f"* {block}, extracted by {source}\n.subckt {block}\n.ends\n" for block in extracted)
            # a block's own configuration takes the other blocks from its deck, not from cells.spice
            dac = "* ninob_dac\n.subckt ninob_dac vdd\n.ends\n" if name == "ninob" else ""
            (run / "cells.spice").write_text(cells + dac)
        (folder / "values.csv").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_every_row_has_a_line_with_its_source(tmp_path, monkeypatch):
    lines = write_datasheet.table(signoff_folder(tmp_path, monkeypatch)).splitlines()[2:]
    rows = sum(len(write_datasheet.read_config(path)["spec"]) for path in write_datasheet.CONFIGS.values())
    assert len(lines) == rows
    gain = next(line for line in lines if line.startswith("| Open-loop DC gain"))
    assert "| amplifier, switch network, latch and bias extracted, DAC schematic |" in gain
    assert gain.endswith("| met |")
    faulted = next(line for line in lines if line.startswith("| Offset after trim, 20 mV shift on one input device"))
    assert "| amplifier, switch network, latch and bias extracted, DAC schematic |" in faulted
    assert any("| latch extracted, other blocks schematic |" in line for line in lines)
    assert any("| bias extracted, other blocks schematic |" in line for line in lines)
    assert any("| amplifier extracted, other blocks schematic |" in line for line in lines)
    assert any("| model |" in line for line in lines)
    assert any("| RTL, Verilator and Icarus |" in line for line in lines)


def test_a_missed_limit_is_marked(tmp_path, monkeypatch):
    lines = write_datasheet.table(signoff_folder(tmp_path, monkeypatch, value=-1000.0)).splitlines()[2:]
    gain = next(line for line in lines if line.startswith("| Open-loop DC gain"))
    assert gain.endswith("| missed |")
