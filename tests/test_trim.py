from pathlib import Path

import pytest

from yanlin import trim


def test_code_from_a_low_reading():
    # 0.6 % low against the target needs +3 steps of 0.2 %
    target = 2.506
    assert trim.pick_code(target / 1.006, target, 0.002) == 3
    assert trim.pick_code(target / 0.994, target, 0.002) == -3
    assert trim.pick_code(target / 1.006, target, 0.001) == 6


def test_code_rounds_to_the_nearest_step():
    target = 2.5
    assert trim.pick_code(target / (1 + 0.0029), target, 0.002) == 1
    assert trim.pick_code(target / (1 + 0.0031), target, 0.002) == 2
    assert trim.pick_code(target * (1 + 0.0031), target, 0.002) == -2


def test_code_is_clamped_to_the_register():
    assert trim.pick_code(2.0, 2.5, 0.002) == 15
    assert trim.pick_code(3.0, 2.5, 0.002) == -16


def test_bits_are_twos_complement_msb_first():
    assert trim.code_bits(0) == [0, 0, 0, 0, 0]
    assert trim.code_bits(1) == [0, 0, 0, 0, 1]
    assert trim.code_bits(-1) == [1, 1, 1, 1, 1]
    assert trim.code_bits(-16) == [1, 0, 0, 0, 0]
    assert trim.code_bits(15) == [0, 1, 1, 1, 1]


def test_bits_refuse_codes_outside_the_register():
    with pytest.raises(ValueError):
        trim.code_bits(16)
    with pytest.raises(ValueError):
        trim.code_bits(-17)


def test_reading_must_be_a_positive_number():
    with pytest.raises(ValueError):
        trim.pick_code(float("nan"), 2.5, 0.002)
    with pytest.raises(ValueError):
        trim.pick_code(0.0, 2.5, 0.002)
    with pytest.raises(ValueError):
        trim.pick_code(2.5, 2.5, -0.002)


def test_constants_from_the_model():
    # a divider whose 1 / beta grows 0.2 % a code, and a load line of 2.510, 2.506 and 2.490 V
    codes = list(range(-16, 16))
    ratios = [0.24 / (1 + 0.002 * code) for code in codes]
    step, target = trim.constants(codes, ratios, [2.510, 2.506, 2.490])
    assert step == pytest.approx(0.002)
    assert target == pytest.approx(2.5 * 2.506 / 2.5)
    step, target = trim.constants(codes, ratios, [2.500, 2.499, 2.480])
    assert target == pytest.approx(2.5 * 2.499 / 2.490)


def test_verify_checks_every_level():
    assert trim.verify({2.5: 2.51, 1.8: 1.806, 1.2: 1.203})[0]
    assert not trim.verify({2.5: 2.51, 1.8: 1.8, 1.2: 1.21})[0]
    assert not trim.verify({2.5: 2.5, 1.8: 1.79, 1.2: 1.2})[0]
    assert trim.verify({2.5: 2.49, 1.8: 1.8, 1.2: 1.2})[0]
    assert not trim.verify({2.5: 2.485, 1.8: 1.8, 1.2: 1.2})[0]
    passed, errors = trim.verify({2.5: 2.4, 1.8: 1.8, 1.2: 1.2})
    assert not passed and errors[2.5] == pytest.approx(-0.04) and errors[1.2] == 0


def test_verify_needs_every_level():
    with pytest.raises(ValueError):
        trim.verify({2.5: 2.5, 1.2: 1.2})

def test_frame_sends_drift2_first_and_trim0_last():
    assert trim.frame_bits(-5) == [0, 0, 0, 1, 1, 0, 1, 1]
    assert trim.frame_bits(0, 6) == [1, 1, 0, 0, 0, 0, 0, 0]
    assert trim.frame_bits(15, 7) == [1, 1, 1, 0, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        trim.frame_bits(0, 8)
    with pytest.raises(ValueError):
        trim.frame_bits(0, -1)


def test_pin_sequence_shifts_a_whole_frame_then_loads():
    events = trim.pin_sequence(-5, 3)
    rising = [sdi for (_, sclk, sdi, _), (_, before, _, _) in zip(events[1:], events) if sclk and not before]
    assert rising == trim.frame_bits(-5, 3) == [0, 1, 1, 1, 1, 0, 1, 1]
    times = [time for time, *_ in events]
    assert times == sorted(times)
    loads = [time for time, _, _, sload in events if sload]
    assert len(loads) == 1 and loads[0] > max(time for time, sclk, _, _ in events if sclk)


def test_committed_sequences_match_the_procedure(tmp_path):
    written = trim.write_sequences(tmp_path / "sequences.txt") or tmp_path / "sequences.txt"
    committed = Path(__file__).parent / "cases/trim_sequences.txt"
    assert committed.read_text() == written.read_text()
