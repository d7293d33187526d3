"""Tests of the measurements inside the bench decks."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def control_section(deck_name):
    text = (BENCHES / deck_name).read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def run_ngspice(deck, folder):
    path = folder / "measure.sp"
    path.write_text(deck)
    # Give the decks the project root, as the sign-off runs do, for their sourced scripts
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=120, env=dict(os.environ, ROOT=str(ROOT)))
    figures = {}
    for line in (result.stdout + result.stderr).splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return result, figures


# Conversion: settling, held step and power

def output_pwl(settle2_ns, settle3_ns, hold_v=2.45):
    """Synthetic out with known last exits from the 1 mV band in the second and third conversions."""
    points = [(0, 1.4), (7.5e-6, 1.4), (7.55e-6, 2.405)]
    points += [(7.5e-6 + settle2_ns * 1e-9, 2.405), (7.51e-6 + settle2_ns * 1e-9, 2.4)]
    points += [(12.5e-6, 2.4), (12.52e-6, 1.4), (12.55e-6, 2.405)]
    points += [(12.5e-6 + settle3_ns * 1e-9, 2.405), (12.51e-6 + settle3_ns * 1e-9, 2.4)]
    points += [(15.02e-6, 2.4), (15.05e-6, hold_v), (17e-6, hold_v)]
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def conversion_deck(settle2_ns, settle3_ns, hold_v=2.45, load_ohm=33e3, nul=0):
    return f"""Conversion measure test
.param vdd=3.3
vsup vdd 0 {{vdd}}
vnul nul 0 {nul * 3.3:g}
rload vdd 0 {load_ohm}
vvref vref 0 1.4
vclk clk 0 pulse({{vdd}} 0 2.5u 2n 2n {{2.5u - 2n}} 5u)
vout out 0 {output_pwl(settle2_ns, settle3_ns, hold_v)}
{control_section("conversion.sp")}
.end
"""


# The band is left 8 ns into each 10 ns ramp from 2.405 V to 2.4 V
@pytest.mark.parametrize("settle2_ns, settle3_ns", [(300, 150), (150, 300)])
def test_conversion_takes_worse_settling(tmp_path, settle2_ns, settle3_ns):
    print(f"conversion measure with exits at {settle2_ns} and {settle3_ns} ns")
    result, figures = run_ngspice(conversion_deck(settle2_ns, settle3_ns), tmp_path)
    assert result.returncode == 0
    assert figures["settle_us"] == pytest.approx(0.308, abs=0.003)


def test_conversion_reads_held_step_and_power(tmp_path):
    print("conversion measure of the held step and the supply power")
    result, figures = run_ngspice(conversion_deck(200, 100, hold_v=2.45, load_ohm=33e3), tmp_path)
    assert result.returncode == 0
    assert figures["step_v"] == pytest.approx(1.05, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(3.3 ** 2 / 33e3 * 1e3, rel=1e-3)


def test_conversion_without_output_gives_no_settling(tmp_path):
    print("conversion measure on an output that never moves")
    deck = conversion_deck(200, 100).replace("vout out 0 pwl(", "vout out 0 dc 1.4 pwl(")
    deck = re.sub(r"vout out 0 dc 1.4 pwl\([^)]*\)", "vout out 0 dc 1.4", deck)
    result, figures = run_ngspice(deck, tmp_path)
    log = result.stdout + result.stderr
    assert "settle_us" not in figures
    assert "error" in log.lower()


def phase_sources(after_rise_ns, after_fall_ns, rise_s, fall_s, prefix=""):
    """Phase lines with known edges after a rising and a falling clock edge, in either order."""
    sources = []
    for signal, reset_level in RESET_STATE.items():
        amplify, reset = (1 - reset_level) * 3.3, reset_level * 3.3
        edges = sorted([(rise_s + after_rise_ns[signal] * 1e-9, reset),
                        (fall_s + after_fall_ns[signal] * 1e-9, amplify)])
        points = [(0, amplify if edges[0][1] == reset else reset)]
        for time, level in edges:
            points += [(time - 0.5e-9, points[-1][1]), (time + 0.5e-9, level)]
        pwl = " ".join(f"{time:.9g} {value:g}" for time, value in points)
        sources.append(f"v{signal} {prefix}{signal} 0 pwl({pwl})")
    return sources


def conversion_gap_deck(after_rise_ns, after_fall_ns, nul):
    """Conversion measure on the macro's phase nets, clock falling at 7.5 us and rising at 10 us."""
    sources = phase_sources(after_rise_ns, after_fall_ns, 10e-6, 7.5e-6, "xdut.xreadout.")
    deck = conversion_deck(200, 100, nul=nul)
    return deck.replace(".control", "\n".join(sources) + "\n.control", 1)


def test_conversion_gaps_known_edges(tmp_path):
    print("conversion measure of the macro's phase gaps with nul high")
    result, figures = run_ngspice(conversion_gap_deck(RISE_EDGES, FALL_EDGES, 1), tmp_path)
    assert result.returncode == 0
    assert figures["gap_min_ns"] == pytest.approx(11, abs=0.3)
    assert figures["gap_rst_exc_ns"] == pytest.approx(13, abs=0.3)
    assert figures["gap_ref_rst_ns"] == pytest.approx(11, abs=0.3)
    assert figures["settle_us"] == pytest.approx(0.208, abs=0.003)


def test_conversion_with_nul_low_reads_no_gaps(tmp_path):
    print("conversion measure with nul low, where the Cref phases stand still")
    result, figures = run_ngspice(conversion_gap_deck(RISE_EDGES, FALL_EDGES, 0), tmp_path)
    assert result.returncode == 0
    assert "gap_min_ns" not in figures
    assert figures["settle_us"] == pytest.approx(0.208, abs=0.003)


# Loop gain: phase margin from the two-injection probe

LOOP_DECKS = ["loopgain.sp", "resetloop.sp", "bufferloop.sp"]


def loop_deck(deck_name, gain, pole1_hz, pole2_hz):
    """The bench's probe and control section around a known two-pole inverting amplifier."""
    text = (BENCHES / deck_name).read_text()
    probe = [line for line in text.splitlines() if re.match(r"^(vprobe|iprobe|lfb)\s", line)]
    into_loop, out_of_amplifier = probe[[line.split()[0] for line in probe].index("vprobe")].split()[1:3]
    stage1_ohm, stage2_ohm = 100e3, 100e3
    stage1_siemens = math.sqrt(gain) / stage1_ohm
    stage2_siemens = math.sqrt(gain) / stage2_ohm
    cap1 = 1 / (2 * math.pi * pole1_hz * stage1_ohm)
    cap2 = 1 / (2 * math.pi * pole2_hz * stage2_ohm)
    return f"""Loop probe test
vref ref 0 1.4
g1 n1 ref {into_loop} ref {stage1_siemens}
r1 n1 ref {stage1_ohm}
c1 n1 ref {cap1}
g2 n2 ref n1 ref {stage2_siemens}
r2 n2 ref {stage2_ohm}
c2 n2 ref {cap2}
e3 {out_of_amplifier} ref n2 ref -1
rvo vo ref 1meg
{chr(10).join(probe)}
{control_section(deck_name)}
.end
"""


def two_pole_margin(gain, pole1_hz, pole2_hz):
    frequencies = np.logspace(3, 9, 200001)
    magnitude = gain / np.sqrt((1 + (frequencies / pole1_hz) ** 2) * (1 + (frequencies / pole2_hz) ** 2))
    unity = frequencies[np.argmin(np.abs(magnitude - 1))]
    return 180 - math.degrees(math.atan(unity / pole1_hz) + math.atan(unity / pole2_hz)), unity


@pytest.mark.parametrize("deck_name", LOOP_DECKS)
@pytest.mark.parametrize("pole2_hz", [3e6, 30e6])
def test_loop_probe_known_margin(tmp_path, deck_name, pole2_hz):
    gain, pole1_hz = 1000.0, 10e3
    margin, unity = two_pole_margin(gain, pole1_hz, pole2_hz)
    print(f"{deck_name}: two-pole loop with a margin of {margin:.1f} deg")
    result, figures = run_ngspice(loop_deck(deck_name, gain, pole1_hz, pole2_hz), tmp_path)
    assert result.returncode == 0
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.02)
    if deck_name == "loopgain.sp":
        q = math.sqrt(math.cos(math.radians(margin))) / math.sin(math.radians(margin))
        assert figures["q"] == pytest.approx(q, abs=0.01)


@pytest.mark.parametrize("deck_name", LOOP_DECKS)
def test_loop_probe_without_crossover_gives_no_margin(tmp_path, deck_name):
    print(f"{deck_name}: a loop that never reaches unity gain")
    result, figures = run_ngspice(loop_deck(deck_name, 0.5, 10e3, 3e6), tmp_path)
    assert "pm_deg" not in figures
    assert "q" not in figures


# Open-loop DC gain: the lower of the two output points

def dc_gain_deck(gain_low, gain_high, input_offset_v=0):
    return f"""DC gain measure test
vinp inp 0 dc 0
vinlo inn_lo 0 dc {input_offset_v} ac 1
vinhi inn_hi 0 dc 0 ac 1
elo vo_lo 0 inn_lo 0 {-gain_low}
ehi vo_hi 0 inn_hi 0 {-gain_high}
{control_section("dc_gain.sp")}
.end
"""


@pytest.mark.parametrize("gain_low, gain_high", [(1000.0, 3000.0), (3000.0, 1000.0)])
def test_dc_gain_takes_lower_point(tmp_path, gain_low, gain_high):
    print(f"DC gain measure with gains of {gain_low:g} and {gain_high:g}")
    result, figures = run_ngspice(dc_gain_deck(gain_low, gain_high), tmp_path)
    assert result.returncode == 0
    assert figures["gain_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["gain_lo_db"] == pytest.approx(20 * math.log10(gain_low), abs=0.01)


def test_dc_gain_without_servo_fails(tmp_path):
    print("DC gain measure where the low servo left its input 0.5 V from inp")
    result, figures = run_ngspice(dc_gain_deck(1000.0, 3000.0, input_offset_v=0.5), tmp_path)
    assert result.returncode != 0
    assert "gain_db" not in figures


# Phase generator: gaps between break-before-make edges

RESET_STATE = {"rst": 1, "rstb": 0, "exc_p": 1, "exc_pb": 0, "ref_p": 0, "ref_pb": 1, "trk": 0, "trkb": 1}


def clktiming_deck(after_rise_ns, after_fall_ns):
    """Known phase edges after the rising clock at 5.5 us and the falling clock at 8 us."""
    text = (BENCHES / "clktiming.sp").read_text()
    kept = [line for line in text[:text.index(".control")].splitlines()
            if not re.match(r"^[Xx]", line)]
    sources = ["rload vdd 0 3.3meg"] + phase_sources(after_rise_ns, after_fall_ns, 5.5e-6, 8.0e-6)
    return "\n".join(kept + sources) + "\n.param vdd=3.3\n" + control_section("clktiming.sp") + "\n.end\n"


RISE_EDGES = {"trk": 4, "trkb": 5, "exc_p": 16, "exc_pb": 17, "ref_p": 18, "ref_pb": 19, "rst": 30, "rstb": 31}
FALL_EDGES = {"rst": 5, "rstb": 6, "exc_p": 20, "exc_pb": 19, "trk": 21, "trkb": 22, "ref_p": 23, "ref_pb": 24}


def test_clktiming_gaps_known_edges(tmp_path):
    print("phase generator measure on edges with gaps of 11 to 17 ns")
    result, figures = run_ngspice(clktiming_deck(RISE_EDGES, FALL_EDGES), tmp_path)
    assert result.returncode == 0
    expected = {"gap_rst_exc_ns": 13, "gap_rst_trk_ns": 15, "gap_rst_ref_ns": 17, "gap_trk_exc_ns": 11,
                "gap_trk_ref_ns": 13, "gap_exc_rst_ns": 13, "gap_ref_rst_ns": 11, "gap_min_ns": 11}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.3), name
    # The bench clock crosses half supply 1 ns into its 2 ns fall at 8 us
    assert figures["exc_delay_ns"] == pytest.approx(19.0, abs=0.3)
    assert figures["idd_ua"] == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("shift", ["first", "last"])
def test_clktiming_minimum_in_both_orders(tmp_path, shift):
    print(f"phase generator measure with the short gap placed {shift}")
    rise, fall = dict(RISE_EDGES), dict(FALL_EDGES)
    if shift == "first":
        fall["exc_pb"], fall["exc_p"] = 12, 13
        smallest = "gap_rst_exc_ns"
    else:
        rise["rst"], rise["rstb"] = 25, 26
        smallest = "gap_ref_rst_ns"
    result, figures = run_ngspice(clktiming_deck(rise, fall), tmp_path)
    assert result.returncode == 0
    assert figures["gap_min_ns"] == pytest.approx(6.0, abs=0.3)
    assert figures[smallest] == pytest.approx(6.0, abs=0.3)


def test_clktiming_with_a_still_phase_gives_no_gap(tmp_path):
    print("phase generator measure where trk never moves")
    deck = re.sub(r"^vtrk trk 0 pwl\(.*\)$", "vtrk trk 0 0", clktiming_deck(RISE_EDGES, FALL_EDGES), flags=re.M)
    result, figures = run_ngspice(deck, tmp_path)
    assert "gap_min_ns" not in figures
    assert "gap_rst_trk_ns" not in figures


# Code speed-up: own-code settling over 1 pF-code settling

def speedup_deck(own_ns, reference_ns):
    """An output that settles in own_ns on code 0 and in reference_ns on the 1 pF code."""
    return f"""Speed-up measure test
.param vdd=3.3
.param code_1p=4
.param code=0
.param own_selected={{code > 0.5 ? 0 : 1}}
vsup vdd 0 {{vdd}}
vclk clk 0 pulse({{vdd}} 0 2.5u 2n 2n {{2.5u - 2n}} 5u)
vown own 0 {output_pwl(own_ns, own_ns)}
vreference reference 0 {output_pwl(reference_ns, reference_ns)}
bout out 0 v=own_selected*v(own) + (1 - own_selected)*v(reference)
vt0 t0 0 {{(code - 2*floor(code/2))*vdd}}
vt1 t1 0 {{(floor(code/2) - 2*floor(code/4))*vdd}}
vt2 t2 0 {{floor(code/4)*vdd}}
{control_section("speedup.sp")}
.end
"""


def test_speedup_ratio_known_settling(tmp_path):
    print("speed-up measure with 100 ns on the own code and 300 ns on the 1 pF code")
    result, figures = run_ngspice(speedup_deck(100, 300), tmp_path)
    assert result.returncode == 0
    assert figures["ratio"] == pytest.approx(108 / 308, abs=0.01)


def test_speedup_without_reference_settling_gives_no_ratio(tmp_path):
    print("speed-up measure where the 1 pF-code output never moves")
    deck = re.sub(r"^vreference reference 0 pwl\(.*\)$", "vreference reference 0 1.4", speedup_deck(100, 300),
                  flags=re.M)
    result, figures = run_ngspice(deck, tmp_path)
    assert "ratio" not in figures


# Offset: output minus reference, with its sign

def offset_deck(vo_v, ref_v):
    return f"""Offset measure test
vvo vo 0 {vo_v}
vvref ref 0 {ref_v}
{control_section("offset.sp")}
.end
"""


@pytest.mark.parametrize("vo_v, expected_mv", [(1.405, 5.0), (1.397, -3.0)])
def test_offset_keeps_sign(tmp_path, vo_v, expected_mv):
    print(f"offset measure with vo at {vo_v} V over a 1.4 V reference")
    result, figures = run_ngspice(offset_deck(vo_v, 1.4), tmp_path)
    assert result.returncode == 0
    assert figures["vos_mv"] == pytest.approx(expected_mv, abs=1e-3)


def test_offset_without_reference_fails(tmp_path):
    print("offset measure on a deck with no reference node")
    deck = offset_deck(1.405, 1.4).replace("vvref ref 0 1.4", "vvref other 0 1.4")
    result, figures = run_ngspice(deck, tmp_path)
    assert result.returncode != 0
    assert "vos_mv" not in figures


# Noise: the amplify, reset and hold terms and their sum

BOLTZMANN = 1.380649e-23
ROOM_K = 300.15


def rc_noise_v(ohm, farad, low_hz=100e3, high_hz=1e9):
    """RMS thermal noise of a resistor on a capacitor, integrated over the bench's band."""
    pole_hz = 1 / (2 * math.pi * ohm * farad)
    power = 4 * BOLTZMANN * ROOM_K * ohm * pole_hz * (math.atan(high_hz / pole_hz) - math.atan(low_hz / pole_hz))
    return math.sqrt(power)


def noise_deck(out_ohm, out_farad, sens_ohm, sens_farad, gain, vo_v=1.4, reset_follows_clock=True):
    """RC noise at out and at sens, a reset gain from a known sens load, and a reset node that copies the clock."""
    reset = "v=v(clk)" if reset_follows_clock else "v=0"
    return f"""Noise measure test
.param vdd=3.3
vsup vdd 0 {{vdd}}
vcsens csens_f 0 {(gain - 2) * 1e-12}
vload_sens_ac load_sens_ac 0 dc 0 ac 0
cload_sens_ac load_sens_ac load_sens 1
vload_net_ac load_net_ac 0 dc 0 ac 0
cload_net_ac load_net_ac load_vo_net 1
cload_cf load_vo_net load_sens 1p
cload_chip load_sens 0 1.5p
btemp temp_k 0 v=temper+273.15
vvref vref 0 dc 1.4 ac 1
vclk clk 0 0
rout vref out {out_ohm}
cout out 0 {out_farad}
rsens vref sens {sens_ohm}
csens sens 0 {sens_farad}
vvo vo 0 {vo_v}
.subckt phases clk
brst rst 0 {reset}
.ends
xdut clk phases
{control_section("noise.sp")}
.end
"""


def test_noise_terms_known_sources(tmp_path):
    print("noise measure on 1 kOhm on 10 pF at out and 10 kOhm on 1 pF at sens, reset gain 5")
    result, figures = run_ngspice(noise_deck(1e3, 10e-12, 10e3, 1e-12, 5), tmp_path)
    assert result.returncode == 0
    amp_mv = rc_noise_v(1e3, 10e-12) * 1e3
    reset_mv = rc_noise_v(10e3, 1e-12) * 1e3 * 5
    hold_mv = math.sqrt(BOLTZMANN * ROOM_K / 1e-12) * 1e3
    assert figures["noise_amp_mv"] == pytest.approx(amp_mv, rel=0.03)
    assert figures["noise_reset_mv"] == pytest.approx(reset_mv, rel=0.03)
    assert figures["noise_hold_mv"] == pytest.approx(hold_mv, rel=1e-3)
    assert figures["vout_mv"] == pytest.approx(math.sqrt(amp_mv ** 2 + reset_mv ** 2 + hold_mv ** 2), rel=0.03)


def test_noise_without_dc_path_fails(tmp_path):
    print("noise measure where vo and sens sit 0.1 V apart")
    result, figures = run_ngspice(noise_deck(1e3, 10e-12, 10e3, 1e-12, 5, vo_v=1.5), tmp_path)
    assert result.returncode != 0
    assert "vout_mv" not in figures


def test_noise_with_reset_open_fails(tmp_path):
    print("noise measure where reset stays open with the clock high")
    result, figures = run_ngspice(noise_deck(1e3, 10e-12, 10e3, 1e-12, 5, reset_follows_clock=False), tmp_path)
    assert result.returncode != 0
    assert "vout_mv" not in figures


# Power-up: third held output against the steady one

def powerup_deck(third_v, steady_v, clock_delay_us=2.5):
    """A supply ramp, the bench clock, and an output held at third_v in the third hold and steady_v later."""
    return f"""Power-up measure test
.param vdd=3.3
vsup vdd 0 pwl(0 0 10u {{vdd}})
vclk clk 0 pulse({{vdd}} 0 {clock_delay_us}u 2n 2n {{2.5u - 2n}} 5u)
vout out 0 pwl(0 0 25u 0 25.1u {third_v} 50u {third_v} 50.1u {steady_v} 52u {steady_v})
{control_section("powerup.sp")}
.end
"""


@pytest.mark.parametrize("third_v, steady_v", [(2.43, 2.40), (2.40, 2.43)])
def test_powerup_error_both_orders(tmp_path, third_v, steady_v):
    print(f"power-up measure with the third hold at {third_v} V and the steady hold at {steady_v} V")
    result, figures = run_ngspice(powerup_deck(third_v, steady_v), tmp_path)
    assert result.returncode == 0
    assert figures["err_mv"] == pytest.approx(30.0, abs=0.1)
    assert figures["held_third_v"] == pytest.approx(third_v, abs=1e-4)
    assert figures["held_steady_v"] == pytest.approx(steady_v, abs=1e-4)


def test_powerup_with_late_clock_fails(tmp_path):
    print("power-up measure with a clock that starts 1 us late")
    result, figures = run_ngspice(powerup_deck(2.43, 2.40, clock_delay_us=3.5), tmp_path)
    assert result.returncode != 0
    assert "err_mv" not in figures


# Zero-input residue

def residue_deck(hold_v, clock_falls=True):
    """Held out at a known level over vref after the first falling clock edge."""
    clock = "pulse({vdd} 0 2.5u 2n 2n {2.5u - 2n} 5u)" if clock_falls else "dc {vdd}"
    return f"""Residue measure test
.param vdd=3.3
vsup vdd 0 {{vdd}}
vvref vref 0 1.4
vclk clk 0 {clock}
vout out 0 pwl(0 1.4 5u 1.4 5.1u {hold_v} 7u {hold_v})
{control_section("residue.sp")}
.end
"""


@pytest.mark.parametrize("hold_v, expected_mv", [(1.3975, -2.5), (1.4012, 1.2)])
def test_residue_keeps_sign(tmp_path, hold_v, expected_mv):
    print(f"residue measure with out held at {hold_v} V over a 1.4 V vref")
    result, figures = run_ngspice(residue_deck(hold_v), tmp_path)
    assert result.returncode == 0
    assert figures["residue_mv"] == pytest.approx(expected_mv, abs=0.01)


def test_residue_without_a_falling_clock_fails(tmp_path):
    print("residue measure with a clock that never falls")
    result, figures = run_ngspice(residue_deck(1.3975, clock_falls=False), tmp_path)
    assert "residue_mv" not in figures


# Track-and-hold pedestal

def pedestal_deck(steps_mv, tail=""):
    """out steps by known amounts 10 ns after each hold edge at 3, 7 and 11 us."""
    points, level = [(0, 1.4)], 1.4
    for edge, step in zip((3e-6, 7e-6, 11e-6), steps_mv):
        points += [(edge, level), (edge + 10e-9, level + step * 1e-3)]
        level += step * 1e-3
        points += [(edge + 2e-6, level), (edge + 2.01e-6, level + 0.5)]
        level += 0.5
    pwl = " ".join(f"{time:.9g} {value:.9g}" for time, value in points)
    return f"""Pedestal measure test
.param vdd=3.3
vout out 0 pwl({pwl})
{tail}
{control_section("pedestal.sp")}
.end
"""


@pytest.mark.parametrize("steps_mv, worst", [((0.3, -0.5, 0.2), -0.5), ((0.6, -0.2, -0.9), -0.9),
                                             ((-1.2, 0.4, 0.3), -1.2), ((0.2, 0.4, 1.5), 1.5)])
def test_pedestal_takes_the_largest_magnitude(tmp_path, steps_mv, worst):
    print(f"pedestal measure with steps of {steps_mv} mV at the three hold edges")
    result, figures = run_ngspice(pedestal_deck(steps_mv), tmp_path)
    assert result.returncode == 0
    for name, step in zip(("pedestal_low_mv", "pedestal_middle_mv", "pedestal_high_mv"), steps_mv):
        assert figures[name] == pytest.approx(step, abs=0.01), name
    assert figures["pedestal_mv"] == pytest.approx(worst, abs=0.01)


def test_pedestal_without_the_last_hold_fails(tmp_path):
    print("pedestal measure on a run that ends before the last hold reading")
    deck = pedestal_deck((0.3, -0.5, 0.2)).replace("tran 1n 12u 0 2n", "tran 1n 10u 0 2n")
    result, figures = run_ngspice(deck, tmp_path)
    assert "pedestal_mv" not in figures
