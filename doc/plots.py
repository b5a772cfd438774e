"""Draws the README's and the datasheet's curves from the benches' tables of a sign-off run.

Run `signoff run signoff/yanlin.toml` and `make levels` first; the PNG files in doc/ are written
by this script.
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
LEVELS = ROOT / "build/levels"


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
    for axis, start, title in ((down, 5, "2.5 V to 1.2 V"), (up, 305, "1.2 V to 2.5 V")):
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


def loadline():
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), dpi=100)
    for axis, tag, title in zip(axes, ("2v5", "1v2"), ("2.5 V mode", "1.2 V mode")):
        for temp in ("-40", "27", "125"):
            table = read_table(RUNS / f"error/tt_temp_{temp}/loadline_{tag}.txt", ["v(vout)"])
            axis.plot(table["i-sweep"] * 1e3, table["v(vout)"], label=f"{temp} C")
        axis.set_title(f"{title}, trimmed at 27 C, tt, 3.3 V, yl_core extracted", fontsize=8)
        axis.set_xlabel("load (mA)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8)
    axes[0].set_ylabel("VOUT (V)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/loadline_tt.png")


def loadstep():
    table = read_table(RUNS / "loadstep/tt_esr_0.01_sel_1/load.txt", ["v(vout)", "i(vload)"])
    t = table["time"] * 1e6
    inside = (t > 15) & (t < 90)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 3.5), dpi=100,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(t[inside], table["v(vout)"][inside], linewidth=0.8)
    top.set_ylabel("VOUT (V)")
    top.set_title("0 to 50 mA in 100 ns at tt, 2.5 V mode, 10 mOhm (yl_core extracted)")
    bottom.plot(t[inside], table["i(vload)"][inside] * 1e3, linewidth=0.8, color="tab:red")
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/loadstep_tt.png")


def psrr():
    figure, axis = plt.subplots(figsize=(7, 3), dpi=100)
    for sel, label in (("1", "2.5 V mode"), ("0", "1.2 V mode")):
        table = read_table(RUNS / f"psrr/tt_sel_{sel}/psrr.txt", ["v(vout)"])
        axis.semilogx(table["frequency"], -20 * np.log10(np.abs(table["v(vout)"])), label=label)
    axis.set_title("Supply rejection at tt, 50 mA (yl_core extracted)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/psrr_tt.png")


def dropout():
    figure, axis = plt.subplots(figsize=(7, 3), dpi=100)
    for corner in ("tt_temp_27", "ss_cold_temp_125", "ff_hot_temp_-40"):
        table = read_table(RUNS / f"dropout/{corner}/dropout.txt", ["v(vout)"],
                           strictly_increasing=False)
        axis.plot(table["v-sweep"], table["v(vout)"], label=corner.replace("_temp_", ", ") + " C")
    axis.set_title("Output against VIN at 50 mA, 2.5 V mode (yl_core extracted)")
    axis.set_xlabel("VIN (V)")
    axis.set_ylabel("VOUT (V)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/dropout.png")


def modemid():
    table = read_table(LEVELS / "modemid/spec/modemid/tt_temp_27/modemid.txt",
                       ["v(vout)", "v(mode)", "v(mid)"])
    t = table["time"] * 1e6
    figure, axis = plt.subplots(figsize=(7, 3), dpi=100)
    axis.plot(t, table["v(vout)"], linewidth=0.8)
    axis.set_title("2.5 to 1.8, 1.8 to 1.2, 1.2 to 1.8 and 1.8 to 2.5 V at no load, tt "
                   "(yl_core extracted)", fontsize=9)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/modemid_tt.png")


if __name__ == "__main__":
    whole()
    modechange()
    loop()
    loadline()
    loadstep()
    psrr()
    dropout()
    modemid()
