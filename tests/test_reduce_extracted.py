import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).parent
SCRIPT = HERE.parent / "scripts" / "reduce_extracted.py"
CASE = HERE / "cases" / "reduce_extracted" / "ninob_switch.spice"


def reduce(tmp_path, text=None):
    source = tmp_path / "extracted.spice"
    source.write_text(text if text is not None else CASE.read_text())
    target = tmp_path / "reduced.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
    return done, target.read_text() if target.is_file() else ""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_fingers_merge_with_their_sums(tmp_path):
    done, text = reduce(tmp_path)
    assert done.returncode == 0, done.stderr
    merged = devices(text)["X0"]
    # three 4 um fingers, the second turned round, so its drain side counts as source
    assert merged[1:6] == ["out", "cal", "ccout", "vdd", "sky130_fd_pr__pfet_01v8_lvt"]
    assert "w=12" in merged and "nf=3" in merged and "l=0.35" in merged
    assert "ad=2.32" in merged and "as=2.32" in merged
    assert "pd=17.74" in merged and "ps=17.74" in merged


def test_other_widths_and_charge_dummies_stay(tmp_path):
    _, text = reduce(tmp_path)
    found = devices(text)
    assert "X5" in found and "nf=1" in found["X5"]
    assert found["X4"][1:4] == ["ccout", "hold_late", "ccout"]


def test_shorted_devices_go_and_the_rest_pass(tmp_path):
    _, text = reduce(tmp_path)
    found = devices(text)
    assert "X3" not in found and "X7" not in found
    assert "X6" in found and "X8" in found
    assert "C0 out ccout 1.9e-14" in text and "C1 inm vss 7.8e-16" in text
    assert "2 shorted devices dropped" in text.splitlines()[0]
    assert "* ninob_switch, extracted by Magic" in text


def test_unknown_parameter_fails(tmp_path):
    done, _ = reduce(tmp_path, CASE.read_text().replace("w=2 l=0.35", "w=2 l=0.35 m=2"))
    assert done.returncode != 0
    assert "cannot be merged" in done.stderr


def test_no_subcircuit_fails(tmp_path):
    done, _ = reduce(tmp_path, "* nothing\n")
    assert done.returncode != 0
