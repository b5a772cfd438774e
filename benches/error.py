import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from yanlin import fixture, trim
from yanlin.measure import percent_error, worst_magnitude

LINES = (3.0, 3.3, 3.6)
LOADS = (0.0, 1e-3, 50e-3)
MODES = ((1, "2v5"), (0, "1v2"))
MID = "1v8"


def tester(folder):
    # the model's blocks at the read conditions, then the read itself, all of one draw
    control = fixture.tester_blocks() + fixture.closed_output(
        "read", mode=1, code=0, load=trim.READ_LOAD, vin=trim.READ_VIN, temp=trim.READ_TEMP)
    figures = fixture.simulate("tester", "yanlin trim at the tester", control, folder)
    (measured,) = fixture.expect(figures, ["read"], folder)
    step, target = fixture.tester_constants(figures, folder)
    return measured, step, target


def outputs(code, temp, folder, load_lines, with_middle):
    # the tester's check of every level, then line and load at the row's temperature, trimmed
    # and at code 0 in the two modes and, when asked, trimmed at 1.8 V, then the trimmed load
    # lines at 3.3 V for the datasheet's curve
    control = []
    for tag, (mode, mid, _) in fixture.LEVELS.items():
        control += fixture.closed_output(f"verify_{tag}", temp=trim.READ_TEMP, vin=trim.READ_VIN,
                                         load=trim.READ_LOAD, mode=mode, mid=mid, code=code)
    points = [(trimmed, mode, vin, load) for trimmed in (True, False) for mode, _ in MODES
              for vin in LINES for load in LOADS]
    for index, (trimmed, mode, vin, load) in enumerate(points):
        control += fixture.closed_output(f"point_{index}", temp=temp, vin=vin, load=load,
                                         mode=mode, code=code if trimmed else 0)
    mode, mid, target = fixture.LEVELS[MID]
    middle = [(vin, load) for vin in LINES for load in LOADS] if with_middle else []
    for index, (vin, load) in enumerate(middle):
        control += fixture.closed_output(f"middle_{index}", temp=temp, vin=vin, load=load,
                                         mode=mode, mid=mid, code=code)
    control += ["set wr_singlescale", "set wr_vecnames"]
    for mode, tag in MODES if load_lines else ():
        control += fixture.settings(temp=temp, vin=trim.READ_VIN, load=0, mode=mode, code=code,
                                    loop=1)
        control += ["dc iload 0 0.05 2.5e-3", f"wrdata loadline_{tag}.txt v(vout)"]
    figures = fixture.simulate("grid", "yanlin static output error", control, folder)

    verified = dict(zip([level for _, _, level in fixture.LEVELS.values()], fixture.expect(
        figures, [f"verify_{tag}" for tag in fixture.LEVELS], folder)))
    values = fixture.expect(figures, [f"point_{index}" for index in range(len(points))], folder)
    errors = {(trimmed, mode): [] for trimmed in (True, False) for mode, _ in MODES}
    for (trimmed, mode, _, _), vout in zip(points, values):
        errors[trimmed, mode].append(percent_error(vout, fixture.TARGETS[mode]))
    errors[MID] = [percent_error(vout, target) for vout in fixture.expect(
        figures, [f"middle_{index}" for index in range(len(middle))], folder)]
    outputs = dict(zip(points, values))
    return verified, errors, outputs


def main(middle=False):
    # the 1.8 V level's grid runs when asked for (python3 benches/error.py middle)
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    measured, step, target = tester(folder)
    code = trim.pick_code(measured, target, step)
    print(f"read_v = {measured:.6g}")
    print(f"step_pct = {step * 100:.6g}")
    print(f"read_target_v = {target:.6g}")
    print(f"code = {code}")

    # the load lines feed only the datasheet's curve at tt, and they are a quarter of the run
    load_lines = os.environ["SIGNOFF_CORNER"] == "tt" and not fixture.mismatch()
    verified, errors, points = outputs(code, temp, folder, load_lines, middle)
    passed, deviations = trim.verify(verified)
    for tag, (_, _, level) in fixture.LEVELS.items():
        print(f"verify_{tag}_pct = {deviations[level] * 100:.4g}")
    if not passed:
        print("note: the part fails the tester's verification")
    print(f"error_2v5_pct = {worst_magnitude(errors[True, 1]):.6g}")
    print(f"error_1v2_pct = {worst_magnitude(errors[True, 0]):.6g}")
    if middle:
        print(f"error_1v8_pct = {worst_magnitude(errors[MID]):.6g}")
    print(f"untrimmed_2v5_pct = {worst_magnitude(errors[False, 1]):.6g}")
    print(f"untrimmed_1v2_pct = {worst_magnitude(errors[False, 0]):.6g}")
    for mode, tag in MODES:
        full, none = (points[True, mode, trim.READ_VIN, load] for load in (LOADS[-1], LOADS[0]))
        change = full - none
        print(f"load_reg_{tag}_mv = {1e3 * change:.6g}")
    return 0


if __name__ == "__main__":
    fixture.command(lambda: main(middle=sys.argv[1:] == ["middle"]))
