from pathlib import Path

import numpy as np
import pytest

from tables import write_table
from yanlin import post
from yanlin.measure import MeasureError


def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    return values


def first_order(t, start, v0, final, tau):
    return np.where(t < start, v0, final + (v0 - final) * np.exp(-(t - start) / tau))


# modechange

MODE_COLUMNS = ["time", "v(vout)", "v(mode)", "v(vdig)", "v(vin)", "i(vin)", "v(xboard.vref)",
              "v(xboard.xdut.det)", "v(xboard.xdut.disch)"]


def pulse(t, start, height, width=2e-6):
    return height * np.clip(1 - np.abs(t - start) / (width / 2), 0, None)


def mode_table(path, down_tau, up_tau, vdig=1.8, release=1e-6, peaks=(0.07, 0.2),
               trip=True, released=True, touch=None, capped_end=120e-6, down_peak_at=50e-6):
    # path is the full run's table; the capped run of the first change, 0 to capped_end with a
    # finer step, goes beside it, and only it holds the tap's touch of VREF, touch seconds
    # before the lasting crossing
    crossing = 20e-6 + down_tau * np.log(1.3 / 0.012)

    def record(t, with_touch):
        low = (t >= 20e-6) & (t < 520e-6)
        mode = np.where(low, 0.0, vdig)
        vout = np.where(t < 520e-6, first_order(t, 20e-6, 2.5, 1.2, down_tau),
                        first_order(t, 520e-6, 1.2, 2.5, up_tau))

        # the tap crosses VREF where the output is 1 % above 1.2 V
        ratio = np.where(low, 0.5, 0.24) / 1.01
        detector = vout * ratio if trip else np.where(low, 1.3, 0.5)
        if with_touch and touch is not None:
            detector = detector - pulse(t, crossing - touch, 0.02, width=30e-9)
        vin = 3.3
        high = low & (t < crossing + release) if released else t >= 20e-6
        discharge = np.where(high, vin, 0.0)

        drawn = 113e-6 + pulse(t, down_peak_at, peaks[0]) + pulse(t, 530e-6, peaks[1])
        return [t, vout, mode, np.full_like(t, vdig), np.full_like(t, vin), -drawn,
                np.full_like(t, 0.6), detector, discharge]

    write_table(path, MODE_COLUMNS, record(np.linspace(0, 1020e-6, 40801), False))
    write_table(Path(path).parent / "release.txt", MODE_COLUMNS,
                record(np.linspace(0, capped_end, int(round(capped_end / 10e-9)) + 1), True))
    return crossing


def test_modechange_settling_times(tmp_path, capsys):
    # 2 % band: tau * ln(1.3 / (0.02 * final))
    mode_table(tmp_path / "mode.txt", 10e-6, 5e-6)
    post.modechange(tmp_path)
    values = figures(capsys)
    assert values["down_us"][0] == pytest.approx(10 * np.log(1.3 / 0.024), rel=2e-3)
    assert values["up_us"][0] == pytest.approx(5 * np.log(1.3 / 0.05), rel=2e-3)


def test_modechange_keeps_down_and_up_apart(tmp_path, capsys):
    mode_table(tmp_path / "mode.txt", 5e-6, 20e-6)
    post.modechange(tmp_path)
    values = figures(capsys)
    assert values["down_us"][0] < values["up_us"][0]


def test_modechange_release_delay(tmp_path, capsys):
    for release in (0.5e-6, 5e-6):
        mode_table(tmp_path / "mode.txt", 10e-6, 5e-6, release=release)
        post.modechange(tmp_path)
        assert figures(capsys)["release_us"] == pytest.approx([1e6 * release], abs=0.03)


def test_modechange_release_from_capped_run(tmp_path, capsys):
    # a touch of 30 ns falls between the full run's points, and the capped run holds it
    for touch in (0.35e-6, 2e-6):
        mode_table(tmp_path / "mode.txt", 10e-6, 5e-6, release=0.5e-6, touch=touch)
        post.modechange(tmp_path)
        assert figures(capsys)["release_us"] == pytest.approx([1e6 * (0.5e-6 + touch)],
                                                              abs=0.03)


def test_modechange_release_after_capped_run_fails(tmp_path):
    crossing = mode_table(tmp_path / "mode.txt", 10e-6, 5e-6, release=5e-6, capped_end=75e-6)
    assert 75e-6 - 5e-6 < crossing + 5e-6 < 75e-6
    with pytest.raises(MeasureError, match="capped run"):
        post.modechange(tmp_path)


def test_modechange_without_capped_run_fails(tmp_path):
    mode_table(tmp_path / "mode.txt", 10e-6, 5e-6)
    (tmp_path / "release.txt").unlink()
    with pytest.raises(MeasureError, match="release.txt"):
        post.modechange(tmp_path)


def test_modechange_capped_run_of_another_change_fails(tmp_path):
    mode_table(tmp_path / "mode.txt", 10e-6, 5e-6, capped_end=600e-6)
    with pytest.raises(MeasureError, match="capped run"):
        post.modechange(tmp_path)


def test_modechange_down_peak_inside_and_after_capped_run(tmp_path, capsys):
    for at in (50e-6, 200e-6):
        mode_table(tmp_path / "mode.txt", 10e-6, 5e-6, down_peak_at=at)
        post.modechange(tmp_path)
        assert figures(capsys)["peak_vin_down_ma"] == pytest.approx([70.113], rel=1e-3)


def test_modechange_peak_current_of_each_change(tmp_path, capsys):
    for peaks in ((0.07, 0.2), (0.2, 0.07)):
        mode_table(tmp_path / "mode.txt", 10e-6, 5e-6, peaks=peaks)
        post.modechange(tmp_path)
        values = figures(capsys)
        assert values["peak_vin_down_ma"] == pytest.approx([1e3 * peaks[0] + 0.113], rel=1e-3)
        assert values["peak_vin_up_ma"] == pytest.approx([1e3 * peaks[1] + 0.113], rel=1e-3)


def test_modechange_without_trip_fails(tmp_path):
    mode_table(tmp_path / "mode.txt", 10e-6, 5e-6, trip=False)
    with pytest.raises(MeasureError, match="tap"):
        post.modechange(tmp_path)


def test_modechange_without_release_fails(tmp_path):
    mode_table(tmp_path / "mode.txt", 10e-6, 5e-6, released=False)
    with pytest.raises(MeasureError, match="DISCH"):
        post.modechange(tmp_path)


def test_modechange_without_detector_column_fails(tmp_path):
    t = np.linspace(0, 1020e-6, 1021)
    mode = np.where((t >= 20e-6) & (t < 520e-6), 0.0, 1.8)
    write_table(tmp_path / "mode.txt", ["time", "v(vout)", "v(mode)", "v(vdig)"],
                [t, np.full_like(t, 2.5), mode, np.full_like(t, 1.8)])
    with pytest.raises(MeasureError, match="det"):
        post.modechange(tmp_path)


def test_modechange_truncated_record_fails(tmp_path):
    mode_table(tmp_path / "mode.txt", 10e-6, 5e-6)
    lines = (tmp_path / "mode.txt").read_text().splitlines()
    (tmp_path / "mode.txt").write_text("\n".join(lines[:21000]) + "\n")
    with pytest.raises(MeasureError):
        post.modechange(tmp_path)


# loadstep

STEPS = (20e-6, 100e-6, 470e-6)


def load_table(path, dips, tau=1e-6, levels=(1.2, 1.2, 1.2), droops=(0.004, 0.004, 0.004)):
    # three steps released 60 us later, each from its own level, with a fast dip of its own
    # depth and a slow sag that starts 5 us after the step and ends at the loaded level
    t = np.linspace(0, 560e-6, 56001)
    load = np.zeros_like(t)
    vout = np.full_like(t, levels[0])
    for step, dip, level, droop in zip(STEPS, dips, levels, droops):
        vout[t >= step - 10e-6] = level
        inside = (t >= step) & (t < step + 60e-6)
        load[inside] = 50e-3
        elapsed = t[inside] - step
        shape = elapsed / tau * np.exp(1 - elapsed / tau)
        sag = np.clip((elapsed - 5e-6) / 10e-6, 0, 1)
        vout[inside] = level - dip * shape - droop * sag
        vout[t >= step + 60e-6] = level
    write_table(path, ["time", "v(vout)", "i(vload)"], [t, vout, load])


def loadstep_figures(folder, capsys, dips, **table):
    load_table(folder / "load.txt", dips, **table)
    post.loadstep(folder)
    return figures(capsys)


def test_loadstep_picks_the_deepest_dip_in_any_order(tmp_path, capsys):
    for dips in ((0.03, 0.06, 0.02), (0.06, 0.02, 0.03), (0.02, 0.03, 0.06)):
        values = loadstep_figures(tmp_path, capsys, dips)
        assert values["undershoot_mv"][0] == pytest.approx(60, rel=1e-3)
        assert values["dip_mv"][0] == pytest.approx(60, rel=1e-3)


def test_loadstep_measures_each_step_from_its_own_level(tmp_path, capsys):
    # the same 20 mV dip from three levels; against the first level it would read 35 mV
    for levels in ((1.2, 1.215, 1.185), (1.185, 1.2, 1.215), (1.215, 1.185, 1.2)):
        values = loadstep_figures(tmp_path, capsys, (0.02, 0.02, 0.02), levels=levels)
        assert values["undershoot_mv"][0] == pytest.approx(20, rel=1e-3)
        assert values["dip_mv"][0] == pytest.approx(20, rel=1e-3)
        assert values["droop_mv"][0] == pytest.approx(4, rel=1e-3)


def test_loadstep_deepest_dip_from_a_higher_level(tmp_path, capsys):
    for order in ((0, 1, 2), (2, 1, 0)):
        levels = np.array([1.2, 1.21, 1.19])[list(order)]
        dips = np.array([0.01, 0.03, 0.02])[list(order)]
        values = loadstep_figures(tmp_path, capsys, dips, levels=levels)
        assert values["undershoot_mv"][0] == pytest.approx(30, rel=1e-3)


def test_loadstep_dip_and_droop_apart(tmp_path, capsys):
    # a 10 mV dip and a 25 mV sag: the row's figure is the whole excursion, 25 mV
    dips = (0.010, 0.015, 0.012)
    droops = (0.025, 0.020, 0.030)
    for order in ((0, 1, 2), (2, 0, 1)):
        values = loadstep_figures(tmp_path, capsys, [dips[i] for i in order], tau=0.5e-6,
                                  droops=[droops[i] for i in order])
        assert values["dip_mv"][0] == pytest.approx(15, rel=1e-3)
        assert values["droop_mv"][0] == pytest.approx(30, rel=1e-3)
        assert values["undershoot_mv"][0] == pytest.approx(30, rel=1e-3)


def test_loadstep_settling_against_final_value(tmp_path, capsys):
    settle = loadstep_figures(tmp_path, capsys, (0.03, 0.03, 0.03), tau=1e-6)["settle_us"][0]
    slower = loadstep_figures(tmp_path, capsys, (0.03, 0.03, 0.03), tau=2e-6)["settle_us"][0]
    assert slower == pytest.approx(2 * settle, rel=0.02)
    assert 1 < settle < 10


def test_loadstep_missing_step_fails(tmp_path):
    load_table(tmp_path / "load.txt", (0.03, 0.03, 0.03))
    lines = (tmp_path / "load.txt").read_text().splitlines()
    (tmp_path / "load.txt").write_text("\n".join(lines[:30000]) + "\n")
    with pytest.raises(MeasureError):
        post.loadstep(tmp_path)


def test_loadstep_record_cut_inside_the_last_step_fails(tmp_path):
    load_table(tmp_path / "load.txt", (0.03, 0.03, 0.03))
    lines = (tmp_path / "load.txt").read_text().splitlines()
    (tmp_path / "load.txt").write_text("\n".join(lines[:50000]) + "\n")
    with pytest.raises(MeasureError, match="three load steps"):
        post.loadstep(tmp_path)


# whole

def test_whole_reads_each_phase_against_its_mode(tmp_path, capsys):
    t = np.linspace(0, 3e-3, 30001)
    vdig = np.full_like(t, 1.8)
    mode = np.where((t >= 1e-3) & (t < 2e-3), 1.8, 0.0)
    load = np.where((t >= 2.5e-3) & (t < 2.6e-3), 50e-3, 0.0)
    vout = np.where(mode > 0.9, 2.51, 1.197)
    vout = np.where(load > 0, 1.194, vout)
    write_table(tmp_path / "whole.txt", ["time", "v(vout)", "v(mode)", "i(vload)", "v(vdig)"],
                [t, vout, mode, load, vdig])
    post.whole(tmp_path)
    errors = figures(capsys)["settled_error_pct"]
    assert errors == pytest.approx([-0.25, 0.4, -0.25, -0.5, -0.25], abs=1e-6)


# sink

def sink_tables(folder, trips):
    t = np.linspace(0, 220e-6, 22001)
    for mode, regulated in ((1, 2.5), (0, 1.2)):
        vout = regulated + np.clip(t - 20e-6, 0, None) * 200.0
        current = np.where(vout > regulated * (1 + trips[mode]), 1e-3, 2e-9)
        write_table(folder / f"sink_{mode}.txt", ["time", "v(vout)", "i(vsink_meter)"],
                    [t, vout, -current])


def test_sink_idle_current_and_trip_margin(tmp_path, capsys):
    sink_tables(tmp_path, {1: 0.01, 0: 0.01})
    post.sink(tmp_path)
    values = figures(capsys)
    assert values["isink_ua"] == pytest.approx([2e-3, 2e-3], rel=1e-3)
    assert values["margin_2v5_mv"] == pytest.approx([6.0], abs=0.02)
    assert values["margin_1v2_mv"] == pytest.approx([6.0], abs=0.02)
    assert values["margin_mv"] == pytest.approx([6.0], abs=0.02)


def test_sink_margin_of_the_lesser_mode(tmp_path, capsys):
    for trips in ({1: 0.01, 0: 0.005}, {1: 0.005, 0: 0.01}):
        sink_tables(tmp_path, trips)
        post.sink(tmp_path)
        values = figures(capsys)
        assert values["margin_2v5_mv"] == pytest.approx([600 * trips[1]], abs=0.02)
        assert values["margin_1v2_mv"] == pytest.approx([600 * trips[0]], abs=0.02)
        assert values["margin_mv"] == pytest.approx([3.0], abs=0.02)


def test_sink_that_never_trips_fails(tmp_path):
    t = np.linspace(0, 220e-6, 2201)
    for mode in (1, 0):
        write_table(tmp_path / f"sink_{mode}.txt", ["time", "v(vout)", "i(vsink_meter)"],
                    [t, np.full_like(t, 2.5), np.zeros_like(t)])
    with pytest.raises(MeasureError):
        post.sink(tmp_path)


def test_sink_at_1v8_prints_figures_of_its_own(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_MID", "1.0")
    sink_tables(tmp_path, {1: 0.01, 0: 0.015})
    post.sink(tmp_path)
    values = figures(capsys)
    assert values["isink_1v8_ua"] == pytest.approx([2e-3], rel=1e-3)
    assert values["margin_1v8_mv"] == pytest.approx([9.0], abs=0.02)
    assert "isink_ua" not in values and "margin_mv" not in values


def test_sink_on_at_the_operating_point_reads_its_current(tmp_path, capsys):
    # the deck stops at once when the sink already draws over 1 mA
    for mode in (1, 0):
        write_table(tmp_path / f"sink_{mode}.txt", ["time", "v(vout)", "i(vsink_meter)"],
                    [np.array([0.0, 1e-9]), np.full(2, 2.5), np.full(2, -4e-3)])
    post.sink(tmp_path)
    values = figures(capsys)
    assert values["isink_ua"] == pytest.approx([4000, 4000])
    assert values["margin_mv"] == [0.0]


def test_sink_record_cut_short_without_the_sink_fails(tmp_path):
    for mode in (1, 0):
        write_table(tmp_path / f"sink_{mode}.txt", ["time", "v(vout)", "i(vsink_meter)"],
                    [np.array([0.0, 1e-6]), np.full(2, 2.5), np.full(2, -2e-9)])
    with pytest.raises(MeasureError):
        post.sink(tmp_path)


# changes between neighbouring levels

MID_COLUMNS = ["time", "v(vout)", "v(mode)", "v(mid)", "v(vdig)"]


def mid_table(path, taus, vdig=1.8, stop=720e-6):
    # 2.5 to 1.8 V at 20 us, 1.8 to 1.2 V at 220 us, 1.2 to 1.8 V at 420 us, 1.8 to 2.5 V at 570 us
    t = np.linspace(0, stop, int(stop / 25e-9) + 1)
    mode = np.where((t >= 20e-6) & (t < 570e-6), 0.0, vdig)
    mid = np.where((t >= 220e-6) & (t < 420e-6), 0.0, vdig)
    vout = np.full_like(t, 2.5)
    for (start, v0, final), tau in zip(((20e-6, 2.5, 1.8), (220e-6, 1.8, 1.2), (420e-6, 1.2, 1.8),
                                        (570e-6, 1.8, 2.5)), taus):
        vout = np.where(t >= start, first_order(t, start, v0, final, tau), vout)
    write_table(path, MID_COLUMNS, [t, vout, mode, mid, np.full_like(t, vdig)])


def test_modemid_settling_of_each_change(tmp_path, capsys):
    taus = (8e-6, 6e-6, 2e-6, 3e-6)
    mid_table(tmp_path / "modemid.txt", taus)
    post.modemid(tmp_path)
    values = figures(capsys)
    # 2 % band: tau * ln(step / (0.02 * final))
    expected = {"down_25_18_us": 8 * np.log(0.7 / 0.036), "down_18_12_us": 6 * np.log(0.6 / 0.024),
                "up_12_18_us": 2 * np.log(0.6 / 0.036), "up_18_25_us": 3 * np.log(0.7 / 0.05)}
    for name, value in expected.items():
        assert values[name][0] == pytest.approx(value, rel=3e-3)
    assert values["down_us"][0] == pytest.approx(expected["down_25_18_us"], rel=3e-3)
    assert values["up_us"][0] == pytest.approx(expected["up_18_25_us"], rel=3e-3)


def test_modemid_takes_the_slower_change_in_either_order(tmp_path, capsys):
    for taus in ((4e-6, 12e-6, 5e-6, 1e-6), (12e-6, 4e-6, 1e-6, 5e-6)):
        mid_table(tmp_path / "modemid.txt", taus)
        post.modemid(tmp_path)
        values = figures(capsys)
        assert values["down_us"][0] == pytest.approx(
            max(values["down_25_18_us"][0], values["down_18_12_us"][0]))
        assert values["down_us"][0] > 30 and values["up_us"][0] > 7


def test_modemid_without_a_change_fails(tmp_path):
    mid_table(tmp_path / "modemid.txt", (8e-6, 6e-6, 2e-6, 3e-6), stop=500e-6)
    with pytest.raises(MeasureError):
        post.modemid(tmp_path)


def test_modemid_record_cut_after_the_last_change_fails(tmp_path):
    mid_table(tmp_path / "modemid.txt", (8e-6, 6e-6, 2e-6, 30e-6), stop=600e-6)
    with pytest.raises(MeasureError):
        post.modemid(tmp_path)


# ac and dc

def test_psrr_at_10k(tmp_path, capsys):
    frequency = np.logspace(2, 6, 41)
    gain = 0.01 * (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / 1e5)
    write_table(tmp_path / "psrr.txt", ["frequency", "v(vout)", "v(vout)"],
                [frequency, gain.real, gain.imag])
    post.psrr(tmp_path)
    expected = -20 * np.log10(abs(0.01 * (1 + 10j) / (1 + 0.1j)))
    assert figures(capsys)["psrr_10k_db"][0] == pytest.approx(expected, abs=0.01)


def test_dropout_from_a_downward_sweep(tmp_path, capsys):
    vin = np.arange(3.3, 2.195, -0.005)
    vout = np.minimum(2.5, vin - 0.25)
    write_table(tmp_path / "dropout.txt", ["v-sweep", "v(vout)"], [vin, vout])
    post.dropout_sweep(tmp_path)
    assert figures(capsys)["dropout_mv"][0] == pytest.approx(250, abs=0.5)


def test_line_regulation_from_a_sweep(tmp_path, capsys):
    vin = np.arange(3.0, 3.6001, 0.05)
    vout = 2.5 + 0.004 * (vin - 3.3)
    write_table(tmp_path / "line.txt", ["v-sweep", "v(vout)"], [vin, vout])
    post.line(tmp_path)
    assert figures(capsys)["line_mv_per_v"][0] == pytest.approx(4.0, rel=1e-4)


def test_line_regulation_short_sweep_fails(tmp_path):
    vin = np.arange(3.0, 3.5001, 0.05)
    write_table(tmp_path / "line.txt", ["v-sweep", "v(vout)"], [vin, 2.5 + 0 * vin])
    with pytest.raises(MeasureError, match="covers"):
        post.line(tmp_path)


def test_line_regulation_needs_a_dc_sweep(tmp_path):
    t = np.linspace(0, 1e-3, 11)
    write_table(tmp_path / "line.txt", ["time", "v(vout)"], [t, 2.5 + 0 * t])
    with pytest.raises(MeasureError, match="v-sweep"):
        post.line(tmp_path)


def test_main_reports_a_garbled_table(tmp_path, monkeypatch, capsys):
    (tmp_path / "psrr.txt").write_text(" frequency       v(vout)\n 1.0e+03 abc \n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "psrr"]) == 1
    assert "psrr_10k_db" not in capsys.readouterr().out


# startup

STARTUP_COLUMNS = ["time", "v(vout)", "v(vin)", "v(vdig)", "v(request)",
                   "@r.xboard.xdut.xbias.xr1.rbody[i]"]


def startup_table(path, vdig_delay, vout=None, request=0.0):
    # VIN ramps from 1 us to 2 us, the output rises to 1.2 V in 5 us and to 2.5 V with VDIG
    t = np.linspace(0, 1.2e-3 + vdig_delay, 120001)
    vin = np.clip((t - 1e-6) / 1e-6, 0, 1) * 3.3
    vdig = np.clip((t - 1e-6 - vdig_delay) / 10e-6, 0, 1) * 1.8
    if vout is None:
        vout = np.where(vdig > 0.9, 2.505, np.clip((t - 1e-6) / 5e-6, 0, 1) * 1.197)
    else:
        vout = vout(t)
    bias = np.full_like(t, -2.5e-6)
    write_table(path, STARTUP_COLUMNS, [t, vout, vin, vdig, np.full_like(t, request), bias])
    return t


def test_startup_error_bias_and_early_mode(tmp_path, capsys):
    startup_table(tmp_path / "startup.txt", 200e-6)
    post.startup(tmp_path)
    values = figures(capsys)
    assert values["error_pct"][0] == pytest.approx(0.2, abs=1e-6)
    assert values["ibias_ua"][0] == pytest.approx(2.5, rel=1e-6)
    assert values["early_error_pct"][0] == pytest.approx(-0.25, abs=1e-6)


def test_startup_time_to_1v2_counts_from_the_ramp(tmp_path, capsys):
    # 1.176 V, 2 % below 1.2 V, is reached 0.9826 of the way through the 5 us rise
    startup_table(tmp_path / "startup.txt", 200e-6)
    post.startup(tmp_path)
    assert figures(capsys)["startup_us"][0] == pytest.approx(5 * 1.176 / 1.197, abs=0.02)


def test_startup_time_takes_the_last_entry_into_the_band(tmp_path, capsys):
    def vout(t):
        rising = np.where((t > 10e-6) & (t < 12e-6), 1.5, np.clip((t - 1e-6) / 2e-6, 0, 1) * 1.2)
        return np.where(t > 206e-6, 2.5, rising)
    startup_table(tmp_path / "startup.txt", 200e-6, vout=vout)
    post.startup(tmp_path)
    assert figures(capsys)["startup_us"][0] == pytest.approx(11.0, abs=0.02)


def test_startup_time_with_vdig_on_time_is_to_the_final_level(tmp_path, capsys):
    startup_table(tmp_path / "startup.txt", 0.0, vout=lambda t: np.clip((t - 1e-6) / 20e-6, 0, 1) * 2.5)
    post.startup(tmp_path)
    values = figures(capsys)
    assert "early_error_pct" not in values
    assert values["startup_us"][0] == pytest.approx(20 * 0.98, abs=0.02)


def test_startup_with_vdig_on_time_has_no_early_reading(tmp_path, capsys):
    startup_table(tmp_path / "startup.txt", 0.0)
    post.startup(tmp_path)
    assert "early_error_pct" not in figures(capsys)


def test_startup_early_reading_asked_for_but_vdig_too_soon_fails(tmp_path):
    startup_table(tmp_path / "startup.txt", 20e-6, request=1.0)
    with pytest.raises(MeasureError):
        post.startup(tmp_path)


def test_startup_output_off_1v2_before_vdig_fails(tmp_path):
    startup_table(tmp_path / "startup.txt", 200e-6, vout=lambda t: np.where(t > 206e-6, 2.5, 0.6))
    with pytest.raises(MeasureError):
        post.startup(tmp_path)


def test_startup_without_the_request_column_fails(tmp_path):
    t = np.linspace(0, 1e-3, 101)
    write_table(tmp_path / "startup.txt", ["time", "v(vout)", "v(vin)", "v(vdig)",
                                           "@r.xboard.xdut.xbias.xr1.rbody[i]"],
                [t, np.full_like(t, 2.5), np.full_like(t, 3.3), np.full_like(t, 1.8),
                 np.full_like(t, 2e-6)])
    with pytest.raises(MeasureError):
        post.startup(tmp_path)


def test_startup_without_the_bias_column_fails(tmp_path):
    t = np.linspace(0, 1e-3, 101)
    write_table(tmp_path / "startup.txt", ["time", "v(vout)", "v(vin)", "v(vdig)", "v(request)"],
                [t, np.full_like(t, 2.5), np.full_like(t, 3.3), np.full_like(t, 1.8),
                 np.zeros_like(t)])
    with pytest.raises(MeasureError):
        post.startup(tmp_path)


# short

SHORT_COLUMNS = ["time", "v(vout)", "v(vin)", "v(close)", "i(vin)"]


def short_table(path, held=0.2, vin=3.6, close=True, settled=True, end=120e-6, before=0.0):
    t = np.linspace(0, end, 12001)
    closed = (t >= 20e-6) if close else np.zeros_like(t, dtype=bool)
    vout = np.where(closed, first_order(t, 20e-6, 2.5, 0.5 * held, 1e-6), 2.5)
    level = held if settled else held * (1 + (t - 20e-6) / 50e-6)
    drawn = np.where(closed, 113e-6 + pulse(t, 21e-6, 0.3) + level, 113e-6 + pulse(t, 10e-6, before))
    write_table(path, SHORT_COLUMNS,
                [t, vout, np.full_like(t, vin), np.where(closed, 1.0, 0.0), -drawn])


def test_short_held_current_and_pass_dissipation(tmp_path, capsys):
    short_table(tmp_path / "short.txt", held=0.2, vin=3.6)
    post.short(tmp_path)
    values = figures(capsys)
    assert values["short_ma"][0] == pytest.approx(200.1, rel=1e-3)
    assert values["onset_peak_ma"][0] == pytest.approx(500.1, rel=1e-3)
    # 0.2 A with 3.6 V - 0.1 V across the pass
    assert values["pass_mw"][0] == pytest.approx(0.2001 * 3.5 * 1e3, rel=2e-3)


def test_short_onset_peak_ignores_a_larger_pulse_before_the_short(tmp_path, capsys):
    short_table(tmp_path / "short.txt", held=0.25, before=0.9)
    post.short(tmp_path)
    assert figures(capsys)["onset_peak_ma"][0] == pytest.approx(550.1, rel=1e-3)


def test_short_still_rising_fails(tmp_path):
    short_table(tmp_path / "short.txt", settled=False)
    with pytest.raises(MeasureError, match="not held"):
        post.short(tmp_path)


def test_short_never_closed_fails(tmp_path):
    short_table(tmp_path / "short.txt", close=False)
    with pytest.raises(MeasureError, match="closing"):
        post.short(tmp_path)


def test_short_too_brief_fails(tmp_path):
    short_table(tmp_path / "short.txt", end=50e-6)
    with pytest.raises(MeasureError, match="under 60 us"):
        post.short(tmp_path)


def test_short_without_current_column_fails(tmp_path):
    table = tmp_path / "short.txt"
    short_table(table)
    lines = table.read_text().splitlines()
    table.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(MeasureError):
        post.short(tmp_path)
