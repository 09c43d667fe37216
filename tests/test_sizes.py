# ============================================================================
# test_sizes.py             SPICE sizes against the sizing scripts
# ============================================================================
import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

from netlist import device_sizes  # noqa: E402

SCRIPTS = sorted((ROOT / "sizing").glob("size_*.py"))


def _load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _cases():
    for script in SCRIPTS:
        for subckt, devices in _load(script).sizes().items():
            yield pytest.param(script, subckt, devices, id=f"{script.stem}:{subckt}")


def test_every_script_sizes_something():
    assert SCRIPTS, "no sizing scripts found"


@pytest.mark.parametrize("script,subckt,expected", list(_cases()))
def test_spice_matches_script(script, subckt, expected):
    path = ROOT / "spice" / f"{subckt}.spice"
    actual = device_sizes(path, subckt)
    assert set(actual) == set(expected), f"devices differ in {path.name}"
    for name, want in expected.items():
        for key, value in want.items():
            got = actual[name].get(key)
            assert got is not None, f"{name} has no {key} in {path.name}"
            if isinstance(value, str):
                assert got == value, f"{name}.{key}: spice {got}, script {value}"
            else:
                assert math.isclose(got, value, rel_tol=1e-6, abs_tol=1e-9), (
                    f"{name}.{key}: spice {got}, script {value}"
                )
