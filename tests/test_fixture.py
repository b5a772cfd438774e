import numpy as np
import pytest

from yanlin import fixture
from yanlin.measure import MeasureError


def sweep(name, balance, transconductance, output_conductance, curvature=0.0, held=2.5):
    # net current into the output: falls with the input and with the held output
    figures = {f"{name}_vref": 0.6}
    inputs = balance + np.array([-6e-5, 0.0, 6e-5]) + 2e-6
    outputs = held + np.array([-1e-3, 0.0, 1e-3])
    for row, output in enumerate(outputs):
        for column, value in enumerate(inputs):
            index = 3 * row + column
            delta = value - balance
            current = (-transconductance * delta + curvature * delta**2
                       - output_conductance * (output - held))
            figures[f"{name}_x{index}"] = value
            figures[f"{name}_v{index}"] = output
            figures[f"{name}_i{index}"] = current
    return figures


def test_amplifier_finds_balance_and_gain():
    figures = sweep("amp", 0.6012, 0.08, 2e-5)
    vref, offset, gain = fixture.amplifier(figures, "amp", "log")
    assert vref == 0.6
    assert offset == pytest.approx(1.2e-3, abs=1e-9)
    assert gain == pytest.approx(4000, rel=1e-6)


def test_amplifier_follows_a_bent_characteristic():
    # a subthreshold pass bends the current; the parabola keeps the root
    figures = sweep("amp", 0.5991, 0.08, 2e-5, curvature=200.0)
    _, offset, gain = fixture.amplifier(figures, "amp", "log")
    assert offset == pytest.approx(-0.9e-3, abs=1e-9)
    assert gain == pytest.approx(4000, rel=1e-3)


def test_amplifier_refuses_a_sweep_without_a_crossing():
    figures = sweep("amp", 0.6012, 0.08, 2e-5)
    for index in range(9):
        figures[f"amp_i{index}"] += 1e-3
    with pytest.raises(MeasureError):
        fixture.amplifier(figures, "amp", "log")


def test_amplifier_refuses_a_garbled_or_missing_sweep():
    figures = sweep("amp", 0.6012, 0.08, 2e-5)
    figures["amp_x4"] = figures["amp_x3"]
    with pytest.raises(MeasureError):
        fixture.amplifier(figures, "amp", "log")
    figures = sweep("amp", 0.6012, 0.08, 2e-5)
    del figures["amp_i8"]
    with pytest.raises(MeasureError):
        fixture.amplifier(figures, "amp", "log")


def test_amplifier_refuses_a_reversed_loop():
    # current that rises with the input is positive feedback, and no gain is given for it
    figures = sweep("amp", 0.6012, -0.08, 2e-5)
    with pytest.raises(ValueError):
        fixture.amplifier(figures, "amp", "log")


def test_figures_are_read_from_printed_lines_only():
    text = "fig_a = 2.5e+00\nfig_c=1\n  fig_d = -3.0e-01  \nfig_e 1\nnote: fig_f = 1\n"
    assert fixture.read_figures(text, "log") == {"a": 2.5, "d": -0.3}


def test_a_figure_that_is_not_a_number_fails():
    with pytest.raises(MeasureError):
        fixture.read_figures("fig_a = 1.0\nfig_b = nan\n", "log")
    with pytest.raises(ValueError):
        fixture.read_figures("fig_a = 1.0.0\n", "log")


def test_settings_set_the_temperature_after_reset():
    lines = fixture.settings(temp=-40, mode=1, code=-1)
    assert lines.index("option temp=-40") > lines.index("reset")
    assert [line for line in lines if line.startswith("alterparam b")] == [
        f"alterparam b{bit}=1" for bit in (4, 3, 2, 1, 0)]


def test_a_failed_measure_fails_the_command(capsys):
    def broken():
        raise MeasureError("no balance")

    with pytest.raises(SystemExit) as stop:
        fixture.command(broken)
    assert stop.value.code == 1
    assert "error: no balance" in capsys.readouterr().err
    with pytest.raises(SystemExit) as stop:
        fixture.command(lambda: 0)
    assert stop.value.code == 0


def test_mismatch_is_read_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=3\n")
    assert fixture.mismatch(header) is True
    header.write_text(".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1\n")
    assert fixture.mismatch(header) is False


def test_mismatch_without_its_switch_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_PR_SWITCH=0\n")
    with pytest.raises(MeasureError, match="mismatch switch"):
        fixture.mismatch(header)
