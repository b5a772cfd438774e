# Yanlin

Yanlin is a PMOS-pass low-dropout regulator hard macro on SKY130, built from g5v0d10v5 devices.
It runs from VIN of 3.0 to 3.6 V and gives 2.5 V or 1.2 V, chosen by the MODE pin, for loads of
0 to 50 mA on an external 1 uF capacitor with 10 to 100 mOhm ESR. The output capacitor sets the
dominant pole. An overshoot detector compares a divider tap 1 % below the feedback tap with VREF
and turns on a current-limited NMOS sink while the output stands above that threshold, so the
change from 2.5 V to 1.2 V is set by the sink and not by the load. A 5-bit trim in the top leg
of the divider scales both modes by 0.2 % a step.

```
 VIN ─┬──────────────┬────────────────────────────────┬──────────────┐
      │              │                                │              │
   yl_bias ──5 uA──► yl_core                        yl_pass          │
   beta multiplier   OTA: folded cascode, gain       3.2 mm pass ────┼── VOUT ── 1 uF + ESR
   start-up           set by a load resistor         1:320 diode     │
   20 uA bleed ──┐   driver: NMOS follower ──drain──► (pass gate)    │
                 │   detector: two-stage ──DISCH──► yl_sink ─────────┤
                 │        ▲ FB     ▲ DET            VREF/R reference │
                 │        │        │                800:1 NMOS sink  │
 VREF ───────────┼────────┴────────┴── yl_divider ◄─────────────────┤
                 └──────────────────── 500 kOhm string, trim leg on top,
                                        taps for 2.5 V and 1.2 V, feed-forward MIM
 MODE, TRIM[4:0] ─► yl_level_shifter x6 (VDIG to VIN, low while VDIG is absent)
```

## Results

From `signoff run signoff/yanlin.toml` of 2026-12-24, on the schematic (before yl_core was
drawn), over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, high R and C) and ff_hot
(3.6 V, 125 C, low R and C), each row at the temperatures of its own `at` list.
Error figures are the worst signed deviation over 3.0, 3.3 and 3.6 V and 0, 1 and 50 mA.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Whole run at typical, settled error after each phase, untrimmed | within 1 % | -0.70 % | tt |
| Whole run, every corner, untrimmed | within 3 % | -0.79 % | ss_cold |
| Start-up, 1 us and 200 us ramps, VDIG on time or 200 us late | within 3 % | 0.29 % | ff_hot |
| Error after trim, 2.5 V mode | within 1 % | -0.73 % | ss_cold, 125 C |
| Error after trim, 1.2 V mode | within 1 % | 0.60 % | ff_hot, 125 C |
| Error after trim, 2.5 V mode, 10 mismatch samples | within 1 % | -0.75 % | tt, 125 C |
| Error after trim, 1.2 V mode, 10 mismatch samples | within 1 % | 0.69 % | tt, 125 C |
| Untrimmed error, 2.5 V mode (printed) | none | -0.90 % | tt |
| Untrimmed error, 1.2 V mode (printed) | none | -0.70 % | tt |
| 2.5 V to 1.2 V at no load, to 2 % | 100 us | 37.6 us | ss_cold, 125 C |
| 1.2 V to 2.5 V at no load, to 2 % | 50 us | 11.0 us | ss_cold, 125 C |
| Sink current in regulation | 0.5 uA | 0.21 uA | ff_hot, 125 C |
| Sink current in regulation, 30 mismatch samples | 0.5 uA | 0.72 nA | tt |
| Undershoot, 0 to 50 mA in 100 ns | 80 mV | 23.3 mV | ff_hot, 2.5 V, 100 mOhm |
| Settling to 1 % after the step | 10 us | 0 us (never leaves the band) | every corner |
| Phase margin at 0, 1 and 50 mA | 45 deg | 55.9 deg | ss_cold, 1.2 V, 50 mA, 10 mOhm, -40 C |
| Dropout at 50 mA, 2.5 V mode | 350 mV | 324 mV | ss_cold, 125 C |
| Quiescent current at no load | 120 uA | 113.1 uA | tt, 2.5 V mode |
| Supply rejection at 10 kHz, 50 mA (stretch) | 40 dB | 35.9 dB, unmet | ss_cold, 2.5 V |

The sink bench also prints the detector's trip above regulation at no load, referred to the
comparator input: 7.0 to 8.3 mV at tt over temperature, 5.6 mV at ff_hot, 125 C, and 5.2 mV
at least, with a mean of 8.0 mV and a sigma of 1.25 mV, over the 30 mismatch samples in both
modes. The model, its agreement and yield rows, the trim logic and its flow, and the
planted faults are not built yet. They stand in `signoff/pending`.

The curves below are drawn by `doc/plots.py` from the tables of the same run at tt, on the
schematic.

![Whole run at tt](doc/whole_tt.png)

![Mode changes at tt](doc/modechange_tt.png)

![Loop gain at tt](doc/loop_tt.png)

## Running it

Two commands, from the repository's root on a machine with the tools below:

    bash .ci/run      # builds the netlists and the layout, runs the tests, runs sign-off on every configuration
    make test         # the Python tests alone

`signoff` is a required tool. It judges the benches against the specification's limits, which
are copied unchanged into `signoff/yanlin.limits.toml`. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is a row of `signoff/pending`.

Required tools: ngspice 45, xschem and Magic with the sky130A kit under `PDK_ROOT`, GNU make, Python 3.11
with numpy and pytest (installed by `.ci/run` and `make test` from PyPI), and `signoff`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: yl_bias, yl_core, yl_pass, yl_divider, yl_sink, yl_level_shifter |
| `layout/yl_core.tcl` | the Magic script that draws yl_core, run by `make layout` into `build/layout/` |
| `spice/yl_ldo.spice` | the macro, hand-written SPICE over the leaf cells |
| `benches/` | one ngspice deck a figure, the board around the macro, and the error bench (Python) |
| `benches/blocks/` | block testbenches, run by hand from the root after `make netlists` (`ngspice -b benches/blocks/level_shifter.sp`) |
| `yanlin/` | waveform measurements, post-processing of the benches, the trim procedure |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, plots and their script, the layout picture of yl_core and its script (`layout_image.py`), and `crossings.txt`, written by `make crossings` (corners at the other supply end, outside CI) |

## Pins of yl_ldo

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 3.0 to 3.6 V | input and supply of every analog block |
| VSS | ground | 0 V | |
| VOUT | output | 2.5 V or 1.2 V | 0 to 50 mA, 1 uF external, ESR 10 to 100 mOhm |
| VREF | input | 0.6 V | reference, gates only |
| MODE | input | VDIG | low selects 1.2 V, high selects 2.5 V |
| TRIM[4:0] | input | VDIG | two's complement code, -16 to +15, 00000 nominal |
| VDIG | supply | 1.6 to 1.95 V | logic supply of the level shifters' inputs |

## Trim procedure

The tester holds VIN = 3.3 V, 27 C, MODE high and a 1 mA load with code 0, reads VOUT once and
picks code = round((target / VOUT - 1) / 0.002), clamped to -16 to +15. The target is 0.23 %
above 2.5 V, the 1 mA point of the tt load line that puts the no-load and 50 mA outputs equally
far from 2.5 V. Both figures are constants in `yanlin/trim.py` until the model supplies them.
The error bench runs this procedure on the transistors at 27 C and then verifies both modes at
the row's temperature.
