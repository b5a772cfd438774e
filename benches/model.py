import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from yanlin import fixture, model

CODES = fixture.CODES

# the two modes' trim is fitted over every code; the 1.8 V level's step over the tester's codes,
# since its taps share the trim leg with the other two
CODES_OF = {"2v5": CODES, "1v8": fixture.TESTER_CODES, "1v2": CODES}


def main(agreement_only=False):
    folder = Path(os.environ["SIGNOFF_DIR"])

    # the 1.8 V level's rows are held at the nominal corners, so mismatch samples leave it out;
    # the trim's linearity stays a figure of the two modes
    levels = ["2v5", "1v2"] if fixture.mismatch() else ["2v5", "1v8", "1v2"]
    codes_of = {tag: [0] for tag in levels} if agreement_only else CODES_OF

    # transistors first, then the blocks of the same run and so of the same mismatch draw
    control = []
    for tag in levels:
        mode, mid, _ = fixture.LEVELS[tag]
        control += fixture.closed_output(f"vout_{tag}", mode=mode, mid=mid)
    for tag in levels:
        mode, mid, target = fixture.LEVELS[tag]
        control += fixture.balance(f"amp_{tag}", mode, target, mid=mid)
        for code in codes_of[tag]:
            control += fixture.divider_ratio(f"beta_{tag}_{fixture.code_name(code)}", mode, code,
                                             target, mid=mid)
    figures = fixture.simulate("model", "yanlin static-error model", control, folder)

    inl = []
    dnl = []
    for tag in levels:
        _, _, target = fixture.LEVELS[tag]
        (measured,) = fixture.expect(figures, [f"vout_{tag}"], folder)
        vref, offset, gain = fixture.amplifier(figures, f"amp_{tag}", folder)
        codes = codes_of[tag]
        ratios = fixture.expect(figures, [f"beta_{tag}_{fixture.code_name(code)}"
                                          for code in codes], folder)
        beta = ratios[codes.index(0)]
        predicted = model.output(vref, offset, beta, gain, target)
        print(f"agree_{tag}_mv = {(predicted - measured) * 1e3:.6g}")
        print(f"vout_model_{tag}_v = {predicted:.8g}")
        print(f"vout_transistors_{tag}_v = {measured:.8g}")
        print(f"offset_{tag}_mv = {offset * 1e3:.6g}")
        print(f"gain_{tag}_db = {20 * np.log10(gain):.5g}")
        print(f"beta_{tag} = {beta:.8g}")
        if agreement_only:
            continue
        step, deviation = model.trim_fit(codes, ratios)
        print(f"step_{tag}_pct = {step * 100:.6g}")
        if tag != "1v8":
            inl.append(deviation[np.argmax(np.abs(deviation))])
            dnl.append(model.worst_step_error(codes, ratios))
    if inl:
        print(f"trim_inl_lsb = {max(inl, key=abs):.4g}")
        print(f"trim_dnl_lsb = {max(dnl, key=abs):.4g}")
    return 0


if __name__ == "__main__":
    fixture.command(lambda: main(agreement_only=sys.argv[1:] == ["agreement"]))
