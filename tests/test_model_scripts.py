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
