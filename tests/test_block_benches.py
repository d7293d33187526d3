"""Tests of the measurements inside the block bench decks."""

import re

import pytest

from test_bench_measures import BENCHES, control_section, run_ngspice


# Reference to feedback ratio: charges on the bench's integrator

INTEGRATOR = re.compile(r"^(vref|eintegrator|cintegrator|rintegrator)\s")


def cref_deck(cref_pf, cf_pf, exc_ff, vexh_v=2.25, vo_step_v=1.0, vexh_node="vexh", vo_node="vo"):
    """Ideal Cref, Cf and exc coupling on sens, stepped at 100, 400 and 700 ns into the bench's integrator."""
    text = (BENCHES / "cref_ratio.sp").read_text()
    integrator = [line for line in text.splitlines() if INTEGRATOR.match(line)]
    return f"""Reference ratio measure test
vvexh {vexh_node} 0 {vexh_v}
vvexl vexl 0 1.0
vplate plate 0 pwl(0 1.0 100n 1.0 102n {vexh_v})
vvo {vo_node} 0 pwl(0 1.4 400n 1.4 402n {1.4 + vo_step_v})
vexc exc 0 pwl(0 {vexh_v} 700n {vexh_v} 702n 1.0)
cref plate sens {cref_pf}p
cf {vo_node} sens {cf_pf}p
cexc exc sens {exc_ff}f
{chr(10).join(integrator)}
{control_section("cref_ratio.sp")}
.end
"""


# The plate steps by 1.25 V and vo by 1 V, so a swapped divisor shows
@pytest.mark.parametrize("cref_pf, cf_pf, exc_ff", [(1.1, 0.8, 5.0), (0.8, 1.1, 12.0)])
def test_cref_ratio_both_orders(tmp_path, cref_pf, cf_pf, exc_ff):
    print(f"reference ratio measure with Cref {cref_pf} pF, Cf {cf_pf} pF and {exc_ff} fF from exc")
    result, figures = run_ngspice(cref_deck(cref_pf, cf_pf, exc_ff), tmp_path)
    assert result.returncode == 0
    assert figures["ratio"] == pytest.approx(cref_pf / cf_pf, rel=1e-3)
    assert figures["cref_ff"] == pytest.approx(cref_pf * 1e3, rel=1e-3)
    assert figures["cf_ff"] == pytest.approx(cf_pf * 1e3, rel=1e-3)
    # The integrator's leak adds about 0.05 fF to the exc reading
    assert figures["exc_sens_ff"] == pytest.approx(exc_ff, abs=0.1)


# Each case puts one charge or step just past an edge of the bench's window
@pytest.mark.parametrize("cref_pf, cf_pf, vexh_v, vo_step_v", [
    (0.36, 1.0, 2.25, 1.0), (1.24, 1.0, 2.25, 1.0), (1.0, 0.45, 2.25, 1.0), (1.0, 1.55, 2.25, 1.0),
    (1.0, 1.0, 1.8, 1.0), (1.0, 1.0, 2.25, 0.8)])
def test_cref_ratio_implausible_step_fails(tmp_path, cref_pf, cf_pf, vexh_v, vo_step_v):
    print(f"reference ratio measure with Cref {cref_pf} pF over {vexh_v - 1.0:g} V, Cf {cf_pf} pF over {vo_step_v} V")
    result, figures = run_ngspice(cref_deck(cref_pf, cf_pf, 5.0, vexh_v=vexh_v, vo_step_v=vo_step_v), tmp_path)
    assert result.returncode != 0
    assert "error" in (result.stdout + result.stderr).lower()
    assert "ratio" not in figures
    assert "cref_ff" not in figures
    assert "cf_ff" not in figures


@pytest.mark.parametrize("missing, unset", [("vexh", ("ratio", "cref_ff", "exc_sens_ff")), ("vo", ("ratio", "cf_ff"))])
def test_cref_ratio_without_a_level_gives_no_ratio(tmp_path, missing, unset):
    print(f"reference ratio measure on a deck with no {missing} node")
    nodes = {"vexh_node": "vexh", "vo_node": "vo", f"{missing}_node": f"{missing}_pin"}
    result, figures = run_ngspice(cref_deck(1.1, 0.8, 5.0, **nodes), tmp_path)
    for name in unset:
        assert name not in figures, name


@pytest.mark.parametrize("missing", ["vexh", "vo"])
def test_cref_ratio_without_a_level_stops(tmp_path, missing):
    print(f"reference ratio measure on a deck with no {missing} node must end in an error")
    nodes = {"vexh_node": "vexh", "vo_node": "vo", f"{missing}_node": f"{missing}_pin"}
    result, figures = run_ngspice(cref_deck(1.1, 0.8, 5.0, **nodes), tmp_path)
    assert result.returncode != 0


# Bias current: tail and sink copies on ideal lines

def bias_deck(tail_ua, sink_ua, vbn_v=0.8, vbc_v=1.2, vbn_node="vbn", tail_source="vtail"):
    """Known bias lines, with known currents drawn from the tail copy's drain and the sink copy's output."""
    return f"""Bias current measure test
vvbn {vbn_node} 0 {vbn_v}
vvbc vbc 0 {vbc_v}
{tail_source} tail 0 0.43
itail tail 0 {tail_ua}u
vout out 0 1.4
isink out sink {sink_ua}u
vsink sink 0 0.35
{control_section("bias_current.sp")}
.end
"""


@pytest.mark.parametrize("tail_ua, sink_ua", [(20.0, 7.5), (7.5, 20.0)])
def test_bias_current_both_orders(tmp_path, tail_ua, sink_ua):
    print(f"bias current measure with {tail_ua} uA in the tail copy and {sink_ua} uA in the sink copy")
    result, figures = run_ngspice(bias_deck(tail_ua, sink_ua), tmp_path)
    assert result.returncode == 0
    assert figures["tail_ua"] == pytest.approx(tail_ua, rel=1e-6)
    assert figures["sink_ua"] == pytest.approx(sink_ua, rel=1e-6)
    assert figures["vbn_v"] == pytest.approx(0.8, abs=1e-6)
    assert figures["vbc_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["sink_v"] == pytest.approx(0.35, abs=1e-6)


# Each case puts one line just past an edge of its working range
@pytest.mark.parametrize("vbn_v, vbc_v", [(0.45, 1.2), (1.15, 1.2), (0.8, 0.85), (0.8, 1.65)])
def test_bias_current_line_out_of_range_fails(tmp_path, vbn_v, vbc_v):
    print(f"bias current measure with vbn at {vbn_v} V and vbc at {vbc_v} V")
    result, figures = run_ngspice(bias_deck(20.0, 7.5, vbn_v=vbn_v, vbc_v=vbc_v), tmp_path)
    assert result.returncode != 0
    assert "error" in (result.stdout + result.stderr).lower()
    assert "tail_ua" not in figures
    assert "sink_ua" not in figures


def test_bias_current_without_tail_copy_gives_no_tail_current(tmp_path):
    print("bias current measure on a deck with no tail copy source")
    result, figures = run_ngspice(bias_deck(20.0, 7.5, tail_source="vtail_copy"), tmp_path)
    assert "tail_ua" not in figures


def test_bias_current_without_vbn_stops(tmp_path):
    print("bias current measure on a deck with no vbn node must end in an error")
    result, figures = run_ngspice(bias_deck(20.0, 7.5, vbn_node="vbn_pin"), tmp_path)
    assert result.returncode != 0
    assert "tail_ua" not in figures
    assert "sink_ua" not in figures
