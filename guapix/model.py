"""Comparator noise and error model."""

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.integrate import quad, solve_ivp

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# integration band of the noise bench
LOW_HZ = 500.0

WINDOW_CODES = 128


class ModelError(ValueError):
    """An input the model cannot use."""


@dataclass
class Inputs:
    """One corner's inputs, in SI units."""

    temperature_c: float
    vdd_v: float
    ramp_v_s: float
    tail_a: float
    kappa_n: float
    kappa_p: float
    gamma_n: float
    gamma_p: float
    flicker_n_v2: float
    flicker_p_v2: float
    flicker_n_exponent: float
    flicker_p_exponent: float
    mirror_c_f: float
    out1_g_s: float
    out1_c_f: float
    couple_c_f: float
    second_a: float
    kappa_second: float
    sink_a: float
    out2_g_s: float
    c_bl_f: float
    c_other_f: float
    out1_rest_v: float
    out1_trip_v: float
    out2_rest_v: float
    ramp_start_v: float
    fd_c_f: float
    fd_leak_a: float
    hold_s: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ModelError(f"{field.name} is {value!r}, not a number")
            if not math.isfinite(value):
                raise ModelError(f"{field.name} is {value!r}")
        for name in POSITIVE:
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)!r}")
        if not 0 < self.kappa_n <= 1 or not 0 < self.kappa_p <= 1 or not 0 < self.kappa_second <= 1:
            raise ModelError("a slope factor kappa must lie between 0 and 1")
        if not self.out2_rest_v < self.vdd_v / 2 < self.vdd_v:
            raise ModelError("OUT2 must rest below VDD/2")
        if self.out1_rest_v <= self.out1_trip_v:
            raise ModelError("OUT1 must rest above its trip level")

    @property
    def c_load_f(self):
        """C_o of the second stage: C_BL, and the bank's input, the wiring and the stage's devices."""
        return self.c_bl_f + self.c_other_f


POSITIVE = ["vdd_v", "ramp_v_s", "tail_a", "gamma_n", "gamma_p", "flicker_n_exponent",
            "flicker_p_exponent", "mirror_c_f", "out1_g_s", "out1_c_f", "second_a", "sink_a",
            "out2_g_s", "c_bl_f", "ramp_start_v", "fd_c_f", "hold_s"]
NON_NEGATIVE = ["flicker_n_v2", "flicker_p_v2", "couple_c_f", "c_other_f"]


def build(values):
    """Return Inputs from a mapping of names to numbers, failing on a missing or bad one."""
    names = [field.name for field in fields(Inputs)]
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"missing input {', '.join(missing)}")
    converted = {}
    for name in names:
        try:
            converted[name] = float(values[name])
        except (TypeError, ValueError):
            raise ModelError(f"{name} is {values[name]!r}, not a number") from None
    inputs = Inputs(**converted)
    for name in NON_NEGATIVE:
        if getattr(inputs, name) < 0:
            raise ModelError(f"{name} must not be negative")
    return inputs


# Equation and section numbers refer to M. Sakakibara et al., "Noise Analysis of
# Pixel-Parallel ADC", Section III.

def thermal_voltage(inputs):
    return BOLTZMANN * (inputs.temperature_c + KELVIN) / CHARGE


def pair_gm(inputs):
    """g_mn of one pair device at half the tail, Eq. 4 of the paper's Section III-B."""
    return inputs.kappa_n * inputs.tail_a / 2 / thermal_voltage(inputs)


def mirror_gm(inputs):
    return inputs.kappa_p * inputs.tail_a / 2 / thermal_voltage(inputs)


def second_gm(inputs):
    return inputs.kappa_second * inputs.second_a / thermal_voltage(inputs)


def first_stage_white(inputs):
    """Input density of the pair and the mirror in V^2/Hz, Eq. 8 of Section III-D.

    The noise factors are the devices' own, from their white drain noise at the
    trip bias. Subthreshold theory gives 1/(2 kappa), but the kit's PMOS shows
    about 1.2 against 0.71, and with 1/(2 kappa) the noise read 10.6 to 12.2 %
    low at the five corners.
    """
    kt = BOLTZMANN * (inputs.temperature_c + KELVIN)
    gmn, gmp = pair_gm(inputs), mirror_gm(inputs)
    return 4 * kt * 2 * inputs.gamma_n / gmn * (1 + inputs.gamma_p * gmp / (inputs.gamma_n * gmn))


def first_stage_flicker(inputs, frequency):
    """Input density of the pair's and the mirror's flicker noise in V^2/Hz.

    Eq. 10 leaves flicker noise out (Section V). Here each device's
    gate-referred density comes from its own .noise at the trip bias, and the
    mirror's is referred to the input through g_mp/g_mn.
    """
    ratio = inputs.kappa_p / inputs.kappa_n
    pair = inputs.flicker_n_v2 / frequency ** inputs.flicker_n_exponent
    mirror = inputs.flicker_p_v2 * ratio ** 2 / frequency ** inputs.flicker_p_exponent
    return 2 * (pair + mirror)


def mirror_pole(inputs, frequency):
    return 1 / (1 + 1j * frequency * 2 * math.pi * inputs.mirror_c_f / mirror_gm(inputs))


def first_gm(inputs, frequency):
    """G_m of the mirror-loaded pair, falling to half above the mirror's pole."""
    return pair_gm(inputs) * (1 + mirror_pole(inputs, frequency)) / 2


def second_stage_referral(inputs, frequency):
    """|v_in / i| for a current at OUT2, from the two-node small-signal model."""
    s = 2j * math.pi * frequency
    couple = s * inputs.couple_c_f
    admittance = np.array([[inputs.out1_g_s + s * inputs.out1_c_f + couple, -couple],
                           [second_gm(inputs) - couple, inputs.out2_g_s + s * inputs.c_load_f + couple]])
    from_input = np.linalg.solve(admittance, [first_gm(inputs, frequency), 0])[1]
    from_out2 = np.linalg.solve(admittance, [0, 1])[1]
    return abs(from_out2 / from_input)


def density(inputs, frequency):
    """Input-referred density in V^2/Hz at one frequency."""
    kt = BOLTZMANN * (inputs.temperature_c + KELVIN)
    gmn = pair_gm(inputs)

    # pair and mirror, Eq. 8, with the mirror's noise passing its pole
    pair = 4 * kt * 2 * inputs.gamma_n / gmn
    mirror = 4 * kt * 2 * inputs.gamma_p * mirror_gm(inputs) / gmn ** 2
    pole = abs(mirror_pole(inputs, frequency)) ** 2
    gain = abs(first_gm(inputs, frequency) / gmn) ** 2
    first = pair + mirror * (1 + pole) / 2 / gain + first_stage_flicker(inputs, frequency)

    # second stage, the PMOS and the sink at 2qI each, referred through the first
    current = 2 * CHARGE * (inputs.second_a + inputs.sink_a)
    return first + current * second_stage_referral(inputs, frequency) ** 2


def band_top(t_d):
    """1/(4 tau) with tau = t_d/2, the bench's upper limit."""
    return 1 / (2 * t_d)


def noise_after_cds(inputs, t_d):
    """Input-referred rms noise after CDS in volts, the density integrated from 500 Hz to 1/(4 tau)."""
    if not t_d > 0:
        raise ModelError(f"t_d must be positive, not {t_d!r}")
    top = band_top(t_d)
    if top <= LOW_HZ:
        raise ModelError(f"t_d of {t_d!r} s puts the band top below {LOW_HZ} Hz")
    power, _ = quad(lambda f: density(inputs, f), LOW_HZ, top, limit=200,
                    points=[min(top, 10 * LOW_HZ)])
    # CDS doubles the power, Section III-E of the paper
    return math.sqrt(2 * power)


def single_stage_t_d(inputs):
    """tau of Eq. 6 of Section III-C for the first stage alone, OUT1 swinging to its trip level."""
    swing = inputs.out1_rest_v - inputs.out1_trip_v
    return math.sqrt(2 * inputs.out1_c_f * swing / (pair_gm(inputs) * inputs.ramp_v_s))


def t_d(inputs):
    """Delay from RAMP crossing the trip to OUT2 crossing VDD/2 in seconds.

    Eq. 5 of the paper's Section III-C carried to two stages: the pair
    (tanh of the input, G_m at the trip) charges OUT1 against its output
    conductance, the PMOS (exponential in OUT1) and the sink charge OUT2, and
    the two nodes share their coupling capacitance. Each node stops at its rest
    level, because that is where the ramp's start leaves it.
    """
    ut = thermal_voltage(inputs)
    ceiling = inputs.out1_rest_v - inputs.out1_trip_v
    floor = inputs.out2_rest_v - inputs.vdd_v / 2
    start = -inputs.ramp_start_v / inputs.ramp_v_s
    couple = inputs.couple_c_f
    matrix = np.array([[inputs.out1_c_f + couple, -couple], [-couple, inputs.c_load_f + couple]])
    inverse = np.linalg.inv(matrix)
    steer = inputs.kappa_n / (2 * ut)

    def slopes(time, state):
        out1, out2 = state
        ramp = -inputs.ramp_v_s * time
        first = inputs.tail_a * math.tanh(steer * ramp) - inputs.out1_g_s * out1
        drive = min(-inputs.kappa_second * out1 / ut, 40.0)
        second = inputs.second_a * (math.exp(drive) - 1) - inputs.out2_g_s * out2
        rates = inverse @ [first, second]
        # hold each node at its rest level
        if out1 >= ceiling and rates[0] > 0:
            rates[0] = 0.0
        if out2 <= floor and rates[1] < 0:
            rates[1] = 0.0
        return rates

    def crossed(time, state):
        return state[1]

    crossed.terminal = True
    crossed.direction = 1
    span = 20 * (single_stage_t_d(inputs) - start)
    done = solve_ivp(slopes, (start, start + span), [ceiling, floor], events=crossed,
                     max_step=span / 2000, rtol=1e-6, atol=1e-9)
    if not done.t_events[0].size:
        raise ModelError("OUT2 never reaches VDD/2 in the model")
    return float(done.t_events[0][0])


def cds_error_v(inputs, t_d_reset, t_d_signal):
    """CDS error of a t_d change between the reset and the signal trips, K_ramp * dt in volts."""
    return inputs.ramp_v_s * (t_d_signal - t_d_reset)


def droop_v(inputs, hold_s=None):
    """FD's droop over the hold between the rest samples and the signal window in volts."""
    hold = inputs.hold_s if hold_s is None else hold_s
    return inputs.fd_leak_a * hold / inputs.fd_c_f


def channel_gain(rest_c_f, trip_c_f, out1_c_f, out1_shift):
    """Step at the trips over the step at rest from FD's charge balance.

    rest_c_f and trip_c_f are FD's capacitance with the neighbours that follow
    it at rest (the tail) and at the trip (the tail and RAMP); OUT1 is held in
    both and enters through out1_c_f and its shift between the rest levels per
    volt of FD.
    """
    for name, value in (("rest_c_f", rest_c_f), ("trip_c_f", trip_c_f)):
        if not value > 0:
            raise ModelError(f"{name} must be positive, not {value!r}")
    return (rest_c_f - out1_c_f * out1_shift) / trip_c_f


def conversion_gain_uv(fd_c_f):
    if not fd_c_f > 0:
        raise ModelError(f"C_FD must be positive, not {fd_c_f!r}")
    return CHARGE / fd_c_f * 1e6


@dataclass
class Counting:
    """The bank's supply figures and the conversion's length."""

    edge_open_c: float
    edge_closed_c: float
    bank_idle_a: float
    period_s: float
    fixed_cycles: int


def frame_power(inputs, counting, reset_code, signal_first, signal_code):
    """Mean power of one conversion in watts with every count of both ramps.

    The signal ramp counts from its top, so the skipped codes before the window
    count with the signal bank open. The second stage is counted at its sink
    current for the whole conversion, an upper bound.
    """
    if not 0 <= reset_code < WINDOW_CODES or not 0 <= signal_code < WINDOW_CODES or signal_first < 0:
        raise ModelError("codes outside the windows")
    open_edges = reset_code + signal_first + signal_code
    closed_edges = 2 * WINDOW_CODES - reset_code - signal_code
    cycles = counting.fixed_cycles + signal_first
    length = cycles * counting.period_s
    static = inputs.vdd_v * (inputs.tail_a + inputs.sink_a + counting.bank_idle_a)
    counted = inputs.vdd_v * (open_edges * counting.edge_open_c + closed_edges * counting.edge_closed_c)
    return static + counted / length
