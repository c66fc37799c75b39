import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("linearity_bench", ROOT / "benches" / "linearity.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
filter_point 27 0.5 0.501839
filter_point 27 1.2 1.20284
in_low_v            =  5.000000e-01
filter_point -40 0.5 0.500835
"""


def write_log(folder, name, text):
    (folder / f"{name}.log").write_text(text)


def test_points_are_read_in_order():
    assert bench.POINT.findall(LOG) == [("27", "0.5", "0.501839"), ("27", "1.2", "1.20284"),
                                        ("-40", "0.5", "0.500835")]


def test_clean_log_passes(tmp_path):
    write_log(tmp_path, "filter", LOG)
    assert bench.check(tmp_path, "filter", SimpleNamespace(returncode=0)) == LOG


@pytest.mark.parametrize("line", ["Error: no such vector v(out_low)", "doAnalyses: TRAN:  Timestep too small",
                                  "Warning: source stepping failed"])
def test_simulator_trouble_fails(tmp_path, line):
    write_log(tmp_path, "filter", LOG + line + "\n")
    with pytest.raises(bench.BenchError):
        bench.check(tmp_path, "filter", SimpleNamespace(returncode=0))


def test_exit_status_fails(tmp_path):
    write_log(tmp_path, "dc", LOG)
    with pytest.raises(bench.BenchError, match="exited with 1"):
        bench.check(tmp_path, "dc", SimpleNamespace(returncode=1))
