import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
SCRIPT = HERE.parent / "scripts" / "write_faults.py"
CASES = HERE / "cases" / "write_faults"
MODELS = "sky130A/libs.tech/combined/continuous/models_fet.spice"


def project(tmp_path, amplifier="ninob_amp.spice"):
    root = tmp_path / "project"
    (root / "netlist").mkdir(parents=True)
    (root / "build" / "extracted").mkdir(parents=True)
    shutil.copy(CASES / amplifier, root / "netlist" / "ninob_amp.spice")
    shutil.copy(CASES / "ninob_amp_extracted.spice", root / "build" / "extracted" / "ninob_amp_reduced.spice")
    shutil.copy(CASES / "ninob.spice", root / "netlist" / "ninob.spice")
    kit = tmp_path / "kit"
    (kit / MODELS).parent.mkdir(parents=True)
    shutil.copy(CASES / "models_fet.spice", kit / MODELS)
    return root, kit


def write(root, kit):
    return subprocess.run([sys.executable, str(SCRIPT), str(root)], env={"PDK_ROOT": str(kit)},
                          capture_output=True, text=True)


def shifted_devices(text):
    body = re.search(r"(?ms)^\.subckt ninob_amp_fault_\w+.*?^\.ends", text)[0]
    cards = re.sub(r"\n\+", " ", body).split("\n")
    return sorted((card.split()[0] for card in cards if "ninob_shifted_nfet_01v8_lvt" in card),
                  key=lambda name: int(name[1:]))


@pytest.mark.parametrize("case, total", [("one", 0.030), ("one_12mv", 0.022)])
def test_shift_adds_to_the_kit_value(tmp_path, case, total):
    root, kit = project(tmp_path)
    assert write(root, kit).returncode == 0
    text = (root / f"build/faults/ninob_fault_{case}.spice").read_text()
    shifted = re.search(r"(?ms)^\.subckt\s+ninob_shifted_nfet_01v8_lvt\b.*?^\.ends", text)[0]
    expression = re.search(r"delvto\s*=\s*\{([^}]*)\}", shifted)[1]
    assert eval(expression) == pytest.approx(total, abs=1e-9)
    assert "nlowvt_model" in shifted


# fingers of the extracted case: xq1 is X0 to X2, xq3 is X4 and X5, xq4 is X6 to X9
@pytest.mark.parametrize("case, fingers", [
    ("one", ["X0", "X1", "X2"]),
    ("same", ["X0", "X1", "X2", "X4", "X5"]),
    ("opposite", ["X0", "X1", "X2", "X6", "X7", "X8", "X9"]),
    ("one_12mv", ["X0", "X1", "X2"]),
])
def test_only_the_fingers_of_the_named_devices_move(tmp_path, case, fingers):
    root, kit = project(tmp_path)
    assert write(root, kit).returncode == 0
    text = (root / f"build/faults/ninob_fault_{case}.spice").read_text()
    assert shifted_devices(text) == fingers
    assert "Cw0 inp tail_a" in text
    assert re.search(rf"(?m)^xamp .* ninob_amp_fault_{case}$", text)
    assert re.search(rf"(?m)^\.subckt ninob_fault_{case} ", text)


def test_nokit_fails_with_a_clear_message(tmp_path):
    root, _ = project(tmp_path)
    done = write(root, tmp_path / "nokit")
    assert done.returncode != 0
    assert "holds no sky130A models" in done.stderr


def test_missing_device_fails(tmp_path):
    root, kit = project(tmp_path)
    amplifier = root / "netlist" / "ninob_amp.spice"
    amplifier.write_text(amplifier.read_text().replace("xq4", "xq5"))
    done = write(root, kit)
    assert done.returncode != 0
    assert "xq4" in done.stderr


def test_missing_finger_fails(tmp_path):
    root, kit = project(tmp_path)
    extracted = root / "build" / "extracted" / "ninob_amp_reduced.spice"
    extracted.write_text(re.sub(r"(?m)^X2 .*\n", "", extracted.read_text()))
    done = write(root, kit)
    assert done.returncode != 0
    assert "add up to w=8, not w=16" in done.stderr


def test_missing_extraction_fails(tmp_path):
    root, kit = project(tmp_path)
    (root / "build" / "extracted" / "ninob_amp_reduced.spice").unlink()
    assert write(root, kit).returncode != 0


def test_missing_amplifier_fails(tmp_path):
    root, kit = project(tmp_path)
    (root / "netlist" / "ninob_amp.spice").unlink()
    assert write(root, kit).returncode != 0
