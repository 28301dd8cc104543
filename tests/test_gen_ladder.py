"""design/levels/gen_ladder.py: the layout's inputs agree with the netlist, and an asymmetric
table, which the mirrored layout can't draw, is refused."""

import copy
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design" / "levels"))
import gen_ladder  # noqa: E402
import table  # noqa: E402


def tcl_values(text):
    return {name: value for name, value in re.findall(r"^set (\w+) (.+)$", text, re.M)}


def test_layout_inputs_match_the_netlist():
    levels = table.load()
    values = tcl_values(gen_ladder.layout_params(levels))
    counts = [int(n) for n in values["ladder_counts"].strip("{}").split()]
    text = gen_ladder.netlist(levels)
    # the netlist's own list of units per segment, and its unit size
    listed = re.search(r"units per segment, VREFN -> TAP0 -> \.\.\. -> TAP14 -> VREFP: (.+)", text)[1]
    assert counts == [int(n) for n in listed.split()]
    assert len(counts) == 16 and sum(counts) == int(values["ladder_units"]) == 4 * levels["N"]
    assert counts == counts[::-1]
    assert float(values["ladder_unit_w"]) == gen_ladder.UNIT_W
    assert float(values["ladder_unit_l"]) == gen_ladder.UNIT_L
    assert float(values["ladder_decap_w"]) == gen_ladder.DECAP_W
    # each segment's units are the resistors between its two nodes
    assert len(re.findall(r"^XR0_\d+ ", text, re.M)) == counts[0]
    assert len(re.findall(r"^XR7_\d+ ", text, re.M)) == counts[7]


def test_no_estimated_wire_loads_in_the_drawn_cell():
    text = gen_ladder.netlist(table.load())
    assert not re.search(r"^C", text, re.M)


def test_asymmetric_segments_are_refused(monkeypatch):
    levels = copy.deepcopy(table.load())
    real = gen_ladder.segments

    def skewed(f):
        counts, units = real(f)
        counts = list(counts)
        counts[1] += 1
        counts[2] -= 1
        return counts, units

    monkeypatch.setattr(gen_ladder, "segments", skewed)
    with pytest.raises(ValueError, match="symmetric"):
        gen_ladder.layout_params(levels)


def test_garbled_table_fails(tmp_path):
    bad = tmp_path / "levels.json"
    bad.write_text('{"n": [1, 2]')
    with pytest.raises(ValueError):
        gen_ladder.main([str(bad), "--tcl", str(tmp_path / "p.tcl")])
    assert not (tmp_path / "p.tcl").exists()
