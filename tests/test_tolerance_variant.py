from pathlib import Path

import pytest

from loading import load

ROOT = Path(__file__).resolve().parents[1]
variant = load("tolerance_variant", "benches/tolerance_variant.py")


@pytest.mark.parametrize("line, halved", [
    ("tran 0.1u 3m", "tran 5e-08 3m 0 5e-08"),
    ("  tran 3.90625u 101.5625u", "  tran 1.953125e-06 101.5625u 0 1.015625e-06"),
    ("tran 10n 599.609375u 0 20n", "tran 5e-09 599.609375u 0 1e-08"),
    (".tran 0.1u 200u uic", ".tran 5e-08 200u 0 5e-08 uic"),
])
def test_step_limit_is_halved(line, halved):
    assert variant.halve_step(line) == halved


def test_other_lines_are_kept():
    assert variant.halve_step("meas tran x find v(out) at=1u") == "meas tran x find v(out) at=1u"


def test_option_is_scaled_where_given():
    lines = ["title", ".options klu method=gear reltol=1e-6 trtol=1e4", ".end"]
    assert variant.scale_option(lines, "reltol", 0.1)[1] == ".options klu method=gear reltol=1e-07 trtol=1e4"
    assert variant.scale_option(lines, "trtol", 0.25)[1] == ".options klu method=gear reltol=1e-6 trtol=2500"


def test_default_option_is_added():
    lines = ["title", ".options method=gear", ".tran 0.1u 200u", ".end"]
    assert variant.scale_option(lines, "reltol", 0.1)[2] == ".options reltol=0.0001"
    assert variant.scale_option(lines, "trtol", 0.25)[2] == ".options trtol=1.75"
