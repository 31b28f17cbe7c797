import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / 'model'))
import channel_model  # noqa: E402

FREQUENCY = np.logspace(5, 9, 81)


def response(numerator, denominator):
    return channel_model.evaluate(np.array(numerator), np.array(denominator), FREQUENCY)


def test_fit_recovers_two_poles():
    # 300 kohm with poles near 4 and 40 MHz, in the scaled variable s / (2 pi 10 MHz)
    numerator, denominator = [300e3 * 0.4 * 4.0], [0.4 * 4.0, 4.4, 1.0]
    fitted, error = channel_model.fit_response('transimpedance', FREQUENCY, response(numerator, denominator), False)
    assert error < 1e-3
    order = fitted['transimpedance_order']
    values = channel_model.evaluate(np.array([fitted[f'transimpedance_numerator{k}'] for k in range(order)]),
                                    np.append([fitted[f'transimpedance_denominator{k}'] for k in range(order)], 1.0),
                                    np.array([1e5, 5e6]))
    assert abs(values[0]) == pytest.approx(300e3, rel=1e-3)
    assert values[1] == pytest.approx(channel_model.evaluate(np.array(numerator), np.array(denominator), np.array([5e6]))[0], rel=1e-3)


def test_fit_keeps_a_direct_term_when_proper():
    numerator, denominator = [0.7 * 2.0, 0.5, 0.3], [2.0, 3.0, 1.0]
    fitted, error = channel_model.fit_response('follow', FREQUENCY, response(numerator, denominator), True)
    assert error < 1e-3
    order = fitted['follow_order']
    assert fitted[f'follow_numerator{order}'] == pytest.approx(0.3, rel=1e-2)


def test_fit_refuses_an_unstable_response():
    # a right-half-plane pole pair cannot be fitted by a stable model
    unstable = response([1.0], [1.0, -0.5, 1.0])
    with pytest.raises(ValueError):
        channel_model.fit_response('follow', FREQUENCY, unstable, True)


def test_run_refuses_missing_parameters(tmp_path):
    with pytest.raises(ValueError, match='lacks'):
        channel_model.run(tmp_path / 'none', {'r_m': 47.75e3}, (5e6, 0.01, 0, 0), 16)


def test_run_refuses_a_parameter_that_is_not_a_number(tmp_path):
    parameters = {name: 1.0 for name in channel_model.PARAMETERS}
    parameters['level_step'] = float('nan')
    with pytest.raises(ValueError, match='not a number'):
        channel_model.run(tmp_path / 'none', parameters, (5e6, 0.01, 0, 0), 16)
