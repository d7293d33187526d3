"""Tests of the supply-ripple bench's measurement."""

import math

import pytest

from test_bench_measures import control_section, run_ngspice

HOLDS_S = (6.25e-6, 11.25e-6, 16.25e-6)


def ripple_deck(gain, ripple_v=10e-3, ripple_hz=1e6, source="vsup", out_node="out"):
    """Stand-in readout whose out follows the supply ripple with a known gain, which may change at 10 us."""
    return f"""Ripple measure test
.param vdd=3.3
.param ripple_v={ripple_v:g}
.param ripple_hz={ripple_hz:g}
.param ripple_deg=0
{source} vdd 0 dc {{vdd}} sin({{vdd}} {{ripple_v}} {{ripple_hz}} 0 0 {{ripple_deg}})
vvref vref 0 1.4
bout {out_node} 0 v=2.4 + ({gain})*(v(vdd) - 3.3)
{control_section("ripple.sp")}
.end
"""


def test_ripple_reads_the_move_at_the_worst_phase(tmp_path):
    print("ripple measure on an output that carries twice the supply ripple")
    result, figures = run_ngspice(ripple_deck("2"), tmp_path)
    assert result.returncode == 0
    assert figures["ripple_mv"] == pytest.approx(20.0, rel=1e-3)


@pytest.mark.parametrize("ripple_hz", [100e3, 10e6])
def test_ripple_amplitude_holds_at_every_frequency(tmp_path, ripple_hz):
    print(f"ripple measure at {ripple_hz:g} Hz with half the supply ripple on the output")
    result, figures = run_ngspice(ripple_deck("0.5", ripple_hz=ripple_hz), tmp_path)
    assert result.returncode == 0
    # The 1 ns output points read a 10 MHz sine to about 1 %
    assert figures["ripple_mv"] == pytest.approx(5.0, rel=0.02)


def test_ripple_prints_the_sign_of_the_move(tmp_path):
    print("ripple measure with the output following the supply, then against it")
    hold = HOLDS_S[0]
    expected = 1000 * 10e-3 * math.sin(2 * math.pi * 1e6 * hold)
    for gain, sign in (("1", 1.0), ("-1", -1.0)):
        result, figures = run_ngspice(ripple_deck(gain), tmp_path)
        assert result.returncode == 0
        line = next(line for line in result.stdout.splitlines() if line.startswith("conversion 1:"))
        in_phase = float(line.split("move ")[1].split(" mV")[0])
        assert in_phase == pytest.approx(sign * expected, abs=0.01)


# The gain steps at 10 us, so the worst result is the first in one order and the last two in the other
@pytest.mark.parametrize("gain, worst_mv", [("1 + 2*(time > 10u)", 30.0), ("3 - 2*(time > 10u)", 30.0)])
def test_ripple_takes_the_worst_result(tmp_path, gain, worst_mv):
    print(f"ripple measure with the output gain {gain}")
    result, figures = run_ngspice(ripple_deck(gain), tmp_path)
    assert result.returncode == 0
    assert figures["ripple_mv"] == pytest.approx(worst_mv, rel=1e-3)


def test_ripple_without_ripple_stops(tmp_path):
    print("ripple measure on a supply without ripple must end in an error")
    result, figures = run_ngspice(ripple_deck("1", ripple_v=0.0), tmp_path)
    assert result.returncode != 0
    assert "ripple_mv" not in figures


def test_ripple_without_output_stops(tmp_path):
    print("ripple measure on a deck with no out node must end in an error")
    result, figures = run_ngspice(ripple_deck("1", out_node="out_pin"), tmp_path)
    assert result.returncode != 0
    assert "ripple_mv" not in figures


def test_ripple_without_supply_source_stops(tmp_path):
    print("ripple measure on a deck whose supply is not vsup must end in an error")
    result, figures = run_ngspice(ripple_deck("1", source="vsupply"), tmp_path)
    assert result.returncode != 0
    assert "ripple_mv" not in figures
