# ============================================================================
# test_noise.py              Combination of the per-phase noise spectra
# ============================================================================

import math

import pytest

import noise
import readout

FREQUENCY = [float(f) for f in range(1, 400001, 10)]
INTERVAL = 70.3125e-6


def white(level):
    return (FREQUENCY, [level] * len(FREQUENCY))


def test_white_amplify_noise_counts_once_above_the_corner():
    # no auto-zero noise: the plain integral above 1/T, plus the double
    # sample below it, where 4 sin^2 averages to 2 over one period
    amplify_v2, autozero_v2 = noise.amplifier_terms(white(1e-15), white(0.0), 5.25, INTERVAL)
    above = 1e-15 * (FREQUENCY[-1] - 1 / INTERVAL)
    below = 2 * 1e-15 / INTERVAL
    assert autozero_v2 == 0
    assert amplify_v2 == pytest.approx(above + below, rel=0.01)


def test_autozero_noise_takes_the_noise_gain_squared():
    _, autozero_v2 = noise.amplifier_terms(white(0.0), white(1e-15), 5.25, INTERVAL)
    _, unity_v2 = noise.amplifier_terms(white(0.0), white(1e-15), 1.0, INTERVAL)
    assert autozero_v2 / unity_v2 == pytest.approx(5.25 ** 2)


def test_far_plate_variance_known_value():
    # kT/C of 3 pF at 27 C
    expected = 1.380649e-23 * 300.15 / 3e-12
    assert noise.far_plate_variance(27, 3e-12) == pytest.approx(expected, rel=1e-12, abs=0)
    assert noise.far_plate_variance(85, 3e-12) > noise.far_plate_variance(-40, 3e-12)


def test_pair_average_of_readings():
    reading, pair = noise.pair_noise(1.0, 1.0, 1.0)
    assert reading == pytest.approx(math.sqrt(3))
    assert pair == pytest.approx(math.sqrt(1.5))
    # each role and the amplifier count once, in either order
    assert noise.pair_noise(2.0, 0.0, 0.0)[0] == pytest.approx(2.0)
    assert noise.pair_noise(0.0, 2.0, 0.0)[0] == pytest.approx(2.0)
    assert noise.pair_noise(0.0, 0.0, 2.0)[0] == pytest.approx(2.0)


def test_single_samples_count_only_above_the_corner():
    terms = noise.converter_terms(white(0.0), white(1e-15), white(4e-15), INTERVAL)
    band = FREQUENCY[-1] - 1 / INTERVAL
    assert terms["sense"] == 0
    assert terms["sample"] == pytest.approx(1e-15 * band, rel=0.01)
    assert terms["frozen"] == pytest.approx(4e-15 * band, rel=0.01)


def test_sense_phase_is_a_double_sample():
    terms = noise.converter_terms(white(1e-15), white(0.0), white(0.0), INTERVAL)
    above = 1e-15 * (FREQUENCY[-1] - 1 / INTERVAL)
    below = 2 * 1e-15 / INTERVAL
    assert terms["sense"] == pytest.approx(above + below, rel=0.01)


def test_island_weights_known_values():
    # Cp = 29 pF on 16 pF: noise gain 1 + 29/16, the element 27 pF of it
    far, near = noise.island_weights(1 + 29 / 16, 27e-12, 16e-12)
    assert far == pytest.approx(27 / 16)
    assert near == pytest.approx(2 / 16 + 1)


def test_island_weights_refuse_an_element_larger_than_cp():
    with pytest.raises(readout.MeasurementError):
        noise.island_weights(1.5, 10e-12, 16e-12)
    with pytest.raises(readout.MeasurementError):
        noise.island_weights(3.0, 0.0, 16e-12)


def test_a_spectrum_that_misses_the_corner_fails():
    short = ([1.0, 2.0, 3.0], [1e-15] * 3)
    with pytest.raises(readout.MeasurementError):
        noise.amplifier_terms(short, white(1e-15), 5.25, INTERVAL)
