import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mismatch"
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import mismatch_table  # noqa: E402


def test_known_samples():
    samples = mismatch_table.read(CASES / "good.csv")
    assert sorted(samples) == [1, 2, 3]
    found = mismatch_table.statistics(samples)
    assert found["output_low_mismatch"] == pytest.approx((0.320, 0.020))
    assert found["output_high_mismatch"] == pytest.approx((1.410, 0.030))


def test_order_of_rows_does_not_matter(tmp_path):
    lines = (CASES / "good.csv").read_text().splitlines()
    reordered = tmp_path / "values.csv"
    reordered.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    found = mismatch_table.statistics(mismatch_table.read(reordered))
    assert found["output_low_mismatch"] == pytest.approx((0.320, 0.020))
    assert found["output_high_mismatch"] == pytest.approx((1.410, 0.030))


def test_input_referred_figures(capsys):
    mismatch_table.main(CASES / "good.csv")
    printed = capsys.readouterr().out
    assert "| lowest output | 0.3200 | 20.0 | 0.2600 | 0.3800 |" in printed
    assert "input-referred offset sigma: 0.557 mV, 3.05 C" in printed


@pytest.mark.parametrize("name", ["garbled.csv", "missing_high.csv", "absent.csv"])
def test_bad_input_fails(name):
    with pytest.raises(mismatch_table.TableError):
        mismatch_table.read(CASES / name)
