# ============================================================================
# test_model_records.py      Swing, fine transfer and noise on the model
# ============================================================================

import math

import pytest

import model_records
import readout


def line(point, cf, c0, cx, chop, out_a, out_b, out, expected=0.0):
    return f"sweep_sample {point} {cf} {c0} {cx:.4f} {chop} {out_a:.9f} {out_b:.9f} {out:.9f} {expected:.9f}"


def sample(cx, out_a=0.6, out_b=1.2, out=0.9, cf=3, c0=20, chop=0, point=1):
    return {"point": point, "cf": cf, "c0": c0, "cx_pf": cx, "chop": chop,
            "out_a": out_a, "out_b": out_b, "out": out, "expected": out}

# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------


def test_samples_are_read_with_their_columns_in_order():
    text = "\n".join([line(1, 3, 20, 5.0, 0, 0.61, 1.18, 0.675), line(1, 3, 20, 5.0, 1, 1.18, 0.61, 0.676),
                      "sweep_points = 1", "sweep_samples = 2"])
    samples = model_records.read_samples(text, 1)
    assert samples[1] == {"point": 1, "cf": 3, "c0": 20, "cx_pf": 5.0, "chop": 1, "out_a": 1.18,
                          "out_b": 0.61, "out": 0.676, "expected": 0.0}


def test_unfinished_or_short_runs_fail():
    with pytest.raises(readout.MeasurementError):
        model_records.read_samples(line(1, 3, 20, 5.0, 0, 0.6, 1.2, 0.7), 1)
    with pytest.raises(readout.MeasurementError):
        model_records.read_samples(line(1, 3, 20, 5.0, 0, 0.6, 1.2, 0.7) + "\nsweep_points = 1\n", 2)


def test_garbled_sample_fails():
    with pytest.raises(readout.MeasurementError):
        model_records.read_samples("sweep_sample 1 3 20 5.0 0 x 1.2 0.7 0.7\nsweep_points = 1\n", 1)
    with pytest.raises(readout.MeasurementError):
        model_records.read_samples(line(1, 3, 20, 5.0, 0, math.nan, 1.2, 0.7) + "\nsweep_points = 1\n", 1)


def test_corners_come_from_the_limits(tmp_path):
    found = model_records.corners()
    assert found["slow_cold"] == {"vdd": 1.62, "vref": 0.9, "cap": "high"}
    assert found["fast_hot"]["cap"] == "low" and found["tt"]["cap"] == "nom"
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nvdd = 1.8\nparams = { vref = 0.9 }\n')
    with pytest.raises(readout.MeasurementError):
        model_records.corners(path)

# ----------------------------------------------------------------------------
# Swing
# ----------------------------------------------------------------------------


def test_span_stops_at_the_first_clipped_level_in_any_order():
    samples = [sample(5.0), sample(6.0), sample(7.0, out_a=0.25), sample(8.0)]
    assert model_records.largest_span(samples) == pytest.approx(1.0)
    assert model_records.largest_span(list(reversed(samples))) == pytest.approx(1.0)
    assert model_records.largest_span([sample(5.0, out=1.37), sample(6.0)]) is None
    assert model_records.largest_span([sample(5.0), sample(6.0, out_b=1.3699999)]) == pytest.approx(0.0)
    assert model_records.largest_span([sample(5.0), sample(6.0, out_b=1.369)]) == pytest.approx(1.0)


def test_rule_of_the_pin_table():
    assert model_records.rule_holds(3, 20)
    assert not model_records.rule_holds(3, 24)
    assert not model_records.rule_holds(0, 0)
    assert model_records.rule_holds(2, 0)
    assert model_records.rule_holds(1, 0) and not model_records.rule_holds(1, 4)
    assert model_records.rule_holds(3, 23)


def test_summary_takes_the_smallest_span_over_the_corners_and_groups_the_codes():
    by_corner = {}
    for corner, fail_at in (("tt", 10.0), ("fast_hot", 4.5)):
        samples = []
        for cf in range(4):
            for c0 in range(32):
                limit = fail_at if cf == 3 and c0 < 16 else 2.0
                for step in range(9):
                    cx = 0.25 * c0 + step * 0.5
                    clipped = step * 0.5 >= limit
                    samples.append(sample(cx, out_a=0.25 if clipped else 0.5, cf=cf, c0=c0))
        by_corner[corner] = samples
    entries = model_records.swing_summary(by_corner)
    first = next(e for e in entries if e["cf"] == 3 and e["c0"] == 0)
    assert first["spans"] == {"tt": 4.0, "fast_hot": 4.0} and first["usable"]
    groups = model_records.usable_table(entries)
    assert groups[0]["c0"] == [0, 15] and groups[0]["codes"] == (3,)
    assert groups[1]["c0"] == [16, 31] and groups[1]["codes"] == ()
    by_corner["tt"] = [s for s in by_corner["tt"] if not (s["cf"] == 0 and s["c0"] == 5)]
    with pytest.raises(readout.MeasurementError):
        model_records.swing_summary(by_corner)

# ----------------------------------------------------------------------------
# Transfer and noise
# ----------------------------------------------------------------------------


def test_pair_levels_and_transfer_figures_of_a_known_line():
    samples = []
    for step in range(5):
        level = 0.675 + 0.11 * step + (0.0002 if step == 2 else 0.0)
        samples += [sample(5.0 + step, out=level + 0.001, chop=0), sample(5.0 + step, out=level - 0.001, chop=1)]
    levels = model_records.pair_levels(samples)
    assert levels[7.0] == pytest.approx(0.8952)
    figures = model_records.transfer_figures(levels, 0.1125)
    assert figures["gain_error_pct"] == pytest.approx(100 * (0.11 / 0.1125 - 1))
    assert figures["inl_pct"] == pytest.approx(100 * 0.0002 / 0.44)


def test_a_point_without_both_chop_states_fails():
    with pytest.raises(readout.MeasurementError):
        model_records.pair_levels([sample(5.0, chop=0), sample(5.0, chop=0)])


def test_pair_noise_of_known_readings():
    gain = 0.1125
    readings = [(1.0, -1.0), (3.0, 1.0), (-2.0, -2.0)]
    samples = []
    for index, (first, second) in enumerate(readings):
        samples += [sample(9.0, out=1.125 + first * gain * 1e-3, chop=index % 2),
                    sample(9.0, out=1.125 + second * gain * 1e-3, chop=1 - index % 2)]
    noise = model_records.pair_noise_ff(samples, gain)
    assert noise == pytest.approx([0.0, 2.0, -2.0])
    assert model_records.rms(noise) == pytest.approx(2.0)


def test_noise_pairs_must_alternate_and_be_complete():
    with pytest.raises(readout.MeasurementError):
        model_records.pair_noise_ff([sample(9.0, chop=0)] * 4, 0.1125)
    with pytest.raises(readout.MeasurementError):
        model_records.pair_noise_ff([sample(9.0, chop=0), sample(9.0, chop=1), sample(9.0, chop=0)], 0.1125)


def test_agreement_is_the_worst_difference_over_the_span():
    transistors = [0.6, 0.7, 0.8, 0.9, 1.0]
    model = [0.6, 0.7 + 0.002, 0.8 - 0.003, 0.9, 1.0]
    assert model_records.agreement(model, transistors) == pytest.approx(-0.75)
    assert model_records.agreement(list(reversed(model)), list(reversed(transistors))) == pytest.approx(-0.75)
    with pytest.raises(readout.MeasurementError):
        model_records.agreement(model[:4], transistors)


def test_transistor_levels_need_every_step(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("".join(f"out_dc{step}_v = {0.6 + 0.1 * step}\n" for step in range(5)))
    assert model_records.transistor_levels(path) == pytest.approx([0.6, 0.7, 0.8, 0.9, 1.0])
    path.write_text("out_dc0_v = 0.6\n")
    with pytest.raises(readout.MeasurementError):
        model_records.transistor_levels(path)


def test_model_levels_of_a_missing_step_fail():
    samples = [sample(6.0 + step, out=0.6 + 0.1 * step, chop=chop, c0=24) for step in range(4) for chop in (0, 1)]
    with pytest.raises(readout.MeasurementError):
        model_records.model_levels(samples, 3, 24, 6.0)
    samples += [sample(10.0, out=1.0, chop=chop, c0=24) for chop in (0, 1)]
    assert model_records.model_levels(samples, 3, 24, 6.0) == pytest.approx([0.6, 0.7, 0.8, 0.9, 1.0])

# ----------------------------------------------------------------------------
# Parameters of each corner
# ----------------------------------------------------------------------------

SHOWN = {key: 1.0 + index for index, (key, _, _) in enumerate(model_records.SHOWN)}


def test_parameter_table_has_a_column_a_corner():
    table = model_records.parameter_table({"tt": SHOWN, "fast_hot": dict(SHOWN, ota_gain_db=82.43)}).splitlines()
    assert table[0] == "| Parameter | tt | fast_hot |"
    assert table[2] == "| OTA gain, lowest over the swing (dB) | 1.00 | 82.43 |"
    assert len(table) == 2 + len(model_records.SHOWN)


def test_parameter_table_without_a_parameter_fails():
    partial = {key: value for key, value in SHOWN.items() if key != "cs_pf"}
    with pytest.raises(readout.MeasurementError, match="cs_pf"):
        model_records.parameter_table({"tt": SHOWN, "slow_cold": partial})


def test_plusargs_carry_the_corner_and_its_parameters():
    arguments = model_records.plusargs({"vdd": 1.62, "vref": 0.9, "cap": "high"},
                                       {"ota_gain_db": 104.45, "cs_pf": 6.8, "sensor_step_error_pct": -0.08})
    assert arguments == ["+vdd=1.62", "+vref=0.9", "+ota_gain_db=104.45", "+cs_pf=6.8"]


def test_reused_parameters_come_from_each_corner_and_a_missing_one_fails(tmp_path):
    for corner, gain in (("tt", 104.3), ("fast_hot", 82.43)):
        path = model_records.parameters_file(tmp_path, corner)
        path.parent.mkdir(parents=True)
        path.write_text(f"+ota_gain_db={gain}\n+cs_pf=6.0\n")
    found = model_records.corner_parameters(tmp_path, ("tt", "fast_hot"), 2, reuse=True)
    assert found["fast_hot"]["ota_gain_db"] == 82.43 and found["tt"]["ota_gain_db"] == 104.3
    with pytest.raises(OSError):
        model_records.corner_parameters(tmp_path, ("tt", "slow_cold"), 2, reuse=True)


def test_a_level_held_at_the_models_own_clip_counts_as_clipped():
    levels = model_records.clip_levels({"out_low_v": 0.250188, "out_high_v": 1.37011})
    assert levels == {"converter": (0.250188, 1.37), "out": (0.250188, 1.37)}
    samples = [sample(5.0), sample(6.0), sample(7.0, out_a=0.2501881), sample(8.0, out_a=0.2501881)]
    assert model_records.largest_span(samples, levels) == pytest.approx(1.0)
    assert model_records.largest_span(samples) == pytest.approx(3.0)


def test_sweep_bench_reads_each_point_with_its_own_codes(tmp_path):
    # The bench starts on CF = 3, C0 = 20; the first point asks for C0 = 0
    # and the third for CF = 0, so both are read only once the sequencer has
    # loaded them. With Cx = Cref the output sits at its zero level.
    points = tmp_path / "points.txt"
    points.write_text("3 0 0.0000 1\n3 0 1.0000 1\n0 4 1.0000 2\n")
    vvp = model_records.compile_bench(tmp_path)
    samples = model_records.run_model(vvp, points, tmp_path / "sweep.log", [])
    assert [sample["point"] for sample in samples] == [1, 2, 3, 3]
    for sample in samples:
        assert abs(sample["out"] - sample["expected"]) < 2e-3, sample
    zero = samples[0]["out"]
    assert abs(samples[2]["out"] - zero) < 2e-3 and abs(samples[3]["out"] - zero) < 2e-3
    assert samples[1]["out"] - zero > 0.01
