import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import chain  # noqa: E402

DECK = """pitmon test deck
.param code=8
xcore VDD 0 IREF E1 E8 VBP VBC sensor_core
xina VDD 0 VBP VBC E1 E8 VOCM VOFF INA_OUT ina
.end
"""


def write(folder):
    source = folder / "deck.sp"
    source.write_text(DECK)
    return source, folder / "header.spice"


def test_includes_follow_the_title(tmp_path):
    source, header = write(tmp_path)
    lines = chain.deck_text(source, header, "cells.spice", ["ina.spice"]).splitlines()
    assert lines[:4] == ["pitmon test deck", f".include {header}", ".include cells.spice", ".include ina.spice"]


def test_a_line_is_set_only_where_it_is(tmp_path):
    source, header = write(tmp_path)
    text = chain.deck_text(source, header, "cells.spice", [], {".param code=8": ".param code=11"})
    assert ".param code=11" in text and ".param code=8" not in text
    with pytest.raises(chain.BenchError, match="no line"):
        chain.deck_text(source, header, "cells.spice", [], {".param code=9": ".param code=11"})


def test_empty_deck_fails(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("")
    with pytest.raises(chain.BenchError, match="empty"):
        chain.deck_text(source, tmp_path / "header.spice", "cells.spice", [])


LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
filter_sample 27 low 2 0.5 0.00183901
filter_sample 27 high 2 1.2 0.00284012
in_low_k            =  5.000000e-01
filter_sample -40 low 2 0.5 0.000835227
"""


def write_log(folder, name, text):
    (folder / f"{name}.log").write_text(text)


def test_clean_log_passes(tmp_path):
    write_log(tmp_path, "filter", LOG)
    assert chain.check(tmp_path, "filter", SimpleNamespace(returncode=0)) == LOG


@pytest.mark.parametrize("line", ["Error: no such vector v(out_low)", "doAnalyses: TRAN:  Timestep too small",
                                  "Warning: source stepping failed"])
def test_simulator_trouble_fails(tmp_path, line):
    write_log(tmp_path, "filter", LOG + line + "\n")
    with pytest.raises(chain.BenchError):
        chain.check(tmp_path, "filter", SimpleNamespace(returncode=0))


def test_exit_status_fails(tmp_path):
    write_log(tmp_path, "dc", LOG)
    with pytest.raises(chain.BenchError, match="exited with 1"):
        chain.check(tmp_path, "dc", SimpleNamespace(returncode=1))


def sample_log(settled, amplitude, periods=range(2, 26), temperature="27", level="low", vin=0.5):
    lines = []
    for period in periods:
        decay = abs(chain.POLE) ** period
        angle = np.angle(chain.POLE) * period
        vout = settled + amplitude * decay * (np.cos(angle) - 0.4 * np.sin(angle))
        lines.append(f"filter_sample {temperature} {level} {period} {vin} {vout - vin:.9f}")
    return "\n".join(lines) + "\n"


def test_settled_level_is_fitted_through_the_decay():
    text = sample_log(1.2008, 2e-3, level="high", vin=1.2) + sample_log(0.4999, -1e-3)
    points = {(temperature, float(vin)): float(vout) for temperature, vin, vout in chain.settled_points(text)}
    assert points[("27", 1.2)] == pytest.approx(1.2008, abs=1e-6)
    assert points[("27", 0.5)] == pytest.approx(0.4999, abs=1e-6)


def test_samples_off_the_decay_fail():
    lines = sample_log(0.5, 0.0).splitlines()
    text = "\n".join(line[:-11] + (" 0.000100000" if index % 2 else " -0.000100000")
                     for index, line in enumerate(lines)) + "\n"
    with pytest.raises(chain.BenchError, match="uV rms"):
        chain.settled_points(text)


def test_too_few_samples_fail():
    with pytest.raises(chain.BenchError, match="filter samples"):
        chain.settled_points(sample_log(0.5, 1e-3, periods=range(2, 8)))
