import pytest

from yanlin.merge import ExtractionError, merge, parse

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
POLY = "sky130_fd_pr__res_high_po_0p69"

FLAT = f"""* NGSPICE file created from cell.ext - technology: sky130A

X0 out in VSS VSS {NFET} ad=1 pd=4 as=3 ps=8 w=2 l=0.5
X1 VSS in out VSS {NFET} ad=2 pd=6 as=0 ps=0 w=2 l=0.5
X2 out in VSS VSS {NFET} ad=0 pd=0 as=1 ps=4
+ w=2 l=0.5
X3 out in VSS VSS {NFET} ad=1 pd=4 as=1 ps=4 w=4 l=0.5
X4 a VSS VSS {POLY} l=20.4
X5 VSS a VSS {POLY} l=20.4
X6 a b VSS {POLY} l=20.4
C0 out VSS 1.5f
C1 a in 0
C2 b VSS 2f $ **FLOATING
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_parallel_fingers_become_one_device_with_mult_and_m():
    lines = merge(parse(FLAT), "cell", ["in", "out", "VSS"])
    assert lines[1] == ".subckt cell in out VSS"
    merged = devices(lines)
    fingers = [d for d in merged if d[5] == NFET and "w=2" in d]
    assert len(fingers) == 1
    assert fingers[0][1:5] == ["out", "in", "VSS", "VSS"]
    assert fingers[0][-2:] == ["mult=3", "m=3"]
    wide = [d for d in merged if d[5] == NFET and "w=4" in d]
    assert wide[0][-2:] == ["mult=1", "m=1"]


def test_junctions_are_one_finger_average_with_reversed_fingers_swapped():
    lines = merge(parse(FLAT), "cell", ["in", "out", "VSS"])
    finger = next(d for d in devices(lines) if "w=2" in d)
    values = dict(word.split("=") for word in finger if "=" in word)
    # drain-side area: 1 from X0, 0 from X1 (its source), 0 from X2
    assert float(values["ad"]) == pytest.approx(1 / 3, rel=1e-5)
    assert float(values["as"]) == pytest.approx((3 + 2 + 1) / 3, rel=1e-5)
    assert float(values["pd"]) == pytest.approx(4 / 3, rel=1e-5)
    assert float(values["ps"]) == pytest.approx((8 + 6 + 4) / 3, rel=1e-5)


def test_parallel_resistor_units_merge_and_a_series_unit_stays():
    merged = devices(merge(parse(FLAT), "cell", ["in", "out", "VSS"]))
    poly = [d for d in merged if d[4] == POLY]
    assert sorted(d[-2] for d in poly) == ["mult=1", "mult=2"]
    assert all("ad=" not in " ".join(d) for d in poly)


def test_empty_couplings_are_dropped_and_floating_marks_read():
    lines = merge(parse(FLAT), "cell", ["in", "out", "VSS"])
    caps = [line for line in lines if line.startswith("C")]
    assert caps == ["C0 b VSS 2f", "C1 out VSS 1.5f"]


def test_a_port_without_a_net_fails():
    with pytest.raises(ExtractionError, match="DISCH"):
        merge(parse(FLAT), "cell", ["in", "out", "VSS", "DISCH"])


def test_garbled_lines_fail():
    with pytest.raises(ExtractionError):
        parse("M0 a b c d nmos\n")
    with pytest.raises(ExtractionError):
        parse("C0 a 1f\n")
    with pytest.raises(ExtractionError):
        parse("+ w=1\n")


def test_fingers_mode_writes_every_device_once():
    lines = merge(parse(FLAT), "cell", ["in", "out", "VSS"], fingers=True)
    written = devices(lines)
    assert len(written) == 7
    assert all(d[-2:] == ["mult=1", "m=1"] for d in written)
