"""Converter model tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import converter as model  # noqa: E402
from model import measures  # noqa: E402

LSB = model.LSB_V
UNIT = 10e-15


def ideal_caps(unit=UNIT, msb_units=256):
    caps = {bit: model.BIT_UNITS[bit] * unit for bit in model.MOVING_BITS}
    caps[9] = msb_units * unit
    caps[model.DUMMY] = unit
    return caps


def parameters(parasitic=0.0, msb_units=256, **changes):
    caps = ideal_caps(msb_units=msb_units)
    total = sum(caps.values()) + parasitic
    values = dict(caps_p=caps, caps_n=dict(caps), total_p=total, total_n=total, drop_v=0.5,
                  c_p=20e-15, gain=10.0, tau_s=10e-9, window_s=218.75e-9, temp_c=27.0,
                  offset_sigma_v=0.0, unit_sigma=0.0)
    values.update(changes)
    return model.Parameters(**values)


def ideal_steps():
    steps = np.zeros(model.BITS)
    for bit in model.MOVING_BITS:
        steps[bit] = model.BIT_UNITS[bit] * LSB
    return steps


# comparator offset
def test_offset_is_one_draw_of_its_sigma():
    drawn = model.comparator_offset_v(2e-3, np.random.default_rng(5))
    assert drawn == pytest.approx(np.random.default_rng(5).normal(0.0, 2e-3))
    rng = np.random.default_rng(1)
    many = [model.comparator_offset_v(2e-3, rng) for _ in range(20000)]
    print(f"offset spread {np.std(many) * 1e3:.4f} mV for 2 mV")
    assert np.std(many) == pytest.approx(2e-3, rel=0.03)
    assert model.comparator_offset_v(0.0, rng) == 0.0
    with pytest.raises(ValueError):
        model.comparator_offset_v(-1e-3, rng)


# pre-amplifier noise
def test_equation_14_output_variance():
    variance = model.preamp_output_variance_eq14(0.5, 20e-15)
    assert variance == pytest.approx(2 * 1.602176634e-19 * 0.5 / 20e-15, rel=1e-9)
    assert np.sqrt(variance) == pytest.approx(2.8302e-3, rel=1e-4)


def test_preamp_noise_is_referred_by_the_gain():
    assert model.preamp_input_sigma_v(0.5, 20e-15, 10.0) == pytest.approx(0.28302e-3, rel=1e-4)
    assert model.preamp_input_sigma_v(1.0, 20e-15, 10.0) == pytest.approx(0.28302e-3 * np.sqrt(2), rel=1e-4)
    for bad in ((0.0, 20e-15, 10.0), (0.5, -1e-15, 10.0), (0.5, 20e-15, 0.0)):
        with pytest.raises(ValueError):
            model.preamp_input_sigma_v(*bad)


# kT/C
def test_ktc_of_two_one_picofarad_plates():
    assert model.ktc_sigma_v(27.0, 1e-12, 1e-12) == pytest.approx(91.04e-6, rel=1e-3)
    assert model.ktc_sigma_v(0.0, 1e-12, 1e-12) == pytest.approx(
        np.sqrt(2 * 1.380649e-23 * 273.15 / 1e-12), rel=1e-9)
    with pytest.raises(ValueError):
        model.ktc_sigma_v(27.0, 0.0, 1e-12)


# capacitor weights and mismatch
def test_mismatch_of_a_bank_falls_with_the_root_of_its_units():
    rng = np.random.default_rng(3)
    caps = ideal_caps()
    draws = [model.capacitor_mismatch(caps, 0.01, rng) for _ in range(4000)]
    for bit, units in ((9, 256), (4, 8), (1, 1), (model.DUMMY, 1)):
        relative = np.array([draw[bit] for draw in draws]) / caps[bit] - 1
        print(f"bit {bit}: spread {relative.std() * 100:.4f} % for {1 / np.sqrt(units):.4f} %")
        assert relative.std() == pytest.approx(0.01 / np.sqrt(units), rel=0.05)
        assert abs(relative.mean()) < 4 * 0.01 / np.sqrt(units) / np.sqrt(4000)


def test_mismatch_carries_into_the_top_plate_total():
    caps = ideal_caps()
    drawn, total = model.with_mismatch(caps, 6e-12, 0.01, np.random.default_rng(2))
    assert total - 6e-12 == pytest.approx(sum(drawn.values()) - sum(caps.values()))


def test_steps_are_binary_whatever_the_parasitic():
    for parasitic in (0.0, 1e-12):
        caps = ideal_caps()
        total = sum(caps.values()) + parasitic
        steps = model.bit_steps_v(caps, caps, total, total)
        assert steps[0] == 0.0
        assert steps[9] == pytest.approx(256 * LSB, rel=1e-12)
        assert steps[1] == pytest.approx(LSB, rel=1e-12)
    caps = ideal_caps()
    total = sum(caps.values())
    assert model.attenuation(caps, total + total) == pytest.approx(0.5)


def test_a_larger_p_side_msb_counts_in_its_own_sides_total():
    caps_p, caps_n = ideal_caps(), ideal_caps()
    caps_p[9] = 257 * UNIT
    total_p, total_n = sum(caps_p.values()), sum(caps_n.values())
    steps = model.bit_steps_v(caps_p, caps_n, total_p, total_n)
    print(f"MSB step {steps[9] / LSB:.4f} LSB, bit 8 {steps[8] / LSB:.4f} LSB")
    assert steps[9] / LSB == pytest.approx(256 * (257 / 513 + 256 / 512), rel=1e-12)
    assert steps[8] / LSB == pytest.approx(64 * (512 / 513 + 1), rel=1e-12)
    dnl, _ = model.dnl_inl_lsb(model.transition_levels_v(steps))
    assert dnl[510] > 0.2 and dnl[511] > 0.2


def test_ideal_transitions_sit_on_whole_lsbs():
    levels = model.transition_levels_v(ideal_steps())
    assert levels.size == 1023
    assert levels == pytest.approx((np.arange(1, 1024) - 512) * LSB, abs=1e-12)
    dnl, inl = model.dnl_inl_lsb(levels)
    assert np.abs(dnl).max() < 1e-9 and np.abs(inl).max() < 1e-9


def test_msb_one_lsb_short_loses_the_two_middle_codes():
    steps = ideal_steps()
    steps[9] -= LSB
    levels = model.transition_levels_v(steps)
    assert levels[510] == pytest.approx(0.0, abs=1e-12)  # T(511)
    assert levels[511] == pytest.approx(0.0, abs=1e-12)  # T(512)
    assert levels[512] == pytest.approx(0.0, abs=1e-12)  # T(513)
    dnl, inl = model.dnl_inl_lsb(levels)
    assert dnl[510] == pytest.approx(-1.0) and dnl[511] == pytest.approx(-1.0)
    assert np.argmin(inl) > 511 and np.argmax(inl) < 511
    assert np.abs(inl).max() == pytest.approx(1.0, abs=1e-9)


def test_msb_half_lsb_long_widens_codes_511_and_512():
    steps = ideal_steps()
    steps[9] += 0.5 * LSB
    dnl, _ = model.dnl_inl_lsb(model.transition_levels_v(steps))
    assert dnl[510] == pytest.approx(1.5 / (1023 / 1022) - 1, abs=1e-9)
    assert dnl[511] == pytest.approx(1.5 / (1023 / 1022) - 1, abs=1e-9)
    assert dnl[509] < 0 and dnl[512] < 0


def test_dnl_refuses_falling_or_short_transitions():
    with pytest.raises(ValueError):
        model.dnl_inl_lsb([1.0, 0.5, 0.0])
    with pytest.raises(ValueError):
        model.dnl_inl_lsb([0.0, 1.0])


# settling
def test_settling_error_keeps_the_sign_of_the_step():
    error = model.settling_error_v(1.0, 0.2, 10e-9, 50e-9)
    assert error == pytest.approx(0.8 * np.exp(-5), rel=1e-12)
    assert model.settling_error_v(0.2, 1.0, 10e-9, 50e-9) == pytest.approx(-error)
    with pytest.raises(ValueError):
        model.settling_error_v(1.0, 0.2, 0.0, 50e-9)


def test_dac_level_where_a_conversion_leaves_the_plates():
    levels = model.dac_level_v(np.array([0, 511, 512, 513, 1023]), ideal_steps())
    assert levels / LSB == pytest.approx([-511, -1, 1, 1, 511])


# quantization
def test_quantization_sigma():
    assert model.quantization_sigma_v() == pytest.approx(0.56382e-3, rel=1e-4)


def test_sar_finds_every_code_centre():
    centres = (np.arange(1024) - 511.5) * LSB
    codes = model.sar_codes(centres, ideal_steps())
    assert np.array_equal(codes, np.arange(1024))
    assert model.sar_codes(np.array([1e-7, -1e-7]), ideal_steps()).tolist() == [512, 511]


def test_sar_offset_adds_to_the_input():
    codes = model.sar_codes(np.array([-0.5 * LSB]), ideal_steps(), offset_v=0.6 * LSB)
    assert codes.tolist() == [512]
    codes = model.sar_codes(np.array([-0.5 * LSB]), ideal_steps(), offset_v=-0.6 * LSB)
    assert codes.tolist() == [510]


def test_sar_draws_noise_for_every_decision():
    # Code 511's centre is half an LSB from the MSB's threshold and from bit 0's, so with
    # noise of half an LSB each is crossed with P = 0.1587 and code 511 is kept with
    # P = 0.8413^2 = 0.708. One draw for the whole conversion would keep it with 0.683.
    samples = 200000
    inputs = np.full(samples, -0.5 * LSB)
    codes = model.sar_codes(inputs, ideal_steps(), 0.5 * LSB, rng=np.random.default_rng(7))
    shares = {code: np.mean(codes == code) for code in (510, 511, 512)}
    print("shares", {code: round(share, 4) for code, share in shares.items()})
    assert shares[512] == pytest.approx(0.1587, abs=0.004)
    assert shares[511] == pytest.approx(0.708, abs=0.004)
    assert shares[510] == pytest.approx(0.1335, abs=0.004)
    with pytest.raises(ValueError):
        model.sar_codes(inputs, ideal_steps(), 0.5 * LSB)


# whole converter
def test_ideal_converter_gives_the_quantization_sndr():
    sine = measures.coherent_sine(16384, 1637, -0.5)
    codes = model.Converter(parameters(), 1, ()).convert(sine)
    sndr = measures.sndr_db(codes, 1637)
    print(f"ideal SNDR {sndr:.3f} dB")
    assert sndr == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.15)


def test_comparator_noise_reaches_the_input_through_the_attenuation():
    plain = model.Converter(parameters(), 1, ("comparator_noise",))
    loaded = model.Converter(parameters(parasitic=sum(ideal_caps().values())), 1, ("comparator_noise",))
    assert loaded.attenuation == pytest.approx(0.5)
    assert plain.noise_v == pytest.approx(0.28302e-3, rel=1e-4)
    assert loaded.noise_v == pytest.approx(2 * 0.28302e-3, rel=1e-4)
    assert plain.ktc_v == 0.0 and plain.offset_v == 0.0


def test_noise_lowers_the_sndr_as_its_power_adds():
    # A quarter LSB rms of comparator noise on top of quantization (1/12 LSB^2) costs
    # 10 log10(1/12 / (1/16 + 1/12)) = -2.43 dB. Well above that the SAR, which draws the
    # noise for each decision, flips codes less often than input noise would.
    sine = measures.coherent_sine(16384, 1637, -0.5)
    gain = model.preamp_input_sigma_v(0.5, 20e-15, 1.0) / (0.25 * LSB)
    noisy = model.Converter(parameters(gain=gain), 1, ("comparator_noise",))
    assert noisy.noise_v == pytest.approx(0.25 * LSB, rel=1e-9)
    sndr = measures.sndr_db(noisy.convert(sine), 1637)
    expected = 6.02 * 10 + 1.76 - 0.5 + 10 * np.log10(1 / 12 / (1 / 16 + 1 / 12))
    print(f"SNDR {sndr:.2f} dB, expected {expected:.2f} dB")
    assert sndr == pytest.approx(expected, abs=0.15)


def test_settling_pulls_a_sample_toward_the_previous_code():
    # exp(-T / tau) = 0.5 leaves half of the step from the previous code's level.
    tau = 218.75e-9 / np.log(2)
    converter = model.Converter(parameters(tau_s=tau), 1, ("settling",))
    codes = converter.convert(np.array([0.5, -0.5]))
    start = model.dac_level_v(np.array([768]), converter.steps)[0]
    print("codes", codes.tolist())
    assert codes[0] == pytest.approx(512 + round((0.5 + (-0.5 - 0.5) / 2) / LSB), abs=1)
    assert codes[1] == pytest.approx(512 + (-0.5 + (start + 0.5) / 2) / LSB - 0.5, abs=1)
    assert codes[1] > 300


def test_sources_draw_from_their_own_streams():
    full = model.Converter(parameters(offset_sigma_v=2e-3, unit_sigma=0.01), 4)
    offset_only = model.Converter(parameters(offset_sigma_v=2e-3, unit_sigma=0.01), 4,
                                  ("comparator_offset",))
    mismatch_only = model.Converter(parameters(offset_sigma_v=2e-3, unit_sigma=0.01), 4,
                                    ("capacitor_mismatch",))
    assert full.offset_v * full.attenuation == pytest.approx(offset_only.offset_v * offset_only.attenuation)
    assert np.array_equal(full.steps, mismatch_only.steps)
    with pytest.raises(ValueError):
        model.Converter(parameters(), 1, ("cosmic_rays",))


# measurements
def test_coherent_sine_needs_a_prime_below_half():
    assert measures.is_prime(1637) and not measures.is_prime(1638)
    sine = measures.coherent_sine(1024, 31, -6.0206)
    assert np.max(np.abs(sine)) == pytest.approx(0.5, rel=1e-3)
    for cycles in (32, 600):
        with pytest.raises(ValueError):
            measures.coherent_sine(1024, cycles, -0.5)


def test_sndr_of_a_sine_with_white_noise():
    rng = np.random.default_rng(11)
    samples, cycles = 16384, 1637
    record = 1000 * np.sin(2 * np.pi * cycles * np.arange(samples) / samples) + 40
    record += rng.normal(0.0, 2.0, samples)
    sndr = measures.sndr_db(record, cycles)
    print(f"SNDR {sndr:.3f} dB")
    assert sndr == pytest.approx(10 * np.log10(1000 ** 2 / 2 / 4), abs=0.15)
    assert measures.noise_power_lsb2(record, cycles) == pytest.approx(4.0, rel=0.05)


def test_full_scale_sine_is_zero_dbfs():
    samples, cycles = 4096, 101
    record = 512 * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)
    frequency, power = measures.spectrum_dbfs(record)
    assert power[cycles] == pytest.approx(0.0, abs=1e-9)
    assert frequency[cycles] == pytest.approx(cycles / samples)
    assert power[cycles + 5] < -200


def test_harmonics_fold_and_are_measured():
    assert measures.harmonic_bins(1637, 16384, 5)[:5] == [3274, 4911, 6548, 8185, 6562]
    samples, cycles = 16384, 1637
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    record = 500 * np.sin(phase) + 0.5 * np.sin(3 * phase)
    assert measures.thd_db(record, cycles) == pytest.approx(-60.0, abs=0.01)
    assert measures.sfdr_db(record, cycles) == pytest.approx(60.0, abs=0.01)
    assert measures.enob_bits(61.96) == pytest.approx(10.0, abs=0.01)


def test_code_density_of_a_ramp():
    ramp = np.linspace(-1.001, 1.001, 1 << 20)
    codes = model.sar_codes(ramp, ideal_steps())
    dnl, inl = measures.code_density(codes)
    assert np.abs(dnl).max() < 0.02 and np.abs(inl).max() < 0.02
    steps = ideal_steps()
    steps[9] += 0.5 * LSB
    dnl, inl = measures.code_density(model.sar_codes(ramp, steps))
    print(f"codes 511 and 512: {dnl[510]:.3f} {dnl[511]:.3f} LSB")
    assert dnl[510] == pytest.approx(0.5, abs=0.03) and dnl[511] == pytest.approx(0.5, abs=0.03)
    assert inl.size == dnl.size + 1
    with pytest.raises(ValueError):
        measures.code_density(np.zeros(10, dtype=int))


def test_binary_weights_replace_a_short_msb_when_the_run_weights_are_off():
    short = parameters(msb_units=255)
    measured = model.Converter(short, 1, ("capacitor_weights",))
    binary = model.Converter(short, 1, ())
    assert measured.steps[9] / measured.steps[8] == pytest.approx(255 / 128)
    assert binary.steps[9] / binary.steps[8] == pytest.approx(2.0)
    assert binary.attenuation == pytest.approx(measured.attenuation)
    dnl, _ = model.dnl_inl_lsb(measured.transitions_v())
    assert np.abs(dnl).max() == pytest.approx(1.0, abs=0.01)


# tracking
def test_tracking_follows_the_closed_form_ramp_response():
    # From rest at the ramp's start, V(t) = v(t) - s tau (1 - exp(-t / tau)).
    slope, tau, window = 3e6, 15e-9, 218.75e-9
    source = lambda time: slope * (time + window)
    for start, expected in ((0.0, -slope * tau * (1 - np.exp(-window / tau))),
                            (0.1, -slope * tau * (1 - np.exp(-window / tau)) + 0.1 * np.exp(-window / tau))):
        value = model.tracked_v(np.array([start]), source, lambda time: tau, window)
        error = value[0] - source(0.0)
        print(f"ramp error {error * 1e3:.6f} mV for {expected * 1e3:.6f} mV")
        assert error == pytest.approx(expected, rel=1e-6)
    doubled = model.tracked_v(np.array([0.0]), source, lambda time: 2 * tau, window)[0] - source(0.0)
    assert doubled == pytest.approx(2 * expected, rel=0.01)


def test_tracking_follows_the_closed_form_sine_response():
    # V = A / sqrt(1 + (w tau)^2) sin(w t + theta - atan(w tau)) plus a start that decays.
    amplitude, omega, tau, window = 0.9, 2 * np.pi * 0.484e6, 10e-9, 218.75e-9
    theta = np.array([0.0, 1.0, 2.5, -2.0])
    source = lambda time: amplitude * np.sin(omega * time + theta)
    gain, lag = 1 / np.sqrt(1 + (omega * tau) ** 2), np.arctan(omega * tau)
    steady = lambda time: amplitude * gain * np.sin(omega * time + theta - lag)
    start = np.array([0.5, -0.5, 0.0, 0.2])
    expected = steady(0.0) + (start - steady(-window)) * np.exp(-window / tau)
    value = model.tracked_v(start, source, lambda time: tau, window)
    print("sine errors (LSB):", np.round((value - source(0.0)) / LSB, 3))
    assert value == pytest.approx(expected, abs=1e-9)
    droop = amplitude * (1 - gain)
    assert droop / LSB == pytest.approx(0.2129, abs=0.001)


def test_tracking_refuses_a_window_or_step_that_is_not_positive():
    with pytest.raises(ValueError):
        model.tracked_v(np.zeros(1), lambda time: 0.0, lambda time: 1e-9, 0.0)
    with pytest.raises(ValueError):
        model.tracked_v(np.zeros(1), lambda time: 0.0, lambda time: 1e-9, 1e-7, 0.0)


def test_sine_without_the_path_samples_the_input():
    converter = model.Converter(parameters(), 1, ())
    frequency = 1637 / 16384 * model.RATE_HZ
    amplitude = measures.sine_amplitude_v(-0.5)
    sampled = converter.sampled_sine(16384, frequency, amplitude)
    assert sampled == pytest.approx(measures.coherent_sine(16384, 1637, -0.5), abs=1e-9)
    # Samples that sit on a transition, such as the zero crossings, may round either way.
    codes = converter.convert_sine(16384, frequency, amplitude)
    reference = model.Converter(parameters(), 1, ()).convert(measures.coherent_sine(16384, 1637, -0.5))
    differ = codes != reference
    print(f"{np.count_nonzero(differ)} codes differ")
    assert np.count_nonzero(differ) <= 4 and np.abs(codes - reference).max() <= 1


def test_tracked_sine_lags_and_droops_as_an_rc():
    tau = 15e-9
    frequency = 31 / 64 * model.RATE_HZ
    omega = 2 * np.pi * frequency
    converter = model.Converter(parameters(tau_s=tau), 1, ("tracking",))
    sampled = converter.sampled_sine(64, frequency, 0.9)
    angles = omega * np.arange(64) / model.RATE_HZ
    expected = 0.9 / np.sqrt(1 + (omega * tau) ** 2) * np.sin(angles - np.arctan(omega * tau))
    print("lag at the zero crossing (LSB):", round((sampled[0] - 0.0) / LSB, 3))
    assert sampled == pytest.approx(expected, abs=1e-3 * LSB)
    assert sampled[0] < 0


def test_tracked_sine_settles_from_the_previous_code():
    # A window of two settling time constants leaves exp(-2) of the step from the previous
    # code's level to the input when smp closes; the tracking adds its own lag on top.
    frequency, amplitude = 31 / 64 * model.RATE_HZ, 0.5
    window = 218.75e-9
    codes = np.array([1023, 0, 512, 511])
    tracked = model.Converter(parameters(tau_s=window / 2), 1, ("tracking",))
    settled = model.Converter(parameters(tau_s=window / 2), 1, ("settling", "tracking"))
    difference = (settled.sampled_sine(4, frequency, amplitude, 0.0, codes)
                  - tracked.sampled_sine(4, frequency, amplitude))
    omega = 2 * np.pi * frequency
    at_close = amplitude * np.sin(omega * (np.arange(4) / model.RATE_HZ - window))
    start = model.dac_level_v(codes, settled.steps)
    assert difference == pytest.approx((start - at_close) * np.exp(-2), rel=1e-9)


# input path of each side
CAPACITANCE = 5e-12
TOP_GRID = np.linspace(-0.5, 0.5, 1001)


def linear_path(tau_in=1e-9, top_ohms=1800.0, capacitance=CAPACITANCE):
    return model.InputPath((0.0, 1.0), (tau_in, tau_in), tuple(TOP_GRID), tuple(TOP_GRID / top_ohms),
                           capacitance)


def bent_path(even_a_per_v2, tau_in=1e-9, top_ohms=2000.0):
    """A top switch of I_t = V_t / R_t + k V_t^2, which still rises over the grid."""
    current = TOP_GRID / top_ohms + even_a_per_v2 * TOP_GRID ** 2
    return model.InputPath((0.0, 1.0), (tau_in, tau_in), tuple(TOP_GRID), tuple(current), CAPACITANCE)


def test_side_follows_the_closed_form_rc_of_a_linear_path():
    # C dV/dt = I with v - V_ref - V = I (R_in + R_t) is an RC of tau = (R_in + R_t) C.
    amplitude, omega, window = 0.45, 2 * np.pi * 0.484e6, 218.75e-9
    theta = np.array([0.0, 1.0, 2.5, -2.0])
    source = lambda time: 0.5 + amplitude * np.sin(omega * time + theta)
    start = np.array([0.9, 0.1, 0.5, 0.3]) - model.REFERENCE_V
    for capacitance in (CAPACITANCE, 2 * CAPACITANCE):
        tau = (1e-9 / CAPACITANCE + 1800.0) * capacitance
        gain, lag = 1 / np.sqrt(1 + (omega * tau) ** 2), np.arctan(omega * tau)
        steady = lambda time: 0.5 + amplitude * gain * np.sin(omega * time + theta - lag) - model.REFERENCE_V
        expected = steady(0.0) + (start - steady(-window)) * np.exp(-window / tau)
        path = linear_path(1e-9 * capacitance / CAPACITANCE, capacitance=capacitance)
        value = model.tracked_side_v(start, source, path, window, 0.5e-9)
        print(f"C {capacitance * 1e12:.0f} pF, tau {tau * 1e9:.1f} ns: errors (uV)",
              np.round((value - expected) * 1e6, 4))
        assert value == pytest.approx(expected, abs=1e-8)


def test_top_deviation_solves_the_side_equation():
    path = bent_path(4e-4)
    drop = np.array([-0.3, -0.03, 0.0, 0.02, 0.4])
    across = np.full(drop.shape, -0.5)
    deviation, current = model.top_deviation_v(path, drop, across, np.zeros(drop.shape))
    ohms = path.input_ohms(model.REFERENCE_V + deviation + across)
    assert current * ohms + deviation == pytest.approx(drop, abs=1e-9)
    assert current == pytest.approx(path.top_current(deviation)[0], abs=1e-12)
    assert np.all(np.sign(current) == np.sign(drop))


def test_swapped_top_asymmetry_flips_each_sides_even_part_alone():
    # Mirroring V_t(I) to -V_t(-I) makes each side follow the other side's mirror image.
    amplitude, omega, window = 0.9, 2 * np.pi * 31 / 64 * model.RATE_HZ, 218.75e-9
    angles = omega * np.arange(64) / model.RATE_HZ
    sides = {}
    for even in (+4e-4, -4e-4):
        path = bent_path(even)
        for sign in (+1, -1):
            source = lambda time, sign=sign: model.COMMON_MODE_V + sign * amplitude / 2 * np.sin(omega * time + angles)
            start = source(-window) - model.REFERENCE_V
            sides[even, sign] = model.tracked_side_v(start, source, path, window, 0.5e-9) - (
                model.COMMON_MODE_V - model.REFERENCE_V)
    differential = {even: sides[even, +1] - sides[even, -1] for even in (+4e-4, -4e-4)}
    common = {even: (sides[even, +1] + sides[even, -1]) / 2 for even in (+4e-4, -4e-4)}
    print(f"even part per side up to {np.abs(common[4e-4]).max() / LSB:.3f} LSB")
    assert np.abs(common[4e-4]).max() > 0.05 * LSB
    assert common[-4e-4] == pytest.approx(-common[4e-4], abs=1e-7)
    assert sides[-4e-4, +1] == pytest.approx(-sides[4e-4, -1], abs=1e-7)
    assert differential[-4e-4] == pytest.approx(differential[4e-4], abs=1e-7)


def test_converter_tracks_both_sides_and_settles_from_the_previous_code():
    # Identical linear sides make the differential an RC of tau = (R_in + R_t) C, and the
    # DAC level of the previous code decays from smp closing by exp(-T_track / tau).
    window = 218.75e-9
    tau = window / 4
    path = linear_path(1e-9, tau / CAPACITANCE - 1e-9 / CAPACITANCE)
    values = parameters(path_p=path, path_n=path)
    frequency, amplitude = 31 / 64 * model.RATE_HZ, 0.8
    codes = np.array([1023, 0, 512, 511, 100, 900])
    tracked = model.Converter(values, 1, ("tracking",)).sampled_sine(6, frequency, amplitude)
    settled = model.Converter(values, 1, ("settling", "tracking"))
    difference = settled.sampled_sine(6, frequency, amplitude, 0.0, codes) - tracked
    omega = 2 * np.pi * frequency
    at_close = amplitude * np.sin(omega * (np.arange(6) / model.RATE_HZ - window))
    start = model.dac_level_v(codes, settled.steps)
    assert difference == pytest.approx((start - at_close) * np.exp(-4), abs=1e-8)
    gain, lag = 1 / np.sqrt(1 + (omega * tau) ** 2), np.arctan(omega * tau)
    angles = omega * np.arange(6) / model.RATE_HZ
    steady = amplitude * gain * np.sin(angles - lag)
    expected = steady + (at_close - amplitude * gain * np.sin(angles - omega * window - lag)) * np.exp(-4)
    assert tracked == pytest.approx(expected, abs=1e-8)


@pytest.mark.parametrize("changes", [{"levels_v": (0.0, 0.0)}, {"tau_in_s": (1e-9, 0.0)},
                                     {"tau_in_s": (1e-9,)}, {"top_v": (0.1, 0.2, 0.3)},
                                     {"top_a": (1e-6, 0.0, 2e-6)}, {"top_v": (-0.2, 0.0, 0.1)},
                                     {"capacitance_f": 0.0}])
def test_input_path_refuses_a_garbled_table(changes):
    values = dict(levels_v=(0.0, 1.0), tau_in_s=(1e-9, 1e-9), top_v=(-0.1, 0.0, 0.1),
                  top_a=(-1e-6, 0.0, 1e-6), capacitance_f=5e-12)
    values.update(changes)
    with pytest.raises(ValueError):
        model.InputPath(**values)
    with pytest.raises(ValueError):
        parameters(path_p=linear_path())


def test_top_current_extends_the_sweep_by_its_end_slopes():
    path = model.InputPath((0.0, 1.0), (1e-9, 1e-9), (-0.1, 0.0, 0.1), (-2e-6, 0.0, 5e-6), 5e-12)
    current, conductance = path.top_current(np.array([-0.2, -0.05, 0.05, 0.3]))
    assert current == pytest.approx([-4e-6, -1e-6, 2.5e-6, 15e-6])
    assert conductance == pytest.approx([2e-5, 2e-5, 5e-5, 5e-5])


def test_noise_excess_multiplies_equation_14():
    plain = model.Converter(parameters(), 1, ("comparator_noise",))
    excess = model.Converter(parameters(noise_excess=1.735), 1, ("comparator_noise",))
    assert excess.noise_v == pytest.approx(1.735 * plain.noise_v, rel=1e-12)
    with pytest.raises(ValueError):
        model.preamp_input_sigma_v(0.5, 20e-15, 10.0, 0.0)


def test_prime_below_and_sine_amplitude():
    assert measures.prime_below(8191) == 8191 and measures.prime_below(8190) == 8179
    assert measures.prime_below(163.84) == 163
    assert measures.sine_amplitude_v(-6.0206) == pytest.approx(0.5, rel=1e-4)
    with pytest.raises(ValueError):
        measures.prime_below(1)
