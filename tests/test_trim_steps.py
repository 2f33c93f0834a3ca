import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "trim_steps.py"


def write(folder, values, header=True):
    lines = ["# code vout_v"] if header else []
    lines += [f"{code} {value:.9f}" for code, value in enumerate(values)]
    path = folder / "trim_codes.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder)},
                            capture_output=True, text=True)
    return result


def figures(folder):
    result = run(folder)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def ramp(step, start=0.875):
    return [start + code * step for code in range(128)]


def replace_line(path, index, text):
    lines = path.read_text().splitlines()
    lines[index] = text
    path.write_text("\n".join(lines) + "\n")


def test_ramp_gives_its_step_and_ranges(tmp_path):
    write(tmp_path, ramp(0.4e-3))
    result = figures(tmp_path)
    assert result["trim_down_mv"] == pytest.approx(25.6, abs=1e-4)
    assert result["trim_up_mv"] == pytest.approx(25.2, abs=1e-4)
    assert result["step_max_mv"] == pytest.approx(0.4, abs=1e-5)
    assert result["step_msb_mv"] == pytest.approx(0.4, abs=1e-5)


def test_falling_ramp_gives_negative_ranges(tmp_path):
    write(tmp_path, ramp(-0.4e-3))
    result = figures(tmp_path)
    assert result["trim_down_mv"] == pytest.approx(-25.6, abs=1e-4)
    assert result["trim_up_mv"] == pytest.approx(-25.2, abs=1e-4)
    assert result["step_max_mv"] == pytest.approx(0.4, abs=1e-5)
    assert result["step_min_mv"] == pytest.approx(-0.4, abs=1e-5)


@pytest.mark.parametrize("first, second, worst", [(0.7e-3, 0.6e-3, 20), (0.6e-3, 0.7e-3, 90)])
def test_largest_step_is_found_in_either_order(tmp_path, first, second, worst):
    values = ramp(0.4e-3)
    for code, step in ((20, first), (90, second)):
        for later in range(code, 128):
            values[later] += step - 0.4e-3
    write(tmp_path, values)
    result = figures(tmp_path)
    assert result["step_max_mv"] == pytest.approx(0.7, abs=1e-5)
    assert result["step_max_code"] == worst


def test_falling_step_counts_by_size(tmp_path):
    values = ramp(0.4e-3)
    for later in range(64, 128):
        values[later] -= 1.2e-3
    write(tmp_path, values)
    result = figures(tmp_path)
    assert result["step_max_mv"] == pytest.approx(0.8, abs=1e-5)
    assert result["step_max_code"] == 64
    assert result["step_msb_mv"] == pytest.approx(-0.8, abs=1e-5)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_garbled_line_fails(tmp_path):
    replace_line(write(tmp_path, ramp(0.4e-3)), 30, "29 0.88x")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_not_a_number_fails(tmp_path):
    replace_line(write(tmp_path, ramp(0.4e-3)), 6, "5 nan")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


@pytest.mark.parametrize("count", [0, 127, 129])
def test_wrong_count_fails(tmp_path, count):
    write(tmp_path, [0.9 + code * 0.4e-3 for code in range(count)])
    result = run(tmp_path)
    assert result.returncode != 0
    assert "not 128" in result.stderr


def test_codes_out_of_order_fail(tmp_path):
    path = write(tmp_path, ramp(0.4e-3))
    lines = path.read_text().splitlines()
    lines[11], lines[12] = lines[12], lines[11]
    path.write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "expected" in result.stderr
