"""Tests of the converter measurements"""

import math

import pytest

from benches import measure


def test_ideal_line_has_no_error():
    inputs = [-0.9, -0.45, 0.0, 0.45, 0.9]
    codes = [512 + v * 512 for v in inputs]
    error, gain, offset = measure.best_fit_code_error(inputs, codes)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert gain == pytest.approx(512.0)
    assert offset == pytest.approx(512.0)


def test_gain_and_offset_are_removed_not_counted():
    inputs = [-0.9, -0.45, 0.0, 0.45, 0.9]
    codes = [500 + v * 480 for v in inputs]
    error, gain, _ = measure.best_fit_code_error(inputs, codes)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert gain == pytest.approx(480.0)


def test_one_bad_code_is_seen():
    # a 5-code step at the middle input leaves 4 LSB after the fit
    inputs = [-0.9, -0.45, 0.0, 0.45, 0.9]
    codes = [512 + v * 512 for v in inputs]
    codes[2] += 5
    error, _, _ = measure.best_fit_code_error(inputs, codes)
    assert error == pytest.approx(4.0)


def test_error_sign_and_order_do_not_matter():
    inputs = [-0.9, -0.45, 0.0, 0.45, 0.9]
    up = [512 + v * 512 for v in inputs]
    down = list(up)
    up[1] += 3
    down[3] -= 2
    high, _, _ = measure.best_fit_code_error(inputs, up)
    low, _, _ = measure.best_fit_code_error(inputs, down)
    assert high > low
    reversed_high, _, _ = measure.best_fit_code_error(inputs[::-1], up[::-1])
    assert reversed_high == pytest.approx(high)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        measure.best_fit_code_error([0.1, 0.2], [1, 2])
    with pytest.raises(ValueError):
        measure.best_fit_code_error([0.1, 0.2, 0.3], [1, 2])
    with pytest.raises(ValueError):
        measure.best_fit_code_error([0.1, 0.2, 0.3], [1, float("nan"), 3])
    with pytest.raises(ValueError):
        measure.best_fit_code_error([0.1, 0.1, 0.1], [1, 2, 3])


def test_code_from_bits_lsb_first():
    assert measure.code_from_bits([1, 0, 0, 0, 0, 0, 0, 0, 0, 1]) == 513
    assert measure.code_from_bits([0, 1]) == 2
    with pytest.raises(ValueError):
        measure.code_from_bits([0, 2])
    with pytest.raises(ValueError):
        measure.code_from_bits([])


def test_logic_level_rejects_midrail():
    assert measure.logic_level(0.05, 1.2) == 0
    assert measure.logic_level(1.15, 1.2) == 1
    with pytest.raises(ValueError):
        measure.logic_level(0.6, 1.2)
    with pytest.raises(ValueError):
        measure.logic_level(None, 1.2)


def test_max_code_difference_both_orders():
    assert measure.max_code_difference([1, 5, 9], [1, 3, 9]) == 2
    assert measure.max_code_difference([1, 3, 9], [1, 5, 9]) == 2
    with pytest.raises(ValueError):
        measure.max_code_difference([1], [1, 2])


def test_input_range_ideal_and_factor_two():
    assert measure.input_range(512.0, 511.5) == pytest.approx(1.0)
    # twice the gain clips at half the input
    assert measure.input_range(1024.0, 511.5) == pytest.approx(0.5)


def test_input_range_takes_the_nearer_end_in_both_directions():
    # an offset of +10 codes brings the top end nearer, -10 the bottom end, by the same amount
    high = measure.input_range(512.0, 521.5)
    low = measure.input_range(512.0, 501.5)
    assert high == pytest.approx((1023.5 - 521.5) / 512)
    assert low == pytest.approx(high)
    assert high < 1.0


def test_input_range_bad_inputs_fail():
    for gain, offset in [(0.0, 511.5), (-512.0, 511.5), (float("nan"), 511.5), (512.0, None),
                         (512.0, 2000.0)]:
        with pytest.raises(ValueError):
            measure.input_range(gain, offset)


def test_clean_log_has_no_problems():
    text = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 8048\n"
    assert measure.run_log_problems(text) == []


def test_fallback_operating_point_is_seen():
    text = ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
            "Note: Transient op started\nNote: Transient op finished successfully\n")
    problems = measure.run_log_problems(text)
    assert len(problems) == 2
    assert "source stepping failed" in problems[0]
    assert "Transient op started" in problems[1]


def test_gmin_failure_alone_is_no_fallback():
    text = "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n"
    assert measure.run_log_problems(text) == []


def test_nan_and_errors_are_seen():
    assert measure.run_log_problems("code_error_lsb = nan\n") == ["code_error_lsb = nan"]
    assert measure.run_log_problems("Error: timestep too small\n")


def test_missing_or_empty_log_fails():
    with pytest.raises(ValueError):
        measure.run_log_problems(None)
    assert measure.run_log_problems("   \n") == ["empty log"]


def test_sndr_of_a_pure_tone_is_quantisation():
    import numpy as np
    count, cycles = 4096, 409
    phase = 2 * np.pi * cycles * np.arange(count) / count
    codes = np.round(511.5 + 400 * np.sin(phase))
    # an ideal quantiser at 400 codes of amplitude: 6.02 * log2(800 / sqrt(12))... about 56.0 dB
    ideal = 10 * np.log10((400 ** 2 / 2) / (1 / 12))
    assert measure.sndr_db(codes, cycles) == pytest.approx(ideal, abs=0.5)


def test_sndr_sees_noise_and_the_wrong_bin():
    import numpy as np
    count, cycles = 4096, 409
    phase = 2 * np.pi * cycles * np.arange(count) / count
    clean = 400 * np.sin(phase)
    noisy = clean + np.random.default_rng(3).normal(0, 4, count)
    # 4 LSB rms against 283 LSB rms is 37 dB
    assert measure.sndr_db(noisy, cycles) == pytest.approx(37.0, abs=0.5)
    assert measure.sndr_db(noisy, cycles + 1) < 0


def test_sndr_refuses_garbled_input():
    with pytest.raises(ValueError):
        measure.sndr_db([1.0, float("nan")] * 10, 3)
    with pytest.raises(ValueError):
        measure.sndr_db([1.0] * 64, 40)


def test_code_density_finds_wide_narrow_and_missing_codes():
    import numpy as np
    hits = np.full(1024, 10)
    hits[100] = 20
    hits[200] = 5
    hits[300] = 0
    codes = np.repeat(np.arange(1024), hits)
    dnl, _, missing = measure.code_density(codes)
    mean = hits[1:1023].mean()
    assert dnl[99] == pytest.approx(20 / mean - 1)
    assert dnl[199] == pytest.approx(5 / mean - 1)
    assert dnl[299] == pytest.approx(-1.0)
    assert missing == 1
    # order of the codes does not matter
    shuffled = np.random.default_rng(1).permutation(codes)
    assert measure.code_density(shuffled)[2] == 1


def test_code_density_refuses_out_of_range():
    with pytest.raises(ValueError):
        measure.code_density([0, 1024])
    with pytest.raises(ValueError):
        measure.code_density([])


def test_reading_excess_on_and_off_target():
    vtop = 62.5e-3
    # a residue at Vtop/8 is due code 4.25; code 4 reads a quarter code low, 6 reads 1.75 high
    assert measure.reading_excess(vtop / 8, 4, vtop) == pytest.approx(-0.25)
    assert measure.reading_excess(-vtop / 8, 6, vtop) == pytest.approx(1.75)
    # half the residue is due one code more, for either sign
    assert measure.reading_excess(vtop / 16, 6, vtop) == pytest.approx(0.75)
    assert measure.reading_excess(-vtop / 16, 6, vtop) == pytest.approx(0.75)


def test_reading_excess_judges_code_8_and_skips_codes_0_and_1():
    vtop = 62.5e-3
    assert measure.reading_excess(3.54e-3, 8, vtop) == pytest.approx(8 - 1.25 - math.log2(vtop / 3.54e-3))
    assert measure.reading_excess(1e-3, 1, vtop) is None
    assert measure.reading_excess(1e-3, 0, vtop) is None


def test_reading_excess_refuses_garbled_input():
    with pytest.raises(ValueError):
        measure.reading_excess(1e-3, 9, 62.5e-3)
    with pytest.raises(ValueError):
        measure.reading_excess(float("nan"), 4, 62.5e-3)
    with pytest.raises(ValueError):
        measure.reading_excess(1e-3, 4, 0.0)
    with pytest.raises(ValueError):
        measure.reading_excess(1e-3, None, 62.5e-3)
