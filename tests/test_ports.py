"""Tests of the port parameter runs and their reader."""

import json
import math
import re
import shutil
from pathlib import Path

import pytest

from tusqo import ports, trim

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23
ROOM_K = 300.15

# Known core: unequal gm, conductances, capacitances, clip currents and series resistors
GMD = 70e-6
GMO = 180e-6
G1 = 0.2e-6
G2 = 1.3e-6
C1 = 130e-15
C2 = 70e-15
CIN = 110e-15
CC0 = 400e-15
CU = 100e-15
CRESET = 4.5e-12
IUP = 21e-6
IDOWN = 17e-6
MIRROR_POLE = 40e6
MIRROR_C = 1e-12
RZ = 600.0
RSW = 2e3

# Known bias: resistors on every pin
FAKE_BIAS = """.subckt bias ibias vbn vbc lp vdd vss
rbias ibias vss 100k
rbn vbn vss 1meg
rbc vbc vss 1meg
.ends bias
"""

# Half of inn reaches the stage through an RC pole, so gmd from inn is the doublet with its pole at
# MIRROR_POLE; inp stays direct, which keeps the input noise of the noise test flat
FAKE_CORE = f""".param vdd=3.3
{FAKE_BIAS}.subckt core inp inn c1 vo t0 t1 t2 rst rstb lp vbn vbc vdd vss
einn inn_copy vss inn vss 1
rmirror inn_copy inn_late {1 / (2 * math.pi * MIRROR_POLE * MIRROR_C)} noisy=0
cmirror inn_late vss {MIRROR_C}
bstage vss c1 i=min(max({GMD}*((v(inn)+v(inn_late))/2-v(inp)+OFFSET), -{IDOWN}), {IUP})
r1 c1 c1ref {1 / G1}
vc1ref c1ref vss 2.0
cpar1 c1 vss {C1}
gout vo vss c1 c1ref {GMO}
r2 vo voref {1 / G2} noisy=0
vvoref voref vss 2.4
cpar2 vo vss {C2}
cin inn vss {CIN}
rz c1 zero {RZ} noisy=0
cc0 zero vo {CC0}
bbit0 c1 unit0 i=v(c1,unit0)*(v(t0,vss) > 1.65 ? {1 / RSW} : 1e-12)
cbit0 unit0 vo {CU}
bbit1 c1 unit1 i=v(c1,unit1)*(v(t1,vss) > 1.65 ? {1 / RSW} : 1e-12)
cbit1 unit1 vo {2 * CU}
bbit2 c1 unit2 i=v(c1,unit2)*(v(t2,vss) > 1.65 ? {1 / RSW} : 1e-12)
cbit2 unit2 vo {4 * CU}
breset c1 unitr i=v(c1,unitr)*(v(rst,vss) > 1.65 ? 1 : 1e-12)
creset unitr vo {CRESET}
.ends core
"""

# Known readout: Cf, the chip's load on sens (part of it to c1) and on vo, and the driver at exc
CF = 1.1e-12
SENS_GROUND = 1.3e-12
SENS_C1 = 0.4e-12
NET_GROUND = 2.3e-12
REXC = 470.0

FAKE_READOUT = f"""* Known readout loads
.subckt readout vdd vss clk ibias vref vexh vexl t0 t1 t2 nul lp sens exc out vo_amp vo_net fb
gamp vss vo_amp vref sens 100u
ramp vo_amp vref 1meg
ccore vo_amp vss 0.6p
ccc c1 vo_amp 0.8p
rc1 c1 vss 1meg
cinput sens c1 {SENS_C1}
cf vo_net sens {CF}
cref sens vss {SENS_GROUND}
cth vo_net vss {NET_GROUND}
rexc exc vss {REXC}
cexc exc vss 5p
rfb out fb 1
rphases rst rstb 1meg
rexcitation exc_p exc_pb 1meg
rreference ref_p ref_pb 1meg
rtrack trk trkb 1meg
.ends readout
"""


# Known track-and-hold: a switch whose resistance rises with the level of vo, the hold capacitor, and
# a buffer whose output current clips at unequal currents into the bench's 2 pF
SWITCH_R0 = 1000.0
SWITCH_R_PER_V = 1500.0
HOLD_C = 0.8e-12
BUFFER_GM = 1e-3
BUFFER_DOWN = 36e-6
BUFFER_UP = 54e-6
BENCH_LOAD = 2e-12
VREF = 1.4

FAKE_HOLD = f""".param vdd=3.3
{FAKE_BIAS}.subckt th vo out fb trk trkb lp vbn vbc vdd vss
bswitch vo h i=v(vo,h)/({SWITCH_R0}+{SWITCH_R_PER_V}*v(vo,vss))*(v(trk,trkb) > 1.65 ? 1 : 1e-9)
chold h vss {HOLD_C}
bbuffer vss out i=min(max({BUFFER_GM}*v(h,fb), -{BUFFER_DOWN}), {BUFFER_UP})
.ends th
"""


def fake_head(offset=0.0):
    return FAKE_CORE.replace("OFFSET", f"{offset:g}").splitlines()


def port_deck(key, head_lines, root=ROOT):
    return ports.run_deck(root, head_lines, ports.RUNS[key])


def run_deck(tmp_path, name, deck, names):
    spiceinit = tmp_path / "spiceinit"
    spiceinit.write_text("* no kit models\n")
    runner = trim.Runner(ROOT, tmp_path / "runs", 1, spiceinit)
    return runner.run_all(1, [(name, name, deck, names)])[name]


def near(value, rel=0.02):
    """Relative match alone, since the default absolute margin of 1e-12 swallows every femtofarad."""
    return pytest.approx(value, rel=rel, abs=0.0)


def bank(code):
    return CC0 + CU * code


def bank_series_ohm(code):
    """Series resistance of the bank as the rise of Re Y11, sum of R C^2 over the bank's C squared."""
    units = [CU * 2 ** bit for bit in range(3) if (code >> bit) & 1]
    return (RZ * CC0 ** 2 + sum(RSW * unit ** 2 for unit in units)) / bank(code) ** 2


def doublet_phase_deg(pole_hz, frequency_hz=1e6):
    ratio = frequency_hz / pole_hz
    return math.degrees(math.atan(ratio / 2) - math.atan(ratio))


# Core port decks on a known core

@pytest.mark.parametrize("code", [0, 5, 6])
def test_core_port_figures_known_answer(tmp_path, code):
    print(f"port figures of a known core on code {code}, each within 2 %")
    figures = run_deck(tmp_path, f"ports_code{code}", port_deck(code, fake_head()), ports.RUNS[code].figures)
    expected = {"vdd_v": 3.3, "temp_c": 27.0, "gmd_s": GMD, "gmo_s": GMO, "g1_s": G1, "g2_s": G2,
                "c1_f": C1, "c2_f": C2, "cc_f": bank(code), "cin_f": CIN,
                "islew_up_a": IUP, "islew_down_a": IDOWN, "bank_r_ohm": bank_series_ohm(code),
                "gmd_phase_deg": doublet_phase_deg(MIRROR_POLE)}
    for name, value in expected.items():
        assert figures[name] == near(value), name
    assert ports.mirror_pole_hz(figures["gmd_phase_deg"]) == near(MIRROR_POLE)


def test_core_port_tables_known_answer(tmp_path):
    print("pair and stage tables of a known core on code 0: the clipped pair and -gmo at the printed offsets")
    figures = run_deck(tmp_path, "ports_code0", port_deck(0, fake_head()), ports.RUNS[0].figures)

    # Pair current relative to the rest point, clipped at the unequal slew currents
    def pair(offset):
        return min(max(GMD * offset, -IDOWN), IUP)

    pair_v = [figures[f"pair_v_{k}"] for k in range(ports.PAIR_POINTS)]
    rest = pair(pair_v[16])
    for k, offset in enumerate(pair_v):
        assert figures[f"pair_i_a_{k}"] == pytest.approx(pair(offset) - rest, rel=1e-4, abs=1e-10), k
    assert pair_v[0] == pytest.approx(-0.4, abs=1e-4) and pair_v[-1] == pytest.approx(0.4, abs=1e-4)
    assert figures["pair_i_a_0"] == near(-IDOWN, 1e-4) and figures["pair_i_a_32"] == near(IUP, 1e-4)

    # Stage current into vo from the held c1 offsets
    stage_v = [figures[f"stage_v_{k}"] for k in range(ports.STAGE_POINTS)]
    for k, offset in enumerate(stage_v):
        assert figures[f"stage_i_a_{k}"] == pytest.approx(-GMO * offset, rel=1e-4, abs=1e-10), k
    assert stage_v[0] == pytest.approx(-0.4, abs=1e-4) and stage_v[-1] == pytest.approx(0.3, abs=1e-4)
    assert stage_v[16] == pytest.approx(0.0, abs=1e-9)


def test_hold_port_known_answer(tmp_path):
    print("hold switch at nine levels, hold capacitor and both buffer slew rates of a known track-and-hold")
    figures = run_deck(tmp_path, "ports_hold", port_deck("hold", FAKE_HOLD.splitlines()), ports.HOLD_NAMES)
    levels = [figures[f"hold_level_v_{k}"] for k in range(ports.HOLD_POINTS)]
    assert levels == pytest.approx([0.2 * k - 0.2 for k in range(ports.HOLD_POINTS)], abs=1e-9)
    for k, level in enumerate(levels):
        assert figures[f"hold_r_ohm_{k}"] == near(SWITCH_R0 + SWITCH_R_PER_V * (VREF + level), 1e-4), k
    assert figures["hold_c_f"] == near(HOLD_C, 1e-4)
    assert figures["buffer_slew_down_v_s"] == near(BUFFER_DOWN / BENCH_LOAD, 1e-3)
    assert figures["buffer_slew_up_v_s"] == near(BUFFER_UP / BENCH_LOAD, 1e-3)


def test_reset_branch_known_answer(tmp_path):
    print("Cc with the reset branch in, code 0, within 2 %")
    figures = run_deck(tmp_path, "ports_reset", port_deck("reset", fake_head()), ports.RESET_NAMES)
    assert figures["cc_reset_f"] == near(CC0 + CRESET)
    log = next((tmp_path / "runs").glob("worker*/ports_reset.log")).read_text()
    with pytest.raises(trim.TrimError, match="missing figures: cc_f$"):
        trim.parse_figures(log, ports.CORE_NAMES)


def test_core_noise_known_answer(tmp_path):
    print("input noise of a known core: thermal noise of R1 over gmd at 21 points, within 2 %")
    figures = run_deck(tmp_path, "ports_noise", port_deck("noise", fake_head()), ports.NOISE_NAMES)
    density = math.sqrt(4 * BOLTZMANN * ROOM_K * G1) / GMD
    for k in range(ports.NOISE_POINTS):
        assert figures[f"noise_freq_hz_{k}"] == near(1e5 * 10 ** (k / 5))
        assert figures[f"noise_en_v_rthz_{k}"] == near(density)


def test_core_deck_without_dc_point_fails(tmp_path):
    print("a core 0.2 V off vref stops its run with a message naming the run")
    with pytest.raises(trim.TrimError, match="ports_code0: ngspice exited with 1"):
        run_deck(tmp_path, "ports_code0", port_deck(0, fake_head(0.2)), ports.CORE_NAMES)
    log = next((tmp_path / "runs").glob("worker*/ports_code0.log")).read_text()
    assert "no DC operating point" in log


def test_core_deck_with_a_short_sweep_fails(tmp_path):
    print("a core deck whose sweep stops at 1 MHz, without the 10 MHz point, stops its run")
    deck = port_deck(0, fake_head()).replace("ac dec 1 1k 10meg", "ac dec 1 1k 1meg")
    with pytest.raises(trim.TrimError, match="ports_code0: ngspice exited with 1"):
        run_deck(tmp_path, "ports_code0", deck, ports.CORE_NAMES)
    log = next((tmp_path / "runs").glob("worker*/ports_code0.log")).read_text()
    assert "4 AC points, 5 expected" in log


# Readout loads on a known readout

def test_readout_loads_known_answer(tmp_path):
    print("Cf, sens and vo loads and the exc driver of a known readout, each within 2 %")
    root = tmp_path / "root"
    (root / "spice").mkdir(parents=True)
    (root / "benches").mkdir()
    (root / "spice" / "tusqo.spice").write_text(FAKE_READOUT)
    for name in ("sens_load.inc", "port_readout.sp"):
        shutil.copy(ROOT / "benches" / name, root / "benches" / name)
    figures = run_deck(tmp_path, "ports_readout", port_deck("readout", [".param vdd=3.3"], root),
                       ports.READOUT_NAMES)
    assert figures["cf_f"] == near(CF)
    assert figures["csens_chip_f"] == near(SENS_GROUND + SENS_C1)
    assert figures["cl_f"] == near(NET_GROUND)
    assert figures["rexc_ohm"] == near(REXC)


# Reader

# Figures of the recorded reset and readout logs at tt
RESET_TT = 4.91005e-12
READOUT_TT = {"cf_f": 1.01212e-12, "csens_chip_f": 1.16737e-12, "cl_f": 1.08689e-12, "rexc_ohm": 377.095}


def test_reader_takes_every_figure_of_a_recorded_log():
    print("reading every core figure from the recorded code 3 log at tt")
    figures = trim.parse_figures((CASES / "ports_code3_tt.log").read_text(), ports.RUNS[3].figures)
    assert set(figures) == set(ports.CORE_NAMES)
    assert figures["cc_f"] == near(7.64798e-13, rel=1e-6)
    assert figures["g2_s"] == near(1.23156e-06, rel=1e-6)
    assert figures["islew_up_a"] == near(2.04963e-05, rel=1e-6)
    assert figures["gmd_phase_deg"] == near(-0.906151, rel=1e-6)
    assert figures["bank_r_ohm"] == near(405.586, rel=1e-6)


def test_reader_takes_the_reset_and_readout_logs():
    print("reading the recorded reset and readout logs of the port benches at tt")
    reset = trim.parse_figures((CASES / "ports_reset_tt.log").read_text(), ports.RUNS["reset"].figures)
    assert reset == {"cc_reset_f": near(RESET_TT, rel=1e-6)}
    readout = trim.parse_figures((CASES / "ports_readout_tt.log").read_text(),
                                 ports.RUNS["readout"].figures)
    assert readout == near(READOUT_TT, rel=1e-6)


def test_reader_refuses_a_log_of_the_other_phase():
    print("a reset log read as code 3 lacks cc_f, read as code 0 also the tables, and a code log read as "
          "the reset run lacks cc_reset_f")
    reset_log = (CASES / "ports_reset_tt.log").read_text()
    with pytest.raises(trim.TrimError, match="missing figures: cc_f$"):
        trim.parse_figures(reset_log, ports.RUNS[3].figures)
    with_tables = re.escape("missing figures: " + ", ".join(["cc_f"] + ports.LARGE_NAMES)) + "$"
    with pytest.raises(trim.TrimError, match=with_tables):
        trim.parse_figures(reset_log, ports.RUNS[0].figures)
    with pytest.raises(trim.TrimError, match="missing figures: cc_reset_f$"):
        trim.parse_figures((CASES / "ports_code3_tt.log").read_text(), ports.RUNS["reset"].figures)


def test_reader_takes_the_tables_and_the_hold_log():
    print("reading the recorded code 0 and hold logs at tt, whose tables and hold figures ports_tt.json holds")
    record = recorded()
    tables = trim.parse_figures((CASES / "ports_code0_tt.log").read_text(), ports.RUNS[0].figures)
    hold = trim.parse_figures((CASES / "ports_hold_tt.log").read_text(), ports.RUNS["hold"].figures)
    assert set(tables) == set(ports.CORE_NAMES + ports.LARGE_NAMES) and set(hold) == set(ports.HOLD_NAMES)
    for key, figures in (("pair_v", tables), ("pair_i_a", tables), ("stage_v", tables), ("stage_i_a", tables),
                         ("hold_level_v", hold), ("hold_r_ohm", hold)):
        read = [figures[f"{key}_{k}"] for k in range(len(record[key]))]
        assert read == pytest.approx(record[key], rel=1e-6, abs=0.0), key
    for key in ("hold_c_f", "buffer_slew_down_v_s", "buffer_slew_up_v_s"):
        assert hold[key] == near(record[key], rel=1e-6), key
    assert hold["buffer_slew_up_v_s"] > hold["buffer_slew_down_v_s"]


def drop_line(name):
    return lambda text: re.sub(rf"^{name} = .*\n", "", text, flags=re.MULTILINE)


def set_line(name, value):
    return lambda text: re.sub(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.MULTILINE)


@pytest.mark.parametrize("case, key, edit, message", [
    ("ports_hold_tt.log", "hold", drop_line("hold_c_f"), "missing figures: hold_c_f$"),
    ("ports_hold_tt.log", "hold", set_line("hold_r_ohm_3", "nan"), "figure hold_r_ohm_3 is not finite"),
    ("ports_hold_tt.log", "hold", set_line("buffer_slew_up_v_s", "3.1E+07V/s"),
     "figure buffer_slew_up_v_s is not a number"),
    ("ports_code0_tt.log", 0, drop_line("pair_i_a_7"), "missing figures: pair_i_a_7$"),
    ("ports_code0_tt.log", 0, set_line("stage_v_28", "-nan"), "figure stage_v_28 is not finite"),
])
def test_reader_fails_on_a_bad_table_or_hold_log(case, key, edit, message):
    print(f"checking that {case} with one line edited fails with {message!r}")
    text = (CASES / case).read_text()
    assert edit(text) != text
    with pytest.raises(trim.TrimError, match=message):
        trim.parse_figures(edit(text), ports.RUNS[key].figures)


@pytest.mark.parametrize("case, message", [("ports_code3_missing.log", "missing figures: g2_s"),
                                           ("ports_code3_nan.log", "figure cc_f is not finite"),
                                           ("ports_code3_text.log", "figure g1_s is not a number")])
def test_reader_fails_on_a_bad_log(case, message):
    print(f"checking that {case} fails naming its figure")
    with pytest.raises(trim.TrimError, match=message):
        trim.parse_figures((CASES / case).read_text(), ports.RUNS[3].figures)


def test_measure_names_every_missing_input(tmp_path):
    print("measuring with four bench files, the netlist and the header absent")
    root = tmp_path / "root"
    shutil.copytree(ROOT / "spice", root / "spice")
    shutil.copytree(ROOT / "benches", root / "benches")
    for name in ("clktiming.sp", "sens_load.inc", "port_noise.sp", "port_hold.sp"):
        (root / "benches" / name).unlink()
    with pytest.raises(ports.PortError) as error:
        ports.measure(root, 1, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "work")
    for name in ("clktiming.sp", "sens_load.inc", "port_noise.sp", "port_hold.sp", "header.spice", "cells.spice"):
        assert name in str(error.value)


def every_run(phases_deg):
    """Figures of every run: unequal per code, with the gmd phases given, and the tables on code 0 alone."""
    results = {}
    for code in range(8):
        results[code] = {name: (code + 1) * 1e-6 for name in ports.CORE_NAMES}
        results[code].update(vdd_v=3.3, temp_c=27.0, gmd_phase_deg=phases_deg[code])
    for k in range(ports.PAIR_POINTS):
        results[0].update({f"pair_v_{k}": 0.025 * k - 0.4, f"pair_i_a_{k}": 1e-6 * (k - 16) + 1e-8 * k * k})
    for k in range(ports.STAGE_POINTS):
        results[0].update({f"stage_v_{k}": 0.025 * k - 0.4, f"stage_i_a_{k}": -5e-6 * (k - 16) - 1e-8 * k * k})
    results["hold"] = {f"hold_level_v_{k}": 0.2 * k - 0.2 for k in range(ports.HOLD_POINTS)}
    results["hold"].update({f"hold_r_ohm_{k}": 2000.0 + 100.0 * k * k for k in range(ports.HOLD_POINTS)})
    results["hold"].update(hold_c_f=0.97e-12, buffer_slew_down_v_s=2e7, buffer_slew_up_v_s=3e7)
    results["reset"] = {"cc_reset_f": 4.9e-12}
    results["noise"] = {f"noise_freq_hz_{k}": 1e5 * 10 ** (k / 5) for k in range(21)}
    results["noise"].update({f"noise_en_v_rthz_{k}": (k + 1) * 1e-9 for k in range(21)})
    results["readout"] = {"cf_f": 1.0e-12, "csens_chip_f": 1.2e-12, "cl_f": 1.1e-12, "rexc_ohm": 380.0}
    results["buffer"] = {"pm_deg": 75.0, "ugf_mhz": 13.0}
    results["clock"] = {"exc_delay_ns": 15.5}
    return results


def test_assemble_places_every_figure():
    print("assembling unequal figures of every run, with ns and MHz turned into SI and phases into poles")
    results = every_run([doublet_phase_deg((code + 1) * 10e6) for code in range(8)])
    params = ports.assemble("tt", results)
    assert params.cc_f == near([(code + 1) * 1e-6 for code in range(8)], rel=1e-9)
    assert params.bank_r_ohm == near([(code + 1) * 1e-6 for code in range(8)], rel=1e-9)
    assert params.mirror_pole_hz == near([(code + 1) * 10e6 for code in range(8)], rel=1e-9)
    assert params.rexc_ohm == 380.0
    assert params.noise_en_v_rthz[20] == near(21e-9, rel=1e-9)
    assert (params.cf_f, params.csens_chip_f, params.cl_f) == (1.0e-12, 1.2e-12, 1.1e-12)
    assert params.buffer_ugf_hz == near(13e6, rel=1e-9)
    assert params.exc_delay_s == near(15.5e-9, rel=1e-9)
    assert params.cc_reset_f == 4.9e-12
    assert params.pair_v == [0.025 * k - 0.4 for k in range(33)]
    assert params.pair_i_a == [1e-6 * (k - 16) + 1e-8 * k * k for k in range(33)]
    assert params.stage_v == [0.025 * k - 0.4 for k in range(29)]
    assert params.stage_i_a == [-5e-6 * (k - 16) - 1e-8 * k * k for k in range(29)]
    assert params.hold_level_v == [0.2 * k - 0.2 for k in range(9)]
    assert params.hold_r_ohm == [2000.0 + 100.0 * k * k for k in range(9)]
    assert (params.hold_c_f, params.buffer_slew_down_v_s, params.buffer_slew_up_v_s) == (0.97e-12, 2e7, 3e7)


@pytest.mark.parametrize("phase_deg, message", [(0.9, "is not a lag"), (0.0, "is not a lag"),
                                                (math.nan, "is not a lag"),
                                                (-19.48, "largest lag of -19.47 deg"),
                                                (-120.0, "largest lag of -19.47 deg")])
def test_assemble_refuses_a_phase_outside_the_doublet(phase_deg, message):
    print(f"assembling with a gmd phase of {phase_deg} deg on code 6 fails naming mirror_pole_hz[6]")
    phases_deg = [-0.9] * 8
    phases_deg[6] = phase_deg
    with pytest.raises(ports.PortError, match=rf"mirror_pole_hz\[6\]: .*{message}"):
        ports.assemble("tt", every_run(phases_deg))


# Doublet pole from the phase of gmd

@pytest.mark.parametrize("pole_hz", [2e6, 30e6, 1e9])
def test_mirror_pole_gives_a_known_pole_back(pole_hz):
    print(f"a doublet with its pole at {pole_hz:g} Hz gives its phase at 1 MHz back as that pole")
    phase_deg = doublet_phase_deg(pole_hz)
    assert phase_deg < 0.0
    assert ports.mirror_pole_hz(phase_deg) == near(pole_hz, rel=1e-9)
    assert ports.mirror_pole_hz(phase_deg, 2e6) == near(2 * pole_hz, rel=1e-9)


def test_mirror_pole_of_the_largest_lag():
    print("a lag just short of -19.47 deg gives the small root near f/sqrt(2), and the limit fails")
    assert ports.mirror_pole_hz(doublet_phase_deg(1e6 / 1.4)) == near(1e6 / 1.4, rel=1e-6)
    with pytest.raises(ports.PortError, match="mirror_pole_hz: .*largest lag"):
        ports.mirror_pole_hz(doublet_phase_deg(1e6 / math.sqrt(2)) - 1e-9)


@pytest.mark.parametrize("phase_deg", [0.9, -0.0])
def test_mirror_pole_refuses_a_lead(phase_deg):
    print(f"a gmd phase of {phase_deg} deg, a lead or none, fails naming mirror_pole_hz")
    with pytest.raises(ports.PortError, match="mirror_pole_hz: .*not a lag"):
        ports.mirror_pole_hz(phase_deg)


@pytest.mark.parametrize("title, corner", [("* ss_cold", "ss_cold"), ("* tt lp=1.0", "tt"),
                                           ("* ff_hot lp=1.0 csens=8p", "ff_hot")])
def test_corner_name_from_header(tmp_path, title, corner):
    print(f"reading the corner from the header's title line {title!r}")
    header = tmp_path / "header.spice"
    header.write_text(f"{title}\n.param vdd=3.0\n")
    assert ports.corner_name(header) == corner


@pytest.mark.parametrize("title", [".param vdd=3.0", "* tt lp", "* tt, lp=1.0", "*"])
def test_corner_name_refuses_a_header_without_one(tmp_path, title):
    print(f"refusing a header whose first line is {title!r}")
    header = tmp_path / "header.spice"
    header.write_text(f"{title}\n.param vdd=3.0\n")
    with pytest.raises(ports.PortError, match="header.spice"):
        ports.corner_name(header)


# Port benches and their decks

@pytest.mark.parametrize("bench", sorted({run.bench for run in ports.RUNS.values()}))
def test_port_bench_has_a_title_and_the_run_parameters(bench):
    names = sorted(set().union(*(run.values for run in ports.RUNS.values() if run.bench == bench)))
    print(f"checking that {bench} begins with a title line and has one .param line for each of {names}")
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    assert lines and lines[0].strip() and not lines[0].lstrip().startswith(".")
    for name in names:
        found = [line for line in lines if re.fullmatch(rf"\.param\s+{name}\s*=\s*\S+\s*", line.strip())]
        assert len(found) == 1, name
    assert any(line.strip().lower() == ".control" for line in lines)
    assert lines[-1].strip().lower() == ".end"


def test_core_runs_set_code_and_phase():
    print("the code runs set codes 0 to 7 in the amplify phase, the reset and noise runs code 0")
    assert [ports.RUNS[code].values for code in range(8)] == [{"code": code, "reset": 0} for code in range(8)]
    assert ports.RUNS["reset"].values == {"code": 0, "reset": 1}
    assert ports.RUNS["noise"].values == {"code": 0, "reset": 0}


@pytest.mark.parametrize("lp", [0, 1])
def test_mode_runs_set_lp_on_every_deck_but_the_clock(lp):
    print(f"port runs with lp {lp}: every deck with the lp pin gets it, the clock bench does not")
    runs = ports.mode_runs(lp)
    assert set(runs) == set(ports.RUNS)
    for key, run in runs.items():
        if run.bench == "clktiming.sp":
            assert "lp" not in run.values
        else:
            assert run.values == {**ports.RUNS[key].values, "lp": lp}


@pytest.mark.parametrize("bench", sorted({run.bench for run in ports.RUNS.values()} - {"clktiming.sp"}))
def test_port_deck_takes_lp_high(bench):
    print(f"turning {bench} into a deck with lp high")
    run = next(run for run in ports.mode_runs(1).values() if run.bench == bench)
    deck = ports.run_deck(ROOT, [], run).splitlines()
    assert [line for line in deck if re.match(r"\.param\s+lp\s*=", line)] == [".param lp=1"]


def test_port_deck_sets_the_run_values():
    print("turning the core port bench into the deck of the reset run on code 5")
    deck = ports.port_deck((ROOT / "benches" / "port_core.sp").read_text(), ROOT,
                           [".include HEADER", ".include CELLS"], {"code": 5, "reset": 1}).splitlines()
    assert deck[:3] == ["Core port parameters", ".include HEADER", ".include CELLS"]
    assert [line for line in deck if re.match(r"\.param\s+(code|reset)\s*=", line)] == [
        ".param code=5", ".param reset=1"]
    assert not any("$ROOT" in line or "core.spice" in line for line in deck)
    assert deck[-1] == ".end"
    assert sum(1 for line in deck if line.strip().lower() == ".end") == 1


def test_port_deck_takes_the_clock_bench():
    print("turning the clock bench into a deck on the run's header and cells")
    bench = (ROOT / "benches" / "clktiming.sp").read_text().splitlines()
    deck = ports.run_deck(ROOT, [".include HEADER", ".include CELLS"], ports.RUNS["clock"]).splitlines()
    assert deck[:3] == ["* Phase generator timing", ".include HEADER", ".include CELLS"]
    body = [line.replace("$ROOT", str(ROOT)) for line in bench[1:]]
    assert deck == bench[:1] + [".include HEADER", ".include CELLS"] + body
    assert sum(1 for line in deck if line.strip().lower() == ".end") == 1


@pytest.mark.parametrize("text, values, message", [
    ("* Phase generator timing\nx1 a b clkgen\n.end\n", {}, "no .control"),
    ("Core\n.param code=0\n.control\n.endc\n.end\n", {"code": 1, "reset": 1}, "no .param line for reset$"),
    ("Core\n.param code=0 reset=0\n.control\n.endc\n", {"code": 1, "reset": 1},
     "no .param line for code, reset$"),
    ("Core\n.param code=0\n.param code=1\n.control\n.endc\n", {"code": 2}, "sets .param code twice"),
    (".param code=0\n.control\n.endc\n", {"code": 2}, "title line"),
    ("", {}, "title line"),
])
def test_port_deck_refuses_a_bad_bench(text, values, message):
    print(f"checking that a bench fails with {message!r}")
    with pytest.raises(ports.PortError, match=message):
        ports.port_deck(text, ROOT, [], values)


def test_run_deck_names_the_bench(tmp_path):
    print("a port bench without its .param reset line fails naming the bench file")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "port_core.sp").write_text(
        (ROOT / "benches" / "port_core.sp").read_text().replace(".param reset=0\n", ""))
    with pytest.raises(ports.PortError, match=r"port_core.sp: bench has no .param line for reset"):
        ports.run_deck(tmp_path, [], ports.RUNS["reset"])


def test_command_without_environment_fails(monkeypatch, capsys):
    print("running the command without SIGNOFF_HEADER set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert ports.main(["--jobs", "1"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


# Parameter set

def recorded():
    return json.loads((CASES / "ports_tt.json").read_text())


def write_copy(tmp_path, record):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(record))
    return path


def test_load_recorded_parameters():
    print("loading the recorded tt parameters")
    params = ports.Params.load(CASES / "ports_tt.json")
    assert params.corner == "tt"
    assert len(params.cc_f) == 8
    assert all(later > earlier for earlier, later in zip(params.cc_f, params.cc_f[1:]))
    assert len(params.noise_freq_hz) == len(params.noise_en_v_rthz) == 21


def test_save_and_load_round_trip(tmp_path):
    print("saving and loading the recorded parameters unchanged")
    params = ports.Params.load(CASES / "ports_tt.json")
    params.save(tmp_path / "again.json")
    assert ports.Params.load(tmp_path / "again.json") == params


def edit_missing(record):
    del record["cl_f"]


def edit_text(record):
    record["cf_f"] = "1p"


def edit_negative(record):
    record["c2_f"][3] = -record["c2_f"][3]


def edit_zero_gm(record):
    record["gmo_s"][0] = 0.0


def edit_short(record):
    record["gmd_s"] = record["gmd_s"][:7]


def edit_nan(record):
    record["g1_s"][2] = math.nan


def edit_bool(record):
    record["exc_delay_s"] = True


def edit_noise_lengths(record):
    record["noise_en_v_rthz"] = record["noise_en_v_rthz"][:-1]


def edit_noise_order(record):
    record["noise_freq_hz"][4], record["noise_freq_hz"][5] = (record["noise_freq_hz"][5],
                                                              record["noise_freq_hz"][4])


def edit_unknown(record):
    record["gain_db"] = 80.0


def edit_negative_bank_r(record):
    record["bank_r_ohm"][2] = -1.0


def edit_zero_pole(record):
    record["mirror_pole_hz"][0] = 0.0


def edit_short_pole(record):
    record["mirror_pole_hz"] = record["mirror_pole_hz"][1:]


def edit_missing_rexc(record):
    del record["rexc_ohm"]


def edit_zero_rexc(record):
    record["rexc_ohm"] = 0.0


def edit_missing_hold_c(record):
    del record["hold_c_f"]


def edit_zero_slew(record):
    record["buffer_slew_down_v_s"] = 0.0


def edit_pair_nan(record):
    record["pair_i_a"][5] = math.nan


def edit_pair_order(record):
    record["pair_v"][20], record["pair_v"][21] = record["pair_v"][21], record["pair_v"][20]


def edit_stage_above(record):
    record["stage_v"] = [value + 0.5 for value in record["stage_v"]]


def edit_hold_below(record):
    record["hold_level_v"] = [value - 1.5 for value in record["hold_level_v"]]


def edit_pair_turns_back(record):
    record["pair_i_a"][30] = record["pair_i_a"][29] - 1e-9


def edit_pair_flat(record):
    record["pair_i_a"] = [0.0] * len(record["pair_i_a"])


def edit_stage_turns_back(record):
    record["stage_i_a"][3] = record["stage_i_a"][2] + 1e-9


def edit_zero_hold_r(record):
    record["hold_r_ohm"][4] = 0.0


def edit_short_hold(record):
    record["hold_r_ohm"] = record["hold_r_ohm"][:8]


def edit_text_table(record):
    record["stage_v"] = " ".join(str(value) for value in record["stage_v"])


@pytest.mark.parametrize("edit, key", [(edit_missing, "cl_f"), (edit_text, "cf_f"),
                                       (edit_negative, r"c2_f\[3\]"), (edit_zero_gm, r"gmo_s\[0\]"),
                                       (edit_short, "gmd_s"), (edit_nan, r"g1_s\[2\]"),
                                       (edit_bool, "exc_delay_s"), (edit_noise_lengths, "noise_en_v_rthz"),
                                       (edit_noise_order, "noise_freq_hz"), (edit_unknown, "gain_db"),
                                       (edit_negative_bank_r, r"bank_r_ohm\[2\]: -1.0 is negative"),
                                       (edit_zero_pole, r"mirror_pole_hz\[0\]: 0.0 is not positive"),
                                       (edit_short_pole, "mirror_pole_hz: 7 entries"),
                                       (edit_missing_rexc, "rexc_ohm"),
                                       (edit_zero_rexc, "rexc_ohm: 0.0 is not positive"),
                                       (edit_missing_hold_c, "missing hold_c_f$"),
                                       (edit_zero_slew, "buffer_slew_down_v_s: 0.0 is not positive"),
                                       (edit_pair_nan, r"pair_i_a\[5\]: nan is not finite"),
                                       (edit_pair_order, r"pair_v: point 21 \(.* V\) does not rise"),
                                       (edit_stage_above, "stage_v: the sweep from 0.1 to 0.8 V does not span 0"),
                                       (edit_hold_below, "hold_level_v: .* does not span 0"),
                                       (edit_pair_turns_back, "pair_i_a: the current does not rise"),
                                       (edit_pair_flat, "pair_i_a: the current does not rise"),
                                       (edit_stage_turns_back, "stage_i_a: the current does not fall"),
                                       (edit_zero_hold_r, r"hold_r_ohm\[4\]: 0.0 is not positive"),
                                       (edit_short_hold, "hold_r_ohm: 8 entries, one for each of the 9 sweep"),
                                       (edit_text_table, "stage_v: .* is not a list")])
def test_load_refuses_a_bad_copy(tmp_path, edit, key):
    print(f"checking that a copy with {edit.__name__.replace('edit_', '')} fails naming {key}")
    record = recorded()
    edit(record)
    path = write_copy(tmp_path, record)
    with pytest.raises(ports.PortError, match=f"params.json: .*{key}"):
        ports.Params.load(path)


def test_load_takes_a_bank_without_resistance(tmp_path):
    print("loading a copy whose bank_r_ohm is zero on code 0, which a bank may have")
    record = recorded()
    record["bank_r_ohm"][0] = 0.0
    assert ports.Params.load(write_copy(tmp_path, record)).bank_r_ohm[0] == 0.0


def test_load_refuses_a_truncated_file(tmp_path):
    print("checking that a truncated parameter file fails naming the file")
    text = (CASES / "ports_tt.json").read_text()
    path = tmp_path / "params.json"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(ports.PortError, match="params.json: not a complete JSON file"):
        ports.Params.load(path)


def test_load_refuses_an_absent_file(tmp_path):
    print("checking that an absent parameter file fails naming the file")
    with pytest.raises(ports.PortError, match="nothing.json: cannot be read"):
        ports.Params.load(tmp_path / "nothing.json")
