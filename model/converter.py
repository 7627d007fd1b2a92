"""rimsar converter model"""

from dataclasses import dataclass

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

SOURCES = ("capacitor_weights", "capacitor_mismatch", "comparator_offset", "comparator_noise",
           "ktc", "settling")


@dataclass
class Parameters:
    """Block-run figures at one corner, in SI units.

    caps_p and caps_n hold the capacitance from each bit's bottom plates to its side's top
    plate, keyed by bit, with the dummy unit on the bus under DUMMY. total_p and total_n
    are everything on each top plate, the arrays included.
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


def preamp_input_sigma_v(drop_v, c_p, gain):
    """sigma_in = sqrt(2 q dV_CM / C_P) / A_V, at the comparator inputs."""
    if gain <= 0:
        raise ValueError(f"pre-amplifier gain must be positive: {gain}")
    return float(np.sqrt(preamp_output_variance_eq14(drop_v, c_p)) / gain)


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
            self.noise_v = preamp_input_sigma_v(parameters.drop_v, parameters.c_p,
                                                parameters.gain) / self.attenuation
        self.ktc_v = 0.0
        if "ktc" in sources:
            self.ktc_v = ktc_sigma_v(parameters.temp_c, total_p, total_n) / self.attenuation

    def transitions_v(self):
        return transition_levels_v(self.steps)

    def convert(self, input_v):
        """Codes of a record of differential inputs, converted in order."""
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

        if self.ktc_v:
            sampled += self.ktc_rng.normal(0.0, self.ktc_v, sampled.shape)
        return sar_codes(sampled, self.steps, self.noise_v, self.offset_v, self.noise_rng)
