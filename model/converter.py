"""rimsar converter model"""

from dataclasses import dataclass
from typing import Optional

import numpy as np
from scipy import constants

BITS = 10
CODES = 1 << BITS
FULL_SCALE_V = 2.0
LSB_V = FULL_SCALE_V / CODES
REFERENCE_STEP_V = 0.5
MOVING_BITS = tuple(range(BITS - 1, 0, -1))
BIT_UNITS = {bit: 1 << (bit - 1) for bit in MOVING_BITS}
DUMMY = 0
RATE_HZ = 1e6
TRACK_STEP_S = 1e-9
REFERENCE_V = 1.0
COMMON_MODE_V = 0.5
NEWTON_ROUNDS = 30
NEWTON_TOLERANCE_V = 1e-7

SOURCES = ("capacitor_weights", "capacitor_mismatch", "comparator_offset", "comparator_noise",
           "ktc", "settling", "tracking")


@dataclass(frozen=True)
class InputPath:
    """One side of the input path at one corner, from block runs.

    tau_in_s is the lag from the source to the bottom plates' mean with the top plate held
    at vrefp, at each bottom-plate level of levels_v; top_a is the top switch's current
    from the top plate into vrefp at each deviation top_v of the top plate from vrefp;
    capacitance_f is the array's capacitance to the top plate.
    """

    levels_v: tuple
    tau_in_s: tuple
    top_v: tuple
    top_a: tuple
    capacitance_f: float

    def __post_init__(self):
        levels, taus = np.asarray(self.levels_v, float), np.asarray(self.tau_in_s, float)
        if levels.size < 2 or np.any(np.diff(levels) <= 0) or taus.shape != levels.shape:
            raise ValueError("input-side levels must rise, at least two, one lag each")
        if not np.all(np.isfinite(taus) & (taus > 0)):
            raise ValueError("input-side lags must be positive")
        deviation, current = np.asarray(self.top_v, float), np.asarray(self.top_a, float)
        spacing = np.diff(deviation)
        if deviation.size < 3 or current.shape != deviation.shape or np.any(spacing <= 0):
            raise ValueError("top-switch deviations must rise, at least three, one current each")
        if np.ptp(spacing) > 1e-6 * spacing.mean():
            raise ValueError("top-switch deviations must be evenly spaced")
        if not (np.all(np.isfinite(current)) and np.all(np.diff(current) > 0)):
            raise ValueError("the top switch's current must rise with the top plate")
        if not deviation[0] < 0 < deviation[-1]:
            raise ValueError("the top-switch sweep must hold vrefp inside")
        if not self.capacitance_f > 0:
            raise ValueError(f"array capacitance must be positive: {self.capacitance_f}")

        # keep the tables as arrays, with each segment's conductance
        object.__setattr__(self, "_levels", levels)
        object.__setattr__(self, "_taus", taus)
        object.__setattr__(self, "_deviation", deviation)
        object.__setattr__(self, "_current", current)
        object.__setattr__(self, "_conductance", np.diff(current) / spacing)
        object.__setattr__(self, "_spacing", float(spacing.mean()))

    def input_ohms(self, level):
        """R_in(x) = tau_in(x) / C, held beyond the table's ends."""
        return np.interp(level, self._levels, self._taus) / self.capacitance_f

    def top_current(self, deviation):
        """I_t(V_t) and dI_t/dV_t, linear between the swept points and beyond the ends."""
        position = (np.asarray(deviation) - self._deviation[0]) / self._spacing
        segment = np.clip(position.astype(np.int64), 0, self._conductance.size - 1)
        conductance = self._conductance[segment]
        return self._current[segment] + conductance * (deviation - self._deviation[segment]), conductance

    def shortest_tau(self):
        return float(self._taus.min())


@dataclass
class Parameters:
    """Block-run figures at one corner, in SI units.

    caps_p and caps_n hold the capacitance from each bit's bottom plates to its side's top
    plate, keyed by bit, with the dummy unit on the bus under DUMMY. total_p and total_n
    are everything on each top plate, the arrays included. path_p and path_n are the two
    sides of the input path, which the tracking follows where they are given.
    """

    caps_p: dict
    caps_n: dict
    total_p: float
    total_n: float
    drop_v: float
    c_p: float
    gain: float
    tau_s: float
    window_s: float
    temp_c: float
    offset_sigma_v: float = 0.0
    unit_sigma: float = 0.0
    noise_excess: float = 1.0
    path_p: Optional[InputPath] = None
    path_n: Optional[InputPath] = None

    def __post_init__(self):
        if (self.path_p is None) != (self.path_n is None):
            raise ValueError("the input path needs both sides or neither")


# comparator offset

def comparator_offset_v(sigma_v, rng):
    """V_os drawn once from N(0, sigma_os), at the comparator inputs."""
    if sigma_v < 0:
        raise ValueError(f"offset sigma must not be negative: {sigma_v}")
    return float(rng.normal(0.0, sigma_v)) if sigma_v else 0.0


# time-varying pre-amplifier noise
# Equation 14 in Section IV of "A 1.2V Dynamic Bias Latch-type Comparator in 65nm CMOS with
# 0.4mV input noise". Its appendix starts from the pair's noise current 4 q I_CM, the shot
# noise of both devices, so the variance is that of Di+ minus Di-, as is the gain.

def preamp_output_variance_eq14(drop_v, c_p):
    """E[v_out^2] = 2 q dV_CM / C_P, across Di+ and Di- (differential output)."""
    if drop_v <= 0 or c_p <= 0:
        raise ValueError(f"drop {drop_v} V and C_P {c_p} F must be positive")
    return 2 * constants.e * drop_v / c_p


def preamp_input_sigma_v(drop_v, c_p, gain, excess=1.0):
    """sigma_in = F sqrt(2 q dV_CM / C_P) / A_V, at the comparator inputs, where F is the
    excess of the comparator's noise over equation 14's."""
    if gain <= 0:
        raise ValueError(f"pre-amplifier gain must be positive: {gain}")
    if excess <= 0:
        raise ValueError(f"noise excess must be positive: {excess}")
    return float(excess * np.sqrt(preamp_output_variance_eq14(drop_v, c_p)) / gain)


# capacitor weights and their mismatch

def capacitor_mismatch(caps, sigma_unit, rng):
    """C_i = C_i0 (1 + sigma_u / sqrt(N_i) g_i), one draw for each bank of N_i units."""
    drawn = {}
    for bit in sorted(caps, reverse=True):
        units = BIT_UNITS.get(bit, 1)
        drawn[bit] = caps[bit] * (1.0 + sigma_unit / np.sqrt(units) * rng.standard_normal())
    return drawn


def attenuation(caps, total):
    """alpha = C_array / C_top, the share of a bottom-plate move that reaches the top plate."""
    return sum(caps.values()) / total


def bit_steps_v(caps_p, caps_n, total_p, total_n, reference_v=REFERENCE_STEP_V):
    """d_i = V_ref (C_p,i / C_top,p + C_n,i / C_top,n) / (alpha_p + alpha_n) * 2, input-referred.

    Bit i moves one side's plates up by V_ref and the other's down by V_ref, and the input
    reaches the top plates attenuated by the mean alpha, so dividing by it refers the move
    to the input. Bit 0 moves nothing.
    """
    mean_alpha = 0.5 * (attenuation(caps_p, total_p) + attenuation(caps_n, total_n))
    steps = np.zeros(BITS)
    for bit in MOVING_BITS:
        steps[bit] = reference_v * (caps_p[bit] / total_p + caps_n[bit] / total_n) / mean_alpha
    return steps


def binary_caps(caps):
    """C_i = N_i C_array / 512: the same array split in exact binary ratios."""
    unit = sum(caps.values()) / (sum(BIT_UNITS.values()) + 1)
    binary = {bit: units * unit for bit, units in BIT_UNITS.items()}
    binary[DUMMY] = unit
    return binary


def with_mismatch(caps, total, sigma_unit, rng):
    """Banks with their drawn mismatch, and the top plate's total that follows them."""
    drawn = capacitor_mismatch(caps, sigma_unit, rng)
    return drawn, total + sum(drawn.values()) - sum(caps.values())


def transition_levels_v(steps):
    """T(k) = sum over i > j of (2 b_i(k) - 1) d_i, for k = 1 .. 1023, where j is the
    highest bit in which k - 1 and k differ."""
    codes = np.arange(1, CODES)
    highest = np.floor(np.log2(codes ^ (codes - 1))).astype(int)
    levels = np.zeros(CODES - 1)
    for bit in MOVING_BITS:
        above = bit > highest
        sign = np.where((codes >> bit) & 1, 1.0, -1.0)
        levels += np.where(above, sign * steps[bit], 0.0)
    return levels


def dnl_inl_lsb(transitions):
    """DNL of codes 1 .. 1022 and INL at each transition, in LSB of the end-point line."""
    transitions = np.asarray(transitions, float)
    if transitions.size < 3 or not np.all(np.isfinite(transitions)):
        raise ValueError("need at least three finite transition levels")
    lsb = (transitions[-1] - transitions[0]) / (transitions.size - 1)
    if lsb <= 0:
        raise ValueError("transition levels do not rise")
    dnl = np.diff(transitions) / lsb - 1.0
    inl = (transitions - transitions[0]) / lsb - np.arange(transitions.size)
    return dnl, inl


# kT/C sampling noise

def ktc_sigma_v(temp_c, total_p, total_n):
    """sigma^2 = kT / C_top,p + kT / C_top,n, frozen on the top plates when top opens."""
    if total_p <= 0 or total_n <= 0:
        raise ValueError("top-plate capacitances must be positive")
    kt = constants.k * (temp_c + constants.zero_Celsius)
    return float(np.sqrt(kt / total_p + kt / total_n))


# input-path settling

def settling_error_v(start_v, input_v, tau_s, window_s):
    """e = (V_start - V_in) exp(-T_track / tau), left on the plates when top opens."""
    if tau_s <= 0 or window_s <= 0:
        raise ValueError(f"time constant {tau_s} s and window {window_s} s must be positive")
    return (np.asarray(start_v) - np.asarray(input_v)) * np.exp(-window_s / tau_s)


def runge_kutta(start_v, rate, window_s, step_s):
    """V(0) of dV/dt = rate(t, V) over -T_track <= t <= 0, from V(-T_track) = start_v, by
    fourth-order Runge-Kutta in equal steps of at most step_s."""
    if window_s <= 0 or step_s <= 0:
        raise ValueError(f"window {window_s} s and step {step_s} s must be positive")
    steps = int(np.ceil(window_s / step_s))
    step = window_s / steps
    value = np.array(start_v, dtype=float, copy=True)
    for index in range(steps):
        time = -window_s + index * step
        k1 = rate(time, value)
        k2 = rate(time + step / 2, value + step / 2 * k1)
        k3 = rate(time + step / 2, value + step / 2 * k2)
        k4 = rate(time + step, value + step * k3)
        value = value + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return value


def tracked_v(start_v, source, tau, window_s, step_s=TRACK_STEP_S):
    """V(0) of dV/dt = (v_in(t) - V) / tau(t) over -T_track <= t <= 0, from V(-T_track) =
    start_v, by fourth-order Runge-Kutta in steps of at most step_s.

    source(t) and tau(t) give v_in and tau of every sample at t from its sampling instant.
    """
    def rate(time, level):
        return (source(time) - level) / tau(time)

    return runge_kutta(start_v, rate, window_s, step_s)


def top_deviation_v(path, drop_v, across_v, guess_v):
    """V_t and I_t(V_t) such that I_t(V_t) R_in(v_b) + V_t = D, by Newton's method from
    guess_v, where D = v_src - V_ref - V is the drop along the whole side and
    v_b = V_ref + V_t + V is the bottom plates' level."""
    deviation = np.array(guess_v, dtype=float, copy=True)
    for _ in range(NEWTON_ROUNDS):
        current, conductance = path.top_current(deviation)
        ohms = path.input_ohms(REFERENCE_V + deviation + across_v)
        step = (current * ohms + deviation - drop_v) / (conductance * ohms + 1.0)
        deviation -= step
        if np.max(np.abs(step)) < NEWTON_TOLERANCE_V:
            return deviation, current - conductance * step
    raise ValueError(f"the top plate's deviation did not converge in {NEWTON_ROUNDS} rounds")


def tracked_side_v(start_v, source, path, window_s, step_s=TRACK_STEP_S):
    """V(0) of one side over -T_track <= t <= 0, from V(-T_track) = start_v, where V is the
    voltage across the capacitors, by fourth-order Runge-Kutta in steps of at most step_s:

        C dV/dt = I_t(V_t)
        v_src(t) - V_ref - V = I_t(V_t) R_in(v_b) + V_t,   v_b = V_ref + V_t + V

    source(t) gives v_src of every sample at t from its sampling instant.
    """
    deviation = np.zeros(np.shape(start_v))

    def rate(time, across):
        nonlocal deviation
        deviation, current = top_deviation_v(path, source(time) - REFERENCE_V - across, across, deviation)
        return current / path.capacitance_f

    return runge_kutta(start_v, rate, window_s, step_s)


def dac_level_v(codes, steps):
    """V_DAC = sum over i >= 1 of (2 b_i - 1) d_i, where the bottom plates leave a conversion."""
    codes = np.asarray(codes)
    level = np.zeros(codes.shape)
    for bit in MOVING_BITS:
        level += np.where((codes >> bit) & 1, steps[bit], -steps[bit])
    return level


# quantization

def quantization_sigma_v(lsb_v=LSB_V):
    """sigma_q = LSB / sqrt(12), of an ideal converter."""
    return lsb_v / np.sqrt(12.0)


def sar_codes(input_v, steps, noise_sigma_v=0.0, offset_v=0.0, rng=None):
    """Binary search, MSB first: b_i = [V_in - V_DAC,i + V_os + v_n > 0], with v_n drawn
    for every decision; each decided bit i >= 1 then moves the DAC by d_i."""
    residue = np.array(input_v, dtype=float, copy=True)
    codes = np.zeros(residue.shape, dtype=np.int64)
    if noise_sigma_v and rng is None:
        raise ValueError("comparator noise needs a random generator")
    for bit in range(BITS - 1, -1, -1):
        noise = rng.normal(0.0, noise_sigma_v, residue.shape) if noise_sigma_v else 0.0
        decision = residue + offset_v + noise > 0
        codes |= decision.astype(np.int64) << bit
        if bit:
            residue -= np.where(decision, steps[bit], -steps[bit])
    return codes


class Converter:
    """The converter at one corner, with the error sources named in sources.

    Each source draws from its own stream of one seed, so switching a source off leaves
    the others' draws unchanged.
    """

    def __init__(self, parameters, seed=1, sources=SOURCES):
        unknown = set(sources) - set(SOURCES)
        if unknown:
            raise ValueError("unknown error sources: " + ", ".join(sorted(unknown)))
        self.parameters = parameters
        self.sources = tuple(sources)
        streams = np.random.SeedSequence(seed).spawn(4)
        mismatch, offset, self.ktc_rng, self.noise_rng = (np.random.default_rng(s) for s in streams)

        # take the block run's weights or exact binary ones, then draw the banks
        caps_p, total_p = dict(parameters.caps_p), parameters.total_p
        caps_n, total_n = dict(parameters.caps_n), parameters.total_n
        if "capacitor_weights" not in sources:
            caps_p, caps_n = binary_caps(caps_p), binary_caps(caps_n)
        if "capacitor_mismatch" in sources:
            caps_p, total_p = with_mismatch(caps_p, total_p, parameters.unit_sigma, mismatch)
            caps_n, total_n = with_mismatch(caps_n, total_n, parameters.unit_sigma, mismatch)
        self.caps_p, self.caps_n, self.total_p, self.total_n = caps_p, caps_n, total_p, total_n
        self.steps = bit_steps_v(caps_p, caps_n, total_p, total_n)
        self.attenuation = 0.5 * (attenuation(caps_p, total_p) + attenuation(caps_n, total_n))

        # refer the comparator and sampling terms to the input
        self.offset_v = 0.0
        if "comparator_offset" in sources:
            self.offset_v = comparator_offset_v(parameters.offset_sigma_v, offset) / self.attenuation
        self.noise_v = 0.0
        if "comparator_noise" in sources:
            self.noise_v = preamp_input_sigma_v(parameters.drop_v, parameters.c_p, parameters.gain,
                                                parameters.noise_excess) / self.attenuation
        self.ktc_v = 0.0
        if "ktc" in sources:
            self.ktc_v = ktc_sigma_v(parameters.temp_c, total_p, total_n) / self.attenuation

    def transitions_v(self):
        return transition_levels_v(self.steps)

    def convert(self, input_v):
        """Codes of a record of differential inputs, each held through its tracking window,
        converted in order."""
        input_v = np.asarray(input_v, dtype=float)
        sampled = input_v.copy()

        # Settle from where the previous conversion left the plates. The previous codes
        # come from a pass without the settling term, which can differ from the final
        # ones only where that term moves a code.
        if "settling" in self.sources:
            first = sar_codes(input_v, self.steps, 0.0, self.offset_v)
            start = dac_level_v(np.roll(first, 1), self.steps)
            sampled += settling_error_v(start, input_v, self.parameters.tau_s,
                                        self.parameters.window_s)
        return self.quantize(sampled)

    def convert_sine(self, samples, frequency_hz, amplitude_v, phase=0.0):
        """Codes of samples of A sin(2 pi f t + phase), taken at t = k / f_s, converted in order."""
        return self.quantize(self.sampled_sine(samples, frequency_hz, amplitude_v, phase))

    def sampled_sine(self, samples, frequency_hz, amplitude_v, phase=0.0, previous_codes=None):
        """V_s(k), the voltage across the capacitors when top opens for sample k of the
        differential input v(t) = A sin(2 pi f t + phase), sampled at t_k = k / f_s.

        With the input path, V_s(k) = V_p(t_k) - V_n(t_k), where each side follows its
        tracking equation (tracked_side_v) from its input v_cm +- v/2 through the window
        before t_k. Each side starts from the bottom-plate level v_cm +- V_DAC / 2 that the
        previous code left (previous_codes where given, else the codes of a pass without
        these terms) with settling, else from its input. Without the path, tracking is
        dV/dt = (v - V) / tau_s, and settling adds (V_DAC - v(t_k - T_track))
        exp(-T_track / tau_s). Without tracking, V_s(k) = v(t_k) plus that settling term.
        """
        omega = 2 * np.pi * frequency_hz
        angles = omega * np.arange(samples) / RATE_HZ + phase
        window = self.parameters.window_s

        def source(time):
            return amplitude_v * np.sin(omega * time + angles)

        # take the DAC level that the previous conversion left
        start = None
        if "settling" in self.sources:
            if previous_codes is None:
                previous_codes = np.roll(sar_codes(source(0.0), self.steps, 0.0, self.offset_v), 1)
            start = dac_level_v(np.asarray(previous_codes), self.steps)

        # track each side of the input path through the window
        parameters = self.parameters
        if "tracking" in self.sources and parameters.path_p is not None:
            sides = []
            for sign, path in ((+1.0, parameters.path_p), (-1.0, parameters.path_n)):
                def side(time, sign=sign):
                    return COMMON_MODE_V + sign * source(time) / 2
                level = side(-window) if start is None else COMMON_MODE_V + sign * start / 2
                step = min(TRACK_STEP_S, path.shortest_tau())
                sides.append(tracked_side_v(level - REFERENCE_V, side, path, window, step))
            return sides[0] - sides[1]

        # track a single time constant, then settle from the DAC level
        sampled = source(0.0)
        if "tracking" in self.sources:
            sampled = tracked_v(source(-window), source, lambda time: parameters.tau_s, window,
                                min(TRACK_STEP_S, parameters.tau_s / 4))
        if start is not None:
            sampled = sampled + settling_error_v(start, source(-window), parameters.tau_s, window)
        return sampled

    def quantize(self, sampled):
        """Codes of sampled voltages, with kT/C noise frozen on each."""
        if self.ktc_v:
            sampled = sampled + self.ktc_rng.normal(0.0, self.ktc_v, sampled.shape)
        return sar_codes(sampled, self.steps, self.noise_v, self.offset_v, self.noise_rng)
