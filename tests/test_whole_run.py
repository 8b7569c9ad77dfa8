import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import whole_run


def analog(**changes):
    figures = {name: 1.0 for name in whole_run.MAIN_FIGURES}
    figures.update(idd_analog_ua=165.5, eval_start_us=4.46, eval_stop_us=5.74, edge_margin_ns=230.0)
    figures.update(changes)
    return figures


def gates(**changes):
    figures = {"idd_ctrl_ua": 20.25, "idle_ctrl_ua": 5.0, "ctrl_ready_us": 2.27,
               "ctrl_eval_start_us": 4.4605, "ctrl_eval_stop_us": 5.7405}
    figures.update(changes)
    return figures


class Done:
    def __init__(self, code):
        self.code = code

    def wait(self):
        return self.code


def test_total_known_answer():
    figures = whole_run.combine(analog(), gates())
    assert figures["idd_eval_ua"] == pytest.approx(185.75)
    assert figures["idd_analog_ua"] == pytest.approx(165.5)
    assert figures["idd_ctrl_ua"] == pytest.approx(20.25)
    assert figures["trim_code"] == 1.0


@pytest.mark.parametrize("edge", ["start", "stop"])
def test_window_apart_fails(edge):
    late = {f"ctrl_eval_{edge}_us": analog()[f"eval_{edge}_us"] + 0.03}
    with pytest.raises(whole_run.BenchError):
        whole_run.combine(analog(), gates(**late))
    early = {f"ctrl_eval_{edge}_us": analog()[f"eval_{edge}_us"] - 0.03}
    with pytest.raises(whole_run.BenchError):
        whole_run.combine(analog(), gates(**early))


def test_current_of_wrong_sign_fails():
    with pytest.raises(whole_run.BenchError):
        whole_run.combine(analog(), gates(idd_ctrl_ua=-20.25))
    with pytest.raises(whole_run.BenchError):
        whole_run.combine(analog(idd_analog_ua=-165.5), gates())


def test_missing_figure_fails(tmp_path):
    (tmp_path / "ctrl.log").write_text("idd_ctrl_ua = 20.25\n")
    with pytest.raises(whole_run.BenchError):
        whole_run.finish(tmp_path, "ctrl", Done(0), whole_run.CTRL_FIGURES)


def test_ngspice_failure_fails(tmp_path):
    text = "".join(f"{name} = 1\n" for name in whole_run.CTRL_FIGURES)
    (tmp_path / "ctrl.log").write_text(text)
    assert whole_run.finish(tmp_path, "ctrl", Done(0), whole_run.CTRL_FIGURES)["idd_ctrl_ua"] == 1.0
    with pytest.raises(whole_run.BenchError):
        whole_run.finish(tmp_path, "ctrl", Done(1), whole_run.CTRL_FIGURES)


def test_gate_deck_options():
    deck = whole_run.ctrl_deck("header.spice", "cells.spice", "/pdk", step_cap="0.5n", dec_level=1)
    assert "set step_cap = 0.5n" in deck
    assert ".param dec_level = 1" in deck
    assert "/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in deck


def test_gate_deck_without_the_kit_fails():
    with pytest.raises(ValueError):
        whole_run.ctrl_deck("header.spice", "cells.spice", None)


def test_gate_run_at_the_typical_corner_only():
    assert whole_run.runs_gates("tt")
    assert not whole_run.runs_gates("ss_cold")
    assert not whole_run.runs_gates("ff_hot")
    assert whole_run.runs_gates("ff_hot", ctrl_only=True)


def test_gate_run_without_a_corner_fails():
    with pytest.raises(whole_run.BenchError):
        whole_run.runs_gates("")
    with pytest.raises(whole_run.BenchError):
        whole_run.runs_gates(None)


def test_edges_inside_their_window_pass():
    assert whole_run.check_edges(analog())["edge_margin_ns"] == 230.0


@pytest.mark.parametrize("margin", [-12.5, 0.0])
def test_edge_past_its_window_fails(margin):
    with pytest.raises(whole_run.BenchError):
        whole_run.check_edges(analog(edge_margin_ns=margin))


def test_missing_edge_margin_fails(tmp_path):
    figures = analog()
    del figures["edge_margin_ns"]
    (tmp_path / "whole.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    with pytest.raises(whole_run.BenchError):
        whole_run.finish(tmp_path, "whole", Done(0), whole_run.MAIN_FIGURES)
