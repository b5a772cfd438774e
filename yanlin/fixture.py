import os
import re
import subprocess
from pathlib import Path

from yanlin import model, trim
from yanlin.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

TARGETS = {1: 2.5, 0: 1.2}

# the loop can be closed, or opened with the OTA's feedback input driven by vx and the output
# held by vforce; the fixture's resistors of 1 mOhm and 1 TOhm join or part the nodes without
# changing the circuit text, so every deck of a run expands the same instances in the same
# order and draws the same mismatch
CIRCUIT = """\
.include {header}
.include {netlist}
.include {root}/spice/yl_ldo.spice
.include {root}/benches/board.spice
.param vin_set=3.3 load_set=0 mode_set=1 b4=0 b3=0 b2=0 b1=0 b0=0 esr=0.05
.param loop=1 vx_set=0.6 vforce_set=2.5
vin vin 0 {{vin_set}}
vdig vdig 0 {{vdig}}
vmode mode 0 {{mode_set*vdig}}
vtrim4 trim4 0 {{b4*vdig}}
vtrim3 trim3 0 {{b3*vdig}}
vtrim2 trim2 0 {{b2*vdig}}
vtrim1 trim1 0 {{b1*vdig}}
vtrim0 trim0 0 {{b0*vdig}}
iload vout 0 {{load_set}}
xboard vin vout vdig mode trim4 trim3 trim2 trim1 trim0 fbd fbc vout yl_board
rloop fbd fbc {{1e-3 + (1 - loop)*1e12}}
vx fbx 0 {{vx_set}}
rx fbx fbc {{1e-3 + loop*1e12}}
vforce held 0 {{vforce_set}}
rforce held vout {{1e-3 + loop*1e12}}
"""

FIGURE = re.compile(r"^(fig_\w+) = (\S+)$")


def settings(temp=None, vin=None, load=None, mode=None, code=None, loop=None, vx=None,
             vforce=None):
    lines = [] if temp is None else [f"option temp={temp}"]
    for name, value in (("vin_set", vin), ("load_set", load), ("mode_set", mode),
                        ("loop", loop), ("vx_set", vx), ("vforce_set", vforce)):
        if value is not None:
            lines.append(f"alterparam {name}={value}")
    if code is not None:
        lines += [f"alterparam b{4 - position}={bit}"
                  for position, bit in enumerate(trim.code_bits(code))]
    return lines + ["reset"]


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


def divider_ratio(name, mode, code, held, temp=None):
    # feedback tap over output with the output held, loop open
    return settings(temp=temp, mode=mode, code=code, loop=0, vforce=held) + ["op"] + [
        f"let fig_{name} = v(fbd)/v(vout)",
        f"print fig_{name}",
    ]


def deck_text(title, control):
    circuit = CIRCUIT.format(header=os.environ["SIGNOFF_HEADER"],
                             netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT)
    return "\n".join([f"* {title}", circuit, ".control", "set numdgt=12",
                      "optran 1 1 1 1u 3m 0", *control, ".endc", ".end", ""])


def simulate(name, title, control, folder):
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck_text(title, control))
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, timeout=1800)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {log}")
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)[len("fig_"):]] = float(match.group(2))
    return figures


def expect(figures, names, log):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{len(missing)} figures not printed ({', '.join(missing[:4])}), see {log}")
    return [figures[name] for name in names]


def balance(name, mode, held, load=0.0, vin=None, temp=None, code=0):
    # the error amplifier's balance with the output held: its feedback input is swept in three
    # passes for zero net current into the output, because the pass runs below threshold at no
    # load and the current is far from linear over a millivolt; G_m comes from +-0.1 mV about the
    # balance and G_out from a 2 mV step of the held output
    return settings(temp=temp, vin=vin, load=load, mode=mode, code=code, loop=0,
                    vforce=held) + [
        "dc vx 0.56 0.64 2e-3",
        "let net = i(vforce)",
        "meas dc coarse when net=0",
        "let low = coarse - 3e-3",
        "let high = coarse + 3e-3",
        "dc vx $&low $&high 1e-4",
        "let net = i(vforce)",
        "meas dc medium when net=0",
        "let low = medium - 1.5e-4",
        "let high = medium + 1.5e-4",
        "dc vx $&low $&high 5e-6",
        "let net = i(vforce)",
        f"meas dc fig_{name}_input when net=0",
        f"meas dc i_low find net at=fig_{name}_input-1e-4",
        f"meas dc i_high find net at=fig_{name}_input+1e-4",
        f"let fig_{name}_gm = (i_low - i_high)/2e-4",
        f"print fig_{name}_input fig_{name}_gm",
        f"alterparam vx_set=$&fig_{name}_input",
        f"alterparam vforce_set={held - 1e-3}",
        "reset",
        "op",
        f"let fig_{name}_below = i(vforce)",
        f"let fig_{name}_vref = v(xboard.vref)",
        f"print fig_{name}_below fig_{name}_vref",
        f"alterparam vforce_set={held + 1e-3}",
        "reset",
        "op",
        f"let fig_{name}_above = i(vforce)",
        f"print fig_{name}_above",
    ]


def amplifier(figures, name, log):
    # reference, offset at the balance, and the gain G_m / G_out
    vin, gm, vref, below, above = expect(
        figures, [f"{name}_{key}" for key in ("input", "gm", "vref", "below", "above")], log)
    return vref, vin - vref, model.gain(gm, (below - above) / 2e-3)


def code_name(code):
    return f"m{-code}" if code < 0 else f"p{code}"
