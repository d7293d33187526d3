"""Tests of the readout model."""

import dataclasses
import math
import types

import control
import numpy as np
import pytest
from scipy.constants import Boltzmann
from scipy.integrate import quad
from scipy.optimize import brentq

from tusqo import model, trim

CC_PF = [0.323, 0.461, 0.631, 0.765, 0.919, 1.057, 1.195, 1.328]
HOLD_LEVELS = [0.2 * k - 0.2 for k in range(9)]
PAIR_V = [0.025 * (k - 16) for k in range(33)]
STAGE_V = [0.025 * (k - 16) for k in range(29)]


def typical(**changes):
    """Parameters typed in near the tt corner, one value per code where the key is a list.

    The pair and stage tables are straight lines, which give the linear pair and stage; the hold
    switch rises from 2.3 to 3.9 kOhm over its levels, 2.5 kOhm at vref.
    """
    values = dict(corner="tt", vdd_v=3.3, temp_c=27.0,
                  gmd_s=[1.05e-4] * 8, gmo_s=[6.0e-4] * 8, g1_s=[1.2e-7] * 8, g2_s=[1.0e-6] * 8,
                  c1_f=[0.16e-12 + 0.004e-12 * k for k in range(8)], c2_f=[0.25e-12] * 8,
                  cc_f=[value * 1e-12 for value in CC_PF], cin_f=[0.12e-12] * 8,
                  islew_up_a=[2.2e-5] * 8, islew_down_a=[2.0e-5] * 8, cc_reset_f=5.0e-12,
                  noise_freq_hz=[1e5, 1e9], noise_en_v_rthz=[2e-8, 2e-8],
                  cf_f=1.0e-12, csens_chip_f=1.25e-12, cl_f=1.25e-12,
                  buffer_pm_deg=65.0, buffer_ugf_hz=40e6, exc_delay_s=25e-9,
                  mirror_pole_hz=[1e12] * 8, bank_r_ohm=[0.0] * 8, rexc_ohm=0.0,
                  pair_v=PAIR_V, pair_i_a=[1.05e-4 * x for x in PAIR_V],
                  stage_v=STAGE_V, stage_i_a=[-6.0e-4 * x for x in STAGE_V],
                  hold_level_v=HOLD_LEVELS, hold_r_ohm=[2500.0 + 1000.0 * level for level in HOLD_LEVELS],
                  hold_c_f=1.0e-12, buffer_slew_down_v_s=20e6, buffer_slew_up_v_s=30e6)
    values.update(changes)
    return types.SimpleNamespace(**values)


def unlimited(**changes):
    """Typical parameters with slew currents and rates that never limit, and a flat hold switch."""
    return typical(islew_up_a=[1.0] * 8, islew_down_a=[1.0] * 8, buffer_slew_down_v_s=1e12,
                   buffer_slew_up_v_s=1e12, hold_r_ohm=[2500.0] * 9, **changes)


def buffer_step(wn, q, start, end, slew_down=math.inf, slew_up=math.inf):
    """Step of the hold node from start to end through the model's T/H buffer, from rest."""
    def derivatives(t, state):
        inner, out = state
        return list(model.buffer_rates(end, inner, out, wn, q, slew_down, slew_up))

    time, states = model.transient(derivatives, [start, start], model.READ_TIME)
    return time, states[1]


def second_order_step(wn, q):
    """Unit step through ωn²/(s² + (ωn/Q)s + ωn²), the model's buffer section unlimited."""
    return buffer_step(wn, q, 0.0, 1.0)


def node_equations(net):
    """Open-loop gain inn to vo, solved from the node equations of c1, vo and the hold node.

    A namespace with hold_c 0 has no hold branch.
    """
    s = control.tf("s")
    g1, g2, switch = 1.0 / net.r1, 1.0 / net.r2, 1.0 / net.hold_r
    miller = s * net.cc / (1 + s * net.bank_r * net.cc)
    first_stage = net.gmd * (1 + s / (2 * net.mirror_pole)) / (1 + s / net.mirror_pole)
    hold = switch + s * net.hold_c
    determinant = ((s * net.c1 + miller + g1) * ((s * net.c2 + miller + g2 + switch) * hold - switch ** 2)
                   + miller * (net.gmo - miller) * hold)
    return first_stage * (net.gmo - miller) * hold / determinant


def noise_by_quadrature(density, transfer):
    def integrand(log_frequency):
        frequency = math.exp(log_frequency)
        return density ** 2 * abs(transfer(2j * math.pi * frequency)) ** 2 * frequency

    return math.sqrt(quad(integrand, math.log(1e5), math.log(1e9), limit=200)[0])


def two_pole_loop(gain, poles, zero=None):
    numerator = [-1.0 / zero, 1.0] if zero else [1.0]
    denominator = np.polymul([1.0 / poles[0], 1.0], [1.0 / poles[1], 1.0])
    return gain * control.tf(numerator, denominator)


# Second-order step and settling

def test_overshoot_at_q_one():
    print("checking the overshoot of a Q = 1 step against exp(-pi/sqrt(4Q^2 - 1))")
    time, out = second_order_step(2 * math.pi * 10e6, 1.0)
    assert out.max() - 1.0 == pytest.approx(math.exp(-math.pi / math.sqrt(3.0)), rel=5e-3)


def test_settling_at_q_half():
    print("checking the 0.1 % settling of a Q = 0.5 step against x/wn, (1 + x)exp(-x) = 1e-3")
    wn = 2 * math.pi * 10e6
    x = brentq(lambda x: (1 + x) * math.exp(-x) - 1e-3, 1.0, 30.0)
    time, out = second_order_step(wn, 0.5)
    assert x == pytest.approx(9.233, abs=1e-3)
    assert model.last_exit(time, out, out[-1]) == pytest.approx(x / wn, rel=5e-3, abs=0.0)


@pytest.mark.parametrize("slew_down, slew_up", [(10e6, 30e6), (30e6, 10e6)])
def test_buffer_slews_at_each_rate(slew_down, slew_up):
    print(f"checking that a 1 V step of the hold node falls at {slew_down / 1e6:g} V/us and rises at "
          f"{slew_up / 1e6:g} V/us through the 40 MHz buffer")
    wb, qb = model.buffer_section(typical())
    for start, end, rate in ((1.0, 0.0, -slew_down), (0.0, 1.0, slew_up)):
        time, out = buffer_step(wb, qb, start, end, slew_down, slew_up)
        slope = np.gradient(out, time)
        steepest = slope.min() if rate < 0.0 else slope.max()
        halfway = np.interp(0.5, *((out, slope) if rate > 0.0 else (out[::-1], slope[::-1])))
        print(f"  {start:g} to {end:g} V: steepest {steepest / 1e6:.4f} V/us, halfway {halfway / 1e6:.4f} V/us")
        assert steepest == pytest.approx(rate, rel=1e-3)
        assert halfway == pytest.approx(rate, rel=1e-3)
        assert out[-1] == pytest.approx(end, abs=1e-6)


def test_last_exit_takes_the_last_crossing():
    print("checking that the last exit from the band is taken, not the first entry")
    time = np.arange(8.0)
    value = 1.0 + 1e-3 * np.array([5.0, 0.0, 0.0, 3.0, 0.0, 0.0, 0.0, 0.0])
    assert model.last_exit(time, value, 1.0) == pytest.approx(3.0 + 2.0 / 3.0)


@pytest.mark.parametrize("time, value, final", [
    ([0.0, 1.0, 2.0], [1.0, math.nan, 1.0], 1.0),
    ([0.0, 1.0, 2.0], [1.0, 1.0], 1.0),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 1.0),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], math.inf),
    ([], [], 1.0),
])
def test_last_exit_refuses_garbled_input(time, value, final):
    print(f"checking that last_exit refuses time {time}, value {value}, final {final}")
    with pytest.raises(ValueError):
        model.last_exit(time, value, final)


def test_buffer_section_keeps_margin_and_crossover():
    print("checking that the buffer section has 65 deg of margin at 40 MHz")
    wb, qb = model.buffer_section(typical())
    margin, crossover = model.phase_margin(control.tf([wb ** 2], [1.0, wb / qb, 0.0]))
    assert margin == pytest.approx(65.0, abs=1e-6)
    assert crossover == pytest.approx(2 * math.pi * 40e6, rel=1e-9)


# Loop figures

def test_margin_and_q_in_both_pole_orders():
    print("checking phase margin and pair Q for poles 1e5 and 1e8 rad/s given in both orders")
    pa, pb = 1e5, 1e8
    gain = math.sqrt(2.0) * math.sqrt(1.0 + (pb / pa) ** 2)
    forward = two_pole_loop(gain, (pa, pb))
    backward = two_pole_loop(gain, (pb, pa))
    margin, crossover = model.phase_margin(forward)
    wn, q = model.closed_loop_pair(forward)

    # Compare with the crossover placed on pb by hand
    assert crossover == pytest.approx(pb, rel=1e-9)
    assert margin == pytest.approx(180.0 - math.degrees(math.atan(pb / pa)) - 45.0, abs=1e-6)
    assert wn == pytest.approx(math.sqrt(pa * pb * (1.0 + gain)), rel=1e-9)
    assert q == pytest.approx(math.sqrt(pa * pb * (1.0 + gain)) / (pa + pb), rel=1e-9)
    assert model.phase_margin(backward)[0] == pytest.approx(margin, abs=1e-9)
    assert model.closed_loop_pair(backward) == pytest.approx((wn, q), rel=1e-9)


def test_two_q_definitions_with_rhp_zero():
    print("checking Q from the phase margin above the pair's own Q with a zero at +3e8 rad/s")
    pa, pb, zero, crossover = 1e5, 1e8, 3e8, 3e7
    gain = (math.hypot(1.0, crossover / pa) * math.hypot(1.0, crossover / pb)
            / math.hypot(1.0, crossover / zero))
    loop = two_pole_loop(gain, (pa, pb), zero)
    margin, found = model.phase_margin(loop)
    wn, q_pair = model.closed_loop_pair(loop)

    # Sum the three phase lags and solve the closed-loop quadratic by hand
    expected_margin = 180.0 - math.degrees(math.atan(crossover / pa) + math.atan(crossover / pb)
                                           + math.atan(crossover / zero))
    expected_wn = math.sqrt(pa * pb * (1.0 + gain))
    expected_q = expected_wn / (pa + pb - gain * pa * pb / zero)
    print(f"  PM {margin:.3f} deg, Q_pm {trim.q_from_pm(margin):.4f}, Q_pair {q_pair:.4f}")
    assert found == pytest.approx(crossover, rel=1e-9)
    assert margin == pytest.approx(expected_margin, abs=1e-6)
    assert trim.q_from_pm(margin) == pytest.approx(0.664, rel=1e-2)
    assert q_pair == pytest.approx(expected_q, rel=1e-9)
    assert q_pair == pytest.approx(0.623, rel=1e-2)
    assert wn == pytest.approx(expected_wn, rel=1e-9)
    assert trim.q_from_pm(margin) > q_pair


def test_network_values_by_hand():
    print("checking beta, the node capacitances and the hold branch at 1 pF on code 2 and in reset at 8 pF")
    amplify = model.amplify_network(typical(), 2, 1e-12)
    stepped = model.amplify_network(typical(), 2, 1e-12, 1.05)
    reset = model.reset_network(typical(), 8e-12)
    assert amplify.beta == pytest.approx(1.0 / 3.75, rel=1e-12)
    assert 1e12 * amplify.c1 == pytest.approx(0.168, rel=1e-12)
    assert 1e12 * amplify.c2 == pytest.approx(0.25 + 1.25 - 1.0 + 1.0 - 1.0 / 3.75, rel=1e-12)
    assert 1e12 * amplify.hold_c == pytest.approx(1.0, rel=1e-12)
    assert amplify.hold_r == pytest.approx(2500.0, rel=1e-12)
    assert 1e12 * amplify.cc == pytest.approx(0.631, rel=1e-12)
    assert 1e12 * stepped.cc == pytest.approx(0.66255, rel=1e-12)
    assert 1e12 * reset.c2 == pytest.approx(10.0, rel=1e-12)
    assert 1e12 * reset.cc == pytest.approx(5.0, rel=1e-12)
    assert reset.beta == 1.0


@pytest.mark.parametrize("code, cx", [(0, 1e-12), (7, 8e-12)])
def test_open_loop_solves_the_node_equations(code, cx):
    print(f"checking A(s) with a 30 MHz mirror pole, 800 ohm of switches and the hold capacitor behind "
          f"2.5 kOhm against the node equations, code {code} at {cx * 1e12:g} pF")
    params = typical(mirror_pole_hz=[30e6] * 8, bank_r_ohm=[800.0] * 8)
    net = model.amplify_network(params, code, cx)
    expected = node_equations(net)
    omega = np.logspace(3, 10, 29)
    np.testing.assert_allclose(model.open_loop(net)(1j * omega), expected(1j * omega), rtol=1e-9)


def test_open_loop_reduces_to_the_two_pole_gain():
    print("checking that A(s) with the mirror pole far away and no switch resistance is the two-pole Miller gain")
    net = dataclasses.replace(model.amplify_network(typical(), 3, 2e-12), mirror_pole=1e16, hold_r=0.0)
    r1, r2, c1, c2, cc, gmo = net.r1, net.r2, net.c1, net.c2 + net.hold_c, net.cc, net.gmo
    a1 = r1 * c1 + r2 * c2 + (r1 + r2 + gmo * r1 * r2) * cc
    a2 = r1 * r2 * (c1 * c2 + cc * (c1 + c2))
    two_pole = net.gmd * r1 * gmo * r2 * control.tf([-cc / gmo, 1.0], [a2, a1, 1.0])
    omega = np.logspace(3, 10, 29)
    np.testing.assert_allclose(model.open_loop(net)(1j * omega), two_pole(1j * omega), rtol=1e-5)


def test_mirror_pole_costs_its_doublet_phase():
    print("checking that a 30 MHz mirror pole lowers the margin by atan(f/fm) - atan(f/2fm) at the crossover")
    plain = model.amplify_network(typical(), 4, 1e-12)
    margin, crossover = model.phase_margin(model.loop_gain(plain))
    delayed = model.amplify_network(typical(mirror_pole_hz=[30e6] * 8), 4, 1e-12)
    lagged, crossover_lagged = model.phase_margin(model.loop_gain(delayed))
    x = crossover_lagged / (2 * math.pi * 30e6)
    assert margin - lagged == pytest.approx(math.degrees(math.atan(x) - math.atan(x / 2)), rel=0.05)
    assert margin - lagged > 0.5


def test_sensor_driver_resistance_lifts_the_feedback_factor():
    print("checking beta(s) at DC and where 500 ohm of driver isolates an 8 pF sensor")
    net = model.amplify_network(typical(rexc_ohm=500.0), 0, 8e-12)
    beta = model.feedback_factor(net)
    assert abs(beta(0j)) == pytest.approx(1.0 / (1.0 + 1.75 + 8.0), rel=1e-9)
    assert abs(beta(1j * 1e13)) == pytest.approx(1.0 / (1.0 + 1.75), rel=1e-3)
    assert np.angle(beta(1j * 2 * math.pi * 3e6)) > 0.0


def test_gain_error_of_the_typed_parameters():
    print("checking the static gain error at 1 pF against 1/(1 + beta gmd gmo R1 R2)")
    loop = model.loop_gain(model.amplify_network(typical(), 4, 1e-12))
    beta = 1.0 / (1.0 + 1.0 + 0.5 + 1.25)

    # The hold branch's zero comes out of minreal split by about 2.5e-8, which moves the DC gain by as much
    assert model.gain_error(loop) == pytest.approx(1.0 / (1.0 + beta * 1.05e-4 * 6e-4 / 1.2e-13),
                                                   rel=1e-7, abs=0.0)


# Conversion transient

@pytest.mark.parametrize("hold_start", [0.0, model.VSTEP])
def test_conversion_without_slewing_is_the_linear_step(hold_start):
    print(f"checking the conversion with unlimited slew current and rates against the closed-loop step, "
          f"hold capacitor behind its switch starting at {hold_start:g} V")
    params = unlimited()
    code, cx = 0, 4e-12
    net = model.amplify_network(params, code, cx)
    wave = model.conversion(params, code, cx, hold_start)

    # Time in ns keeps the fifth-order state space well scaled, where seconds leave it off by
    # millivolts; an impulse response then carries a factor of 1e9
    s = control.tf("s") * 1e9
    time = wave.time * 1e9

    # Node equations of c1, vo and hold
    g1, g2, switch = 1.0 / net.r1, 1.0 / net.r2, 1.0 / net.hold_r
    c1_row = s * (net.c1 + net.cc) + g1
    c1_from_vo = s * net.cc + net.gmd * net.beta
    vo_from_c1 = net.gmo - s * net.cc
    vo_row = s * (net.c2 + net.cc) + g2 + switch
    hold_row = switch + s * net.hold_c
    determinant = c1_row * (vo_row * hold_row - switch ** 2) + c1_from_vo * vo_from_c1 * hold_row

    # Hold node for step and start
    charge = model.VSTEP * model.CF_NOMINAL / (net.cf + net.cs + net.cx)
    hold_step = charge * switch * (net.gmd * vo_from_c1 - net.cf * s * c1_row) / determinant
    hold_start_charge = net.hold_c * (c1_row * vo_row + c1_from_vo * vo_from_c1) / determinant

    # Buffer from the hold node
    wb, qb = model.buffer_section(params)
    buffer = wb ** 2 / (s ** 2 + s * wb / qb + wb ** 2)
    linear = control.step_response(hold_step * buffer, T=time).outputs
    if hold_start:
        free = (s + wb / qb) / (s ** 2 + s * wb / qb + wb ** 2)
        linear = linear + 1e9 * hold_start * control.impulse_response(
            hold_start_charge * buffer + free, T=time).outputs

    settle_linear = params.exc_delay_s + model.last_exit(wave.time, linear, linear[-1])
    settle_model = model.settling_times(params, cx, [(code, hold_start, 1.0)])[0]
    print(f"  largest difference {1e6 * np.abs(wave.out - linear).max():.2f} uV, settling "
          f"{1e9 * settle_model:.2f} ns against {1e9 * settle_linear:.2f} ns")
    assert np.abs(wave.out - linear).max() < 20e-6
    assert settle_model == pytest.approx(settle_linear, rel=2e-3, abs=0.0)


def test_slewing_slope_is_the_pull_current_over_cc():
    print("checking that vo first rises at islew_down/Cc, with islew_up three times larger")
    params = typical(islew_up_a=[3e-6] * 8, islew_down_a=[1e-6] * 8)
    wave = model.conversion(params, 0, 4e-12, 0.0)
    early = (wave.time > 50e-9) & (wave.time < 150e-9)
    slope = np.polyfit(wave.time[early], wave.vo[early], 1)[0]
    print(f"  slope {slope / 1e6:.3f} V/us against {1e-6 / (CC_PF[0] * 1e-12) / 1e6:.3f} V/us")
    assert slope == pytest.approx(1e-6 / (CC_PF[0] * 1e-12), rel=3e-2)


def test_hold_node_follows_vo_with_the_switch_at_its_level():
    print("checking that the hold node follows vo with R C, R from a 0.1 to 1.7 MOhm table at (vo + hold)/2")
    resistance = [300e3 + 1e6 * level for level in HOLD_LEVELS]
    params = typical(hold_r_ohm=resistance, buffer_ugf_hz=100e6, buffer_slew_down_v_s=1e12,
                     buffer_slew_up_v_s=1e12)
    wave = model.conversion(params, 0, 4e-12, 0.0)

    # Out lags the hold node by a fixed delay, which cancels in the gap over the slope of an exponential
    half = 8
    slope = (wave.out[2 * half:] - wave.out[:-2 * half]) / (wave.time[2 * half:] - wave.time[:-2 * half])
    vo, out = wave.vo[half:-half], wave.out[half:-half]
    tracking = (vo > 0.99) & (vo - out > 0.2) & (vo - out < 0.8)
    time_constant = (vo - out)[tracking] / slope[tracking]

    # Table at the midpoint, not at vo, out or a shifted level
    def expected(level):
        return np.interp(level, HOLD_LEVELS, resistance) * params.hold_c_f

    middle = expected((vo + out)[tracking] / 2)
    print(f"  {tracking.sum()} samples, time constant {1e9 * time_constant.min():.1f} to "
          f"{1e9 * time_constant.max():.1f} ns, largest error {np.abs(time_constant / middle - 1).max():.2e}")
    assert tracking.sum() > 1000
    np.testing.assert_allclose(time_constant, middle, rtol=1e-3)
    for level in (vo[tracking], out[tracking], (vo + out)[tracking] / 2 + 0.2):
        assert np.abs(expected(level) / middle - 1).max() > 0.05


def test_curved_stage_changes_a_large_step_only(monkeypatch):
    print("checking that a curved stage table 1.5 times steeper than gmo moves a 1 V conversion "
          "but not a 10 mV one")
    curved = typical(stage_i_a=[-1.5 * 6.0e-4 * (x - x * x) for x in STAGE_V])
    differences = {}
    for step in (1.0, 0.01):
        monkeypatch.setattr(model, "VSTEP", step)
        straight_wave = model.conversion(typical(), 0, 4e-12, 0.0)
        curved_wave = model.conversion(curved, 0, 4e-12, 0.0)
        differences[step] = np.abs(curved_wave.out - straight_wave.out).max() / step
        print(f"  {1e3 * step:g} mV step: out moves by up to {100 * differences[step]:.4f} % of the step, "
              f"c1 swings {1e3 * straight_wave.v1.min():.2f} mV")
        assert curved_wave.out[-1] == pytest.approx(straight_wave.out[-1], rel=1e-4)
    assert differences[1.0] > 5e-3
    assert differences[0.01] < 5e-4


@pytest.mark.parametrize("ugf_hz, worse", [(40e6, 1), (4e6, 0)])
def test_prediction_takes_the_worse_hold_start(ugf_hz, worse):
    print(f"checking that the worse conversion is taken with a {ugf_hz / 1e6:g} MHz buffer")
    result = model.predict(typical(buffer_ugf_hz=ugf_hz), 0, 4e-12)
    starts = result.settle_start_s
    print(f"  hold start 0: {1e9 * starts[0]:.2f} ns, hold start 1 V: {1e9 * starts[1]:.2f} ns")
    assert starts[worse] > starts[1 - worse]
    assert result.settle_s == starts[worse]
    assert result.noise_total_v == model.noise(typical(buffer_ugf_hz=ugf_hz), 0, 4e-12).total_v


# Large-signal curves

def test_straight_table_gives_the_identity():
    print("checking that a straight pair table, its rest point 70 uV off 0, gives shape(v) = v")
    offset = 7e-5
    params = typical(pair_v=[x + offset for x in PAIR_V], pair_i_a=[3e-5 * x for x in PAIR_V])
    grid, shape = model.large_signal(params, "pair_v", "pair_i_a")
    assert grid[0] == pytest.approx(-0.4 + offset) and grid[-1] == pytest.approx(0.4 + offset)
    np.testing.assert_allclose(shape, grid, rtol=0.0, atol=1e-12)


@pytest.mark.parametrize("sign, curvature", [(1.0, 1.0), (1.0, -1.0), (-1.0, 1.0)])
def test_curved_table_keeps_unit_slope_and_its_bend(sign, curvature):
    print(f"checking that the table {sign:+g} x (1 {curvature:+g} x) gives x {curvature:+g} x^2 with slope 1 at 0")
    params = typical(stage_v=PAIR_V, stage_i_a=[sign * 2e-4 * (x + curvature * x * x) for x in PAIR_V])
    grid, shape = model.large_signal(params, "stage_v", "stage_i_a")
    step = 1e-3
    slope = (np.interp(step, grid, shape) - np.interp(-step, grid, shape)) / (2 * step)
    bend = np.interp(0.3, grid, shape) + np.interp(-0.3, grid, shape)
    print(f"  slope at 0 {slope:.5f}, shape(0.3) + shape(-0.3) = {bend:.5f} against {curvature * 0.18:+.5f}")
    assert np.interp(0.0, grid, shape) == pytest.approx(0.0, abs=1e-12)
    assert slope == pytest.approx(1.0, rel=1e-3)
    assert bend == pytest.approx(curvature * 0.18, rel=1e-2)
    np.testing.assert_allclose(shape, grid + curvature * grid ** 2, rtol=0.0, atol=1e-3)


def short_table(params):
    params.pair_v, params.pair_i_a = params.pair_v[:3], params.pair_i_a[:3]


def missing_current(params):
    delattr(params, "pair_i_a")


def bad_table(name, value):
    def edit(params):
        setattr(params, name, value)

    return edit


def swapped(values, k):
    values = list(values)
    values[k], values[k + 1] = values[k + 1], values[k]
    return values


@pytest.mark.parametrize("edit, message", [
    (bad_table("pair_v", swapped(PAIR_V, 20)), "pair_v does not rise"),
    (bad_table("pair_v", [x + 0.5 for x in PAIR_V]), "pair_v does not span 0"),
    (bad_table("pair_v", [x - 0.5 for x in PAIR_V]), "pair_v does not span 0"),
    (bad_table("pair_i_a", [math.nan] + [1e-4 * x for x in PAIR_V[1:]]), "pair_i_a has a value that is not"),
    (short_table, "pair_v is not a list of four or more values"),
    (bad_table("pair_i_a", [1e-4 * x for x in PAIR_V[:-1]]), "pair_v and pair_i_a differ in length"),
    (bad_table("pair_i_a", "0 1 2 3"), "pair_i_a is not a list of numbers"),
    (missing_current, "pair_i_a is missing"),
    (bad_table("pair_i_a", [1e-4 * x if x < 0.2 else 2e-5 - 1e-4 * (x - 0.2) for x in PAIR_V]),
     "pair_i_a does not run one way"),
    (bad_table("pair_i_a", [1e-4 * (x - math.copysign(min(abs(x), 0.1), x)) for x in PAIR_V]),
     "pair_i_a has no slope at 0"),
])
def test_bad_table_is_named(edit, message):
    print(f"checking that a pair table refused with {message!r} says so")
    params = typical()
    edit(params)
    with pytest.raises(ValueError, match=message):
        model.large_signal(params, "pair_v", "pair_i_a")


# Noise

def test_noise_through_one_pole():
    print("checking flat noise through one pole at 10 MHz against en sqrt(fp (atan f2/fp - atan f1/fp))")
    spectrum = model.input_noise(typical())
    fp = 10e6
    rms = model.rms_noise(spectrum, control.tf([1.0], [1.0 / (2 * math.pi * fp), 1.0]))
    expected = 2e-8 * math.sqrt(fp * (math.atan(1e9 / fp) - math.atan(1e5 / fp)))
    assert rms == pytest.approx(expected, rel=1e-3)


def test_noise_density_is_interpolated_on_log_axes():
    print("checking a density falling as 1/sqrt(f) against e0 sqrt(f0 ln(1e4))")
    spectrum = model.input_noise(typical(noise_en_v_rthz=[1e-7, 1e-9]))
    rms = model.rms_noise(spectrum, control.tf([1.0], [1.0]))
    assert rms == pytest.approx(1e-7 * math.sqrt(1e5 * math.log(1e4)), rel=1e-3)


def test_noise_terms_add_in_quadrature():
    print("checking the hold term against sqrt(kT/1 pF) and the total as the root sum of squares")
    terms = model.noise(typical(), 0, 8e-12)
    print(f"  amplify {1e6 * terms.amplify_v:.1f} uV, reset {1e6 * terms.reset_v:.1f} uV, "
          f"hold {1e6 * terms.hold_v:.1f} uV")
    assert terms.hold_v == pytest.approx(math.sqrt(Boltzmann * 300.15 / 1e-12), rel=1e-9, abs=0.0)
    assert terms.total_v == pytest.approx(math.hypot(terms.amplify_v, terms.reset_v, terms.hold_v))
    assert terms.amplify_v > 0.0 and terms.reset_v > 0.0


def test_noise_terms_by_quadrature():
    print("checking the amplify and reset terms at 8 pF against the node equations integrated by quad")
    params = typical()
    terms = model.noise(params, 0, 8e-12)

    # Amplify phase: input noise through A/(1 + beta A)
    amplify_gain = node_equations(model.amplify_network(params, 0, 8e-12))
    beta = 1.0 / (1.0 + 8.0 + 0.5 + 1.25)
    amplify = noise_by_quadrature(2e-8, control.feedback(amplify_gain, beta))

    # Reset phase: follower loaded by Cx, pad and chip side of sens, times Cs/Cf
    follower = types.SimpleNamespace(gmd=1.05e-4, gmo=6.0e-4, r1=1 / 1.2e-7, r2=1 / 1.0e-6,
                                     c1=0.16e-12, c2=(0.25 + 8.0 + 0.5 + 1.25) * 1e-12, cc=5.0e-12,
                                     mirror_pole=2 * math.pi * 1e12, bank_r=0.0, hold_r=1.0, hold_c=0.0)
    reset_gain = node_equations(follower)
    reset = noise_by_quadrature(2e-8, control.feedback(reset_gain, 1.0)) * (8.0 + 0.5 + 1.25) / 1.0

    print(f"  amplify {1e6 * terms.amplify_v:.1f} uV against {1e6 * amplify:.1f} uV, "
          f"reset {1e6 * terms.reset_v:.1f} uV against {1e6 * reset:.1f} uV")
    assert terms.amplify_v == pytest.approx(amplify, rel=2e-3)
    assert terms.reset_v == pytest.approx(reset, rel=2e-3)


@pytest.mark.parametrize("changes, message", [
    ({"noise_freq_hz": [2e5, 1e9]}, "does not cover"),
    ({"noise_freq_hz": [1e9, 1e5]}, "does not rise"),
    ({"noise_en_v_rthz": [2e-8, 2e-8, 2e-8]}, "differ in length"),
    ({"noise_en_v_rthz": [2e-8, math.nan]}, "noise_en_v_rthz"),
    ({"noise_freq_hz": "1e5 1e9"}, "noise_freq_hz"),
])
def test_noise_refuses_a_bad_spectrum(changes, message):
    print(f"checking that the noise spectrum {changes} is refused")
    with pytest.raises(ValueError, match=message):
        model.noise(typical(**changes), 0, 4e-12)


# Code choice

@pytest.mark.parametrize("q, passes", [(0.514, False), (0.516, True), (0.685, True), (0.687, False)])
def test_rule_at_the_q_window_edges(q, passes):
    print(f"checking that Q = {q} {'qualifies' if passes else 'does not qualify'}")
    row = {"code": 0, "q": q, "settle_us": 0.3, "sensitivity": 0.01}
    assert trim.qualifies(row) is passes


@pytest.mark.parametrize("moved, passes", [(0.049, True), (0.051, False)])
def test_rule_at_the_sensitivity_edge(moved, passes):
    print(f"checking that a settling move of {100 * moved:.1f} % "
          f"{'qualifies' if passes else 'does not qualify'}")
    row = {"code": 0, "q": 0.6, "settle_us": 0.3, "sensitivity": moved}
    assert trim.qualifies(row) is passes


def test_fastest_qualifying_code_wins_in_both_orders():
    print("checking that the fastest qualifying code wins, rows given in both orders")
    rows = [{"code": 0, "q": 0.70, "settle_us": 0.20, "sensitivity": 0.01},
            {"code": 1, "q": 0.60, "settle_us": 0.35, "sensitivity": 0.01},
            {"code": 2, "q": 0.55, "settle_us": 0.30, "sensitivity": 0.02},
            {"code": 3, "q": 0.52, "settle_us": 0.25, "sensitivity": 0.06}]
    assert model.choose_code(rows)["code"] == 2
    assert model.choose_code(rows[::-1])["code"] == 2


def test_choice_for_one_picofarad():
    print("checking the choice at 1 pF against the trim's rule on the model's own rows")
    pick, rows, rule = model.choose(typical(), 1e-12)
    assert rule == "trim"
    for row in rows:
        q = "none" if row["q"] is None else f"{row['q']:.3f}"
        print(f"  code {row['code']}: Q_pm {q}, Q_pair {row['q_pair']:.3f}, "
              f"settling {row['settle_us']:.4f} us, move {100 * row['sensitivity']:.2f} %")
    assert [row["code"] for row in rows] == list(range(8))
    assert pick is trim.choose_code(rows)
    assert trim.qualifies(pick)
    assert pick["code"] == 1

    # Repeat the pick's settling with Cc stepped in the parameters themselves
    settle = {}
    for scale in (1.0, 1.0 + trim.CC_STEP, 1.0 - trim.CC_STEP):
        stepped = typical(cc_f=[scale * value * 1e-12 for value in CC_PF])
        settle[scale] = max(model.settling_times(stepped, 1e-12, [(1, 0.0, 1.0), (1, model.VSTEP, 1.0)]))
    assert pick["settle_us"] == pytest.approx(1e6 * settle[1.0], rel=1e-5)
    assert pick["sensitivity"] == pytest.approx(trim.sensitivity(*settle.values()), rel=1e-3)


def test_choice_fails_when_no_code_qualifies():
    print("checking that the choice fails when every code's Q is far below the window")
    with pytest.raises(trim.TrimError, match="no code"):
        model.choose(typical(cc_f=[20e-12] * 8), 1e-12)


def test_window_code_nearest_the_middle_in_both_orders():
    print("checking that a sensor no code serves by the trim's rule takes the Q nearest 0.6035")
    rows = [{"code": 0, "q": 0.706, "settle_us": 0.30, "sensitivity": 0.13},
            {"code": 1, "q": 0.572, "settle_us": 0.24, "sensitivity": 0.24},
            {"code": 2, "q": 0.484, "settle_us": 0.44, "sensitivity": 0.07}]
    with pytest.raises(trim.TrimError):
        trim.choose_code(rows)
    assert model.window_code(rows)["code"] == 1
    assert model.window_code(rows[::-1])["code"] == 1


@pytest.mark.parametrize("q, inside", [(0.499, False), (0.501, True), (0.706, True), (0.708, False)])
def test_window_code_at_the_window_edges(q, inside):
    print(f"checking that Q = {q} is {'inside' if inside else 'outside'} the window of the fallback")
    rows = [{"code": 3, "q": q, "settle_us": 0.3, "sensitivity": 0.2}]
    if inside:
        assert model.window_code(rows)["code"] == 3
    else:
        with pytest.raises(trim.TrimError, match="no code has Q in 0.5 to 0.707"):
            model.window_code(rows)


# Refused inputs

@pytest.mark.parametrize("name, value", [("gmd_s", None), ("cc_f", math.nan), ("cl_f", -1.25e-12),
                                         ("g1_s", "garbled"), ("exc_delay_s", math.inf)])
def test_bad_parameter_is_named(name, value):
    params = typical()
    if value is None:
        print(f"checking that a missing {name} is named")
        delattr(params, name)
    else:
        print(f"checking that {name} = {value!r} is named")
        setattr(params, name, [value] * 8 if isinstance(getattr(params, name), list) else value)
    with pytest.raises(ValueError, match=name):
        model.predict(params, 3, 4e-12)


@pytest.mark.parametrize("changes, message", [
    ({"hold_r_ohm": [2500.0] * 4 + [0.0] + [2500.0] * 4}, "hold_r_ohm has a value that is not positive"),
    ({"hold_level_v": HOLD_LEVELS[::-1]}, "hold_level_v does not rise"),
    ({"hold_c_f": 1.25e-12}, "hold_c_f .* is not below cl_f"),
    ({"hold_c_f": math.nan}, "hold_c_f is not finite"),
    ({"buffer_slew_down_v_s": 0.0}, "buffer_slew_down_v_s is not positive"),
    ({"buffer_slew_up_v_s": "fast"}, "buffer_slew_up_v_s is not a number"),
    ({"stage_i_a": [-6.0e-4 * abs(x + 0.2) for x in STAGE_V]}, "stage_i_a does not run one way"),
])
def test_bad_hold_or_buffer_parameter_is_named(changes, message):
    print(f"checking that a bad {', '.join(changes)} is refused with {message!r}")
    with pytest.raises(ValueError, match=message):
        model.predict(typical(**changes), 3, 4e-12)


def test_short_code_list_is_named():
    print("checking that a list of seven gmo_s values is named")
    with pytest.raises(ValueError, match="gmo_s"):
        model.predict(typical(gmo_s=[6.0e-4] * 7), 0, 4e-12)


@pytest.mark.parametrize("cx", [0.9e-12, 8.1e-12])
def test_sensor_outside_range_is_refused(cx):
    print(f"checking that a {cx * 1e12:.1f} pF sensor is refused")
    with pytest.raises(ValueError, match="1 to 8 pF"):
        model.predict(typical(), 0, cx)
    with pytest.raises(ValueError, match="1 to 8 pF"):
        model.choose(typical(), cx)


@pytest.mark.parametrize("pad", [-1e-15, 0.51e-12, math.nan, math.inf, "0.5p", None, True])
def test_bad_pad_is_refused(pad):
    print(f"checking that a pad of {pad!r} is refused")
    with pytest.raises(ValueError, match="pad capacitance"):
        model.amplify_network(typical(), 1, 1e-12, pad=pad)


def test_pad_lowers_the_feedback_factor():
    print("checking beta with no pad and with 0.5 pF against Cf over the summing-node total")
    for pad in (0.0, 0.5e-12):
        net = model.amplify_network(typical(), 1, 2e-12, pad=pad)
        assert net.beta == pytest.approx(1.0 / (1.0 + 1.25 + 2.0 + pad * 1e12), rel=1e-12)


def test_excitation_levels():
    print("checking vexl for nul low at 4 pF, nul high at 1.5 and 3 pF, and nul high at 1.2 pF refused")
    assert model.vexl_for_step(4e-12) == pytest.approx(1.75)
    assert model.vexl_for_step(1.5e-12, nul=True) == pytest.approx(0.0, abs=1e-9)
    assert model.vexl_for_step(3e-12, nul=True) == pytest.approx(1.5)
    with pytest.raises(ValueError, match="at least 1.5 pF"):
        model.vexl_for_step(1.2e-12, nul=True)
