import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "model"))
import bench  # noqa: E402
import characterise  # noqa: E402


def settle_wave(path, rail, tail, time_constant, final=0.9003):
    lines = []
    for step in range(3600):
        time = step * 1e-9
        if time <= 1.1e-6:
            value = rail
        else:
            after = time - 1.1e-6
            value = final + (rail - final) * math.exp(-after / 5e-9) + tail * math.exp(-after / time_constant)
        lines.append(f" {time:.10e}  {value:.10e} ")
    path.write_text("\n".join(lines) + "\n")


def test_recovery_fits_one_exponential(tmp_path):
    path = tmp_path / "settle_from_low.txt"
    settle_wave(path, 0.0, 4e-3, 120e-9)
    amplitude, time_constant = characterise.recovery(path)
    assert time_constant == pytest.approx(120e-9, rel=0.02)
    assert amplitude == pytest.approx(4e-3, rel=0.05)


def test_recovery_without_tail_is_zero(tmp_path):
    path = tmp_path / "settle_from_high.txt"
    settle_wave(path, 1.786, 0.0, 120e-9)
    assert characterise.recovery(path) == (0.0, 1e-6)


def test_recovery_needs_the_output_to_leave_the_rail(tmp_path):
    path = tmp_path / "settle_from_low.txt"
    path.write_text("".join(f" {step * 1e-9:.10e}  0.0 \n" for step in range(3600)))
    with pytest.raises(characterise.SimulationError):
        characterise.recovery(path)


def test_wave_takes_code_from_the_bits(tmp_path):
    raw = tmp_path / "raw.txt"
    rows = []
    for step in range(50):
        time = step * 5e-9
        bits = [1.8, 0, 0, 0, 0, 1.8, 1.8] if step >= 25 else [1.8, 0, 0, 0, 0, 0, 0]
        values = [0.9 + step * 1e-4, 0.0] + bits
        rows.append(" ".join(f"{time:.6e} {value:.6e}" for value in values))
    raw.write_text("\n".join(rows) + "\n")
    wave = tmp_path / "wave.txt"
    bench.write_wave(raw, wave, 1.8)
    lines = wave.read_text().splitlines()
    assert lines[0] == "# time_s vout_v code done_v"
    codes = [int(line.split()[2]) for line in lines[1:]]
    assert codes[0] == 64 and codes[-1] == 67
    times = [float(line.split()[0]) for line in lines[1:]]
    assert all(later - earlier >= 10e-9 - 1e-15 for earlier, later in zip(times, times[1:]))


def table(at_reset):
    return [at_reset + 0.4e-3 * (code - 64) for code in range(128)]


def test_shift_offset_takes_the_table_off_at_the_same_code():
    assert bench.shift_offset(-6.0, 64, table(0.3e-3)) == pytest.approx(-6.3e-3, abs=1e-12)
    assert bench.shift_offset(6.0, 64, table(-0.3e-3)) == pytest.approx(6.3e-3, abs=1e-12)
    assert bench.shift_offset(-0.2, 80, table(0.3e-3)) == pytest.approx(-6.9e-3, abs=1e-12)


@pytest.mark.parametrize("offset, code, codes", [
    (float("nan"), 64, table(0.0)),
    (-6.0, 64, table(0.0)[:100]),
    (-0.2, 80.5, table(0.0)),
    (-0.2, 128, table(0.0)),
])
def test_shift_offset_refuses_a_broken_input(offset, code, codes):
    with pytest.raises(ValueError):
        bench.shift_offset(offset, code, codes)


@pytest.mark.parametrize("pairs, expected", [
    ([(63, 63), (79, 80)], 1),
    ([(79, 80), (63, 63)], 1),
    ([(63, 65), (80, 79)], 2),
    ([(80, 79), (65, 63)], 2),
    ([(63, 63), (79, 79)], 0),
])
def test_code_difference_is_the_larger(pairs, expected):
    assert bench.code_difference(pairs) == expected


@pytest.mark.parametrize("pairs", [[], [(63.5, 63)], [(float("nan"), 63)], [(63, 128)]])
def test_code_difference_refuses_what_is_not_a_code(pairs):
    with pytest.raises(ValueError):
        bench.code_difference(pairs)


def test_decision_ratio_keeps_the_sign():
    assert bench.decision_ratio(84.0, 80.0) == pytest.approx(1.05)
    assert bench.decision_ratio(-84.0, 80.0) == pytest.approx(-1.05)
    assert bench.decision_ratio(40.0, 80.0) == pytest.approx(0.5)


@pytest.mark.parametrize("model, transistors", [(84.0, 0.0), (float("nan"), 80.0), (84.0, float("inf"))])
def test_decision_ratio_refuses_a_broken_input(model, transistors):
    with pytest.raises(ValueError):
        bench.decision_ratio(model, transistors)


MODEL_FIGURES = ["code_distance = 1", "residual_max_mv = 0.21", "model_offset_after_trim_mv = -0.196", "model_code = 64",
                 "model_decision_min_mv = 97.6", "model_recal_code_distance = 0", "model_recal_settling_us = 0.27",
                 "model_abort_recovery_us = 0.265", "failures = 0"]


# a stand-in for the Verilator binary, which writes its arguments and prints the given lines
def fake_model(tmp_path, lines):
    binary = tmp_path / "Vfake"
    printed = "\n".join(lines)
    binary.write_text(f"#!/bin/sh\necho \"$@\" > arguments.txt\ncat <<'END'\n{printed}\nEND\n")
    binary.chmod(0o755)
    return binary


def test_model_without_a_shift_gets_no_shift_offset(tmp_path):
    figures = bench.run_model(fake_model(tmp_path, MODEL_FIGURES), tmp_path, None)
    assert figures["model_code"] == 64
    assert "shift_offset" not in (tmp_path / "arguments.txt").read_text()


def test_model_with_a_shift_gets_its_offset(tmp_path):
    lines = MODEL_FIGURES + ["model_shift_code = 79"]
    figures = bench.run_model(fake_model(tmp_path, lines), tmp_path, -6.3e-3)
    assert figures["model_shift_code"] == 79
    assert "+shift_offset=-6.300000000e-03" in (tmp_path / "arguments.txt").read_text()


def test_model_with_a_shift_needs_its_code(tmp_path):
    with pytest.raises(SystemExit):
        bench.run_model(fake_model(tmp_path, MODEL_FIGURES), tmp_path, -6.3e-3)


def test_model_needs_every_figure(tmp_path):
    with pytest.raises(SystemExit):
        bench.run_model(fake_model(tmp_path, MODEL_FIGURES[1:]), tmp_path, None)


def block_figures():
    return {
        "amp_ac": {"dc_gain_db": 73.3, "phase_margin_deg": 74.4, "ugb_mhz": 14.7},
        "amp_modes": {"a1_open_db": 45.1, "a1_pole_khz": 155.0, "a2_open_db": 28.2, "a2_pole_mhz": 2.37,
                      "decision_offset_mv": -0.001},
        "slew": {"slew_rise_v_per_us": 11.0, "slew_fall_v_per_us": 10.2},
        "clamps": {"stage1_balance_v": 1.19, "stage1_low_v": 0.39, "stage1_high_v": 1.68, "output_low_v": 0.0,
                   "output_high_v": 1.79},
        "settle": {"settle_from_low_ns": 363.0, "settle_from_high_ns": 95.0},
        "latch": {"latch_threshold_up_mv": 2e-6, "latch_threshold_down_mv": 1e-3},
        "trim_dac": {"vout_64_v": 0.8998, "centre_step_mv": -0.199},
    }


def test_latch_thresholds_go_into_volts_each_on_its_side(tmp_path):
    (tmp_path / "settle").mkdir()
    settle_wave(tmp_path / "settle" / "settle_from_low.txt", 0.0, 4e-3, 120e-9)
    settle_wave(tmp_path / "settle" / "settle_from_high.txt", 1.786, 0.0, 120e-9)
    model = characterise.parameters(block_figures(), 1.8, tmp_path)
    assert model["latch_threshold_up_v"] == pytest.approx(2e-9)
    assert model["latch_threshold_down_v"] == pytest.approx(1e-6)


def test_centre_step_goes_into_volts_with_its_sign(tmp_path):
    (tmp_path / "settle").mkdir()
    settle_wave(tmp_path / "settle" / "settle_from_low.txt", 0.0, 4e-3, 120e-9)
    settle_wave(tmp_path / "settle" / "settle_from_high.txt", 1.786, 0.0, 120e-9)
    model = characterise.parameters(block_figures(), 1.8, tmp_path)
    assert model["centre_step_v"] == pytest.approx(-0.199e-3)


def test_parameters_need_the_centre_step(tmp_path):
    (tmp_path / "settle").mkdir()
    settle_wave(tmp_path / "settle" / "settle_from_low.txt", 0.0, 4e-3, 120e-9)
    settle_wave(tmp_path / "settle" / "settle_from_high.txt", 1.786, 0.0, 120e-9)
    figures = block_figures()
    del figures["trim_dac"]["centre_step_mv"]
    with pytest.raises(KeyError):
        characterise.parameters(figures, 1.8, tmp_path)


def test_parameters_need_the_latch_run(tmp_path):
    figures = block_figures()
    del figures["latch"]
    with pytest.raises(KeyError):
        characterise.parameters(figures, 1.8, tmp_path)
