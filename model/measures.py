"""rimsar model measurements"""

import numpy as np

from .converter import CODES, FULL_SCALE_V


def is_prime(number):
    if number < 2:
        return False
    divisor = 2
    while divisor * divisor <= number:
        if number % divisor == 0:
            return False
        divisor += 1
    return True


def sine_amplitude_v(level_dbfs, full_scale_v=FULL_SCALE_V):
    """Differential amplitude level_dbfs below a full-scale sine."""
    return full_scale_v / 2 * 10 ** (level_dbfs / 20)


def check_coherent(samples, cycles):
    if not is_prime(cycles) or not 0 < cycles < samples / 2:
        raise ValueError(f"{cycles} cycles in {samples} samples is not coherent: use a prime below half")


def coherent_sine(samples, cycles, level_dbfs, full_scale_v=FULL_SCALE_V, phase=0.0):
    """A sine of a prime number of cycles in the record, level_dbfs below full scale."""
    check_coherent(samples, cycles)
    index = np.arange(samples)
    return sine_amplitude_v(level_dbfs, full_scale_v) * np.sin(2 * np.pi * cycles * index / samples + phase)


def prime_below(limit):
    """The largest prime at or below limit."""
    for number in range(int(limit), 1, -1):
        if is_prime(number):
            return number
    raise ValueError(f"no prime at or below {limit}")


def spectrum_dbfs(codes):
    """Single-sided power of each bin from DC to half the rate, in dB below a full-scale sine."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8:
        raise ValueError("a spectrum needs a record of at least 8 codes")
    samples = codes.size
    power = single_sided_power(codes)
    full_scale = (CODES / 2) ** 2 / 2
    with np.errstate(divide="ignore"):
        return np.arange(samples // 2 + 1) / samples, 10 * np.log10(power / full_scale)


def single_sided_power(codes):
    """Mean-square power of each bin from DC to half the rate; they add up to the record's."""
    samples = codes.size
    transform = np.fft.rfft(codes) / samples
    power = np.abs(transform) ** 2
    power[1:] *= 2
    if samples % 2 == 0:
        power[-1] /= 2
    return power


def sndr_db(codes, cycles):
    """Signal over everything but DC, where the signal is the bin of the input's cycles."""
    power = single_sided_power(np.asarray(codes, dtype=float))
    if not 0 < cycles < power.size - 1:
        raise ValueError(f"signal bin {cycles} outside the spectrum")
    signal = power[cycles]
    noise = power[1:].sum() - signal
    if noise <= 0:
        raise ValueError("no noise or distortion in the record")
    return 10 * np.log10(signal / noise)


def noise_power_lsb2(codes, cycles):
    """Power of everything but DC and the signal bin, in LSB squared."""
    power = single_sided_power(np.asarray(codes, dtype=float))
    return float(power[1:].sum() - power[cycles])


def harmonic_bins(cycles, samples, count=9):
    """Bins of harmonics 2 .. count + 1, folded into the first Nyquist zone."""
    bins = []
    for order in range(2, count + 2):
        folded = (order * cycles) % samples
        bins.append(min(folded, samples - folded))
    return bins


def sfdr_db(codes, cycles):
    """Signal over the largest other bin, DC left out."""
    power = single_sided_power(np.asarray(codes, dtype=float))
    others = np.delete(power[1:], cycles - 1)
    return 10 * np.log10(power[cycles] / others.max())


def thd_db(codes, cycles, count=9):
    """Harmonics 2 .. count + 1 over the signal."""
    codes = np.asarray(codes, dtype=float)
    power = single_sided_power(codes)
    harmonics = sum(power[bin_] for bin_ in harmonic_bins(cycles, codes.size, count))
    return 10 * np.log10(harmonics / power[cycles])


def enob_bits(sndr):
    return (sndr - 1.76) / 6.02


def code_density(codes, low_code=1, high_code=CODES - 2):
    """DNL of codes low .. high from a histogram of a uniform ramp, and INL at the transitions
    from low to high + 1, in LSB of the mean code width."""
    counts = np.bincount(np.asarray(codes), minlength=CODES)[low_code:high_code + 1].astype(float)
    if counts.sum() == 0:
        raise ValueError("no codes inside the range")
    dnl = counts / counts.mean() - 1.0
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    return dnl, inl
