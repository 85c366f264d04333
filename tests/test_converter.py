"""Tests of the converter run measurements"""

import pytest

from benches import converter

PERIOD = converter.CLOCK_PERIOD


def columns_with_bump(edge_index, bump):
    """VCM flat at 0.5 V with one bump after the given edge of a two-decision conversion."""
    first = 1e-6
    times = [first - 10e-9 + k * 1e-9 for k in range(int(1.8 * PERIOD / 1e-9))]
    edge = first + edge_index * PERIOD / 2
    values = [0.5 + (bump if edge + 5e-9 <= t <= edge + 20e-9 else 0.0) for t in times]
    readings = [(first + PERIOD / 2, 1, 3), (first + 3 * PERIOD / 2, 0, 5)]
    return {"time": times, "xdut.xanalog.vcm": values}, readings


def test_flat_vcm_does_not_move():
    columns, readings = columns_with_bump(1, 0.0)
    assert converter.vcm_movement(columns, readings) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("edge_index", [0, 1, 2, 3])
@pytest.mark.parametrize("bump", [2e-3, -3e-3])
def test_a_bump_after_any_edge_is_seen_in_size(edge_index, bump):
    columns, readings = columns_with_bump(edge_index, bump)
    assert converter.vcm_movement(columns, readings) == pytest.approx(abs(bump), rel=1e-6)


def test_no_decisions_fails():
    columns, _ = columns_with_bump(0, 1e-3)
    with pytest.raises(ValueError):
        converter.vcm_movement(columns, [])
