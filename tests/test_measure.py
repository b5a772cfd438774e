import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from yanlin.measure import (
    MeasureError,
    dropout,
    line_regulation,
    mean_between,
    overshoot,
    percent_error,
    phase_margin,
    read_table,
    settle_time,
    undershoot,
    worst,
    worst_magnitude,
)

from tables import write_table


def exponential_step(start, v0, final, tau, stop, points=20001):
    t = np.linspace(0.0, stop, points)
    v = np.where(t < start, v0, final + (v0 - final) * np.exp(-(t - start) / tau))
    return t, v


# reader

def test_read_real_columns(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    path = write_table(tmp_path / "tran.txt", ["time", "v(out)", "i(vin)"], [t, 2 * t, -t])
    table = read_table(path, ["v(out)", "i(vin)"])
    assert set(table) == {"time", "v(out)", "i(vin)"}
    assert np.allclose(table["time"], t, rtol=1e-8, atol=0)
    assert np.allclose(table["v(out)"], 2 * t, rtol=1e-8, atol=0)
    assert np.allclose(table["i(vin)"], -t, rtol=1e-8, atol=0)
    assert table["v(out)"].dtype == float


def test_read_complex_columns(tmp_path):
    frequency = np.array([1e3, 1e4, 1e5])
    gain = 1 / (1 + 1j * frequency / 1e4)
    columns = [frequency, np.abs(gain), gain.real, gain.imag, np.ones(3), np.zeros(3)]
    names = ["frequency", "mag(v(out))", "v(out)", "v(out)", "v(in)", "v(in)"]
    path = write_table(tmp_path / "ac.txt", names, columns)
    table = read_table(path, ["v(out)", "mag(v(out))", "v(in)"])
    assert np.allclose(table["v(out)"], gain, rtol=1e-7, atol=0)
    assert np.iscomplexobj(table["v(out)"])
    assert not np.iscomplexobj(table["mag(v(out))"])
    assert np.allclose(table["v(in)"], 1.0)
    assert np.allclose(table["frequency"], frequency)


def test_read_spaced_and_long_names(tmp_path):
    # verbatim from ngspice 45 after a nested dc sweep
    text = (
        " v-sweep         v(out)          v(out) - v(in)  v(in)*2.0+v(out)*v(out)*1.000001\n"
        " 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
        " 5.00000000e-01  2.50000000e-01 -2.50000000e-01  1.06250006e+00 \n"
        " 1.00000000e+00  5.00000000e-01 -5.00000000e-01  2.25000025e+00 \n"
        " 0.00000000e+00  5.00000000e-01  5.00000000e-01  2.50000250e-01 \n"
    )
    path = tmp_path / "dc.txt"
    path.write_text(text)
    names = ["v(out) - v(in)", "v(in)*2.0+v(out)*v(out)*1.000001"]
    table = read_table(path, names, strictly_increasing=False)
    assert np.allclose(table["v-sweep"], [0, 0.5, 1, 0])
    assert np.allclose(table["v(out) - v(in)"], [0, -0.25, -0.5, 0.5])
    assert np.allclose(table[names[1]], [0, 1.06250006, 2.25000025, 0.25000025])
    with pytest.raises(MeasureError, match="increasing"):
        read_table(path, names)


def test_read_short_number_format(tmp_path):
    # verbatim from ngspice 45 with numdgt=3
    path = tmp_path / "ac.txt"
    path.write_text(
        " frequency  v(out)     v(out)     v(in)      v(in)     \n"
        " 1.000e+03  1.000e+00 -6.283e-03  1.000e+00  0.000e+00 \n"
        " 1.000e+04  9.961e-01 -6.258e-02  1.000e+00  0.000e+00 \n"
    )
    table = read_table(path, ["v(out)", "v(in)"])
    assert np.allclose(table["v(out)"], [1.0 - 6.283e-3j, 0.9961 - 6.258e-2j])
    assert np.allclose(table["v(in)"], [1.0, 1.0])


def test_read_descending_sweep_when_allowed(tmp_path):
    vin = np.array([3.6, 3.3, 3.0])
    path = write_table(tmp_path / "dc.txt", ["v-sweep", "v(out)"], [vin, vin - 1])
    table = read_table(path, ["v(out)"], strictly_increasing=False)
    assert np.allclose(table["v-sweep"], vin)
    with pytest.raises(MeasureError, match="increasing"):
        read_table(path, ["v(out)"])


@pytest.fixture
def good_table(tmp_path):
    t = np.linspace(0, 1e-6, 6)
    return write_table(tmp_path / "tran.txt", ["time", "v(out)", "v(in)"], [t, t + 1, t + 2])


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(tmp_path / "absent.txt", ["v(out)"])


def test_read_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_table(path, ["v(out)"])


def test_read_header_only(good_table):
    good_table.write_text(good_table.read_text().splitlines()[0] + "\n")
    with pytest.raises(MeasureError, match="without data"):
        read_table(good_table, ["v(out)"])


def test_read_missing_name(good_table):
    with pytest.raises(MeasureError, match="v\\(vdd\\)"):
        read_table(good_table, ["v(out)", "v(vdd)"])


def test_read_cut_mid_row(good_table):
    text = good_table.read_text()
    good_table.write_text(text[: len(text) - 20])
    with pytest.raises(MeasureError, match="fields"):
        read_table(good_table, ["v(out)"])


def test_read_cut_mid_number(good_table):
    text = good_table.read_text()
    good_table.write_text(text[: text.rindex("e+00")] + "e")
    with pytest.raises(MeasureError, match="not a number"):
        read_table(good_table, ["v(out)"])


def test_read_text_in_number_field(good_table):
    lines = good_table.read_text().splitlines()
    lines[3] = lines[3].replace("e-07", "e-O7", 1)
    good_table.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=":4: not a number"):
        read_table(good_table, ["v(out)"])


@pytest.mark.parametrize("bad", ["nan", "-nan", "inf", "-inf"])
def test_read_non_finite(good_table, bad):
    lines = good_table.read_text().splitlines()
    fields = lines[2].split()
    fields[1] = bad
    lines[2] = " " + "  ".join(fields)
    good_table.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="non-finite"):
        read_table(good_table, ["v(out)"])


def test_read_missing_column(good_table):
    lines = good_table.read_text().splitlines()
    lines[0] = lines[0].replace("v(in)", "")
    good_table.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="3 columns"):
        read_table(good_table, ["v(out)"])


def test_read_blank_line_inside(good_table):
    lines = good_table.read_text().splitlines()
    lines.insert(3, "")
    good_table.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="fields"):
        read_table(good_table, ["v(out)"])


def test_read_repeated_time(tmp_path):
    t = np.array([0.0, 1e-9, 1e-9, 2e-9])
    path = write_table(tmp_path / "tran.txt", ["time", "v(out)"], [t, t])
    with pytest.raises(MeasureError, match=":4: time is not strictly increasing"):
        read_table(path, ["v(out)"])


# settling

@pytest.mark.parametrize("v0, final", [(2.5, 1.2), (1.2, 2.5), (0.0, 1.0)])
def test_settle_exponential(v0, final):
    start, tau, band = 2e-6, 1e-6, 1e-3
    t, v = exponential_step(start, v0, final, tau, 20e-6)
    expected = tau * math.log(abs(v0 - final) / band)
    assert settle_time(t, v, start, final, band, 1e-6) == pytest.approx(expected, rel=1e-3)


def test_settle_measured_from_start():
    t, v = exponential_step(2e-6, 0.0, 1.0, 1e-6, 20e-6)
    expected = 1e-6 * math.log(100)
    assert settle_time(t, v, 2e-6, 1.0, 0.01, 1e-6) == pytest.approx(expected, rel=1e-3)
    assert settle_time(t, v, 1e-6, 1.0, 0.01, 1e-6) == pytest.approx(expected + 1e-6, rel=1e-3)


def test_settle_band_scaling():
    t, v = exponential_step(0.0, 0.0, 1.0, 1e-6, 20e-6)
    wide = settle_time(t, v, 0.0, 1.0, 0.02, 1e-6)
    narrow = settle_time(t, v, 0.0, 1.0, 0.001, 1e-6)
    assert wide == pytest.approx(1e-6 * math.log(50), rel=1e-3)
    assert narrow == pytest.approx(1e-6 * math.log(1000), rel=1e-3)


def test_settle_takes_last_entry():
    # enters the band at 1.5, rings out at 2.5, comes back at 3.5
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 10.0])
    v = np.array([0.0, 0.8, 1.0, 1.2, 1.0, 1.0])
    assert settle_time(t, v, 0.0, 1.0, 0.1, 1.0) == pytest.approx(3.5)
    assert settle_time(t, v, 1.0, 1.0, 0.1, 1.0) == pytest.approx(2.5)


def test_settle_already_inside():
    t = np.linspace(0, 10, 11)
    v = np.full(11, 1.0)
    assert settle_time(t, v, 2.0, 1.0, 0.01, 5.0) == 0.0


def test_settle_never():
    t, v = exponential_step(0.0, 0.0, 1.0, 1e-6, 3e-6)
    with pytest.raises(MeasureError, match="never settles"):
        settle_time(t, v, 0.0, 1.0, 0.001, 0.0)


def test_settle_wrong_final():
    t, v = exponential_step(0.0, 0.0, 1.0, 1e-6, 20e-6)
    with pytest.raises(MeasureError, match="never settles"):
        settle_time(t, v, 0.0, 0.9, 0.01, 1e-6)


def test_settle_truncated_record():
    t, v = exponential_step(0.0, 0.0, 1.0, 1e-6, 20e-6)
    entry = 1e-6 * math.log(100)
    keep = t <= entry + 0.5e-6
    with pytest.raises(MeasureError, match="hold"):
        settle_time(t[keep], v[keep], 0.0, 1.0, 0.01, 1e-6)
    assert settle_time(t, v, 0.0, 1.0, 0.01, 1e-6) == pytest.approx(entry, rel=1e-3)


@pytest.mark.parametrize("start", [-1e-6, 21e-6])
def test_settle_start_outside(start):
    t, v = exponential_step(0.0, 0.0, 1.0, 1e-6, 20e-6)
    with pytest.raises(MeasureError, match="outside"):
        settle_time(t, v, start, 1.0, 0.01, 1e-6)


def test_settle_garbled_trace():
    t, v = exponential_step(0.0, 0.0, 1.0, 1e-6, 20e-6)
    broken = v.copy()
    broken[5000] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        settle_time(t, broken, 0.0, 1.0, 0.01, 1e-6)
    with pytest.raises(MeasureError, match="increasing"):
        settle_time(t[::-1], v, 0.0, 1.0, 0.01, 1e-6)
    with pytest.raises(MeasureError, match="shapes"):
        settle_time(t[:-1], v, 0.0, 1.0, 0.01, 1e-6)


# extremes

def two_dips(first, second, reference=2.5):
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 10.0])
    v = reference - np.array([0.0, 0.0, first, 0.0, 0.0, second, 0.0, 0.0])
    return t, v


@pytest.mark.parametrize("first, second", [(0.02, 0.03), (0.03, 0.02)])
def test_undershoot_deepest_dip(first, second):
    t, v = two_dips(first, second)
    assert undershoot(t, v, 0.0, 10.0, 2.5) == pytest.approx(0.03)


def test_undershoot_window():
    t, v = two_dips(0.03, 0.02)
    assert undershoot(t, v, 4.0, 10.0, 2.5) == pytest.approx(0.02)
    assert undershoot(t, v, 1.0, 1.5, 2.5) == pytest.approx(0.015)
    assert undershoot(t, v, 0.0, 10.0, 2.49) == pytest.approx(0.02)


def test_undershoot_sign():
    t, v = two_dips(-0.01, 0.04)
    assert undershoot(t, v, 0.0, 10.0, 2.5) == pytest.approx(0.04)
    assert overshoot(t, v, 0.0, 10.0, 2.5) == pytest.approx(0.01)
    assert undershoot(t, v, 0.0, 4.0, 2.5) == pytest.approx(0.0)
    assert undershoot(t, v + 0.1, 0.0, 10.0, 2.5) == pytest.approx(-0.06)


@pytest.mark.parametrize("first, second", [(-0.01, -0.04), (-0.04, -0.01)])
def test_overshoot_highest_peak(first, second):
    t, v = two_dips(first, second)
    assert overshoot(t, v, 0.0, 10.0, 2.5) == pytest.approx(0.04)
    assert overshoot(t, v, 3.0, 10.0, 2.5) == pytest.approx(-second)


@pytest.mark.parametrize("measure", [undershoot, overshoot])
def test_extreme_window_errors(measure):
    t, v = two_dips(0.03, 0.02)
    with pytest.raises(MeasureError, match="not before"):
        measure(t, v, 10.0, 0.0, 2.5)
    with pytest.raises(MeasureError, match="not covered"):
        measure(t, v, 0.0, 11.0, 2.5)
    with pytest.raises(MeasureError, match="not covered"):
        measure(t, v, -1.0, 5.0, 2.5)
    with pytest.raises(MeasureError, match="non-finite"):
        measure(t, np.where(t == 4.0, np.nan, v), 0.0, 10.0, 2.5)
    with pytest.raises(MeasureError, match="increasing"):
        measure(t[::-1], v, 0.0, 10.0, 2.5)


# averages

def test_mean_ramp():
    t = np.linspace(0, 10, 101)
    assert mean_between(t, t, 2.0, 4.0) == pytest.approx(3.0)
    assert mean_between(t, t, 2.05, 2.15) == pytest.approx(2.1)
    assert mean_between(t, -t, 0.0, 10.0) == pytest.approx(-5.0)


def test_mean_weights_time():
    # most samples sit at 0, the 1 V half is sampled sparsely
    t = np.concatenate((np.linspace(0, 5, 1001), [5.000001, 7.5, 10.0]))
    v = np.concatenate((np.zeros(1001), [1.0, 1.0, 1.0]))
    assert mean_between(t, v, 0.0, 10.0) == pytest.approx(0.5, abs=1e-4)
    assert mean_between(t, v, 4.0, 10.0) == pytest.approx(5 / 6, abs=1e-4)


def test_mean_window_errors():
    t = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError, match="not before"):
        mean_between(t, t, 4.0, 2.0)
    with pytest.raises(MeasureError, match="not covered"):
        mean_between(t, t, 5.0, 12.0)
    with pytest.raises(MeasureError, match="non-finite"):
        mean_between(t, np.where(t == 3, np.inf, t), 0.0, 10.0)
    with pytest.raises(MeasureError, match="fewer"):
        mean_between(t[:1], t[:1], 0.0, 0.0)


# line regulation

@pytest.mark.parametrize("order", ["up", "down"])
def test_line_regulation_slope(order):
    vin = np.linspace(2.9, 3.7, 17)
    if order == "down":
        vin = vin[::-1]
    vout = 1.2 - 0.002 * vin
    assert line_regulation(vin, vout, 3.0, 3.6) == pytest.approx(-0.002)


def test_line_regulation_reads_the_ends_not_the_sweep():
    vin = np.linspace(2.5, 3.6, 23)
    vout = np.where(vin < 3.0, 2.5 - (3.0 - vin), 2.5 + 0.01 * (vin - 3.0))
    assert line_regulation(vin, vout, 3.0, 3.6) == pytest.approx(0.01)


def test_line_regulation_garbled():
    vin = np.linspace(3.0, 3.6, 5)
    with pytest.raises(MeasureError, match="non-finite"):
        line_regulation(vin, np.array([2.5, np.nan, 2.5, 2.5, 2.5]), 3.0, 3.6)
    with pytest.raises(MeasureError, match="shapes"):
        line_regulation(vin, vin[:4], 3.0, 3.6)
    with pytest.raises(MeasureError, match="not below"):
        line_regulation(vin, vin, 3.6, 3.0)


# dropout

def knee(vin, regulated=2.5, corner=2.8, slope=2.0):
    return np.where(vin >= corner, regulated, regulated - slope * (corner - vin))


@pytest.mark.parametrize("order", ["up", "down", "shuffled"])
def test_dropout_linear_knee(order):
    vin = np.linspace(2.0, 3.6, 33)
    if order == "down":
        vin = vin[::-1]
    if order == "shuffled":
        vin = np.random.default_rng(7).permutation(vin)
    # 2% below 2.5 V is 2.45 V, reached at vin 2.775 V
    assert dropout(vin, knee(vin), 0.02) == pytest.approx(0.325)


def test_dropout_fall_fraction():
    vin = np.linspace(2.0, 3.6, 17)
    assert dropout(vin, knee(vin), 0.05) == pytest.approx(2.7375 - 2.375)


def test_dropout_low_mode():
    vin = np.linspace(1.0, 3.6, 27)
    vout = knee(vin, regulated=1.2, corner=1.4, slope=1.0)
    assert dropout(vin, vout, 0.02) == pytest.approx(1.376 - 1.176)


def test_dropout_never_falls():
    vin = np.linspace(2.9, 3.6, 8)
    with pytest.raises(MeasureError, match="never falls"):
        dropout(vin, knee(vin), 0.02)


def test_dropout_not_in_regulation():
    vin = np.linspace(2.0, 3.6, 17)
    with pytest.raises(MeasureError, match="regulation"):
        dropout(vin, knee(vin, corner=3.7, slope=0.2), 0.02)


def test_dropout_garbled():
    vin = np.linspace(2.0, 3.6, 17)
    vout = knee(vin)
    with pytest.raises(MeasureError, match="non-finite"):
        dropout(vin, np.where(vin == 2.5, np.nan, vout), 0.02)
    with pytest.raises(MeasureError, match="shapes"):
        dropout(vin[:-1], vout, 0.02)
    with pytest.raises(MeasureError, match="repeated"):
        dropout(np.append(vin, 3.0), np.append(vout, 2.5), 0.02)


# phase margin

def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_margin(gain, first, second):
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    c = 1 - gain**2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def test_phase_margin_two_pole():
    frequency = np.logspace(0, 8, 401)
    expected = two_pole_margin(1000.0, 100.0, 1e5)
    assert 45 < expected < 60
    margin = phase_margin(frequency, two_pole(frequency, 1000.0, 100.0, 1e5))
    assert margin == pytest.approx(expected, abs=0.2)


def test_phase_margin_follows_second_pole():
    frequency = np.logspace(0, 8, 401)
    low = phase_margin(frequency, two_pole(frequency, 1000.0, 100.0, 2e4))
    high = phase_margin(frequency, two_pole(frequency, 1000.0, 100.0, 1e6))
    assert low == pytest.approx(two_pole_margin(1000.0, 100.0, 2e4), abs=0.2)
    assert high == pytest.approx(two_pole_margin(1000.0, 100.0, 1e6), abs=0.2)
    assert low < 30 < 80 < high


def test_phase_margin_unwraps_past_180():
    frequency = np.logspace(0, 8, 801)
    poles = (1 + 1j * frequency / 100) * (1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 2e4)
    gain = 1000 / poles
    magnitude = np.abs(gain)
    index = int(np.flatnonzero(magnitude < 1)[0])
    crossing = np.interp(0.0, -np.log(magnitude[index - 1:index + 1]),
                         np.log(frequency[index - 1:index + 1]))
    crossing = math.exp(crossing)
    expected = 180 - math.degrees(sum(math.atan(crossing / pole) for pole in (100, 1e4, 2e4)))
    assert expected < -10
    assert phase_margin(frequency, gain) == pytest.approx(expected, abs=0.3)


def test_phase_margin_first_crossing():
    frequency = np.logspace(0, 6, 7)
    magnitude = np.array([10.0, 3.0, 0.5, 2.0, 4.0, 0.25, 0.1])
    phase = np.radians([-5.0, -40.0, -80.0, -100.0, -120.0, -150.0, -170.0])
    margin = phase_margin(frequency, magnitude * np.exp(1j * phase))
    fraction = math.log(3.0) / math.log(6.0)
    assert margin == pytest.approx(180 - 40 - 40 * fraction)


def test_phase_margin_wrong_sign():
    frequency = np.logspace(0, 8, 401)
    with pytest.raises(MeasureError, match="near 0"):
        phase_margin(frequency, -two_pole(frequency, 1000.0, 100.0, 1e5))


def test_phase_margin_no_crossing():
    frequency = np.logspace(0, 4, 41)
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(frequency, two_pole(frequency, 1000.0, 100.0, 1e5))


def test_phase_margin_starts_below_one():
    frequency = np.logspace(0, 8, 81)
    with pytest.raises(MeasureError, match="starts"):
        phase_margin(frequency, two_pole(frequency, 0.5, 100.0, 1e5))


def test_phase_margin_garbled():
    frequency = np.logspace(0, 8, 81)
    gain = two_pole(frequency, 1000.0, 100.0, 1e5)
    with pytest.raises(MeasureError, match="non-finite"):
        phase_margin(frequency, np.where(frequency == 1e4, np.nan, gain))
    with pytest.raises(MeasureError, match="increasing"):
        phase_margin(frequency[::-1], gain)
    with pytest.raises(MeasureError, match="shapes"):
        phase_margin(frequency[:-1], gain)


# figures

@pytest.mark.parametrize("values", [[1.0, 3.0, -2.0], [-2.0, 3.0, 1.0]])
def test_worst_both_orders(values):
    assert worst(values, "max") == 3.0
    assert worst(values, "min") == -2.0


def test_worst_errors():
    with pytest.raises(MeasureError, match="no values"):
        worst([], "max")
    with pytest.raises(MeasureError, match="non-finite"):
        worst([1.0, float("nan")], "min")
    with pytest.raises(MeasureError, match="side"):
        worst([1.0], "largest")


def test_percent_error():
    assert percent_error(2.525, 2.5) == pytest.approx(1.0)
    assert percent_error(2.475, 2.5) == pytest.approx(-1.0)
    assert percent_error(1.176, 1.2) == pytest.approx(-2.0)
    with pytest.raises(MeasureError, match="zero"):
        percent_error(1.0, 0.0)
    with pytest.raises(MeasureError, match="non-finite"):
        percent_error(float("nan"), 1.0)


# ngspice round trip

def run_ngspice(directory, deck):
    # no skip when ngspice is absent: the run raises and the test fails
    (directory / "rc.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=directory, check=True,
                   capture_output=True, timeout=120)


def test_ngspice_rc_settling(tmp_path):
    run_ngspice(tmp_path, """rc step
v1 in 0 pulse(0 1 1u 1n 1n 1 2)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 20u 0 10n
wrdata tran.txt v(out) v(in)
.endc
.end
""")
    table = read_table(tmp_path / "tran.txt", ["v(out)", "v(in)"])
    expected = 1e-6 * math.log(1.0 / 0.01)
    measured = settle_time(table["time"], table["v(out)"], 1e-6, 1.0, 0.01, 5e-6)
    assert measured == pytest.approx(expected, rel=0.02)


def test_ngspice_rc_ac_columns(tmp_path):
    run_ngspice(tmp_path, """rc filter
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 1k 10meg
wrdata ac.txt v(out) mag(v(out))
.endc
.end
""")
    path = tmp_path / "ac.txt"
    assert path.read_text().split()[:4] == ["frequency", "v(out)", "v(out)", "mag(v(out))"]
    table = read_table(path, ["v(out)", "mag(v(out))"])
    frequency = table["frequency"]
    expected = 1 / (1 + 2j * math.pi * frequency * 1e3 * 1e-9)
    assert np.allclose(table["v(out)"], expected, rtol=1e-6, atol=0)
    assert np.allclose(table["mag(v(out))"], np.abs(expected), rtol=1e-6, atol=0)


def test_worst_magnitude_picks_the_farthest_in_either_order():
    assert worst_magnitude([0.3, -0.7, 0.5]) == -0.7
    assert worst_magnitude([0.5, -0.7, 0.3]) == -0.7
    assert worst_magnitude([-0.2, 0.9]) == 0.9
    assert worst_magnitude([0.9, -0.2]) == 0.9


def test_worst_magnitude_refuses_empty_and_nan():
    with pytest.raises(MeasureError):
        worst_magnitude([])
    with pytest.raises(MeasureError):
        worst_magnitude([0.1, float("nan")])
