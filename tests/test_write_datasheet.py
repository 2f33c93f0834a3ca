import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
import write_datasheet  # noqa: E402


# one value per row at tt, at its limit unless given, and a run folder per bench, with the amplifier
# extracted in amp_ac's
def signoff_folder(tmp_path, value=None):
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
            cells = "* ninob_amp, extracted by Magic\n" if row["figure"].startswith("amp_ac") else "* schematic\n"
            (run / "cells.spice").write_text(cells)
        (folder / "values.csv").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_every_row_has_a_line_with_its_source(tmp_path):
    lines = write_datasheet.table(signoff_folder(tmp_path)).splitlines()[2:]
    rows = sum(len(write_datasheet.read_config(path)["spec"]) for path in write_datasheet.CONFIGS.values())
    assert len(lines) == rows
    gain = next(line for line in lines if line.startswith("| Open-loop DC gain"))
    assert "| schematic, amplifier extracted |" in gain
    assert gain.endswith("| met |")
    assert any("| model |" in line for line in lines)
    assert any("| RTL, Verilator and Icarus |" in line for line in lines)


def test_a_missed_limit_is_marked(tmp_path):
    lines = write_datasheet.table(signoff_folder(tmp_path, value=-1000.0)).splitlines()[2:]
    gain = next(line for line in lines if line.startswith("| Open-loop DC gain"))
    assert gain.endswith("| missed |")
