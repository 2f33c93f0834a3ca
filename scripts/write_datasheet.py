#!/usr/bin/env python3
"""Write the table of results in doc/datasheet.md and README.md from signoff's values.

    python3 scripts/write_datasheet.py --run "DESCRIPTION" [--signoff build/signoff]

The table between the two markers in each document is replaced. Every value comes from the
spec/values.csv of each configuration in the given build folder, and the netlist of each
bench's run folder says which blocks were extracted.
"""

import argparse
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
DOCUMENTS = [ROOT / "doc" / "datasheet.md", ROOT / "README.md"]
BEGIN = "<!-- table of results: written by scripts/write_datasheet.py -->"
END = "<!-- end of the table of results -->"
CONFIGS = {
    "ninob": "signoff/ninob.toml",
    "ninob_amp": "signoff/ninob_amp.toml",
    "ninob_switch": "signoff/ninob_switch.toml",
    "ninob_latch": "signoff/ninob_latch.toml",
    "ninob_bias": "signoff/ninob_bias.toml",
}
BLOCKS = {
    "ninob_amp": "amplifier",
    "ninob_switch": "switch network",
    "ninob_latch": "latch",
    "ninob_bias": "bias",
    "ninob_dac": "DAC",
}
FAULT_COPY = ROOT / "build" / "faults" / "ninob_fault_one.spice"

ROW_SOURCES = {
    "model_search": "model",
    "model_agreement": "model against one transistor calibration ({})",
    "model_code_agreement": "model against two transistor calibrations ({})",
    "model_decision_agreement": "model against amp_modes ({})",
    "model_residual": "model",
    "model_sweep_search": "model, from block runs alone",
    "model_recal_search": "model, from block runs alone",
    "amplifier_headroom": "schematic copy at the extracted amplifier's ports",
}
SOURCES = {
    "logic": "RTL, Verilator and Icarus",
    "flow": "routed controller, OpenROAD",
}


# commands with no corner, whose rows signoff files under tt
CONDITIONS = {
    "logic": "one run, RTL",
    "flow": "one run, slow and fast Liberty with 5% derate",
}

# rows whose bench sweeps a setting within each run and prints the worst, with the figure
# that it prints for each setting
SWEEPS = {
    "supply_rejection": ("trim code", re.compile(r"(?m)^psrr_db_code(\d+) = (\S+)$")),
}


def read_config(path):
    config = tomllib.loads((ROOT / path).read_text())
    for include in ([config["include"]] if isinstance(config.get("include"), str) else config.get("include", [])):
        included = read_config(include)
        for key, value in included.items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            else:
                config.setdefault(key, value)
    return config


def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"write_datasheet: {path} is missing")
    values = {}
    with path.open() as file:
        for record in csv.DictReader(file):
            values.setdefault(record["row"], {}).setdefault(record["where"], float(record["value"]))
    return values


def source(row, bench, folder):
    if bench in SOURCES:
        return SOURCES[bench]
    runs = sorted((folder / "spec" / bench).glob("*/cells.spice"))
    if not runs:
        sys.exit(f"write_datasheet: no run folder of bench {bench} under {folder}")
    text = runs[0].read_text()
    extracted = [name for name in BLOCKS if re.search(rf"(?m)^\* {name}, extracted by (Magic|the project)$", text)]
    # the fault benches hold a renamed copy of the extracted amplifier
    if bench.startswith("fault_"):
        if not FAULT_COPY.is_file():
            sys.exit(f"write_datasheet: {FAULT_COPY} is missing")
        if "from build/extracted/ninob_amp" in FAULT_COPY.read_text().split("\n", 1)[0]:
            extracted.append("ninob_amp")
    present = [name for name in BLOCKS if re.search(rf"(?m)^\.subckt {name}\s", text)]
    described = blocks(extracted, [name for name in present if name not in extracted])
    if row in ROW_SOURCES:
        return ROW_SOURCES[row].format(described)
    return described


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def blocks(extracted, schematic):
    """Which blocks a bench ran extracted, and which of the others it held as schematics."""
    if not extracted:
        return "schematic"
    drawn = listed([BLOCKS[name] for name in BLOCKS if name in extracted])
    if len(extracted) == len(BLOCKS):
        return f"{drawn} extracted"
    if not schematic:
        return f"{drawn} extracted, other blocks schematic"
    return f"{drawn} extracted, {listed([BLOCKS[name] for name in BLOCKS if name in schematic])} schematic"


def number(value):
    return f"{value:.4g}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return ", ".join(parts) or "none"


def within(row, value):
    return row.get("min", value) <= value <= row.get("max", value)


def sweep(name, bench, folder):
    """Each corner's figure for each setting of the row's sweep, from the bench's run logs."""
    noun, pattern = SWEEPS[name]
    logs = sorted((folder / "spec" / bench).glob("*/run.log"))
    if not logs:
        sys.exit(f"write_datasheet: no run log of bench {bench} under {folder}")
    figures = {}
    for log in logs:
        found = pattern.findall(log.read_text())
        if not found:
            sys.exit(f"write_datasheet: {log} holds no figure of the {noun} sweep")
        figures[log.parent.name] = {int(setting): float(value) for setting, value in found}
    return figures


def status(row, found, swept=None):
    if "min" not in row and "max" not in row:
        word = "measured"
    elif all(within(row, value) for value in found.values()):
        word = "met"
    else:
        corners = sorted({where.split()[0] for where, value in found.items() if not within(row, value)})
        places = []
        for corner in corners:
            settings = [str(setting) for setting, value in sorted((swept or {}).get(corner, {}).items())
                        if not within(row, value)]
            if settings:
                noun = SWEEPS[row["name"]][0] + ("s" if len(settings) > 1 else "")
                places.append(f"{corner} at {noun} {listed(settings)}")
            else:
                places.append(corner)
        word = "missed at " + listed(places)
    return word + " (stretch)" if row.get("stretch") else word


def table(signoff_folder):
    lines = [
        "| Parameter | Limit | Min | Typ | Max | Unit | Conditions | Source | Status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for config_name, config_path in CONFIGS.items():
        config = read_config(config_path)
        folder = signoff_folder / config_name
        values = read_values(folder)
        for row in config.get("spec", []):
            bench = row["figure"].split(".")[0]
            found = values.get(row["name"])
            if not found:
                sys.exit(f"write_datasheet: no value of row {row['name']} in {folder}")
            nominal = [value for where, value in found.items() if where == "tt"]
            samples = sum(1 for where in found if "sample" in where)
            corners = sorted({where.split()[0] for where in found})
            conditions = CONDITIONS.get(bench, ", ".join(corners))
            if samples:
                conditions += f", {samples} mismatch samples"
            if "at" in row:
                conditions += ", " + ", ".join(f"{key} {value}" for key, value in row["at"].items())
            swept = sweep(row["name"], bench, folder) if row["name"] in SWEEPS else None
            if swept:
                settings = sorted({setting for figures in swept.values() for setting in figures})
                conditions += f", {SWEEPS[row['name']][0]}s " + listed([str(setting) for setting in settings])
            lines.append("| {} | {} | {} | {} | {} | {} | {} | {} | {} |".format(
                row.get("about", row["name"]), limit(row), number(min(found.values())),
                number(nominal[0]) if nominal else "", number(max(found.values())), row.get("unit", ""),
                conditions, source(row["name"], bench, folder), status(row, found, swept)))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="the run that made the values, commit and command")
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"))
    arguments = parser.parse_args()

    body = f"{BEGIN}\nValues from {arguments.run}.\n\n{table(pathlib.Path(arguments.signoff))}\n{END}"
    for document in DOCUMENTS:
        text = document.read_text()
        if BEGIN not in text or END not in text:
            sys.exit(f"write_datasheet: {document} lacks the table's markers")
        head, rest = text.split(BEGIN, 1)
        _, tail = rest.split(END, 1)
        document.write_text(head + body + tail)


if __name__ == "__main__":
    main()
