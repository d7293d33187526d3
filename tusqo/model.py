"""Readout model and code choice."""

import math
from dataclasses import dataclass

import control
import numpy as np
from scipy.constants import Boltzmann, zero_Celsius
from scipy.integrate import simpson, solve_ivp
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from tusqo.trim import CC_STEP, CODES, Q_WINDOW, TrimError, choose_code, q_from_pm, sensitivity, window_code

CPAD = 0.5e-12
PAD_MAX = 0.5e-12
CHOLD = 1e-12
VSTEP = 1.0
VEXH = 2.0
CF_NOMINAL = 1e-12
CREF_NOMINAL = 1e-12
CX_MIN = 1e-12
CX_MAX = 8e-12
BAND = 1e-3
READ_TIME = 2.48e-6
MAX_STEP = 1e-9
SAMPLE = 0.25e-9
NOISE_LOW = 1e5
NOISE_HIGH = 1e9
NOISE_POINTS = 801
FAST_TAU = 0.2e-9
CURVE_POINTS = 2001
DIODE_FLOOR = 0.01


@dataclass(frozen=True)
class Network:
    """Small-signal values of the core and its feedback network in one phase."""
    gmd: float
    gmo: float
    r1: float
    r2: float
    c1: float
    c2: float
    cc: float
    beta: float
    mirror_pole: float
    bank_r: float
    cf: float
    cs: float
    cx: float
    rexc: float
    hold_r: float = 0.0
    hold_c: float = 0.0


@dataclass(frozen=True)
class Waveform:
    """Node voltages of one conversion from the excitation step on."""
    time: np.ndarray
    v1: np.ndarray
    vo: np.ndarray
    out: np.ndarray


@dataclass(frozen=True)
class Noise:
    """Output noise estimate in V rms."""
    amplify_v: float
    reset_v: float
    hold_v: float
    total_v: float


@dataclass(frozen=True)
class Prediction:
    """Model figures of one sensor on one code; settle_start_s has hold starts 0 and Vstep."""
    code: int
    cx_f: float
    beta: float
    pm_deg: float
    q_pm: float | None
    q_pair: float
    wn_rad_s: float
    gain_error: float
    settle_s: float
    settle_start_s: tuple
    noise_amplify_v: float
    noise_reset_v: float
    noise_hold_v: float
    noise_total_v: float


# Parameters

def parameter(params, name, code=None, positive=True, zero=False):
    """One parameter, or its entry at a code, as a finite number; zero passes where allowed."""
    if not hasattr(params, name):
        raise ValueError(f"parameter {name} is missing")
    value = getattr(params, name)
    if code is not None:
        if isinstance(value, (str, bytes)) or not hasattr(value, "__len__") or len(value) != len(CODES):
            raise ValueError(f"parameter {name} is not a list of {len(CODES)} values, one per code")
        value = value[code]
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"parameter {name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"parameter {name} is not finite: {value!r}")
    if positive and (value < 0.0 or (value == 0.0 and not zero)):
        raise ValueError(f"parameter {name} is not positive: {value!r}")
    return value


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in CODES:
        raise ValueError(f"code {code!r} is not a code 0 to 7")


def check_sensor(cx):
    if not CX_MIN <= cx <= CX_MAX:
        raise ValueError(f"sensor capacitance {cx!r} F is outside the range 1 to 8 pF")


def check_pad(pad):
    if isinstance(pad, bool) or not isinstance(pad, (int, float, np.floating)) or not math.isfinite(pad):
        raise ValueError(f"pad capacitance {pad!r} is not a number")
    if not 0.0 <= pad <= PAD_MAX * (1 + 1e-9):
        raise ValueError(f"pad capacitance {pad!r} F is outside the range 0 to 0.5 pF")


def number_list(params, name, least, words):
    """One list parameter as an array of finite numbers with at least `least` entries."""
    if not hasattr(params, name):
        raise ValueError(f"parameter {name} is missing")
    try:
        values = np.array(getattr(params, name), dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"parameter {name} is not a list of numbers")
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"parameter {name} is not a list of {words} or more values")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"parameter {name} has a value that is not finite")
    return values


def input_noise(params):
    """Input noise density of the core against frequency, rising."""
    spectrum = []
    for name in ("noise_freq_hz", "noise_en_v_rthz"):
        values = number_list(params, name, 2, "two")
        if np.any(values <= 0.0):
            raise ValueError(f"parameter {name} has a value that is not positive")
        spectrum.append(values)
    frequency, density = spectrum
    if frequency.size != density.size:
        raise ValueError("parameters noise_freq_hz and noise_en_v_rthz differ in length")
    if np.any(np.diff(frequency) <= 0.0):
        raise ValueError("parameter noise_freq_hz does not rise")

    # Refuse to extrapolate the density beyond its runs
    if frequency[0] > NOISE_LOW * (1 + 1e-9) or frequency[-1] < NOISE_HIGH * (1 - 1e-9):
        raise ValueError(f"parameter noise_freq_hz does not cover {NOISE_LOW:g} to {NOISE_HIGH:g} Hz")
    return frequency, density


def swept_table(params, x_name, y_name):
    """A swept table as two arrays, the voltages rising and spanning 0."""
    x, y = (number_list(params, name, 4, "four") for name in (x_name, y_name))
    if x.size != y.size:
        raise ValueError(f"parameters {x_name} and {y_name} differ in length")
    if np.any(np.diff(x) <= 0.0):
        raise ValueError(f"parameter {x_name} does not rise")
    if not x[0] < 0.0 < x[-1]:
        raise ValueError(f"parameter {x_name} does not span 0")
    return x, y


def large_signal(params, x_name, y_name):
    """Current against drive on a fine grid, scaled so that its slope at 0 is 1.

    The small-signal gain stays the AC figure of the port run, and the table adds only the curvature.
    A monotone cubic keeps the slope continuous through 0, where a kink would change the loop gain
    between the two signs of a small step, and keeps a current that flattens at full switching flat.
    """
    x, y = swept_table(params, x_name, y_name)
    curve = PchipInterpolator(x, y)
    slope = float(curve(0.0, 1))
    if slope == 0.0:
        raise ValueError(f"parameter {y_name} has no slope at 0")
    grid = np.linspace(x[0], x[-1], CURVE_POINTS)
    shape = (curve(grid) - float(curve(0.0))) / slope
    if np.any(np.diff(shape) < 0.0):
        raise ValueError(f"parameter {y_name} does not run one way over its sweep")
    return grid, shape


def hold_switch(params):
    """Hold capacitor and the switch resistance against vo's offset from vref."""
    levels, resistance = swept_table(params, "hold_level_v", "hold_r_ohm")
    if np.any(resistance <= 0.0):
        raise ValueError("parameter hold_r_ohm has a value that is not positive")
    return parameter(params, "hold_c_f"), levels, resistance


# Small-signal loop

def amplify_network(params, code, cx, cc_scale=1.0, pad=CPAD):
    """Core and feedback network in the amplify phase, with pad from sens to ground."""
    check_code(code)
    check_sensor(cx)
    check_pad(pad)
    cf = parameter(params, "cf_f")
    cs = pad + parameter(params, "csens_chip_f")
    beta = cf / (cf + cs + cx)
    hold_c, levels, resistance = hold_switch(params)
    cl = parameter(params, "cl_f")
    if hold_c >= cl:
        raise ValueError(f"parameter hold_c_f {hold_c!r} is not below cl_f {cl!r}")
    return Network(gmd=parameter(params, "gmd_s", code),
                   gmo=parameter(params, "gmo_s", code),
                   r1=1.0 / parameter(params, "g1_s", code),
                   r2=1.0 / parameter(params, "g2_s", code),
                   c1=parameter(params, "c1_f", code),
                   c2=parameter(params, "c2_f", code) + cl - hold_c + cf * (1.0 - beta),
                   cc=cc_scale * parameter(params, "cc_f", code),
                   beta=beta,
                   mirror_pole=2.0 * math.pi * parameter(params, "mirror_pole_hz", code),
                   bank_r=parameter(params, "bank_r_ohm", code, zero=True),
                   cf=cf, cs=cs, cx=cx,
                   rexc=parameter(params, "rexc_ohm", zero=True),
                   hold_r=float(np.interp(0.0, levels, resistance)), hold_c=hold_c)


def reset_network(params, cx, pad=CPAD):
    """Core as a follower in the reset phase, with vo joined to sens."""
    check_sensor(cx)
    check_pad(pad)
    return Network(gmd=parameter(params, "gmd_s", 0),
                   gmo=parameter(params, "gmo_s", 0),
                   r1=1.0 / parameter(params, "g1_s", 0),
                   r2=1.0 / parameter(params, "g2_s", 0),
                   c1=parameter(params, "c1_f", 0),
                   c2=parameter(params, "c2_f", 0) + cx + pad + parameter(params, "csens_chip_f"),
                   cc=parameter(params, "cc_reset_f"),
                   beta=1.0,
                   mirror_pole=2.0 * math.pi * parameter(params, "mirror_pole_hz", 0),
                   bank_r=0.0, cf=0.0, cs=0.0, cx=cx, rexc=0.0)


def open_loop(net):
    """Miller gain A(s) with its right-half-plane zero, the mirror doublet, the bank's switches and
    the hold capacitor behind its switch.

    With no switch resistance and the mirror pole far away this is the two-pole
    gmd·R1·gmo·R2·(1 − s·Cc/gmo)/(1 + s·a1 + s²·a2).
    """
    s = control.tf("s")
    g1, g2 = 1.0 / net.r1, 1.0 / net.r2
    first_stage = net.gmd * (1 + s / (2 * net.mirror_pole)) / (1 + s / net.mirror_pole)
    miller = s * net.cc / (1 + s * net.bank_r * net.cc)
    output = g2 + s * net.c2
    if net.hold_c > 0.0:
        output = output + s * net.hold_c / (1 + s * net.hold_r * net.hold_c)
    return (first_stage * (net.gmo - miller)
            / ((g1 + s * net.c1) * output + miller * (g1 + s * net.c1 + output + net.gmo)))


def feedback_factor(net):
    """β(s) of Cf over the sens node, the sensor reached through its driver's resistance."""
    if net.cf == 0.0:
        return control.tf([1.0], [1.0])
    s = control.tf("s")
    sensor = net.cx / (1 + s * net.rexc * net.cx)
    return net.cf / (net.cf + net.cs + sensor)


def loop_gain(net):
    return control.minreal(feedback_factor(net) * open_loop(net), verbose=False)


def phase_margin(loop):
    """Phase margin in degrees and its crossover in rad/s, at |T| = 1."""
    if not abs(loop.dcgain()) > 1.0:
        raise ValueError(f"loop gain {loop.dcgain():.4g} at DC does not exceed 1")

    # Span the corners, then extend until the gain falls below 1
    corners = np.abs(np.concatenate([loop.poles(), loop.zeros()]))
    corners = corners[corners > 0.0]
    low, high = math.log10(corners.min()) - 3.0, math.log10(corners.max()) + 3.0
    for _ in range(30):
        if abs(loop(1j * 10.0 ** high)) < 1.0:
            break
        high += 1.0
    else:
        raise ValueError("loop gain stays above 1 at every frequency")
    omega = np.logspace(low, high, int(100 * (high - low)) + 1)

    # Refine the first fall through 1
    below = int(np.flatnonzero(np.abs(loop(1j * omega)) < 1.0)[0])
    crossover = brentq(lambda w: math.log(abs(loop(1j * w))), omega[below - 1], omega[below],
                       xtol=1e-12 * omega[below], rtol=1e-12)

    # Fold the margin into (-180, 180]
    margin = 180.0 + math.degrees(np.angle(loop(1j * crossover)))
    if margin > 180.0:
        margin -= 360.0
    return margin, crossover


def closed_loop_pair(loop):
    """ωn and Q of the dominant closed-loop pair: the two roots of den(s) + num(s) nearest the origin."""
    num, den = loop.num[0][0], loop.den[0][0]
    roots = np.roots(np.polyadd(den, num))
    if roots.size < 2:
        raise ValueError(f"closed loop has {roots.size} roots, not a pair")
    p1, p2 = sorted(roots, key=abs)[:2]
    wn = math.sqrt(abs((p1 * p2).real))
    damping = float(-(p1 + p2).real)
    q = wn / damping if damping != 0.0 else math.inf
    return wn, q


def gain_error(loop):
    return float(1.0 / (1.0 + loop.dcgain()))


# Conversion transient

def buffer_section(params):
    """ωb and Qb of the T/H buffer loop from its margin and crossover."""
    margin = parameter(params, "buffer_pm_deg")
    if margin >= 90.0:
        raise ValueError(f"parameter buffer_pm_deg is not below 90: {margin!r}")
    wc = 2.0 * math.pi * parameter(params, "buffer_ugf_hz")
    p2 = wc * math.tan(math.radians(margin))
    k = wc * math.sqrt(1.0 + (wc / p2) ** 2)
    return math.sqrt(k * p2), math.sqrt(k / p2)


def buffer_rates(hold, inner, out, wb, qb, slew_down, slew_up):
    """Rates of the T/H buffer as a slew-limited integrator and its output pole.

    Unlimited, it is ωb²/(s² + s·ωb/Qb + ωb²) from the hold node to out. The limit sits on the
    integrator, as the first stage's tail current over the buffer's Cc does, so that it cannot
    wind up while out is still on its way.
    """
    integrator = np.clip(wb * qb * (hold - out), -slew_down, slew_up)
    return integrator, (wb / qb) * (inner - out)


def transient(derivatives, start, duration):
    """Integrate the node equations from 0 to duration on a fixed sample grid."""
    samples = int(round(duration / SAMPLE)) + 1
    result = solve_ivp(derivatives, (0.0, duration), start, method="RK45", max_step=MAX_STEP,
                       rtol=1e-6, atol=1e-9, t_eval=np.linspace(0.0, duration, samples))
    if not result.success:
        raise RuntimeError(f"transient failed: {result.message}")
    return result.t, result.y


def conversions(params, cx, cases, pad=CPAD):
    """Conversions of (code, hold_start, cc_scale) cases at c1, vo and out, from the reset state.

    Every case runs in one solver call, because the solver's own work per step outweighs the
    node equations by far.
    """
    nets = [amplify_network(params, code, cx, cc_scale, pad) for code, _, cc_scale in cases]
    count = len(cases)

    def column(name):
        return np.array([getattr(net, name) for net in nets])

    gmd, gmo, r1, r2, c1, cc = (column(name) for name in ("gmd", "gmo", "r1", "r2", "c1", "cc"))
    mirror_pole, bank_r = column("mirror_pole"), column("bank_r")
    islew_up = np.array([parameter(params, "islew_up_a", code) for code, _, _ in cases])
    islew_down = np.array([parameter(params, "islew_down_a", code) for code, _, _ in cases])
    tail = (islew_up + islew_down) / 2
    hold_start = np.array([start for _, start, _ in cases], dtype=float)
    cf = parameter(params, "cf_f")
    cs = pad + parameter(params, "csens_chip_f")
    rexc = parameter(params, "rexc_ohm", zero=True)
    hold_c, levels, resistance = hold_switch(params)
    cvo = np.array([parameter(params, "c2_f", code) for code, _, _ in cases]) + parameter(params, "cl_f") - hold_c
    wb, qb = buffer_section(params)
    slew_down = parameter(params, "buffer_slew_down_v_s")
    slew_up = parameter(params, "buffer_slew_up_v_s")
    pair_grid, pair_shape = large_signal(params, "pair_v", "pair_i_a")
    stage_grid, stage_shape = large_signal(params, "stage_v", "stage_i_a")

    # End where the bench reads the final value, counted from the falling clock
    duration = READ_TIME - parameter(params, "exc_delay_s")
    if duration <= 0.0:
        raise ValueError("parameter exc_delay_s is not shorter than the read time")

    # The bench steps the plate by the nominal Cf over Cx for a 1 V step
    excitation = VSTEP * CF_NOMINAL / cx

    # Keep a resistance or the mirror pole as a state only where its time constant matters
    branch = bank_r * cc >= FAST_TAU
    conductance = np.where(branch, 1.0 / np.where(branch, bank_r, 1.0), 0.0)
    plain = np.where(branch, 0.0, cc)
    delayed = 1.0 / mirror_pole >= FAST_TAU
    driven = rexc * cx >= FAST_TAU
    sensor_plain = 0.0 if driven else cx

    # Capacitance matrix of c1, vo and sens
    zero = np.zeros(count)
    matrix = np.array([[c1 + plain, -plain, zero],
                       [-plain, cvo + plain + cf, np.full(count, -cf)],
                       [zero, np.full(count, -cf), np.full(count, cf + cs + sensor_plain)]])
    inverse = np.linalg.inv(np.moveaxis(matrix, (0, 1), (1, 2)))

    # Step a directly driven sensor's charge onto sens at t = 0
    charge = np.stack([zero, zero, np.full(count, -sensor_plain * excitation)], axis=-1)
    jump = np.einsum("nij,nj->ni", inverse, charge)

    # Node equations with the pair and the stage on their swept curves, the pair clipped to its slew currents
    def derivatives(t, state):
        v1, vo, vs, sensor, capacitor, mirror, hold, inner, out = state.reshape(9, -1)
        pair = np.clip(gmd * np.interp(vs, pair_grid, pair_shape, left=-np.inf, right=np.inf),
                       -islew_down, islew_up)
        i1 = np.where(delayed, pair / 2 + mirror, pair)

        # Scale the mirror's pole with its diode's current
        # The diode carries half the tail and half the pair's imbalance, and its gm goes with the
        # square root of its current.
        diode = np.sqrt(np.maximum(1.0 + pair / tail, DIODE_FLOOR))

        stage = -gmo * np.interp(v1, stage_grid, stage_shape)
        miller = conductance * (v1 - vo - capacitor)
        drive = (-excitation - vs - sensor) / rexc if driven else zero
        switch = (vo - hold) / np.interp((vo + hold) / 2, levels, resistance)
        currents = np.stack([i1 - v1 / r1 - miller, stage - vo / r2 + miller - switch, drive], axis=-1)
        dv1, dvo, dvs = np.einsum("nij,nj->in", inverse, currents)
        dinner, dout = buffer_rates(hold, inner, out, wb, qb, slew_down, slew_up)
        return np.concatenate([dv1, dvo, dvs, drive / cx, miller / cc,
                               np.where(delayed, mirror_pole, 0.0) * diode * (pair / 2 - mirror),
                               switch / hold_c, dinner, dout])

    # Start from the reset state, with the hold capacitor and the buffer at the held result
    start = np.concatenate([jump[:, 0], jump[:, 1], jump[:, 2], zero, zero, zero,
                            hold_start, hold_start, hold_start])
    time, states = transient(derivatives, start, duration)
    v1, vo, _, _, _, _, _, _, out = states.reshape(9, count, -1)
    return [Waveform(time=time, v1=v1[n], vo=vo[n], out=out[n]) for n in range(count)]


def conversion(params, code, cx, hold_start, cc_scale=1.0, pad=CPAD):
    return conversions(params, cx, [(code, hold_start, cc_scale)], pad)[0]


def last_exit(time, value, final, band=BAND):
    """Last time the value is band or more away from final, interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value are not two lists of equal length of two or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value)) and math.isfinite(final)):
        raise ValueError("time, value or final value is not finite")
    if np.any(np.diff(time) <= 0.0):
        raise ValueError("time does not rise")

    # Find the last sample outside the band
    error = np.abs(value - final) - band
    outside = np.flatnonzero(error >= 0.0)
    if outside.size == 0:
        return float(time[0])
    i = int(outside[-1])
    if i == time.size - 1:
        return float(time[-1])

    # Interpolate the crossing into the band
    return float(time[i] + (time[i + 1] - time[i]) * error[i] / (error[i] - error[i + 1]))


def settling_times(params, cx, cases, pad=CPAD):
    """Settling from the falling clock to the last exit from the band, per case."""
    delay = parameter(params, "exc_delay_s")
    return [delay + last_exit(wave.time, wave.out, wave.out[-1])
            for wave in conversions(params, cx, cases, pad)]


# Noise

def rms_noise(spectrum, transfer):
    """Input noise shaped by a transfer function, integrated over the band on a log grid."""
    frequency, density = spectrum
    grid = np.logspace(math.log10(NOISE_LOW), math.log10(NOISE_HIGH), NOISE_POINTS)
    en = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    gain = np.abs(transfer(2j * math.pi * grid))
    return math.sqrt(simpson(en ** 2 * gain ** 2 * grid, x=np.log(grid)))


def noise(params, code, cx, pad=CPAD):
    spectrum = input_noise(params)

    # Amplify phase through the noise gain A/(1 + T)
    amplify_net = amplify_network(params, code, cx, pad=pad)
    amplify = rms_noise(spectrum, control.feedback(open_loop(amplify_net), feedback_factor(amplify_net)))

    # Sample the follower noise on sens at reset and scale by Cs/Cf
    cf = parameter(params, "cf_f")
    cs = cx + pad + parameter(params, "csens_chip_f")
    reset_loop = open_loop(reset_network(params, cx, pad))
    reset = rms_noise(spectrum, control.feedback(reset_loop, 1.0)) * cs / cf

    # Hold capacitor kT/C
    kelvin = parameter(params, "temp_c", positive=False) + zero_Celsius
    if kelvin <= 0.0:
        raise ValueError(f"parameter temp_c is below absolute zero: {kelvin - zero_Celsius!r}")
    hold = math.sqrt(Boltzmann * kelvin / CHOLD)

    return Noise(amplify_v=amplify, reset_v=reset, hold_v=hold,
                 total_v=math.sqrt(amplify ** 2 + reset ** 2 + hold ** 2))


# Excitation

def vexl_for_step(cx, nul=False):
    """Low excitation level for a 1 V step."""
    check_sensor(cx)
    if not nul:
        return VEXH - VSTEP * CF_NOMINAL / cx

    # Refuse a sensor that the reference cannot null within the supply
    message = f"nul high needs Cx of at least 1.5 pF for a 1 V step, not {cx * 1e12:.3g} pF"
    if cx <= CREF_NOMINAL:
        raise ValueError(message)
    level = VEXH - VSTEP * CF_NOMINAL / (cx - CREF_NOMINAL)
    if level < -1e-9:
        raise ValueError(message)
    return max(level, 0.0)


# Prediction and code choice

def q_or_none(margin):
    return q_from_pm(margin) if 0.0 < margin < 90.0 else None


def hold_start_settling(params, code, cx, pad=CPAD):
    """Settling of one code with the hold capacitor starting at the reset level and a full step away."""
    return tuple(settling_times(params, cx, [(code, 0.0, 1.0), (code, VSTEP, 1.0)], pad))


def predict(params, code, cx, pad=CPAD):
    net = amplify_network(params, code, cx, pad=pad)
    loop = loop_gain(net)
    margin, _ = phase_margin(loop)
    wn, q_pair = closed_loop_pair(loop)
    starts = hold_start_settling(params, code, cx, pad)
    terms = noise(params, code, cx, pad)
    return Prediction(code=code, cx_f=cx, beta=net.beta, pm_deg=margin, q_pm=q_or_none(margin),
                      q_pair=q_pair, wn_rad_s=wn, gain_error=gain_error(loop), settle_s=max(starts),
                      settle_start_s=starts, noise_amplify_v=terms.amplify_v,
                      noise_reset_v=terms.reset_v, noise_hold_v=terms.hold_v,
                      noise_total_v=terms.total_v)


def code_rows(params, cx, pad=CPAD):
    """Q, settling and its sensitivity to Cc for every code."""
    check_sensor(cx)
    check_pad(pad)
    scales = (1.0, 1.0 + CC_STEP, 1.0 - CC_STEP)
    cases = [(code, start, scale) for code in CODES for scale in scales for start in (0.0, VSTEP)]
    times = iter(settling_times(params, cx, cases, pad))

    # Take the worse hold start of each Cc step
    rows = []
    for code in CODES:
        nominal, plus, minus = (max(next(times), next(times)) for _ in scales)
        loop = loop_gain(amplify_network(params, code, cx, pad=pad))
        margin, _ = phase_margin(loop)
        wn, q_pair = closed_loop_pair(loop)
        rows.append({"code": code, "q": q_or_none(margin), "settle_us": nominal * 1e6,
                     "sensitivity": sensitivity(nominal, plus, minus), "pm_deg": margin,
                     "q_pair": q_pair, "wn": wn})
    return rows


def choose(params, cx, pad=CPAD):
    """The model's code for one sensor, every row, and the rule that chose it.

    The bank's binary steps leave some sensors between the table values with no code that
    passes the trim's rule. Those take the code nearest the middle of the Q window, and the
    rule is returned as "window" so that the caller can say so.
    """
    rows = code_rows(params, cx, pad)
    try:
        return choose_code(rows), rows, "trim"
    except TrimError:
        return window_code(rows), rows, "window"
