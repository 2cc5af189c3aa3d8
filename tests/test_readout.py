# ============================================================================
# test_readout.py            Samples, chop pairs, transfer line, CDS noise
# ============================================================================

import math

import pytest

import readout


def square_wave(time, period, high=1.8, start_high=True):
    return [high if (int(t // (period / 2)) % 2 == 0) == start_high else 0.0 for t in time]


def write_columns(path, time, columns):
    with open(path, "w") as handle:
        for i, t in enumerate(time):
            handle.write(" ".join(f"{t:.6e} {column[i]:.6e}" for column in columns) + "\n")

# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------


def test_read_columns_round_trip(tmp_path):
    path = tmp_path / "wave.dat"
    write_columns(path, [0, 1, 2], [[0.1, 0.2, 0.3], [1, 2, 3]])
    time, columns = readout.read_columns(path, ["a", "b"])
    assert time == [0, 1, 2]
    assert columns["a"] == pytest.approx([0.1, 0.2, 0.3])
    assert columns["b"] == pytest.approx([1, 2, 3])


@pytest.mark.parametrize("text", ["", "0 1 0\n1 2 1\n", "0 1 0 x\n1 2 1 3\n", "1 1 1 1\n0 1 0 1\n"])
def test_read_columns_refuses_garbled(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    with pytest.raises(readout.MeasurementError):
        readout.read_columns(path, ["a", "b"])


def test_crossing_times_are_interpolated():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    level = [0.0, 0.0, 1.8, 1.8, 0.0]
    assert readout.rising_times(time, level, 0.45) == pytest.approx([1.25])
    assert readout.falling_times(time, level, 0.45) == pytest.approx([3.75])


def test_value_at_interpolates_and_refuses_outside():
    time = [0.0, 1.0, 3.0]
    values = [0.0, 2.0, 6.0]
    assert readout.value_at(time, values, 2.0) == pytest.approx(4.0)
    assert readout.value_at(time, values, 1.0) == pytest.approx(2.0)
    with pytest.raises(readout.MeasurementError):
        readout.value_at(time, values, 3.5)


def test_average_weights_by_time_not_by_point():
    # 1 for 1 s and 3 for 3 s on unequal steps: 10/4
    time = [0.0, 0.5, 1.0, 1.0 + 1e-9, 4.0]
    values = [1.0, 1.0, 1.0, 3.0, 3.0]
    assert readout.average(time, values, 0.0, 4.0) == pytest.approx(2.5, rel=1e-6)
    assert readout.average(time, values, 2.0, 4.0) == pytest.approx(3.0)


def test_average_needs_a_forward_window():
    with pytest.raises(readout.MeasurementError):
        readout.average([0.0, 1.0], [1.0, 1.0], 0.8, 0.2)


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(OSError):
        readout.read_columns(tmp_path / "absent.dat", ["a"])


def test_held_sample_is_taken_at_the_falling_edge():
    time = [0, 1, 2, 3, 4, 5, 6]
    valid = [0, 1.8, 1.8, 0, 0, 1.8, 0]
    adc = [0, 0.5, 0.7, 0.0, 0.0, 0.9, 0.0]
    chop = [0, 0, 0, 0, 1.8, 1.8, 1.8]
    samples = readout.held_samples(time, {"valid": valid, "adc": adc, "chop": chop})
    assert [s["value"] for s in samples] == [0.7, 0.9]
    assert [s["time"] for s in samples] == [2, 5]


def test_rising_edge_is_not_a_sample():
    time = [0, 1, 2, 3]
    samples = readout.held_samples(time, {"valid": [1.8, 0, 1.8, 1.8], "adc": [0.3, 0.0, 0.6, 0.8]})
    assert [s["value"] for s in samples] == [0.3]


def test_no_valid_edge_fails():
    with pytest.raises(readout.MeasurementError):
        readout.held_samples([0, 1], {"valid": [0, 0], "adc": [0.5, 0.5]})

# ----------------------------------------------------------------------------
# Chop pairs
# ----------------------------------------------------------------------------


def test_pair_average_cancels_alternating_offset():
    samples = [{"chop": c, "value": v} for c, v in [(1.8, 0.990), (0, 1.010), (1.8, 1.090), (0, 1.110)]]
    pairs = readout.pair_average(samples)
    assert [p["value"] for p in pairs] == pytest.approx([1.000, 1.100])
    # split is chop 1 minus chop 0
    assert [p["split"] for p in pairs] == pytest.approx([-0.020, -0.020])


def test_pair_starts_with_chop_high():
    # a CHOP = 0 sample is the second of a pair, never the first
    samples = [{"chop": c, "value": v} for c, v in [(0, 1.0), (1.8, 1.2), (0, 1.4), (1.8, 3.0)]]
    pairs = readout.pair_average(samples)
    assert [p["value"] for p in pairs] == pytest.approx([1.3])
    assert [p["split"] for p in pairs] == pytest.approx([-0.2])
    with pytest.raises(readout.MeasurementError):
        readout.pair_average([{"chop": 0, "value": 1.0}, {"chop": 1.8, "value": 1.2}])


def test_pair_average_skips_a_lone_sample():
    samples = [{"chop": c, "value": v} for c, v in [(1.8, 5.0), (1.8, 1.0), (0, 3.0)]]
    assert [p["value"] for p in readout.pair_average(samples)] == pytest.approx([2.0])


def test_pair_average_keeps_a_condition_within_the_pair():
    samples = [{"chop": c, "value": v, "dc": d} for c, v, d in [(1.8, 1.0, 0), (0, 2.0, 1), (1.8, 2.2, 1), (0, 3.0, 1)]]
    pairs = readout.pair_average(samples, same=("dc",))
    assert [p["dc"] for p in pairs] == [1]
    assert [p["value"] for p in pairs] == pytest.approx([2.6])


def test_pair_average_without_a_pair_fails():
    with pytest.raises(readout.MeasurementError):
        readout.pair_average([{"chop": 0, "value": 1.0}, {"chop": 0, "value": 1.0}])

# ----------------------------------------------------------------------------
# Transfer line
# ----------------------------------------------------------------------------


def test_endpoint_line_and_inl_known_bow():
    x = [0, 1, 2, 3, 4]
    y = [0.675 + 0.1125 * xi + (0.0009 if xi == 2 else 0.0) for xi in x]
    slope, offset = readout.endpoint_line(x, y)
    assert slope == pytest.approx(0.1125)
    assert offset == pytest.approx(0.675)
    # 0.9 mV against a 0.45 V span
    assert readout.inl_pct(x, y) == pytest.approx(0.2, rel=1e-6)


def test_endpoint_line_in_either_order():
    assert readout.endpoint_line([4, 0, 2], [2.0, 1.0, 1.6]) == pytest.approx((0.25, 1.0))
    assert readout.inl_pct([4, 0, 2], [2.0, 1.0, 1.6]) == pytest.approx(100 * 0.1 / 1.0)


def test_negative_slope_inl_is_positive():
    assert readout.inl_pct([0, 1, 2], [1.0, 0.49, 0.0]) == pytest.approx(1.0)


def test_endpoint_line_needs_two_distinct_points():
    with pytest.raises(readout.MeasurementError):
        readout.endpoint_line([1], [1])
    with pytest.raises(readout.MeasurementError):
        readout.endpoint_line([1, 1], [1, 2])
    with pytest.raises(readout.MeasurementError):
        readout.endpoint_line([1, 2], [1])


def test_expected_gain_of_the_plan():
    # Cs 6 pF, Cfb 3 pF, Cf 16 pF, VREF 0.9 V: 0.1125 V/pF
    assert readout.expected_gain(6e-12, 3e-12, 16e-12, 0.9) == pytest.approx(0.1125e12, abs=0)
    with pytest.raises(readout.MeasurementError):
        readout.expected_gain(6e-12, 0, 16e-12, 0.9)


def test_gain_error_sign_and_size():
    assert readout.gain_error_pct(0.101, 0.1) == pytest.approx(1.0)
    assert readout.gain_error_pct(0.099, 0.1) == pytest.approx(-1.0)
    assert readout.gain_error_pct(0.2, 0.1) == pytest.approx(100.0)


def test_worst_keeps_sign_in_either_order():
    assert readout.worst([1.0, -3.0, 2.0]) == -3.0
    assert readout.worst([2.0, -3.0, 1.0]) == -3.0
    assert readout.worst([-1.0, 3.0]) == 3.0
    assert readout.worst([3.0, -1.0]) == 3.0
    with pytest.raises(readout.MeasurementError):
        readout.worst([])

# ----------------------------------------------------------------------------
# Correlated double sampling
# ----------------------------------------------------------------------------


def test_cds_weight_nulls_and_peaks():
    interval = 62.5e-6
    assert readout.cds_weight(1 / interval, interval) == pytest.approx(0, abs=1e-12)
    assert readout.cds_weight(0.5 / interval, interval) == pytest.approx(4.0)
    assert readout.cds_weight(0.0, interval) == 0.0


def test_white_noise_through_cds_doubles_power():
    # a white density over many nulls averages 4 sin^2 to 2
    interval = 1e-3
    frequency = [i * 1.0 for i in range(0, 200001)]
    density = [1e-12] * len(frequency)
    plain = readout.integrate(frequency, density)
    weighted = readout.integrate(frequency, density, lambda f: readout.cds_weight(f, interval))
    assert weighted / plain == pytest.approx(2.0, rel=1e-3)
    assert readout.cds_rms(frequency, density, interval) == pytest.approx(math.sqrt(2 * plain), rel=1e-3)


def test_cds_rejects_a_low_frequency_tone():
    # density confined well below 1/T is almost cancelled
    interval = 62.5e-6
    frequency = [1.0 + i for i in range(100)]
    density = [1e-9] * 100
    assert readout.cds_rms(frequency, density, interval) < 0.05 * math.sqrt(readout.integrate(frequency, density))


@pytest.mark.parametrize("frequency,density", [([1, 2], [1e-12]), ([2, 1], [1e-12, 1e-12]), ([1, 2], [-1e-12, 1e-12]), ([1, 2], [float("nan"), 1e-12])])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(readout.MeasurementError):
        readout.integrate(frequency, density)
