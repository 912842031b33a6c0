import numpy as np
import pytest

from dipsha.edges import falling_crossing
from dipsha.match import GATE_LEVEL, trim_steps
from dipsha.records import RecordError

TCK = 1 / 60e6
TS0 = 1.5 * TCK + 50e-12


def gate(time, edges, width=150e-12):
    """Boosted gate above vsum: 2.5 V while tracking, falling on each edge, back up 3 ns later."""
    level = np.full_like(time, 2.5)
    for edge in edges:
        fall = 1.25 - 1.25 * np.tanh((time - edge) / width)
        rise = 1.25 + 1.25 * np.tanh((time - edge - 3e-9) / width)
        inside = (time > edge - 2e-9) & (time < edge + 4.5e-9)
        level[inside] = np.where(time < edge + 1.5e-9, fall, rise)[inside]
    return level


@pytest.mark.parametrize("step, tolerance", [(20e-12, 0.02e-12), (50e-12, 0.3e-12)])
@pytest.mark.parametrize("phase", [0.0, 13e-12, 31e-12])
def test_crossing_of_a_smooth_edge_off_the_grid(step, tolerance, phase):
    time = np.arange(0, 10e-9, step) + phase
    exact = 4.321e-9 + 150e-12 * np.arctanh(1 - GATE_LEVEL / 1.25)
    assert falling_crossing(time, gate(time, [4.321e-9]), GATE_LEVEL, 2e-9) == pytest.approx(exact, abs=tolerance)


def test_crossing_before_the_start_is_passed_over():
    time = np.arange(0, 20e-9, 10e-12)
    values = gate(time, [3e-9, 11e-9])
    assert falling_crossing(time, values, GATE_LEVEL, 9e-9) == pytest.approx(
        11e-9 + 150e-12 * np.arctanh(1 - GATE_LEVEL / 1.25), abs=0.05e-12)


def test_missing_crossing_fails():
    time = np.arange(0, 10e-9, 10e-12)
    with pytest.raises(RecordError):
        falling_crossing(time, np.full_like(time, 2.5), GATE_LEVEL, 0)


@pytest.mark.parametrize("step_x, step_y", [(11.2e-12, 11.6e-12), (11.6e-12, 11.2e-12), (9.5e-12, -2e-12)])
def test_trim_steps_of_each_channel(step_x, step_y):
    # X samples at even samples, Y at odd; the record ends at sample 32, where X is trimmed, and
    # Y is trimmed at 33. Each channel's untrimmed delay differs, so a swapped channel shows.
    time = np.arange(0, TS0 + 34 * TCK, 20e-12) + 7e-12
    delay_x, delay_y = 248.5e-12, 251.3e-12
    gate_x = gate(time, [TS0 + 30 * TCK + delay_x, TS0 + 32 * TCK + delay_x + step_x])
    gate_y = gate(time, [TS0 + 31 * TCK + delay_y, TS0 + 33 * TCK + delay_y + step_y])
    measured = trim_steps(time, gate_x, gate_y, TS0, TCK, 32)
    assert measured == pytest.approx((step_x, step_y), abs=0.05e-12)
