"""Writes the datasheet's tables, doc/characteristics.rst, from a sign-off run's spec/values.csv.

Run `signoff run signoff/yanlin.toml` first, then `python3 doc/datasheet.py`.
"""
import csv
import sys
import tomllib
from collections import defaultdict
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "build/signoff/yanlin/spec/values.csv"
# the rows that run outside CI, from the runs of make levels
LEVELS_VALUES = ROOT / "build/levels"
OUTPUT = ROOT / "doc/characteristics.rst"

TRANSISTORS = "transistors, yl_core extracted"
LEVELS = "transistors, yl_core extracted, make levels"

# datasheet order: row, parameter, conditions, source
ELECTRICAL = [
    ("error_2v5", "Output error, 2.5 V mode, trimmed", "3.0 to 3.6 V, 0 to 50 mA, -40 to 125 C", TRANSISTORS),
    ("error_1v2", "Output error, 1.2 V mode, trimmed", "3.0 to 3.6 V, 0 to 50 mA, -40 to 125 C", TRANSISTORS),
    ("error_2v5_mc", "Output error, 2.5 V mode, trimmed, mismatch", "tt, 10 samples, -40 and 125 C", TRANSISTORS),
    ("error_1v2_mc", "Output error, 1.2 V mode, trimmed, mismatch", "tt, 10 samples, -40 and 125 C", TRANSISTORS),
    ("error_1v8", "Output error, 1.8 V, trimmed", "3.0 to 3.6 V, 0 to 50 mA, -40 to 125 C", LEVELS),
    ("error_1v8_mc", "Output error, 1.8 V, trimmed, mismatch", "tt, 10 samples, -40 and 125 C", LEVELS),
    ("untrimmed_2v5", "Output error, 2.5 V mode, code 0", "3.0 to 3.6 V, 0 to 50 mA, -40 to 125 C", TRANSISTORS),
    ("untrimmed_1v2", "Output error, 1.2 V mode, code 0", "3.0 to 3.6 V, 0 to 50 mA, -40 to 125 C", TRANSISTORS),
    ("function", "Settled error in the whole run, code 0", "start-up, mode changes, load steps", TRANSISTORS),
    ("startup", "Error after start-up, code 0", "1 us and 200 us ramps, VDIG on time or 200 us late", TRANSISTORS),
    ("startup_early", "Output before VDIG, 1.2 V mode, code 0", "0.1 us, 1 us, 10 us, 200 us and 10 ms ramps, VDIG 200 us after", TRANSISTORS),
    ("startup_early_mc", "Output before VDIG, mismatch", "ss_cold, 1 us ramp, 30 samples", TRANSISTORS),
    ("startup_time", "Start-up time, VIN ramp to 2 % of 1.2 V", "1 us and 200 us ramps", TRANSISTORS),
    ("line_regulation", "Line regulation, 3.0 to 3.6 V", "1 and 50 mA, both modes", TRANSISTORS),
    ("load_regulation_2v5", "Load regulation, 2.5 V mode", "0 to 50 mA, 3.3 V, trimmed, -40 to 125 C", TRANSISTORS),
    ("load_regulation_1v2", "Load regulation, 1.2 V mode", "0 to 50 mA, 3.3 V, trimmed, -40 to 125 C", TRANSISTORS),
    ("mode_down", "2.5 V to 1.2 V change, to 2 %", "no load", TRANSISTORS),
    ("mode_up", "1.2 V to 2.5 V change, to 2 %", "no load", TRANSISTORS),
    ("mode_down_mid", "2.5 V to 1.8 V and 1.8 V to 1.2 V changes, to 2 %", "no load, the slower", LEVELS),
    ("mode_up_mid", "1.2 V to 1.8 V and 1.8 V to 2.5 V changes, to 2 %", "no load, the slower", LEVELS),
    ("release", "Sink released after the 2.5 V to 1.2 V change", "no load", TRANSISTORS),
    ("peak_vin_down", "Peak VIN current, 2.5 V to 1.2 V change", "no load", TRANSISTORS),
    ("peak_vin_up", "Peak VIN current, 1.2 V to 2.5 V change", "no load", TRANSISTORS),
    ("peak_vin_up_mc", "Peak VIN current, 1.2 V to 2.5 V, mean -/+ 3 sigma", "ff_hot, -40 C, 30 samples", TRANSISTORS),
    ("sink_off", "Sink current in regulation", "both modes, no load", TRANSISTORS),
    ("sink_off_mc", "Sink current in regulation, mismatch", "30 samples at each corner", TRANSISTORS),
    ("sink_off_1v8", "Sink current in regulation, 1.8 V", "no load", LEVELS),
    ("undershoot", "Undershoot, 0 to 50 mA step", "100 ns edges, both modes, 10 and 100 mOhm", TRANSISTORS),
    ("load_settle", "Settling to 1 % after the step", "as above", TRANSISTORS),
    ("undershoot_1v8", "Undershoot, 0 to 50 mA step, 1.8 V", "100 ns edges, 10 and 100 mOhm", LEVELS),
    ("load_settle_1v8", "Settling to 1 % after the step, 1.8 V", "as above", LEVELS),
    ("phase_margin", "Phase margin", "0, 1, 50 mA, both modes, 10 and 100 mOhm, -40 to 125 C", TRANSISTORS),
    ("phase_margin_1v8", "Phase margin, 1.8 V", "0, 1, 50 mA, 10 and 100 mOhm, -40 to 125 C", LEVELS),
    ("dropout", "Dropout at 50 mA", "2.5 V mode, output 2 % low", TRANSISTORS),
    ("dropout_mc", "Dropout at 50 mA, mean -/+ 3 sigma", "ss_cold, 125 C, 30 samples", TRANSISTORS),
    ("short_circuit", "Current limit, VIN current into a short", "0.5 Ohm from 2.5 V, -40 to 125 C", TRANSISTORS),
    ("short_circuit_mc", "Current limit, mean -/+ 3 sigma", "ff_hot, -40 C, 30 samples", TRANSISTORS),
    ("short_onset_peak", "Peak VIN current at the onset of a short", "0.5 Ohm from 2.5 V, -40 to 125 C", TRANSISTORS),
    ("short_dissipation", "Power in the pass into a short", "0.5 Ohm from 2.5 V, -40 to 125 C", TRANSISTORS),
    ("iq", "Quiescent current", "tt, no load, both modes", TRANSISTORS),
    ("iq_1v8", "Quiescent current, 1.8 V", "tt, no load", TRANSISTORS),
    ("iq_corners", "Quiescent current over the corners", "no load, both modes", TRANSISTORS),
    ("iq_mc", "Quiescent current, mean -/+ 3 sigma", "tt, 30 samples, both modes", TRANSISTORS),
    ("psrr", "Supply rejection at 10 kHz", "50 mA, both modes", TRANSISTORS),
    ("trim_step", "Trim step, 2.5 V mode", "fit over 32 codes", "divider, transistors"),
    ("trim_step_1v2", "Trim step, 1.2 V mode", "fit over 32 codes", "divider, transistors"),
    ("trim_step_1v8", "Trim step, 1.8 V", "fit over codes -16, 0 and +15", "divider, transistors"),
    ("trim_dnl", "Trim step error", "both modes", "divider, transistors"),
    ("trim_inl", "Trim linearity", "both modes", "divider, transistors"),
    ("model_2v5", "Model minus transistors, 2.5 V mode", "code 0, no load", "model and transistors"),
    ("model_1v2", "Model minus transistors, 1.2 V mode", "code 0, no load", "model and transistors"),
    ("model_1v8", "Model minus transistors, 1.8 V", "code 0, no load", "model and transistors"),
    ("model_2v5_temps", "Model minus transistors, 2.5 V mode", "tt, -40 and 125 C", "model and transistors, make levels"),
    ("model_1v8_temps", "Model minus transistors, 1.8 V", "tt, -40 and 125 C", "model and transistors, make levels"),
    ("model_1v2_temps", "Model minus transistors, 1.2 V mode", "tt, -40 and 125 C", "model and transistors, make levels"),
    ("model_2v5_mc", "Model minus transistors, 2.5 V mode, mismatch", "tt, 10 samples", "model and transistors"),
    ("model_1v2_mc", "Model minus transistors, 1.2 V mode, mismatch", "tt, 10 samples", "model and transistors"),
    ("yield", "Trimmed yield", "2,000 model samples at tt", "model"),
    ("top_step", "Trim step written through SCLK, SDI, SLOAD", "codes +5 and -5, against the model", "transistors with yl_trim's gates"),
    ("top_reset", "Output after power-up with RST_N held", "against code 0 after a reset", "transistors with yl_trim's gates"),
    ("top_reset_code", "Trim code after power-up with RST_N held", "20 us after release", "transistors with yl_trim's gates"),
]

LOGIC = [
    ("logic_bench", "Failed checks of the logic bench", "32 codes and 20,000 random steps", "RTL, Icarus"),
    ("logic_reset", "Unknown outputs after reset", "every input X or Z", "RTL, Icarus"),
    ("flow_setup_slow", "Setup slack, slow corner", "SCLK 10 MHz, 5 % derate", "routed yl_trim, OpenROAD"),
    ("flow_hold_slow", "Hold slack, slow corner", "5 % derate", "routed yl_trim, OpenROAD"),
    ("flow_setup_fast", "Setup slack, fast corner", "SCLK 10 MHz, 5 % derate", "routed yl_trim, OpenROAD"),
    ("flow_hold_fast", "Hold slack, fast corner", "5 % derate", "routed yl_trim, OpenROAD"),
    ("flow_route", "Router violations", "", "routed yl_trim, OpenROAD"),
]


def rows_of(*paths):
    rows = {}
    for path in paths:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def read_values(path):
    values = defaultdict(list)
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["value"] == "":
                continue
            values[record["row"]].append((record["where"], float(record["value"])))
    return values


def number(value):
    return "" if value is None else f"{value:.4g}"


def limit(row):
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}"
    if "min" in row:
        return f"at least {number(row['min'])}"
    if "max" in row:
        return f"at most {number(row['max'])}"
    return "none (printed)"


def typical(row, entries):
    # the tt figure; where tt has several conditions, the worst of them against the limit
    at_tt = [value for where, value in entries if where.split()[0] == "tt"]
    if not at_tt:
        return None
    if "max" in row and "min" not in row:
        return max(at_tt)
    if "min" in row and "max" not in row:
        return min(at_tt)
    return max(at_tt, key=abs)


def table(title, lines):
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    rule = "  ".join("=" * width for width in widths)
    text = [title, "~" * len(title), "", rule]
    for index, line in enumerate(lines):
        text.append("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
                    or "..")
        if index == 0:
            text.append(rule)
    return text + [rule, ""]


def section(title, order, rows, values):
    lines = [("Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "Source",
              "Status")]
    for name, parameter, conditions, source in order:
        row = rows[name]
        entries = values.get(name, [])
        figures = [value for _, value in entries]
        low = min(figures) if figures else None
        high = max(figures) if figures else None
        if not figures:
            status = "not measured"
        elif ("min" in row and low < row["min"]) or ("max" in row and high > row["max"]):
            status = "unmet" if row.get("stretch") else "missed"
        else:
            status = "printed" if "min" not in row and "max" not in row else "met"
        lines.append((parameter, conditions or "-", number(low), number(typical(row, entries)),
                      number(high), limit(row), row.get("unit", "-"), source, status))
    # rst cells may not be empty in a simple table
    lines = [tuple(cell if cell else "-" for cell in line) for line in lines]
    return table(title, lines)


def corner_table(name, values, title):
    entries = values.get(name, [])
    by_corner = defaultdict(list)
    for where, value in entries:
        by_corner[where.split()[0]].append(value)
    lines = [("Corner", "Least", "Greatest")]
    for corner, figures in by_corner.items():
        lines.append((corner, f"{min(figures):.4g}", f"{max(figures):.4g}"))
    return table(title, lines)


def main(argv):
    values_path = Path(argv[1]) if len(argv) > 1 else VALUES
    if not values_path.is_file():
        print(f"error: {values_path} is missing; run signoff first", file=sys.stderr)
        return 1
    rows = rows_of(ROOT / "signoff/yanlin.limits.toml", ROOT / "signoff/yanlin.toml",
                   ROOT / "levels/yanlin_levels.toml")
    values = read_values(values_path)
    outside = rows_of(ROOT / "levels/yanlin_levels.toml")
    for path in sorted(LEVELS_VALUES.glob("*/spec/values.csv")):
        for name, entries in read_values(path).items():
            if name in outside:
                values[name] += entries
    missing = [name for name, *_ in ELECTRICAL + LOGIC if name not in rows]
    if missing:
        print(f"error: rows {', '.join(missing)} are not in the configuration", file=sys.stderr)
        return 1
    stamp = date.fromtimestamp(values_path.stat().st_mtime).isoformat()
    text = [
        f".. generated by python3 doc/datasheet.py from the values of the sign-off run of {stamp} and of make levels; do not edit",
        "",
    ]
    text += section("Electrical characteristics", ELECTRICAL, rows, values)
    text += section("Trim logic", LOGIC, rows, values)
    text += corner_table("iq_corners", values, "Quiescent current by corner (uA, both modes)")
    text += corner_table("peak_vin_down", values,
                         "Peak VIN current, 2.5 V to 1.2 V, by corner (mA, -40 to 125 C)")
    text += corner_table("peak_vin_up", values,
                         "Peak VIN current, 1.2 V to 2.5 V, by corner (mA, -40 to 125 C)")
    text += corner_table("short_circuit", values,
                         "Current into a 0.5 Ohm short, by corner (mA, -40 to 125 C)")
    text += corner_table("line_regulation", values,
                         "Line regulation, by corner (mV/V, 1 and 50 mA, both modes)")
    OUTPUT.write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
