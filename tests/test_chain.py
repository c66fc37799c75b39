import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import chain  # noqa: E402

DECK = """pitmon test deck
.param code=8
xcore VDD 0 IREF E1 E8 VBP VBC sensor_core
xclock DEAD DEAD DEAD clock_gen
rdead DEAD 0 1
xina VDD 0 VBP VBC E1 E8 VOCM VOFF INA_OUT ina
.end
"""


def write(folder, switch):
    source = folder / "deck.sp"
    source.write_text(DECK)
    header = folder / "header.spice"
    header.write_text(f"* tt\n.param MC_MM_SWITCH={switch}\n.param MC_PR_SWITCH=0\n.temp 27\n")
    return source, header


def test_unpowered_blocks_stay_only_under_mismatch(tmp_path):
    source, header = write(tmp_path, 1)
    text = chain.deck_text(source, header, "cells.spice", [])
    assert "xclock DEAD" in text and "rdead DEAD" in text
    source, header = write(tmp_path, 0)
    text = chain.deck_text(source, header, "cells.spice", [])
    assert "DEAD" not in text
    assert "xcore" in text and "xina" in text


def test_includes_follow_the_title(tmp_path):
    source, header = write(tmp_path, 0)
    lines = chain.deck_text(source, header, "cells.spice", ["ina.spice"]).splitlines()
    assert lines[:4] == ["pitmon test deck", f".include {header}", ".include cells.spice", ".include ina.spice"]


def test_a_line_is_set_only_where_it_is(tmp_path):
    source, header = write(tmp_path, 0)
    text = chain.deck_text(source, header, "cells.spice", [], {".param code=8": ".param code=11"})
    assert ".param code=11" in text and ".param code=8" not in text
    with pytest.raises(chain.BenchError, match="no line"):
        chain.deck_text(source, header, "cells.spice", [], {".param code=9": ".param code=11"})


@pytest.mark.parametrize("text", ["* tt\n.temp 27\n", ".param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=0\n",
                                  ".param MC_MM_SWITCH=on\n"])
def test_header_without_one_clear_switch_fails(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(chain.BenchError, match="MC_MM_SWITCH"):
        chain.mismatch(header)
