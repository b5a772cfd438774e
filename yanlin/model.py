"""Static-error model of the regulator.

The loop is opened at the OTA's feedback input with the output held at a point V_h. There the
error amplifier (OTA, driver and pass, loaded by the divider and the bleed) balances at an input
of VREF + V_os, and its net output current falls by G_m for each volt on the input and by G_out
for each volt on the output. Closing the loop through the divider ratio beta gives

    V_OUT = (VREF + V_os) / beta / (1 + 1 / (A beta)) + V_h / (1 + A beta),    A = G_m / G_out

The trim leg scales R_total and so 1 / beta, by (1 + s code) for a step s. Load enters through
V_os, which the bench finds again at each load, and so gives the load line.
"""
import numpy as np


def output(vref, offset, beta, gain, held):
    loop = gain * beta
    return (vref + offset) / beta / (1 + 1 / loop) + held / (1 + loop)


def gain(transconductance, output_conductance):
    if not (transconductance > 0 and output_conductance > 0):
        raise ValueError(f"gain from G_m {transconductance!r} and G_out {output_conductance!r}")
    return transconductance / output_conductance


def trim_fit(codes, ratios):
    """Step and linearity of the trim from the divider ratio at each code.

    1 / beta(code) = 1 / beta(0) x (1 + s code); s is the least-squares slope of the relative
    scale, and the deviation of each code from that line is returned in steps.
    """
    codes = np.asarray(codes, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if codes.shape != ratios.shape or codes.size < 3 or 0 not in codes:
        raise ValueError("the trim fit needs code 0 and at least three codes")
    if not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise ValueError("divider ratios must be positive numbers")
    scale = ratios[codes == 0][0] / ratios - 1
    step = np.dot(codes, scale) / np.dot(codes, codes)
    deviation = (scale - step * codes) / step
    return step, deviation


def worst_step_error(codes, ratios):
    """Largest error of one code-to-code step against the fitted step, in steps."""
    order = np.argsort(codes)
    codes = np.asarray(codes, dtype=float)[order]
    ratios = np.asarray(ratios, dtype=float)[order]
    step, _ = trim_fit(codes, ratios)
    scale = ratios[codes == 0][0] / ratios - 1
    steps = np.diff(scale) / np.diff(codes) / step - 1
    return steps[np.argmax(np.abs(steps))]


def read_target(target, loads, outputs, read_load):
    """Output at the tester's load that centres the no-load and full-load outputs on target.

    The load line is the model's output at each load, in one mode, at code 0; a trim code scales
    it as a whole.
    """
    loads = np.asarray(loads, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    order = np.argsort(loads)
    loads, outputs = loads[order], outputs[order]
    if not loads[0] <= read_load <= loads[-1]:
        raise ValueError(f"the read load {read_load} lies outside the load line")
    at_read = np.interp(read_load, loads, outputs)
    centre = (outputs[0] + outputs[-1]) / 2
    return target * at_read / centre
