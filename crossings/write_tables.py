#!/usr/bin/env python3
import argparse
import csv
import dataclasses
import math
import os
import pathlib
import re
import shlex
import subprocess
import sys
import tomllib

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
STATUS = re.compile(r"(not measured|measured|met|missed)( on the schematic)?")
LIMIT = re.compile(r"(?:at least (\S+?))?(?:, )?(?:at most (\S+))?")
SPREAD_ROWS = {"offset_after_trim"}
PASSIVES = {"typ": "typical", "low": "low", "high": "high"}
SOURCES = {
    "schematic": "schematic of every block, with its estimated wire loads",
    "extracted amplifier": "the amplifier extracted from its layout, the other blocks from their schematics",
    "drawn blocks extracted": "the amplifier, switch network, latch and bias extracted from their layouts with "
    "their fingers merged, the DAC and the top level from their schematics",
}

INTRODUCTIONS = {
    "crossings": (
        "Runs at the specification's crossings",
        "The locked corners (tt, ss_cold and ff_hot) pair slow transistors with the low supply and cold, "
        "and fast transistors with the high supply and hot. Outside CI the buffer also runs at the other "
        "crossings of the specification's process, supply, temperature and passive ranges. Each block's "
        "shortest bench runs there. The whole circuit runs its calibration, a re-calibration (recal) and an "
        "abort (recal_abort) once without mismatch, because only those benches clock the latch, and the drift "
        "bench recal_drift runs there too. The two start-up variants of bias_start (a 1 ms "
        "supply ramp, and every node at 0 V with the supply up) and amp_ac at trim codes 0 and 127 run at "
        "every corner. The rows and corners are those of crossings/crossings.toml.",
    ),
    "sweeps": (
        "Mismatch sweeps",
        "The sign-off configuration runs five mismatch samples of trim_dac and calibrate at each locked corner. "
        "Outside CI, trim_dac runs 30 samples at ff_hot and ss_cold, and calibrate 30 samples at tt, ss_cold "
        "and ff_hot. Each sweep also runs its bench once without mismatch, for the rows that take no samples. "
        "SWEEP_TRIM_CORNERS and SWEEP_CALIBRATE_CORNERS on the make command narrow a sweep to the corners "
        "named there. The rows are those of crossings/crossings.toml.",
    ),
}


class InputError(Exception):
    pass


@dataclasses.dataclass
class Row:
    name: str
    about: str
    limit: str
    low: float
    high: float
    unit: str
    stretch: bool
    status: str
    text: str

    def margin(self, value):
        bars = [value - self.low] if self.low is not None else []
        bars += [self.high - value] if self.high is not None else []
        return min(bars, default=0.0)


@dataclasses.dataclass
class Run:
    log: pathlib.Path
    bench: str
    corner: str
    at: list
    samples: int
    source: str
    rows: list
    values: dict


@dataclasses.dataclass
class Cell:
    values: list = dataclasses.field(default_factory=list)
    fault: str = ""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not a finite number")
    return value


def read_text(path):
    if not path.is_file():
        raise InputError(f"{path} is missing")
    return path.read_text()


def table_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def parse_limit(text, where):
    if text == "no limit":
        return None, None
    match = LIMIT.fullmatch(text)
    if not match or not any(match.groups()):
        raise InputError(f"{where}: cannot read the limit '{text}'")
    low, high = (None if part is None else number(part, where) for part in match.groups())
    return low, high


def read_table(path):
    lines = read_text(path).splitlines()
    if len(lines) < 2 or lines[0] != TABLE_HEADER or lines[1] != "|---" * 8 + "|":
        raise InputError(f"{path}: the header is not that of a signoff table")
    rows = []
    for index, line in enumerate(lines[2:], start=3):
        where = f"{path}:{index}"
        cells = table_cells(line)
        if not line.startswith("|") or not line.endswith("|") or len(cells) != 8:
            raise InputError(f"{where}: expected 8 cells, got '{line}'")
        about, limit, _, unit, _, _, _, status = cells
        stretch = status.endswith(" (stretch)")
        status = status.removesuffix(" (stretch)")
        if not STATUS.fullmatch(status):
            raise InputError(f"{where}: unknown status '{status}'")
        low, high = parse_limit(limit, where)
        rows.append(Row("", about, limit, low, high, unit, stretch, status, ""))
    return rows


def read_values(path):
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    if next(reader, None) != VALUES_HEADER:
        raise InputError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for index, fields in enumerate(reader, start=2):
        where = f"{path}:{index}"
        if len(fields) != len(VALUES_HEADER) or not all(fields[:3]):
            raise InputError(f"{where}: expected row, where, value, unit and netlist, got '{','.join(fields)}'")
        values.append((fields[0], fields[1], number(fields[2], where), fields[3]))
    return values


def read_command(line, path):
    words = shlex.split(line.removeprefix("$ "))
    if len(words) < 4 or words[1] != "sim":
        raise InputError(f"{path}:1: the first line is not the signoff sim command, got '{line}'")
    options = {"--at": [], "--corner": "", "--samples": "0"}
    positional = []
    index = 2
    while index < len(words):
        word = words[index]
        if word.startswith("-"):
            if index + 1 == len(words):
                raise InputError(f"{path}:1: {word} has no value")
            if word == "--at":
                options["--at"].append(words[index + 1])
            else:
                options[word] = words[index + 1]
            index += 2
        else:
            positional.append(word)
            index += 1
    if len(positional) != 2 or not options["--corner"] or "," in options["--corner"]:
        raise InputError(f"{path}:1: expected one configuration, one bench and one corner in '{line}'")
    at = [part for item in options["--at"] for part in item.split(",")]
    if len(options["--at"]) > 1 or len(at) > 1:
        raise InputError(f"{path}:1: expected at most one condition in '{line}'")
    return positional[1], options["--corner"], at, int(number(options["--samples"], f"{path}:1"))


def read_source(text, path):
    match = re.search(r"^Not a sign-off\. (.*?); runs in ", text, re.M)
    if not match:
        raise InputError(f"{path}: signoff never named the netlists it simulated")
    words = match[1]
    if not words.startswith("Schematic of "):
        return words.lower()
    named = words.removeprefix("Schematic of ")
    cells = re.split(r", | and ", named)
    if "ninob_amp" in cells:
        return "schematic"
    if re.search(r" and \d+ more$", named):
        return f"schematic of {named}"
    if any(block in cells for block in ("ninob_switch", "ninob_latch", "ninob_bias")):
        return "extracted amplifier"
    return "drawn blocks extracted"


def read_run(log):
    text = read_text(log)
    lines = text.splitlines()
    if not lines:
        raise InputError(f"{log} is empty")
    bench, corner, at, samples = read_command(lines[0], log)
    folder = log.with_suffix("")
    try:
        rows = read_table(folder / "spec" / "table.md")
        values = read_values(folder / "spec" / "values.csv")
    except InputError as error:
        if error.args[0].endswith(" is missing"):
            last = lines[-1] if len(lines) > 1 else "nothing"
            raise InputError(f"{error} (signoff printed: {last})") from None
        raise
    said = [re.fullmatch(r"row (\S+), ([a-z ]+): (.*)", line) for line in lines if line.startswith("row ")]
    if None in said or len(said) != len(rows):
        raise InputError(f"{log}: its row lines do not match {folder / 'spec' / 'table.md'}")
    for row, match in zip(rows, said):
        if match[2] != row.status:
            raise InputError(f"{log}: row {match[1]} is {match[2]} here and {row.status} in the table")
        row.name, row.text = match[1], match[3]
    known = {row.name: row for row in rows}
    found = {}
    for name, where, value, unit in values:
        if name not in known or unit != known[name].unit:
            raise InputError(f"{folder / 'spec' / 'values.csv'}: row {name} in {unit} is not in the table")
        found.setdefault(name, []).append((value, where))
    for row in rows:
        if bool(found.get(row.name)) == row.status.startswith("not measured"):
            raise InputError(f"{folder / 'spec'}: row {row.name} is {row.status} but has {len(found.get(row.name, []))} values")
    return Run(log, bench, corner, at, samples, read_source(text, log), rows, found)


def worst(row, values):
    if row.low is None and row.high is None:
        return max(values, key=lambda pair: abs(pair[0]))
    return min(values, key=lambda pair: row.margin(pair[0]))


def condition_of(where, run):
    words = where.split()
    if not words or words[0] != run.corner:
        raise InputError(f"{run.log}: a value at '{where}' is not at corner {run.corner}")
    at = [tidy_condition(word) for word in words[1:] if "=" in word]
    sampled = "sample" in words
    return " ".join(at), sampled


def tidy_condition(word):
    name, _, value = word.partition("=")
    try:
        value = f"{float(value):g}"
    except ValueError:
        pass
    return f"{name}={value}"


def fault_condition(row, run):
    return bool(run.samples and re.search(r"\bat \S+(?: \S+=\S+)* sample \d+,", row.text))


def label(at, sampled, count):
    parts = [at] * bool(at) + [f"{count} samples"] * sampled
    return ", ".join(parts) or "nominal"


def show(value):
    return f"{value:.5g}"


def collect(runs):
    benches = {}
    for run in runs:
        bench = benches.setdefault(run.bench, {"rows": {}, "lines": {}})
        for row in run.rows:
            earlier = bench["rows"].setdefault(row.name, row)
            if (earlier.limit, earlier.unit, earlier.about) != (row.limit, row.unit, row.about):
                raise InputError(f"{run.log}: row {row.name} has another limit or unit than in an earlier run")
            groups = {}
            for value, where in run.values.get(row.name, []):
                groups.setdefault(condition_of(where, run), []).append((value, where))
            cells = []
            if not groups:
                at = " ".join(tidy_condition(word) for word in run.at)
                cells.append((label(at, fault_condition(row, run), run.samples), Cell(fault=row.text)))
            for (at, sampled), found in groups.items():
                cells.append((label(at, sampled, len({where for _, where in found})), Cell(values=found)))
            for condition, cell in cells:
                line = bench["lines"].setdefault((run.corner, condition, run.source), {})
                if row.name in line:
                    raise InputError(f"{run.log}: row {row.name} at {run.corner}, {condition} is in an earlier run too")
                line[row.name] = cell
    return benches


def heading(row):
    unit = f" ({row.unit})" if row.unit else ""
    return f"{row.name}{unit}, {row.limit}" + ", stretch" * row.stretch


def text_of(row, cell):
    if not cell.values:
        return "**no value**"
    value, where = worst(row, cell.values)
    numbers = [number for number, _ in cell.values]
    missed = row.margin(value) < 0
    text = show(value)
    samples = {where for _, where in cell.values}
    if len(samples) > 1:
        sample = re.search(r"sample (\d+)", where)
        text += f" at sample {sample[1]}" if sample else ""
        text += f" ({show(min(numbers))} to {show(max(numbers))})"
    if missed:
        text = f"**{text}, missed**"
    return text


def misses(benches):
    found = []
    for name, bench in benches.items():
        for (corner, condition, _), cells in bench["lines"].items():
            for row_name, cell in cells.items():
                row = bench["rows"][row_name]
                if not cell.values:
                    place = corner + f", {condition}" * (condition != "nominal")
                    found.append(f"{name} at {place}, row {row_name}: no value ({cell.fault.rstrip('.')}).")
                    continue
                bad = [(value, where) for value, where in cell.values if row.margin(value) < 0]
                if bad:
                    value, where = worst(row, bad)
                    unit = f" {row.unit}" if row.unit else ""
                    places = {where for _, where in cell.values}
                    outside = {where for _, where in bad}
                    count = f", {len(outside)} of {len(places)} samples outside" if len(places) > 1 else ""
                    kind = "missed (stretch)" if row.stretch else "missed"
                    found.append(f"{name} at {where}, row {row_name}: {show(value)}{unit} against {row.limit}, {kind}{count}.")
    return found


def commit(output):
    # the tables that this script writes are left out, so that a fresh copy of one does not count as a change
    status = ["git", "status", "--porcelain", "--", "."]
    for kind in INTRODUCTIONS:
        table = pathlib.Path(os.path.relpath(output.resolve().with_name(f"{kind}.md")))
        if table.parts and table.parts[0] != "..":
            status.append(f":(exclude){table}")
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(status, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise InputError(f"git cannot name the commit: {error}") from None
    return head, dirty


def read_corners(path):
    # a corner is the crossings' own when a configuration in the given one's folder defines it,
    # and locked when it comes from a configuration elsewhere (signoff/)
    corners, seen = [], set()
    folder = path.resolve().parent

    def walk(file):
        if file.resolve() in seen:
            return
        seen.add(file.resolve())
        settings = tomllib.loads(read_text(file))
        included = settings.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            walk(pathlib.Path(other))
        for corner in settings.get("corner", []):
            corners.append((corner, file.resolve().parent == folder))

    try:
        walk(path)
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    return corners


def corner_table(corners, used):
    lines = ["| Corner | Transistors | Supply (V) | Temperature (°C) | Resistors and capacitors | Locked |", "|---|---|---|---|---|---|"]
    for corner, own in corners:
        if corner["name"] in used:
            passives = PASSIVES[corner.get("res", "typ")]
            lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} | {'no' if own else 'yes'} |")
    return lines


def source_text(sources):
    if len(sources) > 1:
        return "; ".join(sorted(sources)) + " (the Netlist column names those of each line)"
    return SOURCES.get(*sources, *sources)


def write(runs, kind, command, corners, head, dirty):
    title, introduction = INTRODUCTIONS[kind]
    benches = collect(runs)
    sources = {run.source for run in runs}
    order = [corner["name"] for corner, _ in corners] if corners else []
    order += [run.corner for run in runs if run.corner not in order]
    revision = head + " + uncommitted changes" * bool(dirty.strip())
    lines = [f"# {title}", "", introduction, "",
             "| Run | |", "|---|---|",
             f"| Commit | {revision} |",
             f"| Command | `{command}` |",
             f"| Netlists | {source_text(sources)} |",
             f"| signoff sim runs | {len(runs)} |", ""]
    if corners:
        lines += ["## Corners", "", *corner_table(corners, {run.corner for run in runs}), ""]
    lines += ["## Misses and failures", ""]
    found = misses(benches)
    lines += [f"- {item}" for item in found] if found else ["Every row is met in every run, and every run gave its values."]
    lines.append("")
    for name, bench in benches.items():
        rows = list(bench["rows"].values())
        spread = [row for row in rows if row.name in SPREAD_ROWS]
        mixed = len(sources) > 1
        header = ["Corner", "Condition", *(heading(row) for row in rows)]
        header += [f"{row.name} spread ({row.unit})" for row in spread]
        header += ["Netlist"] * mixed
        lines += [f"## {name}", "", "| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
        keys = sorted(bench["lines"], key=lambda key: (order.index(key[0]), key[1] != "nominal", key[1]))
        for key in keys:
            corner, condition, source = key
            cells = bench["lines"][key]
            texts = [text_of(row, cells[row.name]) if row.name in cells else "" for row in rows]
            for row in spread:
                cell = cells.get(row.name)
                numbers = [value for value, _ in cell.values] if cell else []
                texts.append(show(max(numbers) - min(numbers)) if len(numbers) > 1 else "")
            texts += [source] * mixed
            lines.append("| " + " | ".join([corner, condition, *texts]) + " |")
        lines.append("")
    lines += ["## Rows", "", "| Row | Bench | Description |", "|---|---|---|"]
    lines += [f"| {row.name} | {name} | {row.about} |" for name, bench in benches.items() for row in bench["rows"].values()]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="markdown tables from signoff sim runs")
    parser.add_argument("--kind", choices=sorted(INTRODUCTIONS), required=True)
    parser.add_argument("--command", required=True, help="the make command that ran the logs")
    parser.add_argument("--config", type=pathlib.Path, help="configuration whose corners are listed")
    parser.add_argument("--output", type=pathlib.Path, required=True)
    parser.add_argument("logs", nargs="+", type=pathlib.Path, help="logs of signoff sim, each beside its --out folder")
    args = parser.parse_args(argv)
    try:
        runs = [read_run(log) for log in args.logs]
        corners = read_corners(args.config) if args.config else []
        head, dirty = commit(args.output)
        text = write(runs, args.kind, args.command, corners, head, dirty)
    except InputError as error:
        print(f"write_tables.py: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
