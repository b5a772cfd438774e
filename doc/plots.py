"""Draws the README's curves from the benches' tables of a sign-off run at tt.

Run `signoff run signoff/yanlin.toml` first; the PNG files in doc/ are written by this script.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from yanlin.measure import read_table

RUNS = ROOT / "build/signoff/yanlin/spec"


def whole():
    table = read_table(RUNS / "whole/tt/whole.txt", ["v(vout)", "i(vload)"])
    t = table["time"] * 1e3
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4), dpi=100,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(t, table["v(vout)"], linewidth=0.8)
    top.set_ylabel("VOUT (V)")
    top.set_title("Whole run at tt, yl_core extracted: start-up, mode changes, 50 mA steps")
    bottom.plot(t, table["i(vload)"] * 1e3, linewidth=0.8, color="tab:red")
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (ms)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/whole_tt.png")


def modechange():
    table = read_table(RUNS / "modechange/tt_temp_27/mode.txt", ["v(vout)", "v(mode)"])
    t = table["time"] * 1e6
    figure, (down, up) = plt.subplots(1, 2, figsize=(7, 3), dpi=100, sharey=True)
    for axis, start, title in ((down, 20, "2.5 V to 1.2 V"), (up, 520, "1.2 V to 2.5 V")):
        inside = (t > start - 5) & (t < start + 80)
        axis.plot(t[inside] - start, table["v(vout)"][inside], linewidth=0.8)
        axis.set_title(f"{title}, no load, tt")
        axis.set_xlabel("time after MODE (us)")
        axis.grid(True, linewidth=0.3)
    down.set_ylabel("VOUT (V)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/modechange_tt.png")


def loop():
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    for load, label in (("0", "0 mA"), ("0.001", "1 mA"), ("0.05", "50 mA")):
        folder = RUNS / f"stability/tt_esr_0.01_iload_{load}_sel_0_temp_27"
        table = read_table(folder / "loop.txt", ["loop"])
        gain = table["loop"]
        magnitude.semilogx(table["frequency"], 20 * np.log10(np.abs(gain)), label=label)
        phase.semilogx(table["frequency"], np.degrees(np.unwrap(np.angle(gain))), label=label)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_title("Loop gain at tt, 1.2 V mode, 10 mOhm ESR (yl_core extracted)")
    magnitude.set_ylim(-40, 100)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-270, 30)
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/loop_tt.png")


if __name__ == "__main__":
    whole()
    modechange()
    loop()
