import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("sampler_sensitivity",
                                              ROOT / "benches/sampler_sensitivity.py")
sensitivity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sensitivity)

CELL = """.subckt pair a b t vdd vss
Na x a t vss nmos_lvt l=20n nfin=24 $ input
Nb y b t vss nmos_lvt l=20n nfin=6
R1 x vdd 1k
.ends pair
"""


def test_devices_lists_transistors_with_their_fins():
    assert sensitivity.devices(CELL, "pair") == [("Na", 24.0), ("Nb", 6.0)]
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.devices(CELL, "latch")


def test_moved_shifts_one_device_and_keeps_its_comment():
    text = sensitivity.moved(CELL, "Na", 6.1e-3)
    line = [row for row in text.splitlines() if row.startswith("Na ")][0]
    assert "delvtrand=6.100000e-03" in line and line.endswith("$ input")
    assert "delvtrand" not in [row for row in text.splitlines() if row.startswith("Nb ")][0]
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.moved(CELL, "Nc", 1e-3)


def test_shares_add_to_one_and_root_sums_squares():
    share, root = sensitivity.shares({"a": 3e-3, "b": -4e-3})
    assert root == pytest.approx(5e-3)
    assert share["a"] == pytest.approx(0.36) and share["b"] == pytest.approx(0.64)
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.shares({"a": 0.0})
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.shares({"a": float("nan")})
