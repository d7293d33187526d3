"""Tests of the trim search measurements."""

import csv
import math
from pathlib import Path

import pytest

from tusqo import trim

CASES = Path(__file__).parent / "cases"


def load_rows():
    with open(CASES / "trim_rows.csv") as handle:
        rows = []
        for record in csv.DictReader(handle):
            rows.append({
                "code": int(record["code"]),
                "q": float(record["q"]) if record["q"] else None,
                "settle_us": float(record["settle_us"]),
                "sensitivity": float(record["sensitivity"]),
            })
    return rows


def test_q_from_pm_known_answers():
    print("checking Q against the two-pole relation at 45, 65.53 and 76.35 deg")
    assert trim.q_from_pm(45.0) == pytest.approx(2 ** 0.25, rel=1e-6)
    assert trim.q_from_pm(65.53) == pytest.approx(0.7071, abs=2e-3)
    assert trim.q_from_pm(76.35) == pytest.approx(0.5, abs=2e-3)


def test_q_falls_as_margin_grows():
    print("checking that Q falls as the phase margin grows")
    assert trim.q_from_pm(60.0) > trim.q_from_pm(70.0) > trim.q_from_pm(80.0)


@pytest.mark.parametrize("pm_deg", [-60.0, 0.0, 90.0, 120.0, math.nan])
def test_q_rejects_margins_outside_two_pole_range(pm_deg):
    print(f"checking that a phase margin of {pm_deg} deg is refused")
    with pytest.raises(ValueError):
        trim.q_from_pm(pm_deg)


def test_parse_figures_reads_bench_output():
    print("reading the loop-gain figures from a stored ngspice log")
    figures = trim.parse_figures((CASES / "trim_loopgain_ok.log").read_text(),
                                 ["pm_deg", "ugf_mhz"])
    assert figures == {"pm_deg": pytest.approx(73.4585), "ugf_mhz": pytest.approx(6.43185)}


def test_parse_figures_fails_on_failed_measure():
    print("checking that an empty figure after a failed measure is an error")
    with pytest.raises(trim.TrimError, match="missing figures: settle_us, step_v, power_mw"):
        trim.parse_figures((CASES / "trim_conversion_failed.log").read_text(),
                           ["settle_us", "step_v", "power_mw"])


def test_parse_figures_fails_on_garbled_number():
    print("checking that a garbled number is an error")
    with pytest.raises(trim.TrimError, match="not a number"):
        trim.parse_figures((CASES / "trim_conversion_garbled.log").read_text(), ["settle_us"])


def test_parse_figures_fails_on_nan():
    print("checking that nan is an error")
    with pytest.raises(trim.TrimError, match="not finite"):
        trim.parse_figures((CASES / "trim_conversion_garbled.log").read_text(), ["power_mw"])


def test_parse_figures_fails_on_empty_output():
    print("checking that an empty log is an error")
    with pytest.raises(trim.TrimError, match="missing"):
        trim.parse_figures("", ["pm_deg"])


def test_sensitivity_takes_the_larger_move():
    print("checking the settling sensitivity in both orders of the Cc steps")
    assert trim.sensitivity(0.5, 0.52, 0.46) == pytest.approx(0.08)
    assert trim.sensitivity(0.5, 0.46, 0.52) == pytest.approx(0.08)
    assert trim.sensitivity(0.5, 0.53, None) == pytest.approx(0.06)


def test_sensitivity_refuses_bad_input():
    print("checking that a zero settling time or no step is an error")
    with pytest.raises(ValueError):
        trim.sensitivity(0.0, 0.5, 0.5)
    with pytest.raises(ValueError):
        trim.sensitivity(0.5, None, None)


def test_choose_code_prefers_stable_code_nearest_target():
    print("choosing among the stored rows in file order and reversed")
    rows = load_rows()
    for order in (rows, list(reversed(rows))):
        best, stable = trim.choose_code(order)
        assert best["code"] == 4
        assert stable


def test_choose_code_picks_nearer_q_in_both_orders():
    print("choosing between two stable codes of unequal Q in both orders")
    near = {"code": 5, "q": 0.56, "settle_us": 0.6, "sensitivity": 0.01}
    far = {"code": 2, "q": 0.68, "settle_us": 0.4, "sensitivity": 0.01}
    assert trim.choose_code([near, far])[0]["code"] == 5
    assert trim.choose_code([far, near])[0]["code"] == 5


def test_choose_code_falls_back_when_none_is_stable():
    print("checking the choice when every code in the Q window moves by 5% or more")
    rows = [{"code": 3, "q": 0.62, "settle_us": 0.5, "sensitivity": 0.09},
            {"code": 4, "q": 0.53, "settle_us": 0.6, "sensitivity": 0.07}]
    best, stable = trim.choose_code(rows)
    assert best["code"] == 4
    assert not stable


def test_choose_code_fails_without_q_in_window():
    print("checking that a sensor with no Q in the window is an error")
    rows = [{"code": 0, "q": 0.9, "settle_us": 0.5, "sensitivity": 0.01},
            {"code": 1, "q": None, "settle_us": 0.6, "sensitivity": 0.01}]
    with pytest.raises(trim.TrimError):
        trim.choose_code(rows)


def test_cap_cmim_size_gives_the_capacitance():
    print("checking the bench capacitor size against the cap_cmim area and edge terms")
    side = trim.cap_cmim_size(1e-12) * 1e6
    assert 1.5 * side ** 2 + 0.16 * side == pytest.approx(1000.0, rel=1e-9)
    assert side == pytest.approx(25.77, abs=0.01)


def test_bench_deck_swaps_the_code_file(tmp_path):
    print("building a trim deck from a bench text")
    bench = "Title\n.include $ROOT/benches/codes.inc\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    deck = trim.bench_deck(bench, tmp_path, ".temp 27\n", 5, [".param csens=4p"])
    lines = deck.splitlines()
    assert lines[0] == "Title"
    assert ".param code_1p=5 code_4p=5 code_8p=5" in lines
    assert lines.index(".param csens=4p") < lines.index(".control")
    assert lines[-1] == ".end"
    assert "$ROOT" not in deck


def test_bench_deck_needs_the_code_file(tmp_path):
    print("checking that a bench without the code file is refused")
    with pytest.raises(trim.TrimError):
        trim.bench_deck("Title\nr1 a 0 1k\n.control\n.endc\n.end\n", tmp_path, "", 1, [])


def test_bench_deck_needs_a_control_section(tmp_path):
    print("checking that a bench without a .control section is refused")
    with pytest.raises(trim.TrimError):
        trim.bench_deck("Title\n.include $ROOT/benches/codes.inc\nr1 a 0 1k\n.end\n",
                        tmp_path, "", 1, [])
