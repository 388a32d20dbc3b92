import importlib
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "cells"))

PORTS = {
    "rq_sense_amp": {"sbl", "sblb", "sae", "spre_b", "set", "rst", "vdd", "vss"},
    "rq_sae_timer": {"rbl0", "rbl1", "rbl2", "rbl3", "trim0", "trim1", "trim2", "rd_acc", "sae", "vdd", "vss"},
}
BAD = {"rq_sense_amp": ("LATCH_N", (0.3, 0.6)), "rq_sae_timer": ("SWITCH_N", (0.3, 0.15))}


def draw(name, output, monkeypatch, change=None):
    module = importlib.reload(importlib.import_module(name))
    if change:
        monkeypatch.setattr(module, *change)
    monkeypatch.setattr(sys, "argv", [name, str(output)])
    module.main()


@pytest.mark.parametrize("name", sorted(PORTS))
def test_every_port_is_labelled_in_the_top_cell(name, tmp_path, monkeypatch):
    import klayout.db as db

    output = tmp_path / f"{name}.gds"
    draw(name, output, monkeypatch)
    layout = db.Layout()
    layout.read(str(output))
    top = layout.top_cell()
    assert top.name == name
    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 5:
            labels |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    assert labels == PORTS[name]


@pytest.mark.parametrize("name", sorted(BAD))
def test_a_bad_size_stops_the_script_and_writes_nothing(name, tmp_path, monkeypatch):
    output = tmp_path / f"{name}.gds"
    with pytest.raises(SystemExit, match="nothing written"):
        draw(name, output, monkeypatch, BAD[name])
    assert not output.exists()


def test_the_amplifier_is_on_the_column_pitch(tmp_path, monkeypatch):
    import klayout.db as db
    import rq_subblock

    output = tmp_path / "rq_sense_amp.gds"
    draw("rq_sense_amp", output, monkeypatch)
    layout = db.Layout()
    layout.read(str(output))
    assert layout.top_cell().dbbox().width() == pytest.approx(rq_subblock.Plan().width)
