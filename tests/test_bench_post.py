# ============================================================================
# test_bench_post.py         Transfer and wake-up figures from held samples
# ============================================================================

import pytest

import bench_post
import readout

GAIN = 0.1125e12  # V/F


def sample(chop, dc, value, ready=1.8):
    return {"chop": chop, "dc": dc, "value": value, "ready": ready}


def transfer_samples(gain=GAIN, bow=0.0, split=0.004):
    samples = [sample(0, 0, 0.5, ready=0), sample(1.8, 0, 0.5, ready=0)]
    for dc in range(5):
        ideal = 0.675 + gain * dc * 1e-12 + (bow if dc == 2 else 0.0)
        samples += [sample(1.8, dc, ideal - split / 2), sample(0, dc, ideal + split / 2)]
    return samples


def test_exact_transfer_has_no_error():
    figures = bench_post.transfer_figures(transfer_samples(), GAIN, 0.9)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["out_dc4_v"] == pytest.approx(1.125)


def test_gain_twice_too_high_reads_100_percent():
    figures = bench_post.transfer_figures(transfer_samples(gain=2 * GAIN), GAIN, 0.9)
    assert figures["gain_error_pct"] == pytest.approx(100)


def test_chop_split_cancels_and_bow_shows():
    # 0.9 mV bow at 2 pF on a 0.45 V span is 0.2 % FS; a 40 mV split cancels
    figures = bench_post.transfer_figures(transfer_samples(bow=0.0009, split=0.04), GAIN, 0.9)
    assert figures["inl_pct"] == pytest.approx(0.2, rel=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-9)


def test_a_missing_step_fails():
    samples = [s for s in transfer_samples() if s["dc"] != 3]
    with pytest.raises(readout.MeasurementError):
        bench_post.transfer_figures(samples, GAIN, 0.9)


# Interface periods of 160 us from t = 100 us, so a sample at edge 15 of
# period p is held near 100 us + 160 us * p - 10 us.
STARTS = [100e-6 + 160e-6 * k for k in range(9)]


def held(period, chop, value, ready=1.8):
    held_sample = sample(chop, 0, value, ready=ready)
    held_sample["time"] = STARTS[0] + 160e-6 * period - 10e-6
    return held_sample


def wake_samples(error=0.0):
    fs = GAIN * 4e-12
    return [held(2, 0, 0.9, ready=0), held(3, 1.8, 1.1 + error * fs), held(4, 0, 1.0),
            held(5, 1.8, 1.1), held(6, 0, 1.0), held(7, 1.8, 1.1)]


def test_settle_takes_the_sample_of_period_3():
    figures = bench_post.settle_figures(wake_samples(0.002), GAIN, 0.9, STARTS)
    assert figures["settle_pct"] == pytest.approx(0.2)
    assert figures["period3_v"] == pytest.approx(1.1 + 0.002 * GAIN * 4e-12)
    assert figures["settled_v"] == pytest.approx(1.1)


def test_settle_ignores_the_sample_of_period_2():
    samples = wake_samples()
    samples[0]["value"] = 0.0
    assert bench_post.settle_figures(samples, GAIN, 0.9, STARTS)["settle_pct"] == pytest.approx(0)


def test_late_ready_does_not_move_the_settle_sample():
    # READY low through period 3: the first sample after READY would be period 4
    samples = wake_samples(0.002)
    samples[1]["ready"] = 0.0
    samples[2]["value"] = 1.0 + 0.05 * GAIN * 4e-12
    figures = bench_post.settle_figures(samples, GAIN, 0.9, STARTS)
    assert figures["settle_pct"] == pytest.approx(0.2)


def test_settle_error_of_either_sign_is_positive():
    for error in (+0.003, -0.003):
        figures = bench_post.settle_figures(wake_samples(error), GAIN, 0.9, STARTS)
        assert figures["settle_pct"] == pytest.approx(0.3)


def test_settle_without_a_sample_in_period_3_fails():
    samples = [s for s in wake_samples() if s["chop"] == 0 or s["value"] != 1.1]
    with pytest.raises(readout.MeasurementError):
        bench_post.settle_figures(samples[:1] + samples[2:], GAIN, 0.9, STARTS)


def test_settle_without_later_samples_fails():
    with pytest.raises(readout.MeasurementError):
        bench_post.settle_figures(wake_samples()[:3], GAIN, 0.9, STARTS)


def clock(edges, period=10e-6, high=1.8):
    """Square wave with rising edges at period/2 + k*period, two points a level."""
    time, level = [], []
    for k in range(edges):
        rise = period / 2 + k * period
        time += [rise - 1e-9, rise, rise + period / 2 - 1e-9, rise + period / 2]
        level += [0.0, high, high, 0.0]
    return time, level


def test_period_1_starts_on_the_4th_rising_edge_after_act():
    time, level = clock(40)
    starts = bench_post.period_starts(time, level, 12e-6, 0.9)
    # edges at 15, 25, 35, 45 us after an ACT rise at 12 us
    assert starts[0] == pytest.approx(45e-6, rel=1e-3)
    assert starts[1] - starts[0] == pytest.approx(160e-6, rel=1e-3)


def test_too_few_edges_after_act_fail():
    time, level = clock(5)
    with pytest.raises(readout.MeasurementError):
        bench_post.period_starts(time, level, 22e-6, 0.9)


def test_a_clock_that_never_ran_fails():
    with pytest.raises(readout.MeasurementError):
        bench_post.logic_threshold({"clk": [0.0, 0.01, 0.0]})
    assert bench_post.logic_threshold({"clk": [0.0, 1.62, 0.0]}) == pytest.approx(0.81)


def test_start_waits_for_the_reset_release():
    time = [0.0, 10e-6, 20e-6, 30e-6, 40e-6]
    values = {"act": [0.0, 1.8, 1.8, 1.8, 1.8], "porb": [0.0, 0.0, 0.0, 1.8, 1.8]}
    assert bench_post.start_time(time, values, 0.9) == pytest.approx(30e-6)
    values["porb"] = [1.8] * 5
    assert bench_post.start_time(time, values, 0.9) == pytest.approx(10e-6)


def ready_wave(rise):
    return [0.0, rise - 1e-9, rise, 2e-3], [0.0, 0.0, 1.8, 1.8]


def test_ready_rising_in_period_3_reads_3():
    time, level = ready_wave(STARTS[2] + 11 * 10e-6)
    assert bench_post.ready_period(time, level, STARTS, 50e-6, 0.9) == 3


def test_ready_rising_late_reads_4():
    time, level = ready_wave(STARTS[3] + 11 * 10e-6)
    assert bench_post.ready_period(time, level, STARTS, 50e-6, 0.9) == 4


def test_ready_rising_before_period_1_reads_0():
    time, level = ready_wave(STARTS[0] - 5e-6)
    assert bench_post.ready_period(time, level, STARTS, 50e-6, 0.9) == 0


def test_ready_never_rising_fails():
    with pytest.raises(readout.MeasurementError):
        bench_post.ready_period([0.0, 1e-3], [0.0, 0.0], STARTS, 50e-6, 0.9)


def active_wave(ready_low_at=None):
    time = [0.0] + [STARTS[k] + offset for k in range(1, 9) for offset in (0.0, 80e-6)]
    values = {"i_vdda": [-40e-6 for _ in time], "i_vddd": [-5e-6 for _ in time], "i_vref": [-2e-6 for _ in time],
              "ready": [1.8 for _ in time]}
    # a 1 mA spike in period 2 and a step in period 9 lie outside the window
    values["i_vdda"][2] = -1e-3
    values["i_vddd"][-1] = -50e-6
    if ready_low_at is not None:
        values["ready"][time.index(ready_low_at)] = 0.0
    return time, values


def test_active_current_averages_periods_7_and_8():
    time, values = active_wave()
    figures = bench_post.active_figures(time, values, STARTS, 0.9)
    assert figures["active_ua"] == pytest.approx(45.0)
    assert figures["vdda_ua"] == pytest.approx(40.0)
    assert figures["vddd_ua"] == pytest.approx(5.0)
    assert figures["vref_ua"] == pytest.approx(2.0)


def test_active_current_with_ready_low_fails():
    time, values = active_wave(ready_low_at=STARTS[7])
    with pytest.raises(readout.MeasurementError):
        bench_post.active_figures(time, values, STARTS, 0.9)


def test_active_current_needs_the_whole_pair():
    time, values = active_wave()
    with pytest.raises(readout.MeasurementError):
        bench_post.active_figures(time, values, STARTS[:8], 0.9)


def sequencer_waves(upset_at=None):
    time, level = clock(6)
    values = {"clk": level}
    for name in bench_post.SEQUENCER_OUTPUTS:
        values[f"gate_{name}"] = [0.0 for _ in time]
        values[f"rtl_{name}"] = [0.0 for _ in time]
    values["gate_ready"] = [1.8 if t > 20e-6 else 0.0 for t in time]
    values["rtl_ready"] = list(values["gate_ready"])
    if upset_at is not None:
        values["gate_chop"] = [1.8 if upset_at <= t < upset_at + 5e-6 else 0.0 for t in time]
    return time, values


def test_gates_following_the_rtl_have_no_mismatch():
    time, values = sequencer_waves()
    figures = bench_post.rtl_figures(time, values, 0.9, 0.0)
    assert figures == {"rtl_phases": 11, "rtl_mismatches": 0}


def test_an_upset_for_one_phase_counts_once():
    time, values = sequencer_waves(upset_at=30e-6)
    assert bench_post.rtl_figures(time, values, 0.9, 0.0)["rtl_mismatches"] == 1


def test_no_clock_after_the_reset_fails():
    time, values = sequencer_waves()
    with pytest.raises(readout.MeasurementError):
        bench_post.rtl_figures(time, values, 0.9, 1.0)


def test_hold_shift_reads_the_probes_after_the_hold():
    fs = GAIN * 4e-12
    time = [0.0, 1e-6, 2e-6, 2.01e-6, 2.1e-6, 3e-6]
    values = {"valid": [1.8, 1.8, 1.8, 0, 0, 0], "ready": [1.8] * 6, "chop": [0] * 6,
              "adc": [1.0] * 6, "early": [0, 0, 0, 0, 1.0 - 0.001 * fs, 0],
              "late": [0, 0, 0, 0, 1.0 + 0.002 * fs, 0]}
    samples = readout.held_samples(time, values, threshold=0.9)
    figures = bench_post.hold_shift_figures(time, values, samples, GAIN, 0.9, settle=50e-9)
    assert figures["adc_early_pct"] == pytest.approx(-0.1)
    assert figures["adc_late_pct"] == pytest.approx(0.2)


def test_hold_shift_needs_the_probe_held():
    time = [0.0, 1e-6, 2e-6]
    values = {"valid": [1.8, 1.8, 0], "ready": [1.8] * 3, "chop": [0] * 3, "adc": [1.0] * 3, "early": [1.0] * 3, "late": [1.0] * 3}
    samples = readout.held_samples(time, values, threshold=0.9)
    with pytest.raises(readout.MeasurementError):
        bench_post.hold_shift_figures(time, values, samples, GAIN, 0.9, settle=5e-6)


# ----------------------------------------------------------------------------
# Residual
# ----------------------------------------------------------------------------

def test_residual_of_one_pair_has_no_gp_figure():
    figures = bench_post.residual_figures({0.0: 0.675 + GAIN * 3e-15}, 0.675, GAIN)
    assert figures == {"residual_ff": pytest.approx(3.0)}


def test_residual_and_gp_difference_keep_their_signs():
    figures = bench_post.residual_figures({0.0: 0.675 - GAIN * 2e-15, 1.0: 0.675 + GAIN * 1e-15},
                                          0.675, GAIN)
    assert figures["residual_ff"] == pytest.approx(-2.0)
    assert figures["gp_delta_ff"] == pytest.approx(-3.0)
    swapped = bench_post.residual_figures({0.0: 0.675 + GAIN * 1e-15, 1.0: 0.675 - GAIN * 2e-15},
                                          0.675, GAIN)
    assert swapped["gp_delta_ff"] == pytest.approx(3.0)


def test_residual_without_stage_0_fails():
    with pytest.raises(readout.MeasurementError):
        bench_post.residual_figures({1.0: 0.675}, 0.675, GAIN)


def test_residual_with_an_unknown_stage_fails():
    with pytest.raises(readout.MeasurementError):
        bench_post.residual_figures({0.0: 0.675, 2.0: 0.675}, 0.675, GAIN)


# ----------------------------------------------------------------------------
# Codes of a run deck
# ----------------------------------------------------------------------------

DECK_CODES = """.param c00=1.0
.param cf0=0.0
.param cf1=1.0
.param c01=0.0 c02=0.0 c03=0.0 c04=0.0
.param tact  = 20u
.param cf1 = 1  cf0 = 1
.param c04 = 1  c03 = 0  c02 = 1  c01 = 0  c00 = 0
.param cf0=0.0
.param c04=0.0 c02=0.0 c00=1.0
"""


def test_deck_codes_take_the_last_param_of_each_bit():
    assert bench_post.deck_codes(DECK_CODES) == (2, 1)
    assert bench_post.deck_codes(".param cf1 = 1  cf0 = 1\n.param c04 = 1 c03 = 0 c02 = 1 c01 = 0 c00 = 0\n") == (3, 20)


def test_deck_codes_read_the_bit_order_msb_first():
    assert bench_post.deck_codes(".param cf1=0 cf0=1 c04=0 c03=0 c02=0 c01=1 c00=0\n") == (1, 2)
    assert bench_post.deck_codes(".param cf1=1 cf0=0 c04=1 c03=0 c02=0 c01=0 c00=0\n") == (2, 16)


def test_deck_codes_fail_on_a_missing_or_garbled_bit():
    with pytest.raises(readout.MeasurementError):
        bench_post.deck_codes(".param cf1=1 cf0=1 c04=1 c03=0 c02=1 c01=0\n")
    with pytest.raises(readout.MeasurementError):
        bench_post.deck_codes(".param cf1=1 cf0=0.5 c04=1 c03=0 c02=1 c01=0 c00=0\n")
    with pytest.raises(readout.MeasurementError):
        bench_post.deck_codes(".param cf1={x} cf0=1 c04=1 c03=0 c02=1 c01=0 c00=0\n")
