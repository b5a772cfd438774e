from pathlib import Path

from yanlin import serial, trim

ROOT = Path(__file__).resolve().parent.parent


def level_at(points, start_ns, time_ns):
    # the pwl as the deck sees it, with every write started at start_ns
    def seconds(text):
        if text == "0":
            return 0.0
        _, offset = text.split("+")
        return (start_ns + float(offset[:-1]) * (1e-3 if offset.endswith("p") else 1.0)) * 1e-9
    times = [seconds(time) for time, _ in points]
    levels = [level for _, level in points]
    for index in range(1, len(times)):
        if times[index] >= time_ns * 1e-9:
            span = times[index] - times[index - 1]
            fraction = (time_ns * 1e-9 - times[index - 1]) / span
            return levels[index - 1] + fraction * (levels[index] - levels[index - 1])
    return levels[-1]


def test_committed_sources_match_the_generator(tmp_path):
    fresh = tmp_path / "top_pins.spice"
    serial.write_sources(fresh)
    assert fresh.read_text() == (ROOT / "benches/top_pins.spice").read_text()


def test_each_write_shifts_in_a_frame_with_drift_zero_msb_first():
    for code in (5, -5, -16, 15):
        points = serial.pwl_points(((code, "t_start"),))
        rising = [time for time, sclk, _, _ in trim.pin_sequence(code) if sclk]
        # SDI is sampled where SCLK crosses half way, 5 ns into its rising edge
        bits = [round(level_at(points["sdi"], 0, time + 5)) for time in rising]
        assert bits == trim.frame_bits(code) == [0, 0, 0] + trim.code_bits(code)
        assert level_at(points["sload"], 0, 860) == 1


def test_edges_are_paced_and_monotonic():
    points = serial.pwl_points()["sclk"]
    sample = [point for point in points if point[0].startswith("t_plus+")]
    offsets = [float(time.split("+")[1][:-1]) for time, _ in sample]
    assert offsets == sorted(offsets) and len(set(offsets)) == len(offsets)
    assert max(b - a for a, b in zip(offsets, offsets[1:])) <= 40e3
    assert min(b - a for a, b in zip(offsets, offsets[1:])) == serial.PACE_PS
