#!/usr/bin/env python3
import argparse
import math
import pathlib
import re
import statistics
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "#1f5fbf", "ss_cold": "#2a9d4b", "ff_hot": "#d0452b"}
VREF = 0.9
SIZE = (6.0, 4.0)
DPI = 100
# signoff marks the netlists that it extracts itself and those that the project gives it
EXTRACTED = ("* ninob_amp, extracted by Magic", "* ninob_amp, extracted by the project")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SAMPLE_FIGURES = {"before": "offset_before_trim_mv", "after": "offset_after_trim_mv"}
CALIBRATION_COLUMNS = ["time_s", "vout_v", "code", "done_v"]
CALIBRATION_FILES = {"transistors": "calibration_transistors.txt", "model": "calibration_model.txt"}
TIMING_COLUMNS = ["time_s", "vout_v", "cal_v", "strobe_v", "done_v", "idle_v"]
TIMING_SIGNALS = ["cal", "strobe", "done", "idle"]
TIMING_RANGE_MV = 5


class InputError(Exception):
    pass


def require(path, hint):
    if not path.is_file():
        raise InputError(f"{path} is missing; {hint}")
    return path


# header, when given, is the list of names that the first line must hold (ngspice's wrdata writes it bare)
def read_columns(path, count, header=None):
    lines = path.read_text().splitlines()
    first = 0
    if header is not None:
        names = lines[0].split() if lines else []
        if names != header:
            raise InputError(f"{path}: header names {' '.join(names)}, expected {' '.join(header)}")
        first = 1
    rows = []
    for number, line in enumerate(lines[first:], start=first + 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            values = [float(field) for field in text.split()]
        except ValueError:
            raise InputError(f"{path}:{number}: cannot read '{text}'") from None
        if len(values) != count:
            raise InputError(f"{path}:{number}: expected {count} columns, got {len(values)}")
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path}:{number}: a value is not a number: '{text}'")
        rows.append(values)
    if not rows:
        raise InputError(f"{path} holds no data")
    return [list(column) for column in zip(*rows)]


def read_figures(log):
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def run_folder(runs, bench, corner):
    return runs / bench / "spec" / bench / corner


def amplifier_source(folders):
    kinds = set()
    for folder in folders:
        cells = folder / "cells.spice"
        if not cells.is_file():
            raise InputError(f"{cells} is missing, so the amplifier's netlist is not known")
        text = cells.read_text(errors="replace")
        kinds.add("extracted" if any(marker in text for marker in EXTRACTED) else "schematic")
    if len(kinds) != 1:
        raise InputError(f"the runs in {folders[0].parent} mix extracted and schematic amplifiers")
    return "extracted amplifier" if kinds == {"extracted"} else "schematic amplifier"


def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    return figure, axes


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="#555555", ha="left", va="bottom")


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"plot_curves: wrote {path}")


def plot_loop_gain(runs, output):
    hint = "run signoff sim on amp_ac with --out build/curves/amp_ac"
    figure, (gain, phase) = new_figure(2, 1, sharex=True)
    for corner in CORNERS:
        folder = run_folder(runs, "amp_ac", corner)
        frequency, loop_db, _, loop_deg = read_columns(require(folder / "loop_gain.txt", hint), 4)
        margin = read_figures(require(folder / "run.log", hint)).get("phase_margin_deg")
        if margin is None:
            raise InputError(f"{folder / 'run.log'} has no phase_margin_deg")
        label = f"{corner}, {margin:.1f}° margin"
        gain.semilogx(frequency, loop_db, color=COLOURS[corner], label=label)
        phase.semilogx(frequency, loop_deg, color=COLOURS[corner])

    gain.axhline(0, color="#888888", linewidth=0.6)
    gain.set_ylabel("Loop gain (dB)")
    gain.set_ylim(-40, 80)
    gain.legend(fontsize=7, loc="lower left")
    phase.axhline(-180, color="#888888", linewidth=0.6)
    phase.set_ylabel("Phase (°)")
    phase.set_ylim(-200, 10)
    phase.set_yticks([-180, -135, -90, -45, 0])
    phase.set_xlabel("Frequency (Hz)")
    phase.set_xlim(1, 1e9)
    for axes in (gain, phase):
        axes.grid(True, which="major", linewidth=0.4)
        axes.tick_params(labelsize=8)
    source = amplifier_source([run_folder(runs, "amp_ac", corner) for corner in CORNERS])
    gain.set_title(f"Loop gain of the unity-gain buffer, {source}", fontsize=9)
    footnote(figure, "amp_ac, Tian probe in the feedback wire, code 64, 5 pF ∥ 20 kΩ")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, output / "loop_gain.png")


def plot_trim_codes(runs, output):
    hint = "run signoff sim on trim_dac with --out build/curves/trim_dac"
    figure, axes = new_figure()
    for corner in CORNERS:
        path = require(run_folder(runs, "trim_dac", corner) / "trim_codes.txt", hint)
        codes, vout = read_columns(path, 2)
        if len(codes) != 128:
            raise InputError(f"{path} holds {len(codes)} codes, not 128")
        offset = [(value - VREF) * 1e3 for value in vout]
        axes.plot(codes, offset, color=COLOURS[corner], label=corner, linewidth=1.2)

    axes.axhline(0, color="#888888", linewidth=0.6)
    axes.axvline(64, color="#888888", linewidth=0.6, linestyle=":")
    axes.set_xlim(0, 127)
    axes.set_xticks([0, 16, 32, 48, 64, 80, 96, 112, 127])
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Output offset from 0.9 V (mV)")
    axes.grid(True, linewidth=0.4)
    axes.tick_params(labelsize=8)
    axes.legend(fontsize=8, loc="upper left")
    source = amplifier_source([run_folder(runs, "trim_dac", corner) for corner in CORNERS])
    axes.set_title(f"Output offset against trim code, {source}", fontsize=9)
    footnote(figure, "trim_dac, closed-loop buffer, operating point at each code, nominal devices")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, output / "trim_codes.png")


def read_samples(sweeps):
    hint = "make sweeps writes it (the curves do not rerun the sweeps)"
    if not sweeps.is_dir():
        raise InputError(f"{sweeps} is missing; {hint}")
    samples = {}
    folders = []
    for corner in CORNERS:
        folder = sweeps / corner / "calibrate" / "spec" / "calibrate"
        logs = sorted(folder.glob("*_sample_*/run.log"))
        if not logs:
            raise InputError(f"{folder} holds no calibrate samples; {hint}")
        values = {key: [] for key in SAMPLE_FIGURES}
        for log in logs:
            folders.append(log.parent)
            figures = read_figures(log)
            for key, name in SAMPLE_FIGURES.items():
                if name not in figures:
                    raise InputError(f"{log} has no {name}")
                values[key].append(figures[name])
        samples[corner] = values
    counts = {corner: len(samples[corner]["before"]) for corner in CORNERS}
    if len(set(counts.values())) != 1:
        raise InputError(f"the corners of {sweeps} hold different numbers of samples: {counts}")
    return samples, amplifier_source(folders)


def sample_statistics(values):
    return {
        "count": len(values),
        "min": min(values),
        "mean": statistics.fmean(values),
        "max": max(values),
        "std": statistics.stdev(values) if len(values) > 1 else 0.0,
    }


def write_sample_table(samples, path):
    lines = [
        "| Corner | Samples | Offset | Minimum (mV) | Mean (mV) | Maximum (mV) | Standard deviation (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, values in samples.items():
        for key, name in (("before", "before trim"), ("after", "after trim")):
            stats = sample_statistics(values[key])
            lines.append(
                f"| {corner} | {stats['count']} | {name} | {stats['min']:.3f} | {stats['mean']:.3f} "
                f"| {stats['max']:.3f} | {stats['std']:.3f} |"
            )
    text = "\n".join(lines) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text, end="")
    print(f"plot_curves: wrote {path}")


def plot_offset_samples(sweeps, output, table):
    samples, source = read_samples(sweeps)
    write_sample_table(samples, table)

    figure, (before, after) = new_figure(1, 2)
    for axes, key, title, step in ((before, "before", "Before trim, at code 64", 0.5),
                                   (after, "after", "After trim", 0.05)):
        values = [value for corner in samples for value in samples[corner][key]]
        low = math.floor(min(values) / step) * step
        high = math.ceil(max(values) / step) * step
        bins = [low + index * step for index in range(round((high - low) / step) + 1)]
        axes.hist([samples[corner][key] for corner in CORNERS], bins=bins, histtype="bar", rwidth=0.9,
                  color=[COLOURS[corner] for corner in CORNERS], label=CORNERS)
        axes.yaxis.set_major_locator(ticker.MaxNLocator(integer=True))
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("Offset (mV)")
        axes.grid(True, linewidth=0.4)
        axes.tick_params(labelsize=8)
    before.set_ylabel("Samples")
    before.legend(fontsize=8, loc="upper left")
    count = len(samples[CORNERS[0]]["before"])
    figure.suptitle(f"Offset over {count} mismatch samples per corner, {source}", fontsize=9)
    footnote(figure, "calibrate, make sweeps (build/crossings/sweeps)")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, output / "offset_samples.png")


def plot_noise(runs, output):
    hint = "run signoff sim on amp_noise with --out build/curves/amp_noise"
    figure, axes = new_figure()
    for corner in CORNERS:
        folder = run_folder(runs, "amp_noise", corner)
        frequency, density = read_columns(require(folder / "noise_density.txt", hint), 2)
        total = read_figures(require(folder / "run.log", hint)).get("noise_out_uv_rms")
        if total is None:
            raise InputError(f"{folder / 'run.log'} has no noise_out_uv_rms")
        axes.loglog(frequency, [value * 1e9 for value in density], color=COLOURS[corner],
                    label=f"{corner}, {total:.0f} µV rms from 1 kHz to 100 MHz")

    axes.set_xlim(1e3, 1e8)
    axes.set_ylim(4, 100)
    axes.set_yticks([5, 10, 20, 50, 100])
    axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/√Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.tick_params(labelsize=8)
    axes.legend(fontsize=7, loc="lower left")
    source = amplifier_source([run_folder(runs, "amp_noise", corner) for corner in CORNERS])
    axes.set_title(f"Output noise of the closed-loop buffer, {source}", fontsize=9)
    footnote(figure, "amp_noise, .noise in normal mode at code 64, an estimate (no periodic noise analysis)")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, output / "noise.png")


def read_calibration(path):
    header = None
    for line in path.read_text().splitlines():
        if line.strip():
            header = line
            break
    if header is None or not header.lstrip().startswith("#"):
        raise InputError(f"{path} must begin with a header line that starts with #")
    names = header.lstrip("# \t").split()
    if names != CALIBRATION_COLUMNS:
        raise InputError(f"{path}: header names {' '.join(names)}, expected {' '.join(CALIBRATION_COLUMNS)}")
    return dict(zip(CALIBRATION_COLUMNS, read_columns(path, len(CALIBRATION_COLUMNS))))


def plot_calibration(model_run, output):
    hint = "the model bench writes it (signoff sim signoff/ninob.toml model --corner tt --out build/curves/model)"
    traces = {key: read_calibration(require(model_run / name, hint)) for key, name in CALIBRATION_FILES.items()}

    figure, (vout, code, done) = new_figure(3, 1, sharex=True, gridspec_kw={"height_ratios": [4, 2, 1]})
    styles = {"transistors": {"color": "#1f5fbf", "linewidth": 1.2},
              "model": {"color": "#d0452b", "linewidth": 1.0, "linestyle": "--"}}
    for key, trace in traces.items():
        time_us = [value * 1e6 for value in trace["time_s"]]
        vout.plot(time_us, [(value - VREF) * 1e3 for value in trace["vout_v"]], label=key, **styles[key])
        code.step(time_us, trace["code"], where="post", **styles[key])
        done.plot(time_us, trace["done_v"], **styles[key])

    # symmetric log, so that the sub-millivolt offsets and the open-phase excursions fit one axis
    vout.set_yscale("symlog", linthresh=1, linscale=1)
    vout.set_ylim(-1000, 1000)
    vout.set_yticks([-100, -1, 0, 1, 100])
    vout.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    vout.set_ylabel("Output (mV)", fontsize=8)
    vout.legend(fontsize=7, loc="upper right")
    code.set_ylabel("Code", fontsize=8)
    code.set_ylim(-4, 131)
    code.set_yticks([0, 32, 64, 96, 127])
    done.set_ylabel("done (V)", fontsize=8)
    done.set_xlabel("Time (µs)")
    for axes in (vout, code, done):
        axes.grid(True, linewidth=0.4)
        axes.tick_params(labelsize=8)
    vout.set_title("One calibration at tt on transistors and on the model", fontsize=9)
    note = "model bench at tt, output relative to 0.9 V"
    if (model_run / "cells.spice").is_file():
        note += f", transistors with the {amplifier_source([model_run])}"
    footnote(figure, note)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, output / "calibration.png")


def read_timing(path):
    return dict(zip(TIMING_COLUMNS, read_columns(path, len(TIMING_COLUMNS), header=TIMING_COLUMNS)))


# time from the fall of done that starts the re-calibration
def timing_origin(trace, path):
    threshold = max(trace["done_v"]) / 2
    for time, done in zip(trace["time_s"], trace["done_v"]):
        if done < threshold:
            return time
    raise InputError(f"{path}: done never falls")


def plot_recalibration(runs, output):
    cases = [("recal", "recal_wave.txt", ["loaded_code", "recal_code", "recal_settling_us"],
              "Re-calibration from code {loaded_code:.0f} to {recal_code:.0f}, settled in {recal_settling_us:.2f} µs"),
             ("recal_abort", "abort_wave.txt", ["abort_code", "abort_recovery_us"],
              "Abort in the fall-back, code {abort_code:.0f} kept, recovered in {abort_recovery_us:.2f} µs")]
    figure, axes = plt.subplots(1 + len(TIMING_SIGNALS), len(cases), figsize=(9.0, 6.0), dpi=DPI, sharex="col",
                                gridspec_kw={"height_ratios": [4] + [1] * len(TIMING_SIGNALS)})
    folders = []
    for column, (bench, name, needed, title) in enumerate(cases):
        folder = run_folder(runs, bench, "tt")
        folders.append(folder)
        hint = f"run signoff sim on {bench} with --out {runs / bench}"
        path = require(folder / name, hint)
        trace = read_timing(path)
        figures = read_figures(require(folder / "run.log", hint))
        for key in needed:
            if key not in figures:
                raise InputError(f"{folder / 'run.log'} has no {key}")
        origin = timing_origin(trace, path)
        time_us = [(value - origin) * 1e6 for value in trace["time_s"]]
        offset = [min(max((value - VREF) * 1e3, -TIMING_RANGE_MV), TIMING_RANGE_MV) for value in trace["vout_v"]]
        high = max(trace["idle_v"] + trace["done_v"])

        vout = axes[0][column]
        vout.plot(time_us, offset, color="#1f5fbf", linewidth=1.0)
        vout.axhline(0, color="#888888", linewidth=0.6)
        vout.set_ylim(-TIMING_RANGE_MV * 1.05, TIMING_RANGE_MV * 1.05)
        vout.set_title(title.format(**figures), fontsize=9)
        for row, signal in enumerate(TIMING_SIGNALS, start=1):
            strip = axes[row][column]
            strip.plot(time_us, trace[f"{signal}_v"], color="#d0452b", linewidth=1.0)
            strip.set_yticks([])
            strip.set_ylim(-0.15 * high, 1.15 * high)
            if column == 0:
                strip.set_ylabel(signal, fontsize=8, rotation=0, ha="right", va="center")
        axes[-1][column].set_xlabel("Time from the fall of done (µs)", fontsize=8)
        axes[-1][column].set_xlim(time_us[0], time_us[-1])
    axes[0][0].set_ylabel(f"Output (mV), clipped to ±{TIMING_RANGE_MV}", fontsize=8)
    for axis in axes.flat:
        axis.grid(True, linewidth=0.4)
        axis.tick_params(labelsize=8)
    footnote(figure, f"recal and recal_abort at tt, output relative to 0.9 V, {amplifier_source(folders)}")
    figure.tight_layout(rect=(0, 0.03, 1, 1), h_pad=0.3)
    save(figure, output / "recalibration.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from the runs of doc/curves.mk.")
    parser.add_argument("curves", nargs="+", choices=["loop_gain", "trim_codes", "offset_samples", "noise",
                                                      "calibration", "recalibration"])
    parser.add_argument("--runs", type=pathlib.Path, default=pathlib.Path("build/curves"))
    parser.add_argument("--sweeps", type=pathlib.Path, default=pathlib.Path("build/crossings/sweeps"))
    parser.add_argument("--model-run", type=pathlib.Path, default=None,
                        help="run folder of the model bench at tt (default RUNS/model/spec/model/tt)")
    parser.add_argument("--table", type=pathlib.Path, default=None,
                        help="offset statistics in markdown (default RUNS/offset_samples.md)")
    parser.add_argument("--output", type=pathlib.Path, default=pathlib.Path("doc/curves"))
    options = parser.parse_args(argv)

    model_run = options.model_run or options.runs / "model" / "spec" / "model" / "tt"
    table = options.table or options.runs / "offset_samples.md"
    try:
        for curve in options.curves:
            if curve == "loop_gain":
                plot_loop_gain(options.runs, options.output)
            elif curve == "trim_codes":
                plot_trim_codes(options.runs, options.output)
            elif curve == "offset_samples":
                plot_offset_samples(options.sweeps, options.output, table)
            elif curve == "noise":
                plot_noise(options.runs, options.output)
            elif curve == "recalibration":
                plot_recalibration(options.runs, options.output)
            else:
                plot_calibration(model_run, options.output)
    except InputError as error:
        sys.exit(f"plot_curves: {error}")


if __name__ == "__main__":
    main()
