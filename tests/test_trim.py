"""Tests of the trim search measurements."""

import csv
import math
import subprocess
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


@pytest.mark.parametrize("plus, minus", [(0.5, None), (None, 0.5), (0.0, 0.5), (0.5, math.nan)])
def test_sensitivity_needs_both_steps(plus, minus):
    print(f"checking that steps of {plus} and {minus} us are refused")
    with pytest.raises(ValueError):
        trim.sensitivity(0.5, plus, minus)


def test_sensitivity_refuses_zero_nominal():
    print("checking that a zero nominal settling time is refused")
    with pytest.raises(ValueError):
        trim.sensitivity(0.0, 0.5, 0.5)


def row(code, q, settle_us, move):
    return {"code": code, "q": q, "settle_us": settle_us, "sensitivity": move}


@pytest.mark.parametrize("q, expected", [(0.514, False), (0.516, True), (0.685, True), (0.687, False),
                                         (None, False)])
def test_window_edges(q, expected):
    print(f"checking a code at Q {q} against the window 0.515 to 0.686")
    assert trim.qualifies(row(1, q, 0.3, 0.01)) is expected


@pytest.mark.parametrize("plus, minus, expected", [(0.3147, 0.3, True), (0.3153, 0.3, False),
                                                   (0.3, 0.3147, True), (0.3, 0.3153, False),
                                                   (0.2853, 0.3, True), (0.3, 0.2847, False)])
def test_five_percent_test_on_each_side(plus, minus, expected):
    print(f"checking settling of 0.3 us that moves to {plus} and {minus} us")
    move = trim.sensitivity(0.3, plus, minus)
    assert trim.qualifies(row(2, 0.6, 0.3, move)) is expected


def test_unmeasured_sensitivity_does_not_qualify():
    print("checking that a code with no Cc steps run does not qualify")
    assert not trim.qualifies(row(2, 0.6, 0.3, None))


def test_choose_code_from_stored_rows():
    print("choosing among the stored rows in file order and reversed")
    rows = load_rows()
    for order in (rows, list(reversed(rows))):
        assert trim.choose_code(order)["code"] == 4


def test_choose_code_picks_the_faster_code_in_both_orders():
    print("choosing between two qualifying codes of unequal settling in both orders")
    slow = row(5, 0.56, 0.6, 0.01)
    fast = row(2, 0.68, 0.4, 0.01)
    assert trim.choose_code([slow, fast])["code"] == 2
    assert trim.choose_code([fast, slow])["code"] == 2


def test_choose_code_passes_over_a_faster_code_on_a_ring_edge():
    print("checking that a faster code whose settling moves by 9 % is passed over")
    edge = row(3, 0.6, 0.25, 0.09)
    steady = row(4, 0.55, 0.3, 0.02)
    assert trim.choose_code([edge, steady])["code"] == 4
    assert trim.choose_code([steady, edge])["code"] == 4


def test_choose_code_breaks_a_tie_with_the_lower_code():
    print("checking that equal settling goes to the lower code in both orders")
    assert trim.choose_code([row(6, 0.6, 0.3, 0.01), row(3, 0.6, 0.3, 0.01)])["code"] == 3
    assert trim.choose_code([row(3, 0.6, 0.3, 0.01), row(6, 0.6, 0.3, 0.01)])["code"] == 3


def test_choose_code_fails_without_a_qualifying_code():
    print("checking that a sensor with no qualifying code is an error")
    rows = [row(0, 0.704, 0.25, 0.01), row(1, 0.554, 0.28, 0.0965), row(2, None, 0.3, None)]
    with pytest.raises(trim.TrimError, match="no code"):
        trim.choose_code(rows)


# Code file

def test_read_codes_of_the_committed_table():
    print("reading the committed code table")
    codes = trim.read_codes(Path(__file__).resolve().parents[1] / "benches" / "codes.inc")
    assert set(codes) == {"1p", "4p", "8p"}
    assert all(code in range(8) for code in codes.values())


def test_read_codes_fails_on_missing_file(tmp_path):
    print("checking that a missing code file is an error")
    with pytest.raises(trim.TrimError, match="missing"):
        trim.read_codes(tmp_path / "codes.inc")


@pytest.mark.parametrize("text, message", [
    (".param code_1p=4\n.param code_4p=x1\n.param code_8p=0\n", "not a code"),
    (".param code_1p=4\n.param code_4p=9\n.param code_8p=0\n", "not a code"),
    (".param code_1p=4\n.param code_8p=0\n", "no code for 4p"),
])
def test_read_codes_fails_on_garbled_file(tmp_path, text, message):
    print(f"checking that a garbled code file is an error: {message}")
    path = tmp_path / "codes.inc"
    path.write_text(text)
    with pytest.raises(trim.TrimError, match=message):
        trim.read_codes(path)


def test_codes_changed_counts_moved_and_missing_picks():
    print("counting picks against the committed codes")
    committed = {"1p": 4, "4p": 1, "8p": 0}
    assert trim.codes_changed({"1p": 4, "4p": 1, "8p": 0}, committed) == 0
    assert trim.codes_changed({"1p": 5, "4p": 1, "8p": 0}, committed) == 1
    assert trim.codes_changed({"1p": 4, "4p": 1}, committed) == 1
    assert trim.codes_changed({}, committed) == 3


# Deck text

def test_cap_cmim_size_gives_the_capacitance():
    print("checking the bench capacitor size against the cap_cmim area and edge terms")
    side = trim.cap_cmim_size(1e-12) * 1e6
    assert 1.5 * side ** 2 + 0.16 * side == pytest.approx(1000.0, rel=1e-9)
    assert side == pytest.approx(25.77, abs=0.01)


def test_bench_deck_swaps_the_code_file(tmp_path):
    print("building a trim deck from a bench text")
    bench = ("Title\n.include $ROOT/benches/codes.inc\n.include $ROOT/spice/core.spice\n"
             "r1 a 0 1k\n.control\nop\n.endc\n.end\n")
    deck = trim.bench_deck(bench, tmp_path, [".include header.spice"], 5, [".param csens=4p"])
    lines = deck.splitlines()
    assert lines[0] == "Title"
    assert lines[1] == ".include header.spice"
    assert ".param code_1p=5 code_4p=5 code_8p=5" in lines
    assert not any("core.spice" in line for line in lines)
    assert lines.index(".param csens=4p") < lines.index(".control")
    assert lines[-1] == ".end"
    assert "$ROOT" not in deck


def test_includes_take_the_core_from_its_levels_only_when_the_netlist_lacks_it(tmp_path):
    print("checking where the core comes from")
    assert any("core.spice" in line for line in trim.includes("h", "n", False, tmp_path))
    assert not any("core.spice" in line for line in trim.includes("h", "n", True, tmp_path))


def test_bench_deck_needs_the_code_file(tmp_path):
    print("checking that a bench without the code file is refused")
    with pytest.raises(trim.TrimError):
        trim.bench_deck("Title\nr1 a 0 1k\n.control\n.endc\n.end\n", tmp_path, [], 1, [])


def test_bench_deck_needs_a_control_section(tmp_path):
    print("checking that a bench without a .control section is refused")
    with pytest.raises(trim.TrimError):
        trim.bench_deck("Title\n.include $ROOT/benches/codes.inc\nr1 a 0 1k\n.end\n",
                        tmp_path, [], 1, [])


@pytest.mark.parametrize("code, levels", [(5, ("1*vdd", "0*vdd", "1*vdd")), (2, ("0*vdd", "1*vdd", "0*vdd"))])
def test_port_deck_sets_the_trim_bits(code, levels):
    print(f"checking the trim pins of code {code}")
    deck = trim.port_cc_deck([], code)
    for bit, level in enumerate(levels):
        assert f"vt{bit} t{bit} 0 {{{level}}}" in deck


def capacitance_deck(lines):
    return "\n".join(["Bench step test",
                       "vdrive xdut.xreadout.c1 0 dc 0 ac 1",
                       "vhold xdut.vo 0 dc 0",
                       "cbank xdut.xreadout.c1 xdut.vo 1p"] + lines + [
                       ".control", "ac lin 1 100k 100k",
                       "let cc_ff = imag(i(vhold))/(2*pi*100e3)*1e15",
                       'echo "cc_ff = $&cc_ff"', ".endc", ".end"]) + "\n"


def test_minus_step_takes_five_percent_off(tmp_path):
    print("measuring 1 pF with the -5 % step across it")
    (tmp_path / "minus.sp").write_text(capacitance_deck(trim.minus_step_lines(1e-12)))
    result = subprocess.run(["ngspice", "-b", "minus.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    figures = trim.parse_figures(result.stdout + result.stderr, ["cc_ff"])
    assert figures["cc_ff"] == pytest.approx(950.0, rel=1e-3)


def test_capacitance_deck_reads_the_bare_capacitor(tmp_path):
    print("measuring 1 pF with no step")
    (tmp_path / "plain.sp").write_text(capacitance_deck([]))
    result = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    figures = trim.parse_figures(result.stdout + result.stderr, ["cc_ff"])
    assert figures["cc_ff"] == pytest.approx(1000.0, rel=1e-3)


@pytest.mark.parametrize("farads, expected_ff", [("1p", 1000.0), ("0.5p", 500.0)])
def test_port_deck_reads_a_known_capacitor(tmp_path, farads, expected_ff):
    print(f"measuring {farads} between c1 and vo with the port deck's own lines")
    deck = trim.port_cc_deck([".param vdd=3.3"], 3)
    kept = [line for line in deck.splitlines() if not line.startswith(("xcore", "xbias", ".option"))]
    kept.insert(kept.index(".control"), f"cknown c1 vo {farads}")
    (tmp_path / "port.sp").write_text("\n".join(kept) + "\n")
    result = subprocess.run(["ngspice", "-b", "port.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    figures = trim.parse_figures(result.stdout + result.stderr, ["cc_ff"])
    assert figures["cc_ff"] == pytest.approx(expected_ff, rel=1e-3)


# Power mode of a command bench run

@pytest.mark.parametrize("text, level", [("0", 0), ("1", 1), ("1.0", 1), ("0.0", 0)])
def test_lp_from_environment(monkeypatch, text, level):
    print(f"power mode from SIGNOFF_LP={text}")
    monkeypatch.setenv("SIGNOFF_LP", text)
    assert trim.lp_from_environment() == level


def test_lp_unset_is_full_power(monkeypatch):
    print("power mode with SIGNOFF_LP unset")
    monkeypatch.delenv("SIGNOFF_LP", raising=False)
    assert trim.lp_from_environment() == 0


@pytest.mark.parametrize("text", ["2", "0.5", "high", ""])
def test_lp_garbled_fails(monkeypatch, text):
    print(f"power mode from a garbled SIGNOFF_LP={text!r} must fail")
    monkeypatch.setenv("SIGNOFF_LP", text)
    with pytest.raises(trim.TrimError, match="SIGNOFF_LP"):
        trim.lp_from_environment()


def test_port_cc_deck_sets_the_mode():
    print("Cc deck drives lp low or high")
    assert "vlp lp 0 {0*vdd}" in trim.port_cc_deck([], 3)
    assert "vlp lp 0 {1*vdd}" in trim.port_cc_deck([], 3, lp=1)


# Low-power code table

def table_row(sensor, code, q, settle_us=None):
    return {"sensor": sensor, "code": code, "q": q, "pm_deg": 68.0, "settle_us": settle_us}


def test_window_codes_fill_only_the_sensors_without_a_pick():
    print("a sensor with no qualifying code takes the window rule, the others keep their picks")
    table = [table_row("1p", 4, 0.650, 0.40), table_row("1p", 5, 0.610, 0.52), table_row("1p", 6, 0.579),
             table_row("4p", 1, 0.671, 0.50), table_row("8p", 0, 0.645, 0.55)]
    picked = {"4p": table[3], "8p": table[4]}
    chosen = trim.with_window_codes(table, picked)
    assert list(chosen) == ["1p", "4p", "8p"]
    assert chosen["1p"]["code"] == 5 and chosen["1p"]["rule"] == "window"
    assert chosen["4p"] is picked["4p"] and "rule" not in chosen["4p"]


def test_window_codes_leave_out_a_sensor_with_no_code_in_the_window():
    print("a sensor with no code inside the Q window gets no code at all")
    table = [table_row("1p", 0, 1.2), table_row("1p", 7, 0.45)]
    assert "1p" not in trim.with_window_codes(table, {})


def test_low_power_code_file_round_trip(tmp_path):
    print("the low-power code file names its parameters code_lp_ and reads back as the same codes")
    picked = {"1p": dict(table_row("1p", 5, 0.610), rule="window"), "4p": table_row("4p", 1, 0.671, 0.495),
              "8p": table_row("8p", 0, 0.645, 0.547)}
    path = tmp_path / "codes_lp.inc"
    trim.write_codes(path, "make codes-lp", picked, lp=1)
    text = path.read_text()
    assert ".param code_lp_1p=5" in text and ".param code_1p" not in text
    assert "window rule" in text and "settling not run" in text
    assert trim.read_codes(path) == {"1p": 5, "4p": 1, "8p": 0}


def test_bench_deck_replaces_both_code_tables():
    print("a trim deck sets one code for both code tables")
    bench = "Title\n.include $ROOT/benches/codes.inc\n.include $ROOT/benches/codes_lp.inc\n.control\n.endc\n.end\n"
    deck = trim.bench_deck(bench, Path("/root"), [], 3, []).splitlines()
    assert ".param code_1p=3 code_4p=3 code_8p=3" in deck
    assert ".param code_lp_1p=3 code_lp_4p=3 code_lp_8p=3" in deck
    assert not any("codes" in line for line in deck)
