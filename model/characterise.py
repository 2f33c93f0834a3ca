#!/usr/bin/env python3
"""Block simulations at one corner, and the parameters of the real-number model taken from them."""

import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
]
VREF = 0.9
CODES = 128
JOBS = 2

NUMBER = r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?![\w.])", re.I)
ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
    r"^Too (few|many) parameters for subcircuit|^Warning from checkvalid|^Warning: (upper|lower) limit|"
    r"meas(ure)?\s+\w+\s+\S+.*failed!"
)
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(['\"]?)([^'\"\s]+)\1\s*$", re.I)
LIBRARY = re.compile(r"^(\s*\.lib\s+)(['\"]?)([^'\"\s]+)\2(\s+\S+\s*)$", re.I)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
END = re.compile(r"^\s*\.end\s*$", re.I)


class SimulationError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def subcircuits(path):
    names = set()
    for line in pathlib.Path(path).read_text().splitlines():
        match = SUBCIRCUIT.match(line)
        if match:
            names.add(match[1].lower())
    return names


def without_cells(path, cells):
    """The lines of a project netlist file less the subcircuits that the signoff netlist holds."""
    kept, skipping = [], False
    for line in pathlib.Path(path).read_text().splitlines():
        match = SUBCIRCUIT.match(line)
        if match and match[1].lower() in cells:
            skipping = True
        if not skipping:
            kept.append(line)
        elif ENDS.match(line):
            skipping = False
    return kept


def uses_standard_cells(lines):
    return any("sky130_fd_sc_hd__" in line.lower() for line in lines if not line.lstrip().startswith("*"))


def expand(lines, cells, scanned):
    """Project includes made absolute, less the cells that come from the signoff netlist."""
    body = []
    for line in lines:
        if END.match(line):
            continue
        include = INCLUDE.match(line)
        library = LIBRARY.match(line)
        if include:
            path = pathlib.Path(include[2])
            if not path.is_absolute():
                path = ROOT / path
            path = path.resolve()
            if path.is_relative_to(ROOT / "netlist"):
                inlined = without_cells(path, cells)
                body += inlined
                scanned += inlined
                continue
            if path.is_relative_to(ROOT):
                text = path.read_text()
                # ngspice reads $ROOT literally, so a file that names it is written out here
                if "$ROOT" in text:
                    body += expand(text.replace("$ROOT", str(ROOT)).splitlines(), cells, scanned)
                    continue
                scanned += text.splitlines()
            line = f".include {path}"
        elif library and not pathlib.Path(library[3]).is_absolute():
            line = f"{library[1]}{ROOT / library[3]}{library[4]}"
        body.append(line)
    return body


def compose(deck, run_dir, extra=()):
    """Write a runnable copy of a deck into run_dir and return its path.

    The cells come from $SIGNOFF_NETLIST, so an `.include netlist/...` line gives way to
    whatever that file holds besides those cells (the top subcircuit, for instance). Lines
    of extra go after the deck's own, where a .param among them overrides the deck's.
    """
    deck = pathlib.Path(deck)
    if not deck.is_absolute():
        deck = ROOT / deck
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    header = pathlib.Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = pathlib.Path(environment("SIGNOFF_NETLIST")).resolve()

    if isinstance(extra, str):
        extra = extra.splitlines()
    title, *lines = deck.read_text().replace("$ROOT", str(ROOT)).splitlines()
    scanned = []
    body = expand(lines, subcircuits(netlist), scanned)
    includes = [f".include {header}", f".include {netlist}"]
    if uses_standard_cells(body + scanned):
        includes.append(f".include {pathlib.Path(environment('PDK_ROOT')) / STANDARD_CELLS}")
    text = "\n".join([title, *includes, *body, *extra, ".end"]) + "\n"
    path = run_dir / deck.name
    path.write_text(text)
    return path


def parse(text):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def run(deck_path, run_dir, expect=()):
    """Run ngspice -b on a deck in run_dir and return {name: value} of its `name = number` lines."""
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    settings = dict(os.environ, SPICE_USERINIT_DIR=str(run_dir))
    done = subprocess.run(
        ["ngspice", "-b", str(pathlib.Path(deck_path).resolve())],
        cwd=run_dir,
        env=settings,
        capture_output=True,
        text=True,
        errors="replace",
    )
    log = run_dir / "run.log"
    log.write_text(done.stdout + done.stderr)
    errors = [line.strip() for line in (done.stdout + "\n" + done.stderr).splitlines() if ERROR.search(line)]
    if errors:
        raise SimulationError(f"{deck_path}: {errors[0]} (see {log})")
    if done.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exit code {done.returncode} (see {log})")
    values = parse(done.stdout)
    missing = [name for name in expect if name not in values]
    if missing:
        raise SimulationError(f"{deck_path}: no {', '.join(missing)} in the output (see {log})")
    broken = [name for name, value in values.items() if math.isnan(value)]
    broken += [name for name in expect if math.isinf(values[name])]
    if broken:
        raise SimulationError(f"{deck_path}: {', '.join(broken)} is not a finite number (see {log})")
    return values


# longest first, since two run at a time
SIMULATIONS = [
    ("trim_dac", "benches/trim_dac.sp", ["vout_64_v", "centre_step_mv"]),
    ("settle", "model/decks/settle.sp", ["settle_from_low_ns", "settle_from_high_ns"]),
    ("amp_ac", "benches/amp_ac.sp", ["dc_gain_db", "phase_margin_deg", "ugb_mhz", "a1_db", "a2_db"]),
    ("slew", "model/decks/slew.sp", ["slew_rise_v_per_us", "slew_fall_v_per_us"]),
    ("amp_modes", "benches/amp_modes.sp",
     ["open_gain_db", "a1_open_db", "a1_pole_khz", "a2_open_db", "a2_pole_mhz", "decision_offset_mv", "closed_ugb_mhz",
      "decision_min_mv"]),
    ("latch", "model/decks/latch.sp", ["latch_threshold_up_mv", "latch_threshold_down_mv"]),
    ("clamps", "model/decks/clamps.sp",
     ["stage1_balance_v", "stage1_low_v", "stage1_high_v", "output_low_v", "output_high_v"]),
]


def simulate(outdir, name, deck, expect):
    folder = outdir / name
    return run(compose(deck, folder), folder, expect)


def read_codes(path):
    outputs = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        outputs[int(round(float(fields[0])))] = float(fields[1])
    if sorted(outputs) != list(range(CODES)):
        raise SimulationError(f"{path} does not hold the codes 0 to {CODES - 1}")
    return [outputs[code] for code in range(CODES)]


def read_wave(path):
    times, values = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2:
            times.append(float(fields[0]))
            values.append(float(fields[1]))
    if not times:
        raise SimulationError(f"{path} holds no waveform")
    return times, values


def at(times, values, time):
    index = min(range(len(times)), key=lambda point: abs(times[point] - time))
    return values[index]


# offset tail after the loop closes on an output at a rail, fitted as one exponential between
# 150 and 400 ns after out leaves the rail. Settle.sp holds the rail until 1.1 us.
def recovery(path):
    times, values = read_wave(path)
    held = at(times, values, 1.09e-6)
    start = next((time for time, value in zip(times, values) if time > 1.09e-6 and abs(value - held) > 0.01), None)
    if start is None:
        raise SimulationError(f"{path}: the output never leaves the rail")
    final = [value for time, value in zip(times, values) if time > times[-1] - 200e-9]
    final = sum(final) / len(final)
    early = at(times, values, start + 150e-9) - final
    late = at(times, values, start + 400e-9) - final
    if early * late <= 0 or abs(late) >= abs(early):
        return 0.0, 1e-6
    time_constant = 250e-9 / math.log(early / late)
    return early * math.exp(150e-9 / time_constant), time_constant


def linear(db):
    return 10 ** (db / 20)


def parameters(figures, vdd, outdir):
    ac, modes, slew, trim = figures["amp_ac"], figures["amp_modes"], figures["slew"], figures["trim_dac"]
    clamps, settle, latch = figures["clamps"], figures["settle"], figures["latch"]
    if abs(modes["decision_offset_mv"]) >= 1000:
        raise SimulationError("amp_modes: the decision does not turn over between its two trials")
    ugb = ac["ugb_mhz"] * 1e6
    margin = ac["phase_margin_deg"]
    recovery_low = recovery(outdir / "settle" / "settle_from_low.txt")
    recovery_high = recovery(outdir / "settle" / "settle_from_high.txt")
    return {
        "vdd": vdd,  # the corner
        "vref": VREF,  # the reference source of every deck
        "loop_gain": linear(ac["dc_gain_db"]),  # amp_ac
        "ugb_hz": ugb,  # amp_ac
        "phase_margin_deg": margin,  # amp_ac
        "second_pole_hz": ugb * math.tan(math.radians(margin)),  # amp_ac, two-pole loop
        "slew_rise_v_per_s": slew["slew_rise_v_per_us"] * 1e6,  # slew
        "slew_fall_v_per_s": slew["slew_fall_v_per_us"] * 1e6,  # slew
        "stage1_gain": linear(modes["a1_open_db"]),  # amp_modes, cal high
        "stage1_pole_hz": modes["a1_pole_khz"] * 1e3,  # amp_modes, cal high
        "stage2_gain": linear(modes["a2_open_db"]),  # amp_modes, cal high
        "stage2_pole_hz": modes["a2_pole_mhz"] * 1e6,  # amp_modes, cal high
        "stage1_balance_v": clamps["stage1_balance_v"],  # clamps
        "stage1_low_v": clamps["stage1_low_v"],  # clamps
        "stage1_high_v": clamps["stage1_high_v"],  # clamps
        "output_low_v": clamps["output_low_v"],  # clamps
        "output_high_v": clamps["output_high_v"],  # clamps
        "decision_offset_v": modes["decision_offset_mv"] * 1e-3,  # amp_modes, decision trials
        "centre_step_v": trim["centre_step_mv"] * 1e-3,  # trim_dac, centre unit held until done
        "latch_threshold_up_v": latch["latch_threshold_up_mv"] * 1e-3,  # latch, after a low decision
        "latch_threshold_down_v": latch["latch_threshold_down_mv"] * 1e-3,  # latch, after a high decision
        "settle_from_low_s": settle["settle_from_low_ns"] * 1e-9,  # settle
        "settle_from_high_s": settle["settle_from_high_ns"] * 1e-9,  # settle
        "recovery_low_v": recovery_low[0],  # settle, tail after the low rail
        "recovery_low_s": recovery_low[1],  # settle
        "recovery_high_v": recovery_high[0],  # settle, tail after the high rail
        "recovery_high_s": recovery_high[1],  # settle
    }


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: characterise.py [OUTDIR]")
    try:
        outdir = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else environment("SIGNOFF_DIR")).resolve()
        vdd = float(environment("SIGNOFF_VDD"))
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            environment(name)
    except (SimulationError, ValueError) as error:
        sys.exit(f"characterise.py: {error}")
    outdir.mkdir(parents=True, exist_ok=True)

    figures, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = {pool.submit(simulate, outdir, *simulation): simulation[0] for simulation in SIMULATIONS}
        for job in concurrent.futures.as_completed(jobs):
            try:
                figures[jobs[job]] = job.result()
            except (SimulationError, OSError) as error:
                failures.append(f"{jobs[job]}: {error}")
    if failures:
        sys.exit("characterise.py: " + "\n".join(failures))

    for name, _, expect in SIMULATIONS:
        for figure in expect:
            print(f"{figure} = {figures[name][figure]:.10g}")

    try:
        model = parameters(figures, vdd, outdir)
        outputs = read_codes(outdir / "trim_dac" / "trim_codes.txt")
    except (SimulationError, OSError, ValueError, IndexError) as error:
        sys.exit(f"characterise.py: {error}")
    offsets = [output - VREF for output in outputs]
    unfinished = [name for name, value in model.items() if not math.isfinite(value)]
    unfinished += ["dac_offsets"] * any(not math.isfinite(offset) for offset in offsets)
    if unfinished:
        sys.exit(f"characterise.py: not finite: {', '.join(unfinished)}")

    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    lines = [f"# corner {corner}"] + [f"{name} {value:.10g}" for name, value in model.items()]
    (outdir / "model_params.txt").write_text("\n".join(lines) + "\n")
    lines = [f"{code} {offset:.10g}" for code, offset in enumerate(offsets)]
    (outdir / "dac_offsets.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
