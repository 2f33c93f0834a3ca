import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def generator():
    spec = importlib.util.spec_from_file_location("write_dac", ROOT / "scripts" / "write_dac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_dac_is_the_generated_one():
    assert (ROOT / "netlist" / "ninob_dac.spice").read_text() == generator().cell()


def test_committed_loop_bench_is_the_generated_one():
    module = generator()
    expected = module.BENCH.format(stamp=module.STAMP, cell=module.probe_cell())
    assert (ROOT / "benches" / "trim_ref.sp").read_text() == expected


def test_every_unit_is_its_own_instance():
    text = generator().cell()
    units = [line for line in text.splitlines() if line.startswith("xu")]
    assert not any(" m=" in line or " mult=" in line for line in text.splitlines())
    assert len(units) == 127 * 6


def test_centre_unit_leaves_trim_down_at_done():
    cards = {line.split()[0]: line.split()[1:] for line in generator().cell().splitlines()
             if line.startswith("x")}
    assert cards["xscd"][:3] == ["trim_down", "doneb", "centre"]
    assert cards["xscv"][:3] == ["vdd", "done", "centre"]
    assert cards["xidn"][:2] == ["doneb", "done"]
    segments = [name for name in cards if name.startswith("xcentre_")]
    assert len(segments) == 6
    assert all(cards[name][1] == "diode" and "l=20" in cards[name] for name in segments)
