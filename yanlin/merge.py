"""Merged extraction: parallel fingers of one device become one instance with mult=N m=N."""
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
JUNCTION = ("ad", "as", "pd", "ps")


class ExtractionError(Exception):
    pass


def schematic_ports(path, cell):
    # xschem comments out the top .subckt line
    for line in Path(path).read_text().splitlines():
        words = line.lstrip("*").split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ExtractionError(f"no subcircuit {cell} in {path}")


def parse(text):
    """Device and capacitor lines of a flat Magic extraction, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ExtractionError("continuation line before any device")
            lines[-1] += " " + raw[1:].split(" $")[0].strip()
        elif raw.strip() and not raw.startswith("*"):
            # Magic marks a net with no device as '$ **FLOATING'
            lines.append(raw.split(" $")[0].strip())

    devices = []
    for line in lines:
        head = line[0].upper()
        if line.lower().startswith((".subckt", ".ends", ".end")):
            continue
        if head not in "XC":
            raise ExtractionError(f"unexpected line in the extraction: {line}")
        words = line.split()
        nets = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if head == "C":
            if len(nets) != 3:
                raise ExtractionError(f"capacitor without two nets and a value: {line}")
            devices.append({"kind": "C", "nets": nets[:2], "value": nets[2], "params": params})
            continue
        model = nets[-1]
        devices.append({"kind": "X", "nets": nets[:-1], "model": model, "params": params})
    return devices


def groups(devices):
    """Parallel copies: the same model and sizes, the same pair of end nets in either order,
    and the same gate and bulk (transistors) or body (resistors and capacitors)."""
    found = {}
    for device in devices:
        if device["kind"] != "X":
            continue
        nets = device["nets"]
        if MOS.match(device["model"]):
            if len(nets) != 4:
                raise ExtractionError(f"transistor without four terminals: {device}")
            ends, others = (nets[0], nets[2]), (nets[1], nets[3])
        else:
            if len(nets) < 2:
                raise ExtractionError(f"device with fewer than two terminals: {device}")
            ends, others = (nets[0], nets[1]), tuple(nets[2:])
        sizes = tuple(sorted((k, v) for k, v in device["params"].items() if k not in JUNCTION))
        key = (device["model"], sizes, others, frozenset(ends))
        found.setdefault(key, []).append(device)
    return list(found.values())


def junctions(fingers):
    # areas follow the group's first drain and source, averaged over the fingers
    drain = fingers[0]["nets"][0]
    total = dict.fromkeys(JUNCTION, 0.0)
    for finger in fingers:
        values = {k: float(finger["params"].get(k, 0)) for k in JUNCTION}
        if finger["nets"][0] != drain:
            values = {"ad": values["as"], "as": values["ad"], "pd": values["ps"], "ps": values["pd"]}
        for k in JUNCTION:
            total[k] += values[k]
    return {k: total[k] / len(fingers) for k in JUNCTION}


def merge(devices, cell, ports, fingers=False):
    present = {net for device in devices for net in device["nets"]}
    missing = [port for port in ports if port not in present]
    if missing:
        raise ExtractionError(f"ports with no labelled net in the extraction: {' '.join(missing)}")

    how = "one device a finger, as extracted" if fingers else "parallel fingers merged"
    out = [f"* {cell}, Magic's flat extraction with {how}, written by yanlin.merge",
           f".subckt {cell} {' '.join(ports)}"]
    found = groups(devices)
    if fingers:
        found = [[device] for copies in found for device in copies]
    for count, copies in enumerate(found):
        first = copies[0]
        sizes = " ".join(f"{k}={v}" for k, v in first["params"].items() if k not in JUNCTION)
        if MOS.match(first["model"]):
            sizes += " " + " ".join(f"{k}={v:.6g}" for k, v in junctions(copies).items())
        n = len(copies)
        out.append(f"X{count} {' '.join(first['nets'])} {first['model']} {sizes} mult={n} m={n}")
    # Magic writes couplings it found empty as 0
    coupling = sorted((d["nets"], d["value"]) for d in devices if d["kind"] == "C" and d["value"] != "0")
    for index, (nets, value) in enumerate(coupling):
        out.append(f"C{index} {' '.join(nets)} {value}")
    out.append(".ends")
    return out


def main(argv):
    fingers = "--fingers" in argv
    argv = [word for word in argv if word != "--fingers"]
    if len(argv) != 5:
        sys.exit("usage: python3 -m yanlin.merge [--fingers] CELL EXTRACTION SCHEMATIC OUTPUT")
    cell, extraction, schematic, output = argv[1:]
    try:
        devices = parse(Path(extraction).read_text())
        if not any(d["kind"] == "X" for d in devices):
            raise ExtractionError(f"no device in {extraction}")
        lines = merge(devices, cell, schematic_ports(schematic, cell), fingers)
    except (ExtractionError, OSError, ValueError) as error:
        sys.exit(f"error: {error}")
    Path(output).write_text("\n".join(lines) + "\n")
    count = sum(1 for d in devices if d["kind"] == "X")
    written = sum(1 for line in lines if line.startswith("X"))
    print(f"{cell}: {count} devices extracted, {written} written")


if __name__ == "__main__":
    main(sys.argv)
