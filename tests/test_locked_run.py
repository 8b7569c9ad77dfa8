import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import locked_run


def test_figures_known_answer():
    output = "noise\nidd_ua = 3.25\nfbb_v = 1e-3\nother = 7\n"
    assert locked_run.parse_figures(output, ["idd_ua", "fbb_v"]) == {"idd_ua": 3.25, "fbb_v": 0.001}


def test_sign_is_kept():
    assert locked_run.parse_figures("fbb_v = -0.02\n", ["fbb_v"]) == {"fbb_v": -0.02}


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        locked_run.parse_figures("idd_ua = 3.25\n", ["idd_ua", "fbb_v"])


def test_empty_value_fails():
    with pytest.raises(ValueError):
        locked_run.parse_figures("idd_ua = \n", ["idd_ua"])


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        locked_run.parse_figures("idd_ua = 3.2.5\n", ["idd_ua"])


def test_nan_fails():
    with pytest.raises(ValueError):
        locked_run.parse_figures("idd_ua = nan\n", ["idd_ua"])


def test_ngspice_error_fails():
    with pytest.raises(ValueError):
        locked_run.parse_figures("Error: no such vector\nidd_ua = 3\n", ["idd_ua"])


def test_deck_has_header_then_netlist_then_body(tmp_path):
    deck = locked_run.build_deck("title\n.include $ROOT/spice/x.sp\nr1 a 0 1k\n", "/h.spice", "/n.spice", Path("/p"))
    assert deck.splitlines() == ["title", ".include /h.spice", ".include /n.spice", ".include /p/spice/x.sp", "r1 a 0 1k"]


def test_deck_takes_the_kit_root():
    deck = locked_run.build_deck("title\n.include $PDK_ROOT/c.spice\n", "/h", "/n", Path("/p"), "/kit")
    assert deck.splitlines()[-1] == ".include /kit/c.spice"


def test_deck_without_kit_root_fails():
    with pytest.raises(ValueError):
        locked_run.build_deck("title\n.include $PDK_ROOT/c.spice\n", "/h", "/n", Path("/p"))


def test_deck_without_title_fails():
    with pytest.raises(ValueError):
        locked_run.build_deck("", "/h", "/n", Path("/p"))


def test_one_slot_then_none(tmp_path):
    import fcntl
    assert locked_run.BigDeckSlot.SLOTS == 1
    first = locked_run.BigDeckSlot(tmp_path).__enter__()
    with open(tmp_path / "full_array.0.lock", "w") as handle:
        with pytest.raises(BlockingIOError):
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    first.__exit__(None, None, None)
    second = locked_run.BigDeckSlot(tmp_path).__enter__()
    assert second.handle.name == first.handle.name
    second.__exit__(None, None, None)


def test_raise_priority_asks_for_a_higher_priority(monkeypatch):
    asked = []
    monkeypatch.setattr(locked_run.os, "nice", lambda step: asked.append(step) or 0)
    assert locked_run.raise_priority("x") is True
    assert asked == [-5]


def test_raise_priority_not_permitted_keeps_going(monkeypatch, capsys):
    def refuse(step):
        if step < 0:
            raise PermissionError("not permitted")
        return 0
    monkeypatch.setattr(locked_run.os, "nice", refuse)
    assert locked_run.raise_priority("bench.py") is False
    assert "bench.py: priority left as it was" in capsys.readouterr().err


def test_cosim_image_copied_and_named_bare(tmp_path):
    # a clone path with capitals, which ngspice would lowercase inside sim_args
    source = tmp_path / "Clone" / "build" / "ctrl_cosim.vvp"
    source.parent.mkdir(parents=True)
    source.write_bytes(b"#! vvp image\n")
    work = tmp_path / "Clone" / "Run"
    work.mkdir()
    assert locked_run.cosim_image(source, work) == "ctrl_cosim.vvp"
    assert (work / "ctrl_cosim.vvp").read_bytes() == b"#! vvp image\n"
    # an image already in the run folder is named, not copied onto itself
    assert locked_run.cosim_image(work / "ctrl_cosim.vvp", work) == "ctrl_cosim.vvp"
    assert (work / "ctrl_cosim.vvp").read_bytes() == b"#! vvp image\n"


def test_cosim_image_with_capital_name_fails(tmp_path):
    image = tmp_path / "Ctrl.vvp"
    image.write_bytes(b"")
    with pytest.raises(ValueError):
        locked_run.cosim_image(image, tmp_path)


def test_cosim_image_missing_fails(tmp_path):
    with pytest.raises(ValueError):
        locked_run.cosim_image(tmp_path / "ctrl_cosim.vvp", tmp_path / "run")
