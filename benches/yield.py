import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from yanlin import fixture, model, trim
from yanlin.measure import MeasureError

MODES = ((1, "2v5"), (0, "1v2"))
TEMPS = (-40.0, 27.0, 125.0)
LINES = (3.0, 3.6)
LOADS = (0.0, 50e-3)
CHORD = (trim.CODE_MIN, 0, trim.CODE_MAX)

# block simulations with mismatch, each at a fixed seed of this bench's own
SEEDS = range(7001, 7021)
MODEL_SAMPLES = 2000
DRAW_SEED = 2000
LIMIT_PCT = 1.0

# ngspice runs of one thread each, side by side
WORKERS = 4


def nominal(folder, pool):
    # the run's own draw: the tester's blocks, the divider, and the error amplifier at the ends
    # of line and load, in both modes and at both ends of temperature; the divider's code table
    # is taken at 27 C only, because the segments and the string are of one resistor and the
    # trim scales alike at every temperature
    decks = {"tester": fixture.tester_line()}
    for mode, tag in MODES:
        control = []
        for code in fixture.CODES:
            control += fixture.divider_ratio(f"table_{tag}_{fixture.code_name(code)}", mode, code,
                                             fixture.TARGETS[mode], temp=trim.READ_TEMP)
        decks[f"table_{tag}"] = control
        for place, temp in enumerate(TEMPS):
            control = fixture.divider_ratio(f"beta_{tag}_t{place}", mode, 0,
                                            fixture.TARGETS[mode], temp=temp)
            for line, vin in enumerate(LINES):
                for index, load in enumerate(LOADS):
                    control += fixture.balance(f"amp_{tag}_t{place}_v{line}_l{index}", mode,
                                               fixture.TARGETS[mode], load=load, vin=vin,
                                               temp=temp)
            decks[f"grid_{tag}_t{place}"] = control
    runs = {name: pool.submit(fixture.simulate, f"nominal_{name}",
                              "yanlin yield, blocks without mismatch", control, folder)
            for name, control in decks.items()}
    figures = {}
    for run in runs.values():
        figures.update(run.result())

    ratios = {}
    amplifiers = {}
    for mode, tag in MODES:
        table = np.array(fixture.expect(
            figures, [f"table_{tag}_{fixture.code_name(code)}" for code in fixture.CODES], folder))
        for place, _ in enumerate(TEMPS):
            (base,) = fixture.expect(figures, [f"beta_{tag}_t{place}"], folder)
            ratios[mode, place] = table * base / table[fixture.CODES.index(0)]
            for line, _ in enumerate(LINES):
                for index, _ in enumerate(LOADS):
                    amplifiers[mode, place, line, index] = fixture.amplifier(
                        figures, f"amp_{tag}_t{place}_v{line}_l{index}", folder)
    tester = tester_parts(figures, folder)
    return ratios, amplifiers, tester


def tester_parts(figures, folder):
    # the error amplifier along the load line at the read conditions
    return [fixture.amplifier(figures, f"tester_amp_{index}", folder)
            for index, _ in enumerate(trim.LINE_LOADS)]


def mismatch_header(seed, folder):
    # the corner's header with mismatch switched on at this bench's seed
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=\d+\s*$", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?m)^\.option seed=\S+\s*$", f".option seed={seed}", text)
    if switched != 1 or seeded != 1:
        raise MeasureError("the header has no single mismatch switch and seed line to set")
    path = Path(folder) / f"header_{seed}.spice"
    path.write_text(text)
    return path


def sample(seed, folder):
    # offset at no load, divider ratio at code 0 and trim scale, 27 C, 3.3 V
    control = []
    for mode, tag in MODES:
        control += fixture.balance(f"amp_{tag}", mode, fixture.TARGETS[mode],
                                   vin=trim.READ_VIN, temp=trim.READ_TEMP)
        for code in CHORD:
            control += fixture.divider_ratio(f"beta_{tag}_{fixture.code_name(code)}", mode,
                                             code, fixture.TARGETS[mode], temp=trim.READ_TEMP)
    figures = fixture.simulate(f"sample_{seed}", f"yanlin yield, blocks at seed {seed}",
                               control, folder, header=mismatch_header(seed, folder))
    row = []
    for mode, tag in MODES:
        _, offset, _ = fixture.amplifier(figures, f"amp_{tag}", folder)
        low, middle, high = fixture.expect(
            figures, [f"beta_{tag}_{fixture.code_name(code)}" for code in CHORD], folder)
        row += [offset, np.log(middle), (middle / high - middle / low) / (CHORD[2] - CHORD[0])]
    return row


def spread(folder, pool):
    rows = np.array([run.result() for run in
                     [pool.submit(sample, seed, folder) for seed in SEEDS]])
    if np.ptp(rows[:, 0]) == 0:
        raise MeasureError("every seed gave the same offset, so mismatch was not drawn")
    return rows


def trimmed_errors(ratios, amplifiers, tester, shift):
    # one model sample: read at the tester, pick the code, then every corner of the grid
    offset_shift = {1: shift[0], 0: shift[3]}
    beta_shift = {1: np.exp(shift[1]), 0: np.exp(shift[4])}
    scale_shift = {1: shift[2], 0: shift[5]}

    def beta(table, mode, code):
        # the nominal code table, moved by the sample's ratio at code 0 and its trim scale
        base = table[fixture.CODES.index(0)]
        scale = base / table[fixture.CODES.index(code)] - 1
        return base * beta_shift[mode] / (1 + scale + scale_shift[mode] * code)

    read_table = ratios[1, TEMPS.index(trim.READ_TEMP)]
    line = [model.output(vref, offset + offset_shift[1], beta(read_table, 1, 0), gain,
                         fixture.TARGETS[1])
            for vref, offset, gain in tester]
    sample_ratios = [beta(read_table, 1, code) for code in fixture.TESTER_CODES]
    step, target = trim.constants(fixture.TESTER_CODES, sample_ratios, line)
    read = line[trim.LINE_LOADS.index(trim.READ_LOAD)]
    code = trim.pick_code(read, target, step)

    errors = {}
    for (mode, place, line_index, load_index), (vref, offset, gain) in amplifiers.items():
        output = model.output(vref, offset + offset_shift[mode], beta(ratios[mode, place], mode,
                                                                          code), gain,
                              fixture.TARGETS[mode])
        errors[mode, place, line_index, load_index] = 100 * (output / fixture.TARGETS[mode] - 1)
    return code, errors


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    with ThreadPoolExecutor(WORKERS) as pool:
        ratios, amplifiers, tester = nominal(folder, pool)
        rows = spread(folder, pool)
    deviations = rows - rows.mean(axis=0)

    # parameters drawn with the covariance of the simulated seeds
    generator = np.random.default_rng(DRAW_SEED)
    weights = generator.standard_normal((MODEL_SAMPLES, len(SEEDS)))
    shifts = weights @ deviations / np.sqrt(len(SEEDS) - 1)

    worst = []
    codes = []
    for shift in shifts:
        code, errors = trimmed_errors(ratios, amplifiers, tester, shift)
        codes.append(code)
        worst.append(max(errors.values(), key=abs))
    worst = np.array(worst)
    passed = np.abs(worst) <= LIMIT_PCT
    print(f"trimmed_yield_pct = {100 * passed.mean():.4g}")
    print(f"worst_error_pct = {worst[np.argmax(np.abs(worst))]:.4g}")
    print(f"offset_sigma_mv = {1e3 * rows[:, 0].std(ddof=1):.4g}")
    print(f"code_min = {min(codes)}")
    print(f"code_max = {max(codes)}")
    return 0


if __name__ == "__main__":
    fixture.command(main)
