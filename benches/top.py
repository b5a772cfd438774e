import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from yanlin import fixture
from yanlin.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
WRITTEN = (5, -5)
WRITE_FIGURES = ["vout_code0_v", "vout_plus5_v", "vout_minus5_v", "step_pct", "drift_pct",
                 "trim_code0", "trim_plus5", "trim_minus5", "sdo_plus5", "sdo_minus5"]
RESET_FIGURES = ["reset_vout_v", "reset_code_held", "reset_code", "reset_sdo", "reset_rail_v"]
RAIL_V = 0.2
PRINTED = re.compile(r"^(\w+) = (\S+)$")


def model_step(folder):
    # the model's step for the same two codes, from the divider of this run; this deck's
    # circuit differs from the top deck's, so it would draw other mismatch, and the bench
    # has no mismatch rows
    control = []
    for code in (0,) + WRITTEN:
        control += fixture.divider_ratio(f"beta_{fixture.code_name(code)}", 1, code,
                                         fixture.TARGETS[1])
    figures = fixture.simulate("divider", "yanlin top, divider at the written codes", control,
                               folder)
    base, plus, minus = fixture.expect(
        figures, [f"beta_{fixture.code_name(code)}" for code in (0,) + WRITTEN], folder)
    return (base / plus - base / minus) / (WRITTEN[0] - WRITTEN[1])


def run_top_deck(name, names, folder):
    # a deck of benches/ with the run's models and cells, and paths from the project's root
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    title, body = text.split("\n", 1)
    body = body.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    body = re.sub(r"(?m)^\.include (?!/)(\S+)", lambda match: f".include {ROOT / match.group(1)}",
                  body)
    deck = "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", body])
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = path.with_suffix(".log")
    figures = {}
    for line in fixture.run_deck(path).splitlines():
        match = PRINTED.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not printed, see {log}")
    return {name: figures[name] for name in names}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    step = model_step(folder)
    figures = run_top_deck("top", WRITE_FIGURES, folder)
    for name, value in figures.items():
        print(f"{name} = {value:.8g}")
    print(f"model_step_pct = {100 * step:.6g}")
    print(f"step_error_pct = {100 * (figures['step_pct'] / (100 * step) - 1):.4g}")

    # power-up with RST_N held, against the same part's output at code 0 after a normal reset
    reset = run_top_deck("top_reset", RESET_FIGURES, folder)
    if reset["reset_rail_v"] > RAIL_V:
        raise MeasureError(f"a TRIM bit sits {reset['reset_rail_v']:.3g} V from its rail at the "
                           f"power-up reads")
    for name, value in reset.items():
        print(f"{name} = {value:.8g}")
    print(f"reset_error_pct = {100 * (reset['reset_vout_v'] / figures['vout_code0_v'] - 1):.4g}")
    return 0


if __name__ == "__main__":
    fixture.command(main)
