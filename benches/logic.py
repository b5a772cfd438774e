import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/yl_trim.sv"
BENCHES = ROOT / "benches/logic"
SEQUENCES = ROOT / "tests/cases/trim_sequences.txt"

# both simulations finish in a few seconds; the limit only stops a hung run
TIMEOUT_S = 600


class BenchError(Exception):
    pass


def figure(text, name):
    values = []
    for line in text.splitlines():
        if not line.strip().startswith(name):
            continue
        match = re.fullmatch(rf"{re.escape(name)} = (\d+)", line.strip())
        if not match:
            raise BenchError(f"unparsed line: {line!r}")
        values.append(int(match.group(1)))
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines of {name} in the simulation output, one expected")
    return values[0]


def run(command, log, folder):
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT_S} s")
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(top, folder, plusargs=()):
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(RTL), str(BENCHES / f"{top}.sv")],
        folder / f"{top}.compile.log", folder)
    return run(["vvp", "-n", str(image), *plusargs], folder / f"{top}.log", folder)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    bench = simulate("yl_trim_tb", folder, [f"+sequences={SEQUENCES}"])
    reset = simulate("yl_trim_reset_tb", folder)
    failures = figure(bench, "failures")
    unknown_outputs = figure(reset, "unknown_outputs")

    # the failures' details, without the figure lines
    for line in bench.splitlines() + reset.splitlines():
        if line.startswith(("FAIL ", "UNKNOWN ")):
            print(line)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
