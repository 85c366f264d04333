"""Tests of the model's parameter fits on synthetic core sweeps"""

import math

import pytest

from model import characterise, core_sweep, fit, threshold_check


def synthetic(offset=0.3, octave=0.85, base=12.0, replica=7.2, threshold=0.1, step=0.85,
              trim_ns=0.05, held=(1, 10), magnitudes=None, slower_negative=0.0):
    """Readings of an ideal logarithmic comparator and a linear Vernier TDC, in DAC LSB."""
    plan = core_sweep.decision_plan(*held, plan="full")
    readings = []
    for value, trim_cmp, trim_tdc in plan:
        # a comparator code 16 away moves the offset by 16 steps of 0.2 LSB
        moved = offset - (trim_cmp - held[0]) * 0.2
        overdrive = value - moved
        positive = overdrive >= 0
        delay = base - octave * math.log2(max(abs(overdrive), 1e-6)) + (0 if positive else slower_negative)
        interval = delay - replica - (trim_tdc - held[1]) * trim_ns
        code = sum(1 for k in range(8) if interval > threshold + k * step)
        readings.append({"input_lsb": value, "trim_cmp": trim_cmp, "trim_tdc": trim_tdc,
                         "main_ns": delay, "replica_ns": replica, "dec": int(positive), "code": code})
    return readings


def fitted(readings, held=(1, 10)):
    # inputs are given in DAC LSB: one volt a LSB on both scales
    return fit.core_parameters(readings, 1.0, 1.0, *held)


def test_known_comparator_and_tdc():
    result = fitted(synthetic())
    assert result["offset_lsb"] == pytest.approx(0.3, abs=0.02)
    assert result["octave_ns"] == pytest.approx(0.85, rel=0.02)
    assert result["trim_step_lsb"] == pytest.approx(0.2, rel=0.05)
    assert result["replica_ns"] == pytest.approx(7.2)
    assert result["tdc_step_ns"] == pytest.approx(0.85, rel=0.05)
    assert result["threshold_ns"] == pytest.approx(0.1, abs=0.15)
    assert result["tdc_trim_ns"] == pytest.approx(0.05, abs=0.02)


def test_offset_sign_is_kept():
    assert fitted(synthetic(offset=-0.4))["offset_lsb"] == pytest.approx(-0.4, abs=0.02)
    assert fitted(synthetic(offset=0.4))["offset_lsb"] == pytest.approx(0.4, abs=0.02)


def test_a_doubled_step_is_seen():
    assert fitted(synthetic(step=1.7))["tdc_step_ns"] == pytest.approx(1.7, rel=0.05)


def test_thresholds_follow_each_sign():
    # a negative residue that decides 0.25 ns later clears each threshold at a larger residue
    result = fitted(synthetic(slower_negative=0.25))
    for positive, extra, sign in ((True, 0.0, 1), (False, 0.25, -1)):
        levels = fit.thresholds_lsb(result, positive)
        for stage in range(1, 6):
            overdrive = 2 ** ((12.0 + extra - 7.2 - 0.1 - stage * 0.85) / 0.85)
            expected = overdrive + sign * 0.3
            assert levels[stage] == pytest.approx(expected, rel=0.08), (positive, stage)


def test_a_non_monotonic_comparator_is_refused():
    readings = synthetic()
    for item in readings:
        if abs(item["input_lsb"]) < 1:
            item["dec"] = 1 - item["dec"]
    with pytest.raises(ValueError):
        fitted(readings)


def test_missing_second_codes_are_refused():
    readings = [item for item in synthetic() if (item["trim_cmp"], item["trim_tdc"]) == (1, 10)]
    with pytest.raises(ValueError):
        fitted(readings)


def test_sweep_table_must_be_whole(tmp_path):
    table = tmp_path / "sweep.txt"
    table.write_text("time v(ck_cmp)\n0 0\n")
    with pytest.raises(RuntimeError):
        core_sweep.read(table, [(1.0, 0, 0)], 1.2, 1.0)


def test_figures_are_read_by_name():
    text = "noise_mv = 0.5\nnoise_mv_other = x\n unit_step_mv = 1.7761e+00\nnot a figure\n"
    found = characterise.figures(text)
    assert found == {"noise_mv": 0.5, "unit_step_mv": 1.7761}


def test_kit_unit_sigma_scales_with_area():
    small = characterise.kit_unit_sigma(1.14e-6, 1.14e-6)
    large = characterise.kit_unit_sigma(2.28e-6, 2.28e-6)
    assert small == pytest.approx(2 * large)
    assert 0.001 < small < 0.05


def _stepping(magnitudes, steps):
    """Codes of an ideal TDC whose code c holds up to the residue steps[c - 1]."""
    return [sum(1 for level in steps if magnitude <= level) for magnitude in magnitudes]


def _check(core_steps, model_steps):
    checks = threshold_check.CHECK_MAGNITUDES
    core = {(sign, m): c for sign in (1, -1) for m, c in zip(checks, _stepping(checks, core_steps))}
    fine = [checks[0] * 2 ** (n / 60) for n in range(121)]
    model = {sign: list(zip(fine, _stepping(fine, model_steps))) for sign in (1, -1)}
    return max(error for *_, error in threshold_check.step_errors(core, model))


def test_a_model_step_inside_the_cores_interval_is_no_error():
    assert _check([50.0, 30.0, 15.0], [52.0, 31.0, 15.0]) == 0.0


def test_a_model_step_past_the_cores_interval_counts_its_distance():
    # the core steps to code 2 between the check residues 29.3 and 34.9 LSB; a model T2 at 43.7
    # lies log2(43.7 / 34.9) code beyond
    checks = threshold_check.CHECK_MAGNITUDES
    above = min(m for m in checks if m > 31.0)
    assert _check([50.0, 31.0, 15.0], [50.0, 43.7, 15.0]) == pytest.approx(math.log2(43.7 / above), abs=0.02)


def test_a_core_code_that_rises_with_the_residue_is_refused():
    checks = threshold_check.CHECK_MAGNITUDES
    core = {(sign, m): (1 if m > 40 else 0) for sign in (1, -1) for m in checks}
    model = {sign: [(m, 0) for m in checks] for sign in (1, -1)}
    with pytest.raises(ValueError):
        threshold_check.step_errors(core, model)


def test_the_die_plan_holds_the_codes_and_fills_16_to_64_lsb():
    plan = core_sweep.decision_plan(1, 10, plan="die")
    assert {(trim_cmp, trim_tdc) for _, trim_cmp, trim_tdc in plan} == {(1, 10)}
    assert len([value for value, _, _ in plan if 16 < abs(value) < 64]) >= 6


def test_given_trims_stand_in_for_second_codes():
    readings = [item for item in synthetic() if (item["trim_cmp"], item["trim_tdc"]) == (1, 10)]
    result = fit.core_parameters(readings, 1.0, 1.0, 1, 10, trims=(0.2, 0.05))
    assert result["trim_step_lsb"] == 0.2
    assert result["tdc_trim_ns"] == 0.05
    assert result["tdc_step_ns"] == pytest.approx(0.85, rel=0.05)


def test_the_step_to_code_1_is_not_judged():
    # the skip table skips nothing on code 1, so a model T1 far from the core's counts nothing
    assert _check([50.0, 30.0, 15.0], [40.0, 30.0, 15.0]) == 0.0
