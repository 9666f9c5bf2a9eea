"""Tests of the second-decision bench's deck"""

import pytest

from benches import second_decision, spice

ENV = {"vdd": 1.8, "header": "header.spice", "netlist": "/nonexistent/core.spice"}


def test_capacitor_8_lifts_the_lower_top_plate():
    # A negative input leaves top_p low: its half's capacitor 8 goes up, the other half's down
    assert second_decision.capacitor_8(-0.656) == ("up_p_8", "dn_n_8")
    assert second_decision.capacitor_8(0.656) == ("dn_p_8", "up_n_8")


def test_initial_levels_split_the_difference_about_vcm():
    levels = second_decision.initial_levels(0.78e-3, -0.1e-3)
    assert levels["int1_p"] - levels["int1_n"] == pytest.approx(0.78e-3)
    assert levels["int2_p"] - levels["int2_n"] == pytest.approx(-0.1e-3)
    assert levels["int1_p"] + levels["int1_n"] == pytest.approx(2 * second_decision.VCM)


def test_cases_lean_the_integrators_against_the_input():
    assert len(second_decision.CASES) == 4
    for x, int1, int2 in second_decision.CASES:
        assert x * int1 < 0 and x * int2 < 0


def test_deck_sets_the_integrators_and_moves_capacitor_8(monkeypatch):
    monkeypatch.setattr(spice, "comparator_node", lambda env, node: f"xcomparator.{node}")
    text = second_decision.deck(ENV, -0.656, 0.78e-3, 0.1e-3)
    assert ".ic v(xadc.int1_p)=0.60039 v(xadc.int1_n)=0.59961" in text
    assert "v_inp inp_drive 0 0.272" in text and "v_inn inn_drive 0 0.928" in text
    # capacitor 8's lines rise at the end of decision 1; the others stay low
    rise = f"{second_decision.FIRST + second_decision.HALF_CYCLE:.6g}"
    up_p = next(line for line in text.split("\n") if line.startswith("v_up_p_8 "))
    assert rise in up_p
    dn_p = next(line for line in text.split("\n") if line.startswith("v_dn_p_8 "))
    assert rise not in dn_p
