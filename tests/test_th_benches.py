"""Tests of the measurements inside the track-and-hold bench decks."""

import pytest

from test_bench_measures import control_section, run_ngspice


# Hold feedthrough: two hold nodes, one coupled to a moving vo

def feedthrough_deck(coupling_ff, droop_na=10.0, inverted=False, hold_pf=1.0, vo_low=1.4,
                     out_node="out", still_node="out_still"):
    """Two hold nodes held at 2.4 V from 2 us with the same droop and the same known capacitance to their own vo."""
    source = "vo_inverted" if inverted else "vo"
    return f"""Feedthrough measure test
.param vdd=3.3
vsource vo 0 pwl(0 2.4 2.5u 2.4 2.51u {vo_low})
vstill vo_still 0 2.4
einverted vo_inverted 0 vo 0 -1
rtrack h hold 1e12
rtrack_still h_still hold 1e12
vhold hold 0 2.4
ch h 0 {hold_pf}p
ch_still h_still 0 {hold_pf}p
ccouple {source} h {coupling_ff}f
ccouple_still vo_still h_still {coupling_ff}f
idroop h 0 pwl(0 0 2u 0 2.001u {droop_na}n)
idroop_still h_still 0 pwl(0 0 2u 0 2.001u {droop_na}n)
eout {out_node} 0 h 0 1
eout_still {still_node} 0 h_still 0 1
{control_section("feedthrough.sp")}
.end
"""


def expected_mv_per_v(coupling_ff, hold_pf=1.0):
    return 1000 * coupling_ff / (coupling_ff + 1000 * hold_pf)


# A factor of 2 either way lies far outside the tolerance
@pytest.mark.parametrize("coupling_ff", [1.0, 2.0, 4.0])
def test_feedthrough_known_coupling(tmp_path, coupling_ff):
    print(f"feedthrough measure with {coupling_ff} fF from vo onto a 1 pF hold node")
    result, figures = run_ngspice(feedthrough_deck(coupling_ff), tmp_path)
    assert result.returncode == 0
    assert figures["feedthrough_mv_per_v"] == pytest.approx(expected_mv_per_v(coupling_ff), rel=0.01)
    assert figures["vo_move_v"] == pytest.approx(-1.0, abs=1e-3)


def test_feedthrough_keeps_its_sign(tmp_path):
    print("feedthrough measure with 2 fF from an inverted copy of vo")
    result, figures = run_ngspice(feedthrough_deck(2.0, inverted=True), tmp_path)
    assert result.returncode == 0
    assert figures["feedthrough_mv_per_v"] == pytest.approx(-expected_mv_per_v(2.0), rel=0.01)


# 50 nA over 0.85 us is 42 mV of droop, which must cancel
def test_feedthrough_ignores_common_droop(tmp_path):
    print("feedthrough measure with 0.5 fF of coupling and 50 nA of droop on both hold nodes")
    result, figures = run_ngspice(feedthrough_deck(0.5, droop_na=50.0), tmp_path)
    assert result.returncode == 0
    assert figures["feedthrough_mv_per_v"] == pytest.approx(expected_mv_per_v(0.5), rel=0.01)


def test_feedthrough_scales_with_the_move(tmp_path):
    print("feedthrough measure with vo returning by 0.6 V")
    result, figures = run_ngspice(feedthrough_deck(2.0, vo_low=1.8), tmp_path)
    assert result.returncode == 0
    assert figures["vo_move_v"] == pytest.approx(-0.6, abs=1e-3)
    assert figures["feedthrough_mv_per_v"] == pytest.approx(expected_mv_per_v(2.0), rel=0.01)


@pytest.mark.parametrize("nodes", [{"still_node": "out_held"}, {"out_node": "out_dut"}])
def test_feedthrough_without_an_output_stops(tmp_path, nodes):
    print(f"feedthrough measure on a deck with {nodes} must end in an error")
    result, figures = run_ngspice(feedthrough_deck(2.0, **nodes), tmp_path)
    assert result.returncode != 0
    assert "error" in (result.stdout + result.stderr).lower()
    assert "feedthrough_mv_per_v" not in figures


def test_feedthrough_without_a_move_stops(tmp_path):
    print("feedthrough measure with vo held still must end in an error")
    result, figures = run_ngspice(feedthrough_deck(2.0, vo_low=2.4), tmp_path)
    assert result.returncode != 0
    assert "error" in (result.stdout + result.stderr).lower()
    assert "feedthrough_mv_per_v" not in figures
