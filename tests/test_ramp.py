import re
from pathlib import Path

from yanlin import ramp

ROOT = Path(__file__).resolve().parent.parent


def points(lines, start, duration, level):
    # the pwl as ngspice sees it, with the deck's parameters put in
    text = " ".join(line.lstrip("+ ") for line in lines[1:-1]).replace("1u", repr(start))
    values = {"tramp": duration, "vdd": level, "vin_v": level}
    fields = [eval(re.sub(r"(?<![0-9.])[A-Za-z_]+", lambda name: repr(values[name.group()]), field.strip("{}")))
              for field in text.split()]
    return list(zip(fields[0::2], fields[1::2]))


def test_ramp_has_a_point_every_two_hundredth():
    pairs = points(ramp.ramp_source("vin", "vin", "1u", "tramp", "vdd"), 1e-6, 1e-6, 3.3)
    times = [time for time, _ in pairs]
    assert len(pairs) == 202
    assert pairs[1] == (1e-6, 0)
    assert abs(pairs[-1][0] - 2e-6) < 1e-15 and abs(pairs[-1][1] - 3.3) < 1e-12
    steps = [later - earlier for earlier, later in zip(times[1:], times[2:])]
    assert max(steps) < 5.001e-9 and min(steps) > 4.999e-9


def test_ramp_is_a_straight_line():
    pairs = points(ramp.ramp_source("vin", "vin", "1u", "tramp", "vdd"), 1e-6, 1e-5, 3.0)
    for time, level in pairs[1:]:
        assert abs(level - 3.0 * (time - 1e-6) / 1e-5) < 1e-9


def test_startup_deck_holds_the_generated_ramp():
    deck = (ROOT / "benches/startup.sp").read_text()
    assert "\n".join(ramp.ramp_source("vin", "vin", "1u", "tramp", "vdd")) in deck
    bench = (ROOT / "benches/blocks/level_shifter.sp").read_text()
    assert "\n".join(ramp.ramp_source("vvin", "vin", "1u", "tramp", "vin_v")) in bench
