import importlib.util
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "crossings" / "write_tables.py"
CASES = ROOT / "tests" / "cases" / "crossing_tables"


def load_script():
    spec = importlib.util.spec_from_file_location("write_tables", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(kind, output, *logs):
    return subprocess.run([sys.executable, str(SCRIPT), "--kind", kind, "--command", f"make {kind} JOBS=3",
                           "--output", str(output), *map(str, logs)], cwd=ROOT, capture_output=True, text=True)


def without_commit(text):
    return re.sub(r"(?m)^\| Commit \| .* \|$", "| Commit | COMMIT |", text)


@pytest.mark.parametrize("kind, logs", [
    ("crossings", ["ss_hot/amp_modes.log", "ss_hot/trim_ref.log", "tt/bias_start_slow.log"]),
    ("sweeps", ["ss_cold/calibrate.log"]),
])
def test_known_runs_give_known_table(tmp_path, kind, logs):
    output = tmp_path / f"{kind}.md"
    result = run(kind, output, *(CASES / "known" / log for log in logs))
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert re.search(r"(?m)^\| Commit \| [0-9a-f]{7,}( \+ uncommitted changes)? \|$", text)
    assert without_commit(text) == without_commit((CASES / "known" / f"{kind}.md").read_text())


def test_miss_and_failure_are_listed(tmp_path):
    output = tmp_path / "crossings.md"
    result = run("crossings", output, CASES / "known" / "ss_hot" / "amp_modes.log", CASES / "known" / "ss_hot" / "trim_ref.log")
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "| ss_hot | nominal | **25.795, missed** |" in text
    assert "| ss_hot | nominal | **no value** |" in text
    assert "row calibration_decision: 25.795 mV against at least 40, missed." in text
    assert "row trim_reference_stability: no value (1 of 1 runs gave no value" in text


def test_missing_file_fails(tmp_path):
    result = run("crossings", tmp_path / "crossings.md", CASES / "missing" / "tt" / "trim_dac.log")
    assert result.returncode != 0
    assert "values.csv is missing" in result.stderr
    assert "there is no corner tt" in result.stderr
    assert not (tmp_path / "crossings.md").exists()


def test_missing_log_fails(tmp_path):
    result = run("crossings", tmp_path / "crossings.md", CASES / "missing" / "tt" / "trim_ref.log")
    assert result.returncode != 0
    assert "trim_ref.log is missing" in result.stderr


def test_garbled_line_fails(tmp_path):
    result = run("crossings", tmp_path / "crossings.md", CASES / "garbled" / "tt" / "trim_dac.log")
    assert result.returncode != 0
    assert "values.csv:3: '0.4l6' is not a number" in result.stderr


def test_short_table_line_fails(tmp_path):
    copy = tmp_path / "tt"
    shutil.copytree(CASES / "known" / "ss_hot", copy)
    table = copy / "amp_modes" / "spec" / "table.md"
    table.write_text(table.read_text().replace(" | 25.795 | mV |", " | 25.795 |"))
    result = run("crossings", tmp_path / "crossings.md", copy / "amp_modes.log")
    assert result.returncode != 0
    assert "table.md:3: expected 8 cells" in result.stderr


@pytest.mark.parametrize("limit, values, expected", [
    ("at most 0.5", [0.41, 0.46], 0.46),
    ("at least 20", [25.1, 24.9], 24.9),
    ("at least -1.5, at most 1.5", [-0.44, 0.3], -0.44),
    ("at least -1.5, at most 1.5", [1.6, -1.2], 1.6),
])
def test_worst_value_in_either_order(limit, values, expected):
    script = load_script()
    low, high = script.parse_limit(limit, "test")
    row = script.Row("row", "", limit, low, high, "mV", False, "met", "")
    for order in (values, values[::-1]):
        pairs = [(value, f"tt sample {index}") for index, value in enumerate(order, start=1)]
        assert script.worst(row, pairs)[0] == expected


@pytest.mark.parametrize("line, source", [
    ("Not a sign-off. Schematic of ninob_bias, ninob_amp, ninob_dac; runs in x", "schematic"),
    ("Not a sign-off. Schematic of ninob_bias, ninob_dac, ninob_switch; runs in x", "extracted amplifier"),
    ("Not a sign-off. Schematic of ninob_dac, sky130_fd_sc_hd__buf_2; runs in x", "drawn blocks extracted"),
    ("Not a sign-off. Schematic of ninob_dac; runs in x", "drawn blocks extracted"),
])
def test_source_follows_the_schematic_cells(line, source):
    script = load_script()
    assert script.read_source(line, "test") == source
    assert source in script.SOURCES
