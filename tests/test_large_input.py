"""Large-input bench: decision signs and the count of wrong frames"""

import math

import pytest

from benches import large_input

VDD = 1.8


def test_sign_reads_both_decisions():
    assert large_input.sign(0.001, 1.8, 1.8, 0.0, VDD) == 1
    assert large_input.sign(1.8, 0.001, 0.0, 1.8, VDD) == -1


def test_sign_rejects_a_latch_that_never_moved():
    # Both latch outputs still precharged: the held outputs show the previous frame only
    assert large_input.sign(1.8, 1.8, 1.8, 0.0, VDD) == 0
    assert large_input.sign(1.8, 1.8, 0.0, 1.8, VDD) == 0


def test_sign_rejects_outputs_that_disagree():
    assert large_input.sign(0.0, 1.8, 0.0, 1.8, VDD) == 0
    assert large_input.sign(0.0, 0.0, 1.8, 0.0, VDD) == 0
    assert large_input.sign(0.9001, 1.8, 1.8, 0.0, VDD) == 0


def test_sign_fails_on_unreadable_levels():
    with pytest.raises(large_input.Undecided):
        large_input.sign(math.nan, 1.8, 1.8, 0.0, VDD)
    with pytest.raises(large_input.Undecided):
        large_input.sign(0.0, 1.8, 1e3, 0.0, VDD)


def test_wrong_counts_each_miss_in_either_order():
    assert large_input.wrong([1.15, -1.15, -1.15, 1.15], [1, -1, -1, 1]) == 0
    assert large_input.wrong([1.15, -1.15, -1.15, 1.15], [-1, 1, 1, -1]) == 4
    assert large_input.wrong([1.15, -1.15], [-1, -1]) == 1
    assert large_input.wrong([-1.15, 1.15], [-1, -1]) == 1
    assert large_input.wrong([1.15, -1.15], [0, 0]) == 2


def test_wrong_fails_on_a_missing_decision():
    with pytest.raises(ValueError):
        large_input.wrong([1.15, -1.15], [1])
    with pytest.raises(ValueError):
        large_input.wrong([], [])


def test_deck_drives_both_signs_and_reads_after_each_decision(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("X1 xcomparator_out_p xcomparator_out_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    env = {"header": "h.spice", "netlist": str(netlist), "vdd": VDD, "folder": str(tmp_path)}
    text = large_input.deck(env)
    assert "v(xadc.xcore.xcomparator_out_p)" in text
    assert "pwl(0 1.175 " in text and "pwl(0 0.025 " in text
    for k in range(len(large_input.INPUTS)):
        assert f"meas tran out_p{k} find" in text
    # The read falls inside each decision's half cycle, before clk_cmp falls
    assert large_input.CLOCK_RISE < large_input.READ < large_input.CLOCK_RISE + large_input.HALF_CYCLE


def test_outputs_reads_each_node_under_its_own_name(monkeypatch):
    monkeypatch.setattr(large_input.spice, "comparator_node", lambda env, node: f"xcomparator_{node}")
    lines = large_input.outputs({}, 2, 436e-9)
    assert lines == ["meas tran out_p2 find v(xadc.xcore.xcomparator_out_p) at=4.36e-07",
                     "meas tran out_n2 find v(xadc.xcore.xcomparator_out_n) at=4.36e-07",
                     "meas tran cmp_p2 find v(cmp_p) at=4.36e-07",
                     "meas tran cmp_n2 find v(cmp_n) at=4.36e-07"]
