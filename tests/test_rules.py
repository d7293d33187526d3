"""Tests of the layout rule check and the layout picture."""

import importlib.util
import json
import os
import re
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"
PICTURE = ROOT / "layout" / "picture.py"
MAKE_CASES = ROOT / "tests" / "cases" / "make_rule_cases.py"
PYTHON = os.environ.get("PYTHON_EXE") or "python3"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
TOLERANCE_UM = 0.002


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    print(f"writing the rule cases to {folder}")
    subprocess.run([PYTHON, str(MAKE_CASES), str(folder)], check=True, capture_output=True, text=True,
                   timeout=120)
    return folder


def run_rules(path, *options):
    result = subprocess.run([PYTHON, str(RULES), str(path), *options], capture_output=True, text=True,
                            timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def load_module(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def kit_tech():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    tech = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    assert tech.is_dir(), f"no KLayout tech folder at {tech}"
    return tech


# Kit layers and values

def test_layer_numbers_match_kit_layer_properties():
    print("checking every layer of the check and the cases against the kit's sg13g2.lyp")
    kit = {}
    for entry in ElementTree.parse(kit_tech() / "sg13g2.lyp").getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            kit[name] = (int(layer), int(datatype))
    rules = load_module(RULES)
    makers = load_module(MAKE_CASES)
    expected = {"Activ.drawing": [rules.ACTIV, makers.ACTIV],
                "pSD.drawing": [rules.PSD, makers.PSD],
                "nSD.block": [rules.NSD_BLOCK, makers.NSD_BLOCK],
                "NWell.drawing": [rules.NWELL, makers.NWELL],
                "GatPoly.drawing": [makers.GATPOLY],
                "Cont.drawing": [makers.CONT]}
    for name, layer in rules.METALS.items():
        expected[f"{name}.drawing"] = [layer, getattr(makers, name.upper())]
    for name, ours in expected.items():
        print(f"  {name} = {kit[name]}")
        assert all(layer == kit[name] for layer in ours), name


def test_rule_values_match_kit_deck():
    print("checking the rule values against the kit deck's sg13g2_tech_default.json")
    deck = kit_tech() / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    found = json.loads(deck.read_text())["drc_rules"]
    rules = load_module(RULES)
    assert rules.TIE_DISTANCE_UM == pytest.approx(float(found["LU_b"]))
    keys = {"M1": "M1", "M2": "Mn", "M3": "Mn", "M4": "Mn", "M5": "Mn", "TM2": "TM2"}
    for rule in rules.SPACE_RULES:
        level, letter = rule.name.split(".")
        key = f"{keys[level]}_{letter}"
        print(f"  {rule.name}: width {rule.width_um}, run {rule.run_um}, space {rule.space_um} against {key}")
        assert rule.space_um == pytest.approx(float(found[key]))
        assert rule.width_um == pytest.approx(float(found[f"{key}_w"]))
        assert rule.run_um == pytest.approx(float(found[f"{key}_cr"]))


# Typed-out cases with their expected figures

CASES = [
    ("lu_b_face_19p9", 0, {"lu_b_violations": 0, "lu_b_worst_um": 19.9}),
    ("lu_b_face_20p1", 1, {"lu_b_violations": 1, "lu_b_worst_um": 20.1, "lu_b_worst_x_um": 21.1}),
    ("lu_b_diagonal_19p9", 0, {"lu_b_violations": 0, "lu_b_worst_um": 19.9}),
    ("lu_b_diagonal_20p1", 1, {"lu_b_violations": 1, "lu_b_worst_um": 20.1}),
    ("lu_b_worst_left", 1, {"lu_b_violations": 2, "lu_b_worst_um": 24.0, "lu_b_worst_x_um": -24.0}),
    ("lu_b_worst_right", 1, {"lu_b_violations": 2, "lu_b_worst_um": 24.0, "lu_b_worst_x_um": 25.0}),
    ("lu_b_nwell_far", 0, {"lu_b_violations": 0, "lu_b_nplus_areas": 0, "lu_b_ties": 1}),
    ("lu_b_pplus_in_nwell", 1, {"lu_b_violations": 1, "lu_b_ties": 1, "lu_b_worst_um": 30.0}),
    ("lu_b_nsd_block_far", 0, {"lu_b_violations": 0, "lu_b_nplus_areas": 0}),
    ("lu_b_no_tie", 1, {"lu_b_violations": 1, "lu_b_ties": 0}),
    ("m1_wide_0p21", 1, {"wide_space_m1_e_violations": 1, "wide_space_tightest_um": 0.21}),
    ("m1_wide_0p23", 0, {"wide_space_violations": 0, "wide_space_tightest_um": 0.23}),
    ("m1_narrow_0p21", 0, {"wide_space_violations": 0, "wide_space_tightest_um": None}),
    ("m1_narrow_0p23", 0, {"wide_space_violations": 0, "wide_space_tightest_um": None}),
    ("m2_wide_0p23", 1, {"wide_space_m2_e_violations": 1, "wide_space_tightest_um": 0.23,
                         "wide_space_tightest_limit_um": 0.24}),
    ("m2_wide_0p25", 0, {"wide_space_violations": 0, "wide_space_tightest_um": 0.25}),
    ("m1_run_0p9", 0, {"wide_space_violations": 0}),
    ("m1_run_1p1", 1, {"wide_space_m1_e_violations": 1, "wide_space_tightest_um": 0.21}),
    ("m1_short_wide_line", 0, {"wide_space_violations": 0}),
    ("m1_slanted_0p21", 1, {"wide_space_m1_e_violations": 1}),
    ("m1_slanted_0p23", 0, {"wide_space_violations": 0}),
    ("m5_plate_0p59", 1, {"wide_space_m5_f_violations": 1, "wide_space_m5_e_violations": 0,
                          "wide_space_tightest_um": 0.59, "wide_space_tightest_limit_um": 0.6}),
    ("m5_plate_0p61", 0, {"wide_space_violations": 0, "wide_space_tightest_um": 0.61}),
    ("m5_narrow_plate_0p59", 0, {"wide_space_violations": 0}),
    ("tm2_4p9", 1, {"wide_space_tm2_br_violations": 1, "wide_space_tightest_um": 4.9,
                    "wide_space_tightest_limit_um": 5.0}),
    ("tm2_5p1", 0, {"wide_space_violations": 0, "wide_space_tightest_um": 5.1}),
    ("tm2_narrow_4p9", 0, {"wide_space_violations": 0}),
    ("m1_notch", 1, {"wide_space_m1_e_violations": 1}),
    ("m1_plate_shielded", 1, {"wide_space_m1_f_violations": 1, "wide_space_m1_e_violations": 0}),
    ("m1_worst_left", 1, {"wide_space_m1_e_violations": 2, "wide_space_tightest_um": 0.19,
                          "wide_space_tightest_x_um": 5.0}),
    ("m1_worst_right", 1, {"wide_space_m1_e_violations": 2, "wide_space_tightest_um": 0.19,
                           "wide_space_tightest_x_um": 25.0}),
    ("m1_hierarchy", 1, {"wide_space_m1_e_violations": 2}),
    ("clean", 0, {"lu_b_violations": 0, "wide_space_violations": 0, "lu_b_worst_um": 10.0,
                  "wide_space_tightest_um": 0.3}),
    ("exact_limits", 0, {"lu_b_violations": 0, "wide_space_violations": 0, "lu_b_worst_um": 20.0,
                         "wide_space_tightest_um": 0.22}),
]


@pytest.mark.parametrize("name, exit_code, expected", CASES, ids=[case[0] for case in CASES])
def test_case(cases, name, exit_code, expected):
    print(f"checking {name}: exit {exit_code}, {expected}")
    result, figures = run_rules(cases / f"{name}.gds")
    print(result.stdout[-1500:])
    assert result.returncode == exit_code, result.stderr
    for key, value in expected.items():
        if value is None:
            assert key not in figures, key
        elif isinstance(value, int):
            assert figures[key] == value, key
        else:
            assert figures[key] == pytest.approx(value, abs=TOLERANCE_UM), key
    if exit_code == 0:
        assert figures["lu_b_violations"] == 0 and figures["wide_space_violations"] == 0


def test_violations_add_up(cases):
    print("checking that the count of each rule adds up to the total")
    for name in ("m1_worst_left", "m1_hierarchy", "m5_plate_0p59"):
        _, figures = run_rules(cases / f"{name}.gds")
        parts = sum(value for key, value in figures.items()
                    if key.startswith("wide_space_m") or key.startswith("wide_space_tm"))
        assert parts == figures["wide_space_violations"], name


# Inputs that must fail

@pytest.mark.parametrize("name, message", [
    ("no_rule_layers", "no Activ shapes"),
    ("no_rule_layers", "no Metal1 to Metal5 or TopMetal2 shapes"),
    ("active_only", "no Metal1 to Metal5 or TopMetal2 shapes"),
    ("metal_only", "no Activ shapes"),
    ("no_top_cell", "has no top cell"),
    ("two_top_cells", "2 top cells"),
])
def test_layout_that_cannot_be_checked_fails(cases, name, message):
    print(f"checking that {name} fails with '{message}'")
    result, figures = run_rules(cases / f"{name}.gds")
    assert result.returncode == 2
    assert message in result.stderr
    assert "lu_b_violations" not in figures and "wide_space_violations" not in figures


def test_top_cell_chosen_by_name(cases):
    print("checking that --top picks one of two top cells")
    result, figures = run_rules(cases / "two_top_cells.gds", "--top", "first")
    assert result.returncode == 0, result.stderr
    assert figures["lu_b_ties"] == 1


def test_missing_file_fails(tmp_path):
    print("checking that a missing file fails")
    result, _ = run_rules(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    print("checking that a text file named .gds fails")
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nBGNLIB this is not a stream file\n")
    result, figures = run_rules(path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert not figures


def test_truncated_file_fails(cases, tmp_path):
    print("checking that a GDS cut short fails")
    whole = (cases / "clean.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    result, figures = run_rules(path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert not figures


# Picture

def test_picture_writes_png(cases, tmp_path):
    print("drawing the clean case to a PNG")
    out = tmp_path / "clean.png"
    result = subprocess.run([PYTHON, str(PICTURE), str(cases / "clean.gds"), str(out)], capture_output=True,
                            text=True, timeout=120)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    data = out.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width = int.from_bytes(data[16:20], "big")
    assert 700 <= width <= 900
    assert 1000 < len(data) < 200_000


def test_picture_fails_on_missing_gds(tmp_path):
    print("checking that the picture of a missing file fails")
    out = tmp_path / "absent.png"
    result = subprocess.run([PYTHON, str(PICTURE), str(tmp_path / "absent.gds"), str(out)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert not out.exists()
