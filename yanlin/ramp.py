import sys

# a point every 1/200 of the ramp, each a breakpoint for ngspice: the level shifters' latches
# carry so little charge that the step control otherwise strides over their power-up race
POINTS = 200


def ramp_source(name, node, start, duration, level, points=POINTS, per_line=5):
    pairs = [f"0 0 {start} 0"]
    for step in range(1, points + 1):
        fraction = step / points
        pairs.append(f"{{{start}+{duration}*{fraction:g}}} {{{level}*{fraction:g}}}")
    lines = [f"{name} {node} 0 pwl("]
    for first in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[first:first + per_line]))
    lines.append("+ )")
    return lines


if __name__ == "__main__":
    print("\n".join(ramp_source(*sys.argv[1:6])))
