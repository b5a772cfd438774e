import os
import sys
from pathlib import Path

import numpy as np

from yanlin.measure import (MeasureError, dropout, line_regulation, mean_between, overshoot,
                            percent_error, phase_margin, read_table, settle_time, undershoot,
                            worst)

TARGETS = {0: 1.2, 1: 2.5}
MODE_NAMES = {0: "1v2", 1: "2v5"}
VREF = "v(xboard.vref)"
DETECTOR = "v(xboard.xdut.det)"
DISCHARGE = "v(xboard.xdut.disch)"
# DISCH low this long before the capped run of the first mode change ends
CAPPED_MARGIN = 5e-6


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def show(name, value):
    print(f"{name} = {value:.6g}")


def level_tag():
    # runs in 1.8 V mode print figures of their own, so no locked figure takes them in
    return "_1v8" if float(os.environ.get("SIGNOFF_MID", "0")) > 0.5 else ""


def edges(t, signal, level):
    # times where signal crosses level, with the direction of each crossing
    above = signal > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        found.append((t[index] + fraction * (t[index + 1] - t[index]), bool(above[index + 1])))
    return found


def mode_at(t, mode, time, vdig):
    return int(np.interp(time, t, mode) > vdig / 2)


def sink_release(t, disch, vin, down, up):
    # the last fall of DISCH is taken, so a sink that turns on again after its first release
    # counts against the delay
    sink = [(time, rising) for time, rising in edges(t, disch - vin / 2, 0.0)
            if down < time < up]
    releases = [time for time, rising in sink if not rising]
    if not releases:
        raise MeasureError("DISCH never fell below half of VIN after the 2.5 V to 1.2 V change")
    if sink[-1][1]:
        raise MeasureError(f"DISCH rose again at {sink[-1][0]:g} and stayed high")
    return releases[-1]


def release_delay(t, tap, vref, disch, vin, down, up):
    trips = [time for time, rising in edges(t, tap - vref, 0.0)
             if not rising and down < time < up]
    if not trips:
        raise MeasureError("detector tap never fell below VREF after the 2.5 V to 1.2 V change")
    return sink_release(t, disch, vin, down, up) - trips[0]


# benches

def stability(folder):
    table = read_table(folder / "loop.txt", ["loop"])
    show(f"pm{level_tag()}_deg", phase_margin(table["frequency"], table["loop"]))


def psrr(folder):
    table = read_table(folder / "psrr.txt", ["v(vout)"])
    frequency = table["frequency"]
    gain = np.abs(table["v(vout)"])
    if not frequency[0] <= 1e4 <= frequency[-1]:
        raise MeasureError("sweep does not reach 10 kHz")
    at_10k = np.exp(np.interp(np.log(1e4), np.log(frequency), np.log(gain)))
    show("psrr_10k_db", -20 * np.log10(at_10k))


def dropout_sweep(folder):
    table = read_table(folder / "dropout.txt", ["v(vout)"], strictly_increasing=False)
    show("dropout_mv", 1e3 * dropout(table["v-sweep"], table["v(vout)"], 0.02))


def line(folder):
    table = read_table(folder / "line.txt", ["v-sweep", "v(vout)"])
    show("line_mv_per_v", 1e3 * line_regulation(table["v-sweep"], table["v(vout)"], 3.0, 3.6))


def modechange(folder):
    columns = ["v(vout)", "v(mode)", "v(vdig)", "v(vin)", "i(vin)", VREF, DETECTOR, DISCHARGE]
    table = read_table(folder / "mode.txt", columns)
    t, vout, mode = table["time"], table["v(vout)"], table["v(mode)"]
    vdig = float(np.median(table["v(vdig)"]))
    changes = edges(t, mode, vdig / 2)
    falls = [time for time, rising in changes if not rising]
    rises = [time for time, rising in changes if rising]
    if len(falls) != 1 or len(rises) != 1 or not falls[0] < rises[0]:
        raise MeasureError(f"expected one fall of MODE then one rise, got {changes}")
    down, up = falls[0], rises[0]
    low_final = mean_between(t, vout, up - 40e-6, up - 10e-6)
    high_final = mean_between(t, vout, t[-1] - 30e-6, t[-1])
    show("down_us", 1e6 * settle_time(t[t < up], vout[t < up], down, low_final,
                                       0.02 * low_final, 100e-6))
    show("up_us", 1e6 * settle_time(t, vout, up, high_final, 0.02 * high_final, 100e-6))

    # the release and the first change's peak come from the run of that change with the step
    # capped, which must hold the sink's last release
    capped = read_table(folder / "release.txt", columns)
    capped_t = capped["time"]
    capped_changes = edges(capped_t, capped["v(mode)"], vdig / 2)
    if (len(capped_changes) != 1 or capped_changes[0][1]
            or abs(capped_changes[0][0] - down) > 10e-9):
        raise MeasureError(f"expected the capped run to hold MODE's fall at {down:g} alone, "
                           f"got {capped_changes}")
    end = capped_t[-1]
    last = sink_release(t, table[DISCHARGE], table["v(vin)"], down, up)
    if last > end - CAPPED_MARGIN:
        raise MeasureError(f"the sink was released at {last:g}, too late for the capped run, "
                           f"which ends at {end:g}")
    show("release_us", 1e6 * release_delay(capped_t, capped[DETECTOR], capped[VREF],
                                           capped[DISCHARGE], capped["v(vin)"], down, end))

    drawn = -table["i(vin)"]
    # the peak current drawn is its excursion above zero
    show("peak_vin_down_ma", 1e3 * max(overshoot(capped_t, -capped["i(vin)"], down, end, 0.0),
                                       overshoot(t, drawn, end, up, 0.0)))
    show("peak_vin_up_ma", 1e3 * overshoot(t, drawn, up, t[-1], 0.0))


def modemid(folder):
    # 2.5 to 1.8 V (MODE falls), 1.8 to 1.2 V (MID falls), 1.2 to 1.8 V (MID rises) and
    # 1.8 to 2.5 V (MODE rises), each settled within 2 % of the level held before the next
    table = read_table(folder / "modemid.txt", ["v(vout)", "v(mode)", "v(mid)", "v(vdig)"])
    t, vout = table["time"], table["v(vout)"]
    vdig = float(np.median(table["v(vdig)"]))
    mode = edges(t, table["v(mode)"], vdig / 2)
    mid = edges(t, table["v(mid)"], vdig / 2)
    if [rising for _, rising in mode] != [False, True] or [rising for _, rising in mid] != [False, True]:
        raise MeasureError(f"expected MODE and MID each to fall and rise once, got {mode}, {mid}")
    changes = [(mode[0][0], "down_25_18"), (mid[0][0], "down_18_12"), (mid[1][0], "up_12_18"),
               (mode[1][0], "up_18_25")]
    if [name for _, name in sorted(changes)] != [name for _, name in changes]:
        raise MeasureError(f"the four changes are out of order: {sorted(changes)}")
    ends = [time for time, _ in changes[1:]] + [t[-1]]
    times = {}
    for (start, name), end in zip(changes, ends):
        final = mean_between(t, vout, end - 40e-6, end - 10e-6)
        inside = t < end
        times[name] = settle_time(t[inside], vout[inside], start, final, 0.02 * final, 10e-6)
        show(f"{name}_us", 1e6 * times[name])
    show("down_us", 1e6 * max(times["down_25_18"], times["down_18_12"]))
    show("up_us", 1e6 * max(times["up_12_18"], times["up_18_25"]))


def loadstep(folder):
    table = read_table(folder / "load.txt", ["v(vout)", "i(vload)"])
    t, vout, load = table["time"], table["v(vout)"], table["i(vload)"]
    changes = edges(t, load, 25e-3)
    steps = [time for time, rising in changes if rising]
    releases = [time for time, rising in changes if not rising]
    if len(steps) != 3 or len(releases) != 3:
        raise MeasureError(f"expected three load steps and releases, got {changes}")

    undershoots, dips, droops, settles = [], [], [], []
    previous = t[0]
    for step, release in zip(steps, releases):
        if not previous < step - 3e-6 or not step + 3e-6 < release:
            raise MeasureError(f"step at {step:g} is too close to a release")
        before = mean_between(t, vout, step - 3e-6, step - 0.5e-6)
        final = mean_between(t, vout, release - 10e-6, release - 1e-6)
        inside = t < release
        undershoots.append(undershoot(t, vout, step, release, before))
        # the dip is taken within 3 us of the step, which covers the loop's response (budgeted
        # at 1.2 us), so a slower sag toward the loaded level shows in the droop alone
        dips.append(undershoot(t, vout, step, step + 3e-6, before))
        droops.append(before - final)
        settles.append(settle_time(t[inside], vout[inside], step, final, 0.01 * final, 20e-6))
        previous = release

    tag = level_tag()
    show(f"undershoot{tag}_mv", 1e3 * worst(undershoots, "max"))
    show(f"dip{tag}_mv", 1e3 * worst(dips, "max"))
    show(f"droop{tag}_mv", 1e3 * worst(droops, "max"))
    show(f"settle{tag}_us", 1e6 * worst(settles, "max"))


def whole(folder):
    table = read_table(folder / "whole.txt", ["v(vout)", "v(mode)", "i(vload)", "v(vdig)"])
    t, vout, mode, load = table["time"], table["v(vout)"], table["v(mode)"], table["i(vload)"]
    vdig = float(np.max(table["v(vdig)"]))
    events = sorted([time for time, _ in edges(t, mode, vdig / 2)] +
                    [time for time, _ in edges(t, load, 25e-3)])
    if len(events) < 4:
        raise MeasureError(f"expected mode changes and load steps, got {len(events)} events")
    ends = events + [t[-1]]
    for end in ends:
        target = TARGETS[mode_at(t, mode, end - 30e-6, vdig)]
        level = mean_between(t, vout, end - 50e-6, end - 10e-6)
        show("settled_error_pct", percent_error(level, target))


def startup(folder):
    bias = "@r.xboard.xdut.xbias.xr1.rbody[i]"
    table = read_table(folder / "startup.txt", ["v(vout)", "v(vin)", "v(vdig)", "v(request)", bias])
    t, vout, vin, vdig = table["time"], table["v(vout)"], table["v(vin)"], table["v(vdig)"]
    level = mean_between(t, vout, t[-1] - 50e-6, t[-1])
    show("error_pct", percent_error(level, TARGETS[1]))
    # current in the beta multiplier's resistor, the bias current of one branch
    show("ibias_ua", 1e6 * abs(mean_between(t, table[bias], t[-1] - 50e-6, t[-1])))

    arrival = [time for time, rising in edges(t, vdig, 0.5) if rising]
    if len(arrival) != 1:
        raise MeasureError(f"VDIG should rise once, got {arrival}")
    arrival = arrival[0]
    supply = vin[-1]
    moving = np.flatnonzero(vin > 1e-3 * supply)
    ramped = [time for time, rising in edges(t, vin, 0.99 * supply) if rising]
    if not supply > 0 or len(moving) == 0 or moving[0] == 0 or not ramped:
        raise MeasureError("VIN does not ramp from 0 V to its level")
    ramp_start, ramp_end = t[moving[0] - 1], ramped[0]

    # before VDIG arrives the output must sit at 1.2 V with the nominal code; a run whose
    # deck asks for this reading fails when VDIG comes too early to take it
    requested = bool(np.any(table["v(request)"] > 0.5))
    window = (arrival - 30e-6, arrival - 5e-6)
    if requested and window[0] < ramp_end:
        raise MeasureError(f"VDIG arrives {1e6 * (arrival - ramp_end):.3g} us after the ramp's end, "
                           "too early for the reading before it")
    if requested or arrival > 150e-6:
        show("early_error_pct", percent_error(mean_between(t, vout, *window), TARGETS[0]))

    # start-up time to within 2 % of 1.2 V where VDIG comes 150 us or more after the ramp, else
    # to within 2 % of the final level
    if arrival > ramp_end + 150e-6:
        target, stop = TARGETS[0], arrival
    else:
        target, stop = level, t[-1]
    before = t < stop
    times = np.append(t[before], stop)
    values = np.append(vout[before], np.interp(stop, t, vout))
    show("startup_us", 1e6 * settle_time(times, values, ramp_start, target, 0.02 * target, 0.0))


def sink(folder):
    # idle sink current over the first 20 us, then the trip of the forced rise; the margin
    # is the trip above regulation, referred to the comparator input (0.6 V)
    # a 1.8 V run holds that level alone, and its deck writes it as sink_0.txt
    tag = level_tag()
    names = {0: "1v8"} if tag else MODE_NAMES
    margins = []
    for mode in (0,) if tag else (1, 0):
        table = read_table(folder / f"sink_{mode}.txt", ["v(vout)", "i(vsink_meter)"])
        t, vout, current = table["time"], table["v(vout)"], -table["i(vsink_meter)"]
        if t[-1] < 20e-6:
            # the deck stops once the sink draws 1 mA, so a record that ends inside the idle
            # window is a sink that was on at the operating point: its current is the figure and
            # the trip sits at regulation
            if not current[-1] > 1e-3:
                raise MeasureError(f"the record of mode {mode} ends at {t[-1]:g} s with the "
                                   f"sink at {current[-1]:g} A")
            show(f"isink{tag}_ua", 1e6 * current[0])
            margins.append(0.0)
            show(f"margin_{names[mode]}_mv", 0.0)
            continue
        show(f"isink{tag}_ua", 1e6 * mean_between(t, current, 0, 20e-6))
        regulated = mean_between(t, vout, 0, 20e-6)
        trips = [time for time, rising in edges(t, current, 10e-6) if rising and time > 20e-6]
        if not trips:
            raise MeasureError(f"sink never tripped in mode {mode}")
        tripped = float(np.interp(trips[0], t, vout))
        margins.append(600 * (tripped - regulated) / regulated)
        show(f"margin_{names[mode]}_mv", margins[-1])

    # the lesser margin is printed once more, because a statistic over samples takes one value
    # a run
    if not tag:
        show("margin_mv", worst(margins, "min"))


def short(folder):
    table = read_table(folder / "short.txt", ["v(vout)", "v(vin)", "v(close)", "i(vin)"])
    t, vout, vin = table["time"], table["v(vout)"], table["v(vin)"]
    closes = edges(t, table["v(close)"], 0.5)
    if len(closes) != 1 or not closes[0][1]:
        raise MeasureError(f"expected one closing of the short, got {closes}")
    start = closes[0][0]
    if not t[0] < start - 5e-6:
        raise MeasureError(f"short at {start:g} s leaves no time in regulation before it")
    before = mean_between(t, vout, start - 5e-6, start - 1e-6)
    if not 2.3 < before < 2.7:
        raise MeasureError(f"output before the short is {before:g} V, not in regulation at 2.5 V")

    # the current is held once the last two 20 us windows agree
    end = t[-1]
    if end - start < 60e-6:
        raise MeasureError(f"the short lasts {1e6 * (end - start):g} us, under 60 us")
    drawn = -table["i(vin)"]
    held = mean_between(t, drawn, end - 20e-6, end)
    earlier = mean_between(t, drawn, end - 40e-6, end - 20e-6)
    if not held > 0 or abs(held - earlier) > 0.02 * held:
        raise MeasureError(f"VIN current not held: {earlier:g} A, then {held:g} A")
    shorted = mean_between(t, vout, end - 20e-6, end)
    if not shorted < 0.25 * before:
        raise MeasureError(f"output still at {shorted:g} V during the short")

    show("short_ma", 1e3 * held)
    show("onset_peak_ma", 1e3 * np.max(drawn[t >= start]))
    show("pass_mw", 1e3 * mean_between(t, drawn * (vin - vout), end - 20e-6, end))


BENCHES = {
    "sink": sink,
    "stability": stability,
    "psrr": psrr,
    "dropout": dropout_sweep,
    "line": line,
    "modechange": modechange,
    "modemid": modemid,
    "loadstep": loadstep,
    "whole": whole,
    "startup": startup,
    "short": short,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m yanlin.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](run_folder())
    except MeasureError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
