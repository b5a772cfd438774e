import numpy as np
import pytest

from yanlin import model


def test_output_of_an_ideal_loop_is_vref_over_beta():
    assert model.output(0.6, 0.0, 0.24, 1e12, 2.5) == pytest.approx(2.5)
    assert model.output(0.6, 0.0, 0.5, 1e12, 1.2) == pytest.approx(1.2)


def test_offset_and_gain_move_the_output():
    # 1 mV of offset is 1 / beta mV at the output; A beta = 100 pulls it 1 % of the way to V_h
    assert model.output(0.6, 1e-3, 0.24, 1e12, 2.5) == pytest.approx(0.601 / 0.24)
    loop = 100.0
    expected = (0.601 / 0.24) * loop / (1 + loop) + 2.4 / (1 + loop)
    assert model.output(0.6, 1e-3, 0.24, loop / 0.24, 2.4) == pytest.approx(expected)
    # balanced at the held point, the gain has nothing to correct
    assert model.output(0.6, 0.0, 0.24, 50.0, 2.5) == pytest.approx(2.5)


def test_gain_refuses_signs_that_open_the_loop():
    assert model.gain(0.08, 2e-5) == pytest.approx(4000)
    with pytest.raises(ValueError):
        model.gain(-0.08, 2e-5)
    with pytest.raises(ValueError):
        model.gain(0.08, 0.0)


def test_trim_fit_recovers_a_known_step_and_a_bent_code():
    codes = np.arange(-16, 16)
    scale = 0.002 * codes
    scale[codes == 8] += 0.002
    ratios = 0.24 / (1 + scale)
    step, deviation = model.trim_fit(codes, ratios)
    assert step == pytest.approx(0.002, rel=0.01)
    assert deviation[codes == 8][0] == pytest.approx(1.0, abs=0.05)
    assert abs(deviation[codes == -3][0]) < 0.05


def test_worst_step_error_finds_a_short_segment_in_either_order():
    codes = np.arange(-16, 16)
    # the 8 step segment drawn at 4 steps: codes with bit 3 set fall 4 steps short, so the
    # steps into and out of bit 3 (7 to 8, -1 to 0) are about 4 steps wrong
    short = np.array([(code & 31) >> 3 & 1 for code in codes]) * -4
    ratios = 0.24 / (1 + 0.002 * (codes + short))
    worst = model.worst_step_error(codes, ratios)
    assert abs(worst) == pytest.approx(4.0, rel=0.15)
    assert model.worst_step_error(codes[::-1], ratios[::-1]) == pytest.approx(worst)
    straight = 0.24 / (1 + 0.002 * codes)
    assert abs(model.worst_step_error(codes, straight)) < 1e-9


def test_trim_fit_refuses_garbled_ratios():
    with pytest.raises(ValueError):
        model.trim_fit([1, 2, 3], [0.24, 0.23, 0.22])
    with pytest.raises(ValueError):
        model.trim_fit([-1, 0, 1], [0.24, float("nan"), 0.23])
    with pytest.raises(ValueError):
        model.trim_fit([-1, 0], [0.24, 0.23])


def test_read_target_centres_the_load_line():
    # 2.51 V at no load and 2.49 V at 50 mA centre on 2.5 V, so the 1 mA reading stays put
    assert model.read_target(2.5, [0, 1e-3, 50e-3], [2.51, 2.505, 2.49], 1e-3) == pytest.approx(2.505)
    # a line centred 0.4 % low asks for a reading 0.4 % higher, whatever the order of loads
    low = model.read_target(2.5, [50e-3, 0, 1e-3], [2.48, 2.50, 2.495], 1e-3)
    assert low == pytest.approx(2.495 * 2.5 / 2.49)
    with pytest.raises(ValueError):
        model.read_target(2.5, [0, 1e-3], [2.5, 2.49], 5e-3)
