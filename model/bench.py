#!/usr/bin/env python3
"""Model bench of one corner, run by signoff from the project's root.

Figures and the simulations that make them:
  block parameters    model/characterise.py (amp_ac, amp_modes, trim_dac, slew, clamps, settle, latch)
  code_distance       the model under ninob_cal, tb/ninob_search_tb.sv, 241 offsets from -40 to +40 mV
  residual_max_mv     the largest offset after trim that those searches leave within the trim range
  model_*             the model's own calibrations of the nominal and shifted circuits, same bench
  model_recal_*       re-calibrations on the model from loaded codes 5 below to 5 above the best and
  model_abort_*       near both ends of the range, and an abort in each phase, same bench
  offset_after_trim   one transistor calibration, benches/calibrate.sp
  shift_*             one transistor calibration with 12 mV on xq1, model/decks/calibrate_shift.sp
  agreement_mv        model_offset_after_trim_mv less the transistors' offset_after_trim_mv
  code_difference     the larger of the two calibrations' differences in code, model against transistors
  decision_ratio      model_decision_min_mv over amp_modes' decision_min_mv

With --blocks, the bench runs the block simulations and the model alone, and prints the model's
figures and decision_ratio without either transistor calibration.
"""

import concurrent.futures
import math
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import characterise  # noqa: E402

ROOT = characterise.ROOT
TRIM_BITS = ["t6", "t5", "t4", "t3", "t2", "t1", "t0"]
WAVE_STEP = 10e-9
RESET_CODE = 64
SHIFT_DECK = "model/decks/calibrate_shift.sp"
SHIFT_COPY = ROOT / "build" / "faults" / "ninob_fault_one_12mv.spice"


def fail(message):
    print(f"error: {message}", flush=True)
    sys.exit(1)


def characterise_blocks(out):
    done = subprocess.run([sys.executable, str(ROOT / "model" / "characterise.py"), str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    (out / "characterise.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        fail(f"block simulations failed: {(done.stdout + done.stderr).strip().splitlines()[-1:]}")
    return done.stdout


# the transistor run also keeps out, done and the code for the datasheet's overlay
def calibrate_transistors(out):
    folder = out / "calibrate"
    vectors = " ".join(["v(vout)", "v(done)"] + [f"v({bit})" for bit in TRIM_BITS])
    extra = [".control", f"wrdata calibration_raw.txt {vectors}", ".endc"]
    deck = characterise.compose("benches/calibrate.sp", folder, extra=extra)
    figures = characterise.run(deck, folder, expect=["offset_after_trim_mv", "code", "cal_done_us"])
    write_wave(folder / "calibration_raw.txt", out / "calibration_transistors.txt",
               float(os.environ.get("SIGNOFF_VDD", "1.8")))
    return figures


def calibrate_shifted(out):
    if not SHIFT_COPY.is_file():
        raise characterise.SimulationError(f"{SHIFT_COPY.relative_to(ROOT)} is missing (make faults writes it)")
    folder = out / "calibrate_shift"
    deck = characterise.compose(SHIFT_DECK, folder)
    return characterise.run(deck, folder, expect=["offset_before_trim_mv", "offset_after_trim_mv", "code"])


# input offset of the shifted circuit: its output at a code less the nominal table's at that code.
# the shift also moves the trim step by a fraction of a percent, so the offset is taken at the code
# where its calibration ended, not at the reset code, and only the decisions are left to differ.
def shift_offset(offset_mv, code, table):
    if len(table) != 128 or not math.isfinite(offset_mv) or code != round(code) or not 0 <= code <= 127:
        raise ValueError(f"offset {offset_mv} mV at code {code} against a table of {len(table)} codes")
    return offset_mv * 1e-3 - table[int(code)]


def code_difference(pairs):
    if not pairs:
        raise ValueError("no calibrations to compare")
    for model, transistors in pairs:
        if not all(math.isfinite(code) and code == round(code) and 0 <= code <= 127 for code in (model, transistors)):
            raise ValueError(f"codes {model} and {transistors} are not trim codes")
    return max(abs(model - transistors) for model, transistors in pairs)


def decision_ratio(model_mv, transistors_mv):
    if not (math.isfinite(model_mv) and math.isfinite(transistors_mv)) or transistors_mv == 0:
        raise ValueError(f"no ratio of {model_mv} mV to {transistors_mv} mV")
    return model_mv / transistors_mv


# wrdata repeats the time column before every vector
def write_wave(raw, wave, vdd):
    rows = []
    for line in raw.read_text().split("\n"):
        columns = line.split()
        if len(columns) == 2 * (2 + len(TRIM_BITS)):
            rows.append([float(value) for value in columns[1::2]] + [float(columns[0])])
    if not rows:
        fail(f"no waveform in {raw}")
    lines = ["# time_s vout_v code done_v"]
    next_time = 0.0
    for *values, time in rows:
        if time + 1e-15 < next_time:
            continue
        vout, done, *bits = values
        code = sum(1 << (6 - index) for index, level in enumerate(bits) if level > vdd / 2)
        lines.append(f"{time:.4e} {vout:.7f} {code} {done:.3f}")
        next_time = time + WAVE_STEP
    wave.write_text("\n".join(lines) + "\n")


# the rule of make model, into this run's folder
def build_model(out):
    folder = out / "verilator"
    binary = folder / "Vninob_search_tb"
    settings = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    done = subprocess.run(["make", "--no-print-directory", "-f", "model/model.mk", f"MODEL_WORK={folder}", str(binary)],
                          cwd=ROOT, env=settings, capture_output=True, text=True)
    (out / "verilator.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        fail("verilator could not build the model bench")
    return binary


# offset None leaves out the model's calibration of the shifted circuit
def run_model(binary, out, offset):
    arguments = [str(binary), f"+model_params={out / 'model_params.txt'}", f"+dac_offsets={out / 'dac_offsets.txt'}",
                 f"+vdd={os.environ.get('SIGNOFF_VDD', '1.8')}", f"+wave={out / 'calibration_model.txt'}"]
    if offset is not None:
        arguments.append(f"+shift_offset={offset:.9e}")
    done = subprocess.run(arguments, cwd=out, capture_output=True, text=True)
    (out / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        fail("the model bench stopped")
    figures = characterise.parse(done.stdout)
    names = ["code_distance", "residual_max_mv", "model_offset_after_trim_mv", "model_code", "model_decision_min_mv",
             "model_recal_code_distance", "model_recal_settling_us", "model_abort_recovery_us",
             "failures"] + ["model_shift_code"] * (offset is not None)
    for name in names:
        if name not in figures:
            fail(f"the model bench printed no {name}")
    return figures


# the model's own figures, and its excursion at the strobe over amp_modes'
def print_model(model, blocks):
    for name, value in model.items():
        print(f"{name} = {value:g}")
    try:
        ratio = decision_ratio(model["model_decision_min_mv"], characterise.parse(blocks)["decision_min_mv"])
    except (KeyError, ValueError) as error:
        fail(f"model against amp_modes: {error}")
    print(f"decision_ratio = {ratio:.4f}")


def blocks_alone(out):
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        binary = pool.submit(build_model, out)
        blocks = characterise_blocks(out)
        print(blocks, end="", flush=True)
        binary = binary.result()
    print_model(run_model(binary, out, None), blocks)


def main():
    arguments = sys.argv[1:]
    if arguments not in ([], ["--blocks"]):
        sys.exit("usage: bench.py [--blocks]")
    out = pathlib.Path(characterise.environment("SIGNOFF_DIR")).resolve()
    out.mkdir(parents=True, exist_ok=True)
    if arguments:
        blocks_alone(out)
        return

    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        transistors = pool.submit(calibrate_transistors, out)
        shifted = pool.submit(calibrate_shifted, out)
        binary = pool.submit(build_model, out)
        blocks = characterise_blocks(out)
        print(blocks, end="", flush=True)
        try:
            transistor_figures = transistors.result()
        except characterise.SimulationError as error:
            fail(f"transistor calibration: {error}")
        try:
            shift_figures = shifted.result()
        except characterise.SimulationError as error:
            fail(f"transistor calibration with the threshold shift: {error}")
        binary = binary.result()

    try:
        table = characterise.read_codes(out / "dac_offsets.txt")
        offset = shift_offset(shift_figures["offset_after_trim_mv"], shift_figures["code"], table)
        untrimmed = shift_offset(shift_figures["offset_before_trim_mv"], RESET_CODE, table)
    except (characterise.SimulationError, OSError, ValueError) as error:
        fail(f"input offset of the shifted circuit: {error}")
    model = run_model(binary, out, offset)
    print_model(model, blocks)
    print(f"offset_after_trim_mv = {transistor_figures['offset_after_trim_mv']:g}")
    print(f"code = {transistor_figures['code']:g}")
    print(f"shift_offset_before_trim_mv = {shift_figures['offset_before_trim_mv']:g}")
    print(f"shift_offset_after_trim_mv = {shift_figures['offset_after_trim_mv']:g}")
    print(f"shift_code = {shift_figures['code']:g}")
    print(f"shift_input_offset_mv = {offset * 1e3:.4f}")
    print(f"shift_untrimmed_input_offset_mv = {untrimmed * 1e3:.4f}")
    agreement = model["model_offset_after_trim_mv"] - transistor_figures["offset_after_trim_mv"]
    print(f"agreement_mv = {agreement:.4f}")

    try:
        difference = code_difference([(model["model_code"], transistor_figures["code"]),
                                      (model["model_shift_code"], shift_figures["code"])])
    except (KeyError, ValueError) as error:
        fail(f"model against transistors: {error}")
    print(f"code_difference = {difference:g}")


if __name__ == "__main__":
    main()
