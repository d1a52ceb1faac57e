import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "ip" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_cap_array_matches_its_generator():
    module = load("gen_cap_array")
    assert (ROOT / "ip" / "cap_array.spice").read_text() == module.netlist()


def test_cap_array_units():
    text = (ROOT / "ip" / "cap_array.spice").read_text()
    units = [line for line in text.splitlines() if line.startswith("xc")]
    assert len(units) == 512
    assert len({line.split()[0] for line in units}) == 512
    for weight in (256, 128, 64, 32, 16, 8, 4, 2, 1):
        assert sum(line.split()[2] == f"b{weight}" for line in units) == weight


def test_top_levels_match_their_generator():
    module = load("gen_top")
    assert (ROOT / "ip" / "dac_side.spice").read_text() == module.dac_side()
    assert (ROOT / "ip" / "midstep_sar.spice").read_text() == module.midstep_sar()


def test_no_multiplier_on_own_subcircuits():
    for path in (ROOT / "ip").glob("*.spice"):
        for line in path.read_text().splitlines():
            if line.lower().startswith("x"):
                assert " m=" not in line.lower(), f"{path.name}: {line}"
