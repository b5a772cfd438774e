import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from yanlin import model, trim
from yanlin.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# MODE and MID of each level, and its target
LEVELS = {"2v5": (1, 0, 2.5), "1v8": (0, 1, 1.8), "1v2": (0, 0, 1.2)}

# the two modes of MODE with MID low
TARGETS = {mode: target for mode, mid, target in LEVELS.values() if not mid}

# the loop can be closed, or opened with the OTA's feedback input driven by vx and the output
# held by vforce; the fixture's resistors of 1 mOhm and 1 TOhm join or part the nodes without
# changing the circuit text, so every deck of a run expands the same instances in the same
# order and draws the same mismatch. These decks keep the Sparse solver: under KLU, source
# stepping failed at one operating point of a mismatch sample, and the transient fallback
# then ran for over 20 minutes. Every operating point starts with gmin stepping, in steps of
# up to a factor of 100, because Newton from the start point has converged to a nonphysical state
CIRCUIT = """\
.options sparse noopiter gminfactor=100
.include {header}
.include {netlist}
.include {root}/spice/yl_ldo.spice
.include {root}/benches/board.spice
.param vin_set=3.3 load_set=0 mode_set=1 mid_set=0 b4=0 b3=0 b2=0 b1=0 b0=0 esr=0.05
.param loop=1 vx_set=0.6 vforce_set=2.5
vin vin 0 {{vin_set}}
vdig vdig 0 {{vdig}}
vmode mode 0 {{mode_set*vdig}}
vmid mid 0 {{mid_set*vdig}}
vtrim4 trim4 0 {{b4*vdig}}
vtrim3 trim3 0 {{b3*vdig}}
vtrim2 trim2 0 {{b2*vdig}}
vtrim1 trim1 0 {{b1*vdig}}
vtrim0 trim0 0 {{b0*vdig}}
iload vout 0 {{load_set}}
xboard vin vout vdig mode mid trim4 trim3 trim2 trim1 trim0 fbd fbc vout yl_board
rloop fbd fbc {{1e-3 + (1 - loop)*1e12}}
vx fbx 0 {{vx_set}}
rx fbx fbc {{1e-3 + loop*1e12}}
vforce held 0 {{vforce_set}}
rforce held vout {{1e-3 + loop*1e12}}
"""

FIGURE = re.compile(r"^(fig_\w+) = (\S+)$")


def settings(temp=None, vin=None, load=None, mode=None, code=None, loop=None, vx=None,
             vforce=None, mid=None):
    # MID is low unless asked for, whenever MODE is set, because alterparam outlives reset
    if mode is not None and mid is None:
        mid = 0
    lines = []
    for name, value in (("vin_set", vin), ("load_set", load), ("mode_set", mode),
                        ("mid_set", mid), ("loop", loop), ("vx_set", vx),
                        ("vforce_set", vforce)):
        if value is not None:
            lines.append(f"alterparam {name}={value}")
    if code is not None:
        lines += [f"alterparam b{4 - position}={bit}"
                  for position, bit in enumerate(trim.code_bits(code))]
    # reset reads the deck's .temp again, so the temperature is set after it
    return lines + ["reset"] + ([] if temp is None else [f"option temp={temp}"])


def live_checks():
    return [
        "if v(xboard.xdut.xbias.ns) < 0.02",
        "  echo \"error: bias did not leave its zero state\"",
        "  quit 1",
        "end",
    ]


def closed_output(name, **conditions):
    # regulated output, loop closed, sink idle
    return settings(loop=1, **conditions) + ["op"] + live_checks() + [
        "if v(xboard.xdut.disch) > 1",
        "  echo \"error: sink active at the operating point\"",
        "  quit 1",
        "end",
        f"let fig_{name} = v(vout)",
        f"print fig_{name}",
    ]


def divider_ratio(name, mode, code, held, temp=None, mid=0):
    # feedback tap over output with the output held, loop open
    return settings(temp=temp, mode=mode, mid=mid, code=code, loop=0, vforce=held) + ["op"] + [
        f"let fig_{name} = v(fbd)/v(vout)",
        f"print fig_{name}",
    ]


def mismatch(header=None):
    # signoff's header switches mismatch on for a sample and off for a nominal run
    path = Path(header or os.environ["SIGNOFF_HEADER"])
    switches = re.findall(r"^\.param MC_MM_SWITCH=(\d)", path.read_text(), re.M)
    if len(switches) != 1:
        raise MeasureError(f"no single mismatch switch in {path}")
    return switches[0] == "1"


def deck_text(title, control, header=None):
    circuit = CIRCUIT.format(header=header or os.environ["SIGNOFF_HEADER"],
                             netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT)
    return "\n".join([f"* {title}", circuit, ".control", "set numdgt=12",
                      "optran 1 1 1 1u 3m 0", *control, ".endc", ".end", ""])


def simulate(name, title, control, folder, header=None):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck_text(title, control, header))
    return read_figures(run_deck(path), path.with_suffix(".log"))


def run_deck(path):
    # ngspice's notes go to stderr unbuffered and would split the printed lines
    log = path.with_suffix(".log")
    with open(log, "w") as out, open(path.with_suffix(".err"), "w") as err:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=out,
                                stderr=err, timeout=1800)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {log}")
    return log.read_text()


def read_figures(text, log):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            value = float(match.group(2))
            if not np.isfinite(value):
                raise MeasureError(f"{match.group(1)} is {value}, see {log}")
            figures[match.group(1)[len("fig_"):]] = value
    return figures


def expect(figures, names, log):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{len(missing)} figures not printed ({', '.join(missing[:4])}), see {log}")
    return [figures[name] for name in names]


def balance(name, mode, held, load=0.0, vin=None, temp=None, code=0, mid=0):
    # the error amplifier's balance with the output held: its feedback input is swept for zero
    # net current into the output. The closed loop's input at the same conditions lies within a
    # millivolt of it (the output's distance from the held level over the loop gain), so the
    # sweep spans 1.5 mV each side of it in 0.3 mV steps and then 60 uV steps, because the pass
    # runs below threshold at no load and the current is far from linear over a millivolt; a last
    # sweep of three inputs at three held outputs gives the crossing, G_m and G_out
    return settings(temp=temp, vin=vin, load=load, mode=mode, mid=mid, code=code, loop=1) + [
        "op",
        "let low = v(fbc) - 1.5e-3",
        "let high = v(fbc) + 1.5e-3",
    ] + settings(temp=temp, loop=0, vforce=held) + [
        "dc vx $&low $&high 3e-4",
        "let net = i(vforce)",
        "meas dc medium when net=0",
        "let low = medium - 6e-5",
        "let high = medium + 9e-5",
        f"dc vx $&low $&high 6e-5 vforce {held - 1e-3} {held + 1.5e-3} 1e-3",
    ] + [line for index in range(9) for line in (
        f"let fig_{name}_x{index} = v(fbx)[{index}]",
        f"let fig_{name}_v{index} = v(vout)[{index}]",
        f"let fig_{name}_i{index} = i(vforce)[{index}]",
    )] + [
        f"let fig_{name}_vref = v(xboard.vref)[4]",
        "print " + " ".join(f"fig_{name}_{kind}{index}" for index in range(9) for kind in "xvi"),
        f"print fig_{name}_vref",
    ]


def amplifier(figures, name, log):
    """Reference, offset and gain G_m / G_out from the last sweep of balance().

    At each held output the net current is a parabola through three inputs; its root at the
    middle output is the balance, and G_m and G_out are its slopes there.
    """
    keys = [f"{name}_{kind}{index}" for index in range(9) for kind in "xvi"]
    values = np.array(expect(figures, keys, log)).reshape(3, 3, 3)
    (vref,) = expect(figures, [f"{name}_vref"], log)
    inputs, held, current = values[..., 0], values[..., 1], values[..., 2]
    if not (np.all(np.diff(inputs, axis=1) > 0) and np.allclose(inputs, inputs[0], atol=1e-9)
            and np.all(np.diff(held[:, 0]) > 0) and np.allclose(held.T, held[:, 0], atol=1e-6)):
        raise MeasureError(f"{name}: the last sweep is not three inputs at three outputs, see {log}")
    fits = [np.polyfit(inputs[row], current[row], 2) for row in range(3)]
    roots = np.roots(fits[1])
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise MeasureError(f"{name}: the net current does not cross zero, see {log}")
    balance = roots[np.argmin(np.abs(roots - inputs[1, 1]))]
    if abs(balance - inputs[1, 1]) > inputs[1, 2] - inputs[1, 0]:
        raise MeasureError(f"{name}: the balance lies outside the last sweep, see {log}")
    transconductance = -np.polyval(np.polyder(fits[1]), balance)
    output_conductance = -(np.polyval(fits[2], balance) - np.polyval(fits[0], balance)) / (
        held[2].mean() - held[0].mean())
    return vref, balance - vref, model.gain(transconductance, output_conductance)


def code_name(code):
    return f"m{-code}" if code < 0 else f"p{code}"


CODES = list(range(trim.CODE_MIN, trim.CODE_MAX + 1))


# the tester's step is fitted at the ends and the middle of the code range
TESTER_CODES = [trim.CODE_MIN, 0, trim.CODE_MAX]


def tester_blocks():
    # the model's blocks at the read conditions: the divider in 2.5 V mode, and the error
    # amplifier at each load of the load line
    control = []
    for code in TESTER_CODES:
        control += divider_ratio(f"tester_beta_{code_name(code)}", 1, code, TARGETS[1],
                                 temp=trim.READ_TEMP)
    return control + tester_line()


def tester_line():
    control = []
    for index, load in enumerate(trim.LINE_LOADS):
        control += balance(f"tester_amp_{index}", 1, TARGETS[1], load=load,
                           vin=trim.READ_VIN, temp=trim.READ_TEMP)
    return control


def tester_constants(figures, log):
    # trim step and read target of the procedure, from the model of this run's blocks
    ratios = expect(figures, [f"tester_beta_{code_name(code)}" for code in TESTER_CODES], log)
    line = []
    for index, _ in enumerate(trim.LINE_LOADS):
        vref, offset, gain = amplifier(figures, f"tester_amp_{index}", log)
        line.append(model.output(vref, offset, ratios[TESTER_CODES.index(0)], gain, TARGETS[1]))
    return trim.constants(TESTER_CODES, ratios, line)


def command(main):
    # exit status of a command bench: a failed simulation or measure is a failed run
    try:
        sys.exit(main())
    except (MeasureError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
