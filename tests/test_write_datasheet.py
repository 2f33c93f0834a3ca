import sys
from pathlib import Path

import pytest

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
            if row["name"] in write_datasheet.SWEEPS:
                (run / "run.log").write_text(f"psrr_db_code0 = {figure}\npsrr_db_code64 = {figure}\n")
        (folder / "values.csv").write_text("\n".join(lines) + "\n")
    return tmp_path


# the supply rejection bench at each corner, each code's figure in its run log and the worst in values.csv
def sweep_runs(folder, figures):
    spec = folder / "ninob" / "spec"
    kept = [line for line in (spec / "values.csv").read_text().splitlines() if not line.startswith("supply_rejection,")]
    for corner, codes in figures.items():
        run = spec / "amp_psrr" / corner
        run.mkdir(parents=True, exist_ok=True)
        (run / "cells.spice").write_text((spec / "amp_psrr" / "tt" / "cells.spice").read_text())
        (run / "run.log").write_text("".join(f"psrr_db_code{code} = {value}\n" for code, value in codes.items())
                                     + f"psrr_db = {min(codes.values())}\n")
        kept.append(f"supply_rejection,{corner},{min(codes.values())},dB,schematic")
    (spec / "values.csv").write_text("\n".join(kept) + "\n")


def rejection_line(folder):
    lines = write_datasheet.table(folder).splitlines()[2:]
    return next(line for line in lines if line.startswith("| Supply rejection"))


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
    assert gain.endswith("| missed at tt |")


def test_swept_codes_are_conditions_and_a_missed_code_is_named(tmp_path, monkeypatch):
    folder = signoff_folder(tmp_path, monkeypatch)
    sweep_runs(folder, {"tt": {0: 46.4, 64: 44.0, 127: 40.2},
                        "ss_cold": {0: 48.2, 64: 42.2, 127: 36.4},
                        "ff_hot": {0: 39.5, 64: 45.9, 127: 44.7}})
    cells = rejection_line(folder).split(" | ")
    assert cells[2] == "36.4" and cells[3] == "40.2" and cells[4] == "40.2"
    assert cells[6] == "ff_hot, ss_cold, tt, trim codes 0, 64 and 127"
    assert cells[8] == "missed at ff_hot at trim code 0 and ss_cold at trim code 127 (stretch) |"


def test_every_code_met_is_met(tmp_path, monkeypatch):
    folder = signoff_folder(tmp_path, monkeypatch)
    sweep_runs(folder, {"tt": {127: 40.2, 0: 46.4}, "ss_cold": {0: 40.4, 127: 43.4}})
    line = rejection_line(folder)
    assert line.endswith("| met (stretch) |")
    assert "| ss_cold, tt, trim codes 0 and 127 |" in line


def test_codes_missed_in_either_order_are_all_named(tmp_path, monkeypatch):
    folder = signoff_folder(tmp_path, monkeypatch)
    sweep_runs(folder, {"ss_cold": {127: 36.4, 91: 39.5, 0: 48.2, 64: 42.2}})
    assert rejection_line(folder).endswith("| missed at ss_cold at trim codes 91 and 127 (stretch) |")


def test_a_missing_or_garbled_sweep_log_fails(tmp_path, monkeypatch):
    folder = signoff_folder(tmp_path, monkeypatch)
    log = folder / "ninob" / "spec" / "amp_psrr" / "tt" / "run.log"
    log.write_text("psrr_db = 44.0\npsrr_db_code64 44.0\n")
    with pytest.raises(SystemExit, match="holds no figure"):
        write_datasheet.table(folder)
    log.unlink()
    with pytest.raises(SystemExit, match="no run log of bench amp_psrr"):
        write_datasheet.table(folder)
