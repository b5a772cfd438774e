# Yanlin

Yanlin is a PMOS-pass low-dropout regulator hard macro on SKY130, built from g5v0d10v5 devices.
It runs from VIN of 3.0 to 3.6 V and gives 2.5 V, 1.8 V or 1.2 V, chosen by the MODE and MID
pins, for loads of 0 to 50 mA on an external 1 uF capacitor with 10 to 100 mOhm ESR. The output
capacitor sets the dominant pole. An overshoot detector compares a divider tap 1.5 % below the
feedback tap with VREF and turns on a current-limited NMOS sink while the output stands above
that threshold, so a change to a lower level is set by the sink and not by the load. A 5-bit
trim in the top leg of the divider scales every level by 0.2 % a step.

```
 VIN ─┬──────────────┬────────────────────────────────┬──────────────┐
      │              │                                │              │
   yl_bias ──5 uA──► yl_core                        yl_pass          │
   beta multiplier   OTA: folded cascode, gain       3.2 mm pass ────┼── VOUT ── 1 uF + ESR
   start-up           set by a load resistor         1:320 diode     │
   20 uA bleed ──┐   driver: NMOS follower ──drain──► (pass gate)    │
                 │   limiter: 270 units over poly ◄──2 uA── yl_sink  │
                 │   detector: two-stage ──DISCH──► yl_sink ─────────┤
                 │        ▲ FB     ▲ DET            VREF/R reference │
                 │        │        │                800:1 NMOS sink  │
 VREF ───────────┼────────┴────────┴── yl_divider ◄─────────────────┤
                 └──────────────────── 500 kOhm string, trim leg on top,
                                        taps for 2.5, 1.8 and 1.2 V, feed-forward MIM
 MODE, MID, TRIM[4:0] ─► yl_level_shifter x7 (VDIG to VIN, low while VDIG is absent)
```

## Results

The table below holds the figures of `signoff run signoff/yanlin.toml` by `.ci/run` on a clean
clone of commit 8ca83ae (17 minutes 18 s on 8 cores for the whole of `.ci/run`). yl_core is
simulated from its merged extraction (capacitance only) and the other blocks from their
schematics, over the five corners
of the specification: tt (3.3 V, 27 C); ss_cold (3.0 V, -40 C) and ss_cold_3v6 (3.6 V, -40 C),
both with high R and C; ff_hot (3.6 V, 125 C) and ff_hot_3v0 (3.0 V, 125 C), both with low R
and C. Each row runs at the temperatures of its own `at` list. signoff words every row "on the
schematic" in this kind of configuration; its note lists the blocks simulated from netlists, and
yl_core is not among them. Error figures are the worst signed deviation over 3.0, 3.3 and 3.6 V
and 0, 1 and 50 mA, after a trim read once at 27 C. yanlin_core ends SIGNOFF PASS and yanlin
SIGNOFF OPEN, because the project's own release row is missed at ss_cold_3v6, -40 C. That row
and the two stretch rows missed are listed in `signoff/pending`.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Whole run at typical, settled error after each phase, untrimmed | within 1 % | -0.64 % | tt |
| Whole run, every corner, untrimmed | within 3 % | -0.87 % | ff_hot_3v0 |
| Start-up, 1 us and 200 us ramps, VDIG on time or 200 us late | within 3 % | 0.21 % | ss_cold_3v6 |
| Error after trim, 2.5 V mode | within 1 % | -0.76 % | tt, 125 C |
| Error after trim, 1.2 V mode | within 1 % | -0.56 % | tt, 125 C |
| Error after trim, 2.5 V mode, 10 mismatch samples | within 1 % | -0.82 % | tt, 125 C |
| Error after trim, 1.2 V mode, 10 mismatch samples | within 1 % | 0.68 % | tt, -40 C |
| Untrimmed error, 2.5 V mode (printed) | none | -0.93 % | tt, 125 C |
| Untrimmed error, 1.2 V mode (printed) | none | -0.74 % | tt, 125 C |
| 2.5 V to 1.2 V at no load, to 2 % | 100 us | 36.0 us | ss_cold, 125 C |
| 1.2 V to 2.5 V at no load, to 2 % | 50 us | 11.1 us | ss_cold, 125 C |
| Sink current in regulation | 0.5 uA | 0.21 uA | ff_hot, 125 C |
| Sink current in regulation, 30 mismatch samples | 0.5 uA | 0.21 uA | ff_hot |
| Undershoot, 0 to 50 mA in 100 ns | 80 mV | 23.7 mV | ff_hot_3v0, 2.5 V, 10 mOhm |
| Settling to 1 % after the step | 10 us | 0 us (never leaves the band) | every corner |
| Phase margin at 0, 1 and 50 mA | 45 deg | 47.3 deg | ss_cold_3v6, 1.2 V, 50 mA, 10 mOhm, -40 C |
| Dropout at 50 mA, 2.5 V mode | 350 mV | 321 mV | ss_cold, 125 C |
| Quiescent current at no load | 120 uA | 117.1 uA | tt, 2.5 V mode |
| Model minus transistors, untrimmed, no load, 2.5 V mode | within 3 mV | 0.007 mV | ss_cold_3v6 |
| Model minus transistors, untrimmed, no load, 1.2 V mode | within 3 mV | -0.001 mV | ss_cold |
| Model minus transistors, 10 mismatch samples, 2.5 V mode | within 3 mV | 0.013 mV | tt |
| Model minus transistors, 10 mismatch samples, 1.2 V mode | within 3 mV | -0.002 mV | tt |
| Trim logic bench, failed checks | 0 | 0 | RTL, Icarus |
| Reset test, unknown outputs | 0 | 0 | RTL, Icarus |
| yl_trim routed, setup slack at the slow and fast corners | 0 ns | 29.10 ns, 29.58 ns | 10 MHz, 5 % derate |
| yl_trim routed, hold slack at the slow and fast corners | 0 ns | 0.647 ns, 0.164 ns | 5 % derate |
| yl_trim routed, router violations | 0 | 0 | |
| Supply rejection at 10 kHz, 50 mA (stretch) | 40 dB | 35.0 dB, unmet | ff_hot_3v0, 2.5 V |
| Trimmed yield over 2,000 model samples (stretch) | 99 % | 100 % | tt |

The project's own rows, from the reviews, are held in the same run.

| Row of the project's own | Limit | Worst | Where |
|---|---|---|---|
| Sink released after the 2.5 V to 1.2 V change (release) | 1 us | 1.09 us, missed | ss_cold_3v6, -40 C |
| Trip margin, sigma over mean, 30 samples (sink_margin_mc) | 1/6 | 0.101 | ff_hot |
| Dropout, mean + 3 sigma, 30 samples (dropout_mc) | 350 mV | 329.1 mV | ss_cold, 125 C |
| Current into a 0.5 Ohm short (short_circuit) | 300 mA | 146 to 226 mA | ff_hot, -40 C at most |
| The same, mean + 3 sigma, 30 samples (short_circuit_mc) | 300 mA | 237.4 mA | ff_hot, -40 C |
| Peak VIN current, 2.5 V to 1.2 V change (peak_vin_down) | 300 mA | 115 mA | ff_hot, -40 C |
| Peak VIN current, 1.2 V to 2.5 V change (peak_vin_up) | 300 mA | 252 mA | ff_hot, -40 C |
| The same, mean + 3 sigma, 30 samples (peak_vin_up_mc) | 300 mA | 262.5 mA | ff_hot, -40 C |
| Peak VIN current from the onset of the short (short_onset_peak, printed) | none | 148 to 238 mA | ff_hot, -40 C at most |
| Power in the pass into the short (short_dissipation, printed) | none | 428 to 789 mW | ff_hot, -40 C at most |
| Output before VDIG, 0.1 us, 1 us, 10 us, 200 us and 10 ms ramps, VDIG 200 us after (startup_early) | within 1 % | 0.22 % | ss_cold, 10 ms ramp |
| The same, 30 mismatch samples, 1 us ramp (startup_early_mc) | within 1 % | 0.42 % | ss_cold |
| Start-up time to 2 % (startup_time, printed) | none | 57 to 217 us | 200 us ramp at most |
| Power-up of yl_ldo_top with RST_N held (top_reset, top_reset_code) | within 1 %, code 0 | 0.00002 %, code 0 | every corner |
| Trim step, 2.5 V and 1.2 V modes (trim_step, trim_step_1v2) | 0.19 to 0.21 % | 0.1979 %, 0.1982 % | ff_hot |
| Trim step error against the fitted step (trim_dnl) | 0.5 LSB | 0.40 LSB | ff_hot |
| Trim deviation from the fitted line (trim_inl) | 0.5 LSB | -0.40 LSB | ff_hot |
| Step written through the serial pins against the model (top_step) | within 2 % | -0.16 % | ff_hot |
| Phase margin at its least point, alone (phase_margin_worst) | 45 deg | 47.3 deg | ss_cold_3v6 |
| Trim step error at typical, alone (trim_dnl_tt) | 0.5 LSB | 0.31 LSB | tt |
| Model minus transistors, untrimmed, no load, 1.8 V (model_1v8) | within 3 mV | -0.005 mV | ss_cold |
| Trim step at 1.8 V, codes -16, 0 and +15 (trim_step_1v8) | 0.19 to 0.21 % | 0.1963 % | ff_hot |
| Quiescent current at no load, 1.8 V (iq_1v8) | 120 uA | 115.5 uA | tt |
| Sink current in regulation at 1.8 V, alone (sink_off_1v8_tt) | 0.5 uA | 0.0006 uA | tt, 27 C |
| Line regulation, 1 and 50 mA (line_regulation, printed) | none | 0.32 to 9.0 mV/V | ss_cold, 2.5 V, 50 mA at most |
| Load regulation, 0 to 50 mA at 3.3 V (load_regulation_2v5, _1v2, printed) | none | -22.5 mV, -10.0 mV | tt |
| Quiescent current over the corners (iq_corners, printed) | none | 82 to 183 uA | ss_cold 1.2 V to ff_hot 2.5 V |
| Quiescent current, mean -/+ 3 sigma, 30 samples (iq_mc, stretch) | 120 uA | 85 to 145 uA, unmet | tt, 2.5 V mode |

The release is missed at ss_cold_3v6, -40 C, where the detector tap touches VREF once, for
31 ns while sink and pass fight, 0.35 us before its last fall. The mode change bench reads the
release from a run of the 2.5 V to 1.2 V change alone with the step capped at 20 ns, and at the
other corners and temperatures it is 0.78 us at most.

The longer rows of the 1.8 V level run outside CI in `make levels` (`levels/yanlin_levels.toml`),
because with them CI took 38.5 minutes. Its run of the same tree (7 minutes with `JOBS=8`,
`doc/levels.txt`) met every one, yl_core extracted:

| Row of the 1.8 V level, outside CI | Limit | Worst | Where |
|---|---|---|---|
| Error after trim, 1.8 V (error_1v8) | within 1 % | -0.59 % | tt, 125 C |
| The same, 10 mismatch samples (error_1v8_mc) | within 1 % | -0.71 % | tt, 125 C |
| 2.5 to 1.8 V and 1.8 to 1.2 V at no load, to 2 % (mode_down_mid) | 100 us | 18.5 us | ss_cold, 125 C |
| 1.2 to 1.8 V and 1.8 to 2.5 V at no load, to 2 % (mode_up_mid) | 50 us | 6.3 us | ss_cold, 125 C |
| Sink current in regulation, 1.8 V (sink_off_1v8) | 0.5 uA | 0.20 uA | ff_hot_3v0, 125 C |
| Undershoot, 0 to 50 mA in 100 ns, 1.8 V (undershoot_1v8) | 80 mV | 18.8 mV | ff_hot_3v0, 100 mOhm |
| Settling to 1 % after the step, 1.8 V (load_settle_1v8) | 10 us | 0 us (never leaves the band) | every corner |
| Phase margin at 0, 1 and 50 mA, 1.8 V (phase_margin_1v8) | 45 deg | 55.0 deg | ss_cold_3v6, 50 mA, 10 mOhm, -40 C |
| Model minus transistors at -40 and 125 C, three levels (model_*_temps, printed) | within 3 mV | 0.007 mV | tt, -40 C |

The sink bench prints the detector's trip above regulation at no load, referred to the
comparator input, and a mean 9.9 sigma from zero over CI's 30 samples at ff_hot.

The planted faults (`tests/faults/`) are each caught in the same run: the feed-forward capacitor
returned to VSS gives -8.3 degrees in phase_margin_worst; the 8 LSB trim segment drawn at the
4 LSB length gives a step error of 4.8 LSB in trim_dnl_tt; the 1.8 V detector tap drawn above
its feedback tap leaves the sink drawing 42.4 mA in regulation in sink_off_1v8_tt; the trim
register shifting towards its first stage gives 37,640 failed checks in the logic bench; and the
core's input pair with its drains crossed fails LVS. Each circuit fault reruns a row of one
point, so the faults check takes about 40 s.

`signoff run signoff/yanlin_core.toml` of the same run judged the drawn core alone: DRC clean in
Magic's full rules and the kit's KLayout deck, LVS matched, the merged extraction checked
against the schematic and against Magic's capacitance, the planted layout fault caught, and the
sink current with the core extracted 0.21 uA at most (ff_hot), SIGNOFF PASS.

Every part of the specification is built, and of the later work the 1.8 V level is built and the
drift trim is not. `signoff/pending` holds the stretch rows for supply rejection and the
quiescent current's spread, the release missed at ss_cold_3v6, -40 C and at one crossing of
passives against transistors, Newton's failure from the start point (below), the rows of the
1.8 V level that run outside CI in `make levels` (above), the drift trim, and the blocks still
to be drawn. On fast ramps
yl_core's start-up input removes the overshoot at power-up that could leave the output between
1 % and the detector's trip for some hundreds of microseconds (design notes, section "Start-up
input"). On ramps of 0.5 ms and slower at -40 C the output still overshoots by more than 1 %
while VIN is near 2 V, and only the bleed drains it (datasheet, section "Characteristics").
The datasheet, `doc/datasheet.rst`, gives minimum, typical and maximum of every row
from the same run, and of the 1.8 V level's other rows from the run of `make levels`.

The curves below are drawn by `doc/plots.py` from the tables of the same run at tt, and the
changes between neighbouring levels from the run of `make levels`.

![Whole run at tt](doc/whole_tt.png)

![Mode changes at tt](doc/modechange_tt.png)

![Changes between neighbouring levels at tt](doc/modemid_tt.png)

![Loop gain at tt](doc/loop_tt.png)

### yl_core as drawn

yl_core measures 611.3 um by 109.0 um (66,000 um2 in signoff's area figure). `make layout` draws
it with `layout/yl_core.tcl` from the kit's device generators and then writes its merged
extraction, `build/layout/yl_core.merged.spice`: Magic's flat extraction with the parallel
fingers of each device as one device that carries `mult` and `m` (426 devices become 67), which
every bench simulates. The picture is drawn by `doc/layout_image.py`. "Layout of yl_core" and
"Merged extraction" in `doc/design_notes.rst` give the floorplan, the matching and the check of
the merged netlist against one device a finger.

![yl_core](doc/yl_core_layout.png)

### yl_trim through OpenROAD

`flow/run.sh` puts `rtl/yl_trim.sv` through the stock OpenROAD-flow-scripts on sky130hd, with
`flow/config.mk` and `flow/constraint.sdc`. It is run by `make flow` into `build/flow/`, and by
signoff as the bench flow into its own run folder. The routed block is then timed by
`flow/slack.tcl` with its extracted parasitics and a 5 % derate, at the slow Liberty corner
(ss, 100 C, 1.60 V) and at the fast one (ff, -40 C, 1.95 V), one corner loaded at a time. The
router's violation count is read from the detailed-route log. Yosys's gate-level netlist in
sky130_fd_sc_hd cells is kept at `build/flow/results/sky130hd/yl_trim/base/1_2_yosys.v`.

The constraints follow the serial write of the trim procedure.

| Pin | Constraint |
|---|---|
| SCLK | clock, 100 ns period |
| SLOAD | clock of 100 ns in phase with SCLK, high for 50 ns, because it rises one period after the last shift |
| SDI | 0 to 20 ns after the falling edge of SCLK |
| SDO | output delay of 0 to 30 ns against SCLK |
| TRIM[4:0] | output delay of 0 to 30 ns against SLOAD |
| RST_N | asynchronous, at most 50 ns to every register, no removal check |

The shift register's hold check against SLOAD is removed, because the next write's first SCLK
edge comes at least a period after SLOAD rises. Port delays count from the mean clock arrival at
the registers, so timing is repaired once more after the clock tree is built.

| Row | Limit | Value |
|---|---|---|
| Setup slack, slow corner | 0 ns | 29.095 ns |
| Hold slack, slow corner | 0 ns | 0.635 ns |
| Setup slack, fast corner | 0 ns | 29.577 ns |
| Hold slack, fast corner | 0 ns | 0.159 ns |
| Router violations | 0 | 0 |

These are the figures of `signoff sim signoff/yanlin.toml flow`, which takes about a minute, and
of the sign-off run above.

### Runs outside CI

- `make crossings` runs every bench on transistors but yield at ss with low R and C and at ff
  with high R and C, at both temperature ends and both supply ends, with the core extracted, and
  writes `doc/crossings.txt`; error, model and top run there without mismatch samples. In its
  run of 2026-12-25 every row was met except the release, 1.17 us at ff with high R and C,
  -40 C, 3.6 V, read with the mode change bench's largest step of 0.1 us. The trimmed error
  stayed within -0.83 %, the model within 0.010 mV of the transistors, the serial write's step
  within 0.17 % of the model's and the trim's step error within 0.46 LSB (ss with low R and C,
  125 C). iq and function_tt, held to tt by the
  specification, are printed there without a verdict that counts.
- The same target with `CROSSING_BENCHES= CROSSING_NOMINAL_BENCHES=startup
  CROSSINGS_DOC=doc/crossings_startup.txt CROSSINGS_OUT=build/crossings_startup` ran the
  start-up bench alone at those corners with yl_core's start-up input (2026-12-25, 0f20e16's
  netlists, yl_core merged and extracted). Every row was met; startup_early read 0.228 % at
  most, at ss with low R and C, -40 C, 3.0 V.
- The same target with `CROSSING_BENCHES= CROSSING_NOMINAL_BENCHES="short dropout modechange
  stability"`, one corner a make, ran the benches of the current limit and the loop at those
  corners with the limiter from VREF (2026-12-25, commit b391343's netlists, yl_core merged and
  extracted) and wrote `doc/crossings_limiter.txt`. Every row was met except the release, again
  1.16 us at ff with high R and C, -40 C, 3.6 V, with the same step. The short drew 162 to
  229 mA, the upward mode change peaked at 252 mA at most, dropout was 313 mV at most and the
  least phase margin was 46.4 degrees (ff with high R and C, 3.6 V, 1.2 V mode, 50 mA, 10 mOhm,
  -40 C).
- `make levels` runs the rows of the 1.8 V level that CI leaves out, at the five corners, and
  writes `doc/levels.txt`; its figures are in the table above.
- `make merge-check` runs a nominal bench (loadstep at tt) and a mismatch row (sink at ff_hot)
  from the merged extraction and from one device a finger, with their CPU times, and writes
  `doc/merge_check.txt`; the design notes, section "Merged extraction", give its figures.
- `make sink-mc100` runs the sink bench at tt over 100 mismatch samples with seed 4242 and
  writes `doc/sink_mc100.txt`: in its run on the tree of commit 764d267 every sample was
  simulated, and of 207 operating points none came from Newton at its start point, 198 from gmin
  or source stepping and 9 from the 3 ms transient fallback.

## Running it

Two commands, from the repository's root on a machine with the tools below:

    bash .ci/run      # builds the netlists and the layout, runs the tests, runs sign-off on every configuration
    make test         # the Python tests alone

`signoff` is a required tool. It judges the benches against the specification's limits, which
are copied unchanged into `signoff/yanlin.limits.toml`. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is a row of `signoff/pending`.

Required tools: ngspice 45, xschem and Magic with the sky130A kit under `PDK_ROOT`, Yosys, OpenROAD
with OpenROAD-flow-scripts under `FLOW_HOME`, GNU make, Icarus Verilog 12 or later (installed by
`.ci/run` from Debian when it is missing), Python 3.11 with numpy and pytest (installed by
`.ci/run` and `make test` from PyPI), and `signoff`. `doc/plots.py` also needs matplotlib.

The kit's models need ngspice's `set ngbehavior=hsa`, which the project's `.spiceinit` sets for
an ngspice started in the repository's root. A deck run by hand from elsewhere, or one of the
netlists included in another project, stops with "could not find a valid modelname" unless that
line is in the `.spiceinit` that ngspice reads there.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: yl_bias, yl_core, yl_pass, yl_divider, yl_sink, yl_level_shifter |
| `layout/yl_core.tcl` | the Magic script that draws yl_core, run by `make layout` into `build/layout/` |
| `spice/yl_ldo.spice`, `spice/yl_ldo_top.spice` | the macro and the macro with its trim register, hand-written SPICE over the leaf cells |
| `rtl/yl_trim.sv` | the serial trim register, in SystemVerilog |
| `synth/yl_trim.tcl` | Yosys script that maps yl_trim to sky130_fd_sc_hd cells for yl_ldo_top, run by `make netlists` |
| `flow/` | the OpenROAD flow of yl_trim: configuration, constraints, the post-tree repair, the run script and the timing script |
| `benches/` | one ngspice deck a figure, the boards around the macro, and the command benches (Python): error, model, yield, top |
| `benches/logic/` | the self-checking testbench of yl_trim and its reset test, run by `benches/logic.py` |
| `benches/blocks/` | block testbenches, run by hand from the root after `make netlists` (`ngspice -b benches/blocks/level_shifter.sp`) |
| `yanlin/` | waveform measurements, post-processing of the benches, the static-error model, the bench fixture of the model, the trim procedure, the gate-level netlist writer and the pin-source writer |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `levels/` | the configuration of the rows of the 1.8 V level that run outside CI, in `make levels` |
| `tests/` | Python tests, planted faults (`tests/faults/`) and the trim procedure's pin sequence (`tests/cases/`) |
| `doc/` | datasheet and its table script, design review, design notes, plots and their script, the layout picture of yl_core and its script (`layout_image.py`), `crossings.txt` and `crossings_startup.txt` written by `make crossings`, `sink_mc100.txt` written by `make sink-mc100` and `levels.txt` written by `make levels` (all outside CI) |

## Pins of yl_ldo

yl_ldo_top has the same pins with SCLK, SDI, SLOAD, RST_N and SDO of yl_trim (below) in place of
TRIM[4:0]; `doc/datasheet.rst` lists them. The two select pins give three levels,
and without VDIG both read low, so the output comes up at 1.2 V.

| MODE | MID | VOUT |
|---|---|---|
| 1 | either | 2.5 V |
| 0 | 1 | 1.8 V |
| 0 | 0 | 1.2 V |

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 3.0 to 3.6 V | input and supply of every analog block |
| VSS | ground | 0 V | |
| VOUT | output | 2.5, 1.8 or 1.2 V | 0 to 50 mA, 1 uF external, ESR 10 to 100 mOhm |
| VREF | input | 0.6 V | reference, gates only |
| MODE | input | VDIG | high selects 2.5 V |
| MID | input | VDIG | with MODE low, high selects 1.8 V and low 1.2 V |
| TRIM[4:0] | input | VDIG | two's complement code, -16 to +15, 00000 nominal |
| VDIG | supply | 1.6 to 1.95 V | logic supply of the level shifters' inputs |

## Trim procedure

The tester holds VIN = 3.3 V, 27 C, MODE high and a 1 mA load with code 0, reads VOUT once and
picks code = round((target / VOUT - 1) / step), clamped to -16 to +15. It writes the code through
SCLK, SDI and SLOAD with DRIFT = 000 in the same frame, and then reads every level at 1 mA, which
must lie within 0.5 % of 2.5 V, 1.8 V and 1.2 V. The step and the target come from the model at the read conditions (`yanlin/trim.py`
over `yanlin/model.py`): the step is the least-squares trim step of the divider at codes -16, 0
and +15 in 2.5 V mode, and the target is the model's 1 mA output scaled so that its no-load and 50 mA
outputs lie equally far from 2.5 V. At tt the error bench of the run above printed 0.197 % and
2.5058 V. The error bench runs
the procedure on the transistors, with the model's blocks simulated in the same run, and then
holds the code over line, load and the row's temperature. `doc/datasheet.rst` gives the pin
timing of the write.


## Static-error model

`yanlin/model.py` gives the untrimmed output from VREF, the error amplifier's input offset V_os
and gain A = G_m / G_out with the output held at V_h, and the divider ratio beta:

    V_OUT = (VREF + V_os) / beta / (1 + 1 / (A beta)) + V_h / (1 + A beta)

The trim scales 1 / beta by (1 + step x code), and the load line enters through V_os, found again
at each load. `benches/model.py` takes every parameter from block simulations of the same run
and mismatch draw as the transistor figure it is compared with; the design notes, section
"Static-error model", show how one draw serves both. `benches/yield.py` measures the spread of
the offset, the divider ratio and the trim scale over 20 mismatch seeds of its own, draws 2,000
model samples with that covariance, applies the trim procedure to each and counts the samples
within 1 % over 3.0 and 3.6 V, 0 and 50 mA and -40, 27 and 125 C in both modes.

## Serial trim register

yl_trim holds the trim code and the drift code for yl_ldo_top, on VDIG. Every write is one
eight-bit frame, shifted in on rising SCLK with DRIFT[2] first and TRIM[0] last, and copied to
DRIFT and TRIM together on a rising SLOAD, so the outputs hold still while a new frame is
shifted. RST_N clears both registers to zero without a clock. SDO is the last stage of the shift
register, and eight further clocks read the shifted frame back with DRIFT[2] first. The trim
procedure writes at 10 MHz with DRIFT = 000 in the frame, and `python3 -m yanlin.trim` writes
the pin sequence of every frame (each drift code with each trim code) to
`tests/cases/trim_sequences.txt`. DRIFT[2:0] is held for a drift trim, which is not in the
design (`signoff/pending`), and drives nothing in yl_ldo_top.

| Pin | Direction | Function |
|---|---|---|
| SCLK | input | shift clock, rising edge |
| SDI | input | serial data, DRIFT[2] first, TRIM[0] last |
| SLOAD | input | copies the shift register to DRIFT and TRIM on its rising edge |
| RST_N | input | asynchronous reset, active low |
| SDO | output | last stage of the shift register |
| DRIFT[2:0] | output | drift code, unsigned |
| TRIM[4:0] | output | trim code, two's complement |

`benches/logic.py` simulates two testbenches with Icarus and prints two figures. The
self-checking testbench replays the pin sequence of all 256 frames, reads each frame back
through SDO, writes two pairs of frames without a reset between them (a drift frame followed by
a trim frame with DRIFT = 000, and a drift frame followed by a trim frame with the same drift
code) and reads each back, and then drives 20,000 random steps of SCLK, SDI, SLOAD and RST_N
from a fixed seed, with 310 resets among them. One pin changes a step and the steps are 10 ns
apart, so SDI never moves at a clock edge. DRIFT, TRIM and SDO are compared after every step
with a model that keeps the last eight bits written since reset, and `failures` counts the
mismatches. The reset test asserts RST_N while every other input is unknown or floating, then
raises SCLK and SLOAD and returns them to unknown levels while the reset is held, and
`unknown_outputs` counts the output bits left X or Z.

## yl_ldo_top

yl_ldo_top (`spice/yl_ldo_top.spice`) is yl_ldo with yl_trim inside, so DRIFT[2:0] and TRIM[4:0] are
internal nets and the tester writes the frame through SCLK, SDI and SLOAD. `make netlists` maps
`rtl/yl_trim.sv` to sky130_fd_sc_hd cells with Yosys (`synth/yl_trim.tcl`, sixteen dfrtp_1 cells)
and writes the gate-level netlist as SPICE over the kit's cell netlists
(`python3 -m yanlin.gates`), with 3 fF of estimated wire load on each signal net. The bench
`benches/top.py` simulates it on transistors at every corner, VDIG at the corner's level. It
releases RST_N, writes codes +5 and -5 at 10 MHz through 1 kOhm with 10 ns edges, reads the
output at 1 mA after each write, and compares the step with the model's step for the same two
codes from the divider of the same run. The pin sources are written by `python3 -m yanlin.serial`
into `benches/top_pins.spice`; the design notes, section "Serial write on transistors", say why
they carry extra points at each edge.

yl_trim's registers have no defined state until they are reset, so RST_N must be held low while
VDIG rises. A second deck of the top bench, `benches/top_reset.sp`, ramps VDIG over 100 us with
VIN up and RST_N held low until 50 us after VDIG has settled, then reads the code 20 us after
the release and the output 330 us later, against the same part's output at code 0 after a
normal reset.
