"""Tests of the model bench, the code command and the code ranges."""

import shutil
import subprocess
import types
from pathlib import Path

import pytest

from tusqo import agreement, code, confirm, curves, model, ports, trim

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


# Model bench

def test_relative_error_known_answers():
    print("checking the settling error of 0.27 us against 0.30 us and of 0.60 us against 0.30 us")
    assert agreement.relative_error(0.27, 0.30) == pytest.approx(0.1, rel=1e-12)
    assert agreement.relative_error(0.60, 0.30) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("simulated", [0.0, -0.3, float("nan")])
def test_relative_error_refuses_a_bad_transistor_figure(simulated):
    print(f"checking that a transistor settling of {simulated} us is refused")
    with pytest.raises(agreement.AgreementError):
        agreement.relative_error(0.3, simulated)


def test_worst_error_in_both_orders():
    print("checking that the worst case is found whatever the order of the cases")
    errors = {"1p": 0.02, "4p": 0.09, "8p": 0.04}
    assert agreement.worst_error(errors) == ("4p", 0.09)
    assert agreement.worst_error(dict(reversed(list(errors.items())))) == ("4p", 0.09)


def test_worst_error_of_nothing_fails():
    print("checking that an empty comparison is an error, not a zero")
    with pytest.raises(agreement.AgreementError):
        agreement.worst_error({})


# Model settling of each edge at the two hold starts, the slower one taken, against 0.25 us on transistors
EDGE_MODEL_S = {(3, 2.113e-12): (0.26e-6, 0.20e-6), (2, 3.219e-12): (0.27e-6, 0.23e-6),
                (2, 3.3e-12): (0.22e-6, 0.28e-6)}


@pytest.mark.parametrize("edges", [agreement.EDGES, agreement.EDGES[::-1]])
def test_edge_comparison_takes_the_worst_edge(tmp_path, monkeypatch, capsys, edges):
    print(f"checking that edge_error_pct is the worst of the edges {[name for name, _, _ in edges]}: "
          "4, 8 and 12 % with the slower hold start taken")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(agreement, "EDGES", edges)
    params = ports.Params.load(CASES / "ports_tt.json")
    monkeypatch.setattr(ports, "measure", lambda *args: params)
    monkeypatch.setattr(trim, "Runner", lambda *args: None)
    monkeypatch.setattr(agreement, "model_codes", lambda *args: ({}, 0))
    monkeypatch.setattr(model, "predict", lambda *args: types.SimpleNamespace(
        settle_s=0.3e-6, pm_deg=68.0, q_pm=0.64, q_pair=0.6))
    monkeypatch.setattr(model, "hold_start_settling", lambda params, code, cx: EDGE_MODEL_S[(code, cx)])

    # Transistor runs: 0.3 us for the cases, 0.25 us for the edges
    def transistor_runs(root, runner, jobs, head, committed, lp=0):
        runs = {}
        for name, _, _ in agreement.CASES:
            runs[(name, "conversion")] = {"settle_us": 0.3, "step_v": 0.987}
            runs[(name, "loopgain")] = {"pm_deg": 68.0, "q": 0.64}
        for name, _, _ in edges:
            runs[(name, "conversion")] = {"settle_us": 0.25, "step_v": 0.987}
        return runs

    monkeypatch.setattr(agreement, "transistor_runs", transistor_runs)
    (tmp_path / "work").mkdir()
    (tmp_path / "cells.spice").write_text("* no cells\n")
    agreement.compare(ROOT, 1, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "work")
    report = capsys.readouterr().out
    assert "edge_2.113p_code3      3           0.2600         0.2500     4.00" in report
    assert "worst settling error at the range edges: edge_3.3p_code2" in report
    assert "edge_error_pct = 12.000" in report
    assert "settle_error_pct = 0.000" in report


def test_model_bench_needs_signoff(monkeypatch, capsys):
    print("checking that the model bench outside signoff says which run to make")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert agreement.main([]) == 1
    assert "make model" in capsys.readouterr().err


# Code command

@pytest.mark.parametrize("text, farads", [("2.6p", 2.6e-12), ("2.6pF", 2.6e-12), ("2600f", 2.6e-12),
                                          ("2.6e-12", 2.6e-12), ("0.0026n", 2.6e-12)])
def test_capacitance_suffixes(text, farads):
    print(f"checking that {text} reads as {farads} F")
    assert code.parse_capacitance(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["", "p", "2.6x", "two", "nan"])
def test_capacitance_garbled(text):
    print(f"checking that {text!r} is refused")
    with pytest.raises(ValueError):
        code.parse_capacitance(text)


@pytest.mark.parametrize("cx", ["0.9p", "8.1p", "1e-9"])
def test_code_command_refuses_sensors_outside_the_range(cx, capsys):
    print(f"checking that the code command refuses Cx = {cx}")
    assert code.main([cx, "--params", str(CASES / "ports_tt.json")]) == 1
    assert "outside the range of 1 to 8 pF" in capsys.readouterr().err


def test_code_command_without_parameters_names_the_run(tmp_path, monkeypatch, capsys):
    print("checking that the code command with no model run says which run to make, tt first")
    monkeypatch.chdir(tmp_path)
    assert code.main(["2.6p", "--corner", "ss_hot"]) == 1
    error = capsys.readouterr().err
    assert "make model" in error and "--corner tt" in error


def recorded_run(folder):
    """A model run folder holding the recorded tt parameters."""
    folder.mkdir(parents=True)
    shutil.copy(CASES / "ports_tt.json", folder / "params.json")
    return folder / "params.json"


def test_code_command_low_power_without_its_run_names_it(tmp_path, monkeypatch, capsys):
    print("checking that the code command with --lp and only a full-power model run names the lp run")
    monkeypatch.chdir(tmp_path)
    recorded_run(tmp_path / "build/signoff/tusqo.sim.model/spec/model/tt")
    assert code.main(["2.6p", "--lp"]) == 1
    error = capsys.readouterr().err
    assert "make model-lp" in error and "--at lp=1" in error


def test_code_command_low_power_reads_its_own_run(tmp_path, monkeypatch, capsys):
    print("checking that the code command with --lp reads the lp run and says so")
    monkeypatch.chdir(tmp_path)
    params = recorded_run(tmp_path / "build/signoff/tusqo.sim.model_lp/spec/model/tt_lp_1.0")
    assert code.main(["4p", "--lp"]) == 0
    report = capsys.readouterr().out
    assert "lp high" in report and str(params) in report
    assert code.main(["4p"]) == 1


def test_code_command_without_the_corner_run_names_it(tmp_path, monkeypatch, capsys):
    print("checking that the code command with tt parameters but no ss_hot run names the ss_hot run")
    monkeypatch.chdir(tmp_path)
    assert code.main(["2.6p", "--corner", "ss_hot", "--params", str(CASES / "ports_tt.json")]) == 1
    assert "--corner ss_hot" in capsys.readouterr().err


def test_code_command_refuses_a_truncated_parameter_file(tmp_path, capsys):
    print("checking that the code command refuses a truncated parameter file")
    text = (CASES / "ports_tt.json").read_text()
    broken = tmp_path / "params.json"
    broken.write_text(text[:len(text) // 2])
    assert code.main(["2.6p", "--params", str(broken)]) == 1
    assert "params.json" in capsys.readouterr().err


def test_code_command_on_recorded_parameters(capsys):
    print("checking the code command's report for the 4 pF sensor on the recorded tt parameters")
    assert code.main(["4p", "--params", str(CASES / "ports_tt.json")]) == 0
    report = capsys.readouterr().out
    assert "code = 1" in report and "chosen by the trim rule" in report
    assert "vexl = 1.7500 V" in report
    assert "vexl_nul = 1.6667 V" in report


def test_code_follows_the_measured_pad(capsys):
    print("checking that 1.32 pF takes code 3 with 0.5 pF pads and code 4 with none")
    cases = CASES / "ports_tt.json"
    assert code.main(["1.32p", "--params", str(cases)]) == 0
    report = capsys.readouterr().out
    assert "code = 3" in report and "pads assumed: 0.500 pF from sens" in report
    assert code.main(["1.32p", "--pad", "0", "--params", str(cases)]) == 0
    report = capsys.readouterr().out
    assert "code = 4" in report and "pads assumed: 0.000 pF from sens" in report


@pytest.mark.parametrize("pad, message", [("-0.1p", "outside the range 0 to 0.5 pF"),
                                          ("0.6p", "outside the range 0 to 0.5 pF"),
                                          ("abc", "not a number"), ("inf", "not a number")])
def test_code_command_refuses_a_bad_pad(pad, message, capsys):
    print(f"checking that the code command refuses a pad of {pad}")
    assert code.main(["1.32p", f"--pad={pad}", "--params", str(CASES / "ports_tt.json")]) == 1
    assert message in capsys.readouterr().err


# Code ranges

def write_case(path, rows):
    path.write_text("# test case\ncode,rule,cx_low_pf,cx_high_pf\n" + "".join(row + "\n" for row in rows))
    return path


def test_read_ranges(tmp_path):
    print("reading a code range file of two ranges")
    path = write_case(tmp_path / "ranges.csv", ["4,trim,1.00,2.05", "3,window,2.06,8.00"])
    assert curves.read_ranges(path) == [(4, pytest.approx(1e-12), pytest.approx(2.05e-12)),
                                        (3, pytest.approx(2.06e-12), pytest.approx(8e-12))]


@pytest.mark.parametrize("row", ["none,none,1.00,8.00", "9,trim,1.00,8.00", "4,trim,0.50,8.00",
                                 "4,trim,3.00,2.00", "4,guess,1.00,8.00", "4,trim,1.00"])
def test_read_ranges_refuses_bad_rows(tmp_path, row):
    print(f"checking that the range row {row!r} is refused")
    with pytest.raises(ports.PortError):
        curves.read_ranges(write_case(tmp_path / "ranges.csv", [row]))


def test_read_ranges_missing_file(tmp_path):
    print("checking that a missing code range file names the run to make")
    with pytest.raises(ports.PortError, match="make curves"):
        curves.read_ranges(tmp_path / "absent.csv")


def test_confirmation_sensors_cover_edges_and_between_values():
    print("checking the confirmation's sensors: the values between the table and every range edge")
    ranges = [(4, 1e-12, 2.05e-12), (3, 2.06e-12, 5.4e-12), (1, 5.41e-12, 8e-12)]
    sensors = confirm.sensors_to_run(ranges)
    assert sensors[(1.6, 0.5)] == 4 and sensors[(2.6, 0.5)] == 3 and sensors[(6.5, 0.5)] == 1
    assert sensors[(2.05, 0.5)] == 4 and sensors[(2.06, 0.5)] == 3 and sensors[(5.41, 0.5)] == 1
    assert sensors[(8.0, 0.5)] == 1 and not [key for key in sensors if key[1] != 0.5]


def test_confirmation_sensors_with_no_pad_take_their_own_codes():
    print("checking that the edges of the no-pad ranges run with no pad, on the no-pad codes")
    ranges = [(4, 1e-12, 2.05e-12), (3, 2.06e-12, 8e-12)]
    no_pad = [(5, 1e-12, 1.4e-12), (4, 1.41e-12, 8e-12)]
    sensors = confirm.sensors_to_run(ranges, no_pad)
    assert sensors[(1.4, 0.0)] == 5 and sensors[(1.41, 0.0)] == 4 and sensors[(8.0, 0.0)] == 4
    assert sensors[(1.0, 0.0)] == 5 and sensors[(1.0, 0.5)] == 4 and sensors[(8.0, 0.5)] == 3
    assert len([key for key in sensors if key[1] == 0.0]) == 4


def test_confirmation_misses_in_both_directions():
    print("checking that a Q on either side of the window and a slow settling are misses")
    rows = [{"q": 0.499, "settle_us": 0.3}, {"q": 0.708, "settle_us": 0.3},
            {"q": 0.6, "settle_us": 1.51}, {"q": 0.6, "settle_us": 0.3}]
    assert confirm.misses(rows) == rows[:3]
    assert confirm.misses(rows[::-1]) == rows[:3][::-1]


def test_model_constants_match_the_bench():
    print("checking the model's bench constants: 0.5 pF pad, 1 pF hold capacitor, 1 V step, 1 mV band")
    assert (model.CPAD, model.CHOLD, model.VSTEP, model.BAND) == (0.5e-12, 1e-12, 1.0, 1e-3)
    assert shutil.which("ngspice")


def test_confirmation_record(tmp_path):
    print("writing the confirmation record from five corners, one with a miss")
    for corner in curves.CORNERS:
        folder = tmp_path / corner
        folder.mkdir()
        q = 0.45 if corner == "ss_hot" else 0.62
        confirm.write_rows(folder / "confirm.csv", [
            {"cx_pf": 2.6, "pad_pf": 0.5, "code": 2, "pm_deg": 68.7, "q": q, "settle_us": 0.27, "step_v": 0.999}])
    out = tmp_path / "confirm.md"
    confirm.record(tmp_path, out)
    text = out.read_text()
    assert text.count("| 2.600 | 0.5 | 2 | 68.70 |") == 5
    assert text.count("Misses: 1.") == 1 and text.count("Misses: none.") == 4


def test_confirmation_record_missing_corner(tmp_path):
    print("checking that a corner without its confirmation stops the record")
    (tmp_path / "tt").mkdir()
    confirm.write_rows(tmp_path / "tt" / "confirm.csv", [
        {"cx_pf": 2.6, "pad_pf": 0.5, "code": 2, "pm_deg": 68.7, "q": 0.62, "settle_us": 0.27, "step_v": 0.999}])
    with pytest.raises(ports.PortError, match="ss_cold"):
        confirm.record(tmp_path, tmp_path / "confirm.md")


def test_confirmation_record_with_the_model(tmp_path):
    print("checking the model column of the record: a transistor settling 25 % above the model reads -20 %")
    params = ports.Params.load(CASES / "ports_tt.json")
    settle = confirm.model_settling((params, 4e-12, 1, 0.0)) * 1e6
    assert settle != pytest.approx(confirm.model_settling((params, 4e-12, 1, 0.5e-12)) * 1e6, rel=1e-4)
    runs, models = tmp_path / "runs", tmp_path / "models"
    for corner in curves.CORNERS:
        (runs / corner).mkdir(parents=True)
        (models / corner).mkdir(parents=True)
        shutil.copy(CASES / "ports_tt.json", models / corner / "params.json")
        confirm.write_rows(runs / corner / "confirm.csv", [
            {"cx_pf": 4.0, "pad_pf": 0.0, "code": 1, "pm_deg": 67.3, "q": 0.67, "settle_us": 1.25 * settle, "step_v": 0.999}])
    out = tmp_path / "confirm.md"
    confirm.record(runs, out, model_runs=models, jobs=2)
    assert out.read_text().count(f"| {settle:.4f} | -20.0 % |") == 5


def test_confirmation_record_of_some_corners(tmp_path):
    print("writing the macro's record from tt, ss_hot and ff_cold, with no folder at the other corners")
    for corner, q in (("tt", 0.62), ("ss_hot", 0.45), ("ff_cold", 0.64)):
        (tmp_path / corner).mkdir()
        confirm.write_rows(tmp_path / corner / "confirm.csv", [
            {"cx_pf": 2.6, "pad_pf": 0.5, "code": 2, "pm_deg": 68.7, "q": q, "settle_us": 0.27, "step_v": 0.999}])
    out = tmp_path / "confirm_macro.md"
    confirm.record(tmp_path, out, corners=("tt", "ss_hot", "ff_cold"), run="confirm-macro")
    text = out.read_text()
    assert text.startswith("# Sensors between the table values on the macro\n")
    assert "signoff/confirm/confirm_macro.toml confirm` at tt, ss_hot and ff_cold." in text
    assert [line for line in text.splitlines() if line.startswith("## ")] == ["## tt", "## ss_hot", "## ff_cold"]
    assert text.count("Misses: 1.") == 1 and text.count("Misses: none.") == 2


def test_confirmation_record_of_some_corners_missing_one(tmp_path):
    print("checking that a named corner without its confirmation stops the record")
    for corner in ("tt", "ff_cold"):
        (tmp_path / corner).mkdir()
        confirm.write_rows(tmp_path / corner / "confirm.csv", [
            {"cx_pf": 2.6, "pad_pf": 0.5, "code": 2, "pm_deg": 68.7, "q": 0.62, "settle_us": 0.27, "step_v": 0.999}])
    with pytest.raises(ports.PortError, match="ss_hot"):
        confirm.record(tmp_path, tmp_path / "confirm_macro.md", corners=("tt", "ss_hot", "ff_cold"))
    code_returned = confirm.main(["--record", str(tmp_path), str(tmp_path / "confirm_macro.md"),
                                  "--corners", "tt,ss_hot,ff_cold", "--run", "confirm-macro"])
    assert code_returned == 1 and not (tmp_path / "confirm_macro.md").exists()


def test_confirmation_corners_option():
    print("checking the corner list: order kept, unknown, empty and repeated names refused")
    assert confirm.parse_corners("tt,ss_hot,ff_cold") == ("tt", "ss_hot", "ff_cold")
    assert confirm.parse_corners("ff_cold,tt") == ("ff_cold", "tt")
    assert confirm.parse_corners(",".join(curves.CORNERS)) == curves.CORNERS
    for text in ("tt,ss_warm", "", "tt,,ff_cold", "tt,tt"):
        with pytest.raises(ports.PortError):
            confirm.parse_corners(text)


def run_two_readouts(folder, first, second):
    """Run a deck that includes two definitions of readout; the current is 1 mA from the 1 kOhm one."""
    deck = "\n".join(["two readouts", f".include {first}", f".include {second}", "v1 a 0 1", "x1 a 0 readout",
                      ".control", "set num_threads=1", "op", "print i(v1)", ".endc", ".end", ""])
    (folder / "two.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "two.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return deck, result.stdout + result.stderr


def test_confirmation_extracted_readout_wins(tmp_path):
    first, second = CASES / "confirm_readout_first.spice", CASES / "confirm_readout_second.spice"
    print("checking that ngspice keeps the first readout and that the check sees it in the log")
    deck, log = run_two_readouts(tmp_path, first, second)
    assert "i(v1) = -1.00000e-03" in log
    confirm.check_extracted("readout", first, {"two": deck}, {"two": log})

    print("checking that the check stops when the netlist's readout comes second")
    deck, log = run_two_readouts(tmp_path, second, first)
    assert "i(v1) = -5.00000e-04" in log
    with pytest.raises(ports.PortError, match="first from"):
        confirm.check_extracted("readout", first, {"two": deck}, {"two": log})


def test_confirmation_extracted_readout_needs_its_log(tmp_path):
    first, second = CASES / "confirm_readout_first.spice", CASES / "confirm_readout_second.spice"
    deck, log = run_two_readouts(tmp_path, first, second)
    print("checking that a log without the ignored definition, a missing log and a netlist without readout fail")
    quiet = "\n".join(line for line in log.splitlines() if "redefinition" not in line)
    with pytest.raises(ports.PortError, match="ignored 0 later"):
        confirm.check_extracted("readout", first, {"two": deck}, {"two": quiet})
    with pytest.raises(ports.PortError, match="no ngspice log"):
        confirm.check_extracted("readout", first, {"two": deck}, {})
    with pytest.raises(ports.PortError, match="does not define"):
        confirm.check_extracted("readout", CASES / "ports_tt.json", {"two": deck}, {"two": log})


def test_code_file_of_each_mode(tmp_path):
    print("the model bench reads codes_lp.inc with lp high where it exists, and codes.inc otherwise")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "codes.inc").write_text(".param code_1p=4\n")
    assert agreement.code_file(tmp_path, 0) == tmp_path / "benches" / "codes.inc"
    assert agreement.code_file(tmp_path, 1) == tmp_path / "benches" / "codes.inc"
    (tmp_path / "benches" / "codes_lp.inc").write_text(".param code_1p=5\n")
    assert agreement.code_file(tmp_path, 0) == tmp_path / "benches" / "codes.inc"
    assert agreement.code_file(tmp_path, 1) == tmp_path / "benches" / "codes_lp.inc"
