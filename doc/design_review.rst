Design review
=============

The plan went through two reviews, each of which worked concrete cases through it by hand and
reported faults with a failing case. The table keeps each finding, its fix and the row or run
that covers it. Rows are those of signoff/yanlin.toml, and "pending" means the item is listed in
signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A single PMOS follower leaves the pass with about 1.2 V of drive at ss, -40 C,
       VIN = 2.80 V, so dropout nears 0.6 V and every 50 mA row fails at ss_cold.
     - high
     - Pass of 3.2 mm at L = 0.5 um. The gate is driven in current mode (see R2 below), so
       the drive is set by the driver's current limit and not by a follower's threshold.
     - dropout at ss_cold, -40 C
   * - DR2
     - With the output pole dominant the 0 to 50 mA droop is at least 8 mV, 0.66 % in
       1.2 V mode, and the error budget sums past 1 %.
     - high
     - OTA gain set by a 700 kOhm load resistor, trim target centred on the load line, gate
       pole that rises with load (diode-connected mirror device), feed-forward capacitor. The
       output falls 0.63 % from 1 mA to 50 mA at tt.
     - error_2v5, error_1v2 at 50 mA, phase_margin at 50 mA, both ESR ends
   * - DR3
     - A no-load f_u of 20 to 100 kHz needs A near 3,000 and leaves 5 to 25 degrees at 1 mA.
     - high
     - Loop sized at 1 mA and 50 mA. At tt, 100 mOhm, f_u is about 3.5 kHz, 140 kHz and
       1.6 MHz at 0, 1 and 50 mA in 2.5 V mode, and 6 kHz, 250 kHz and 2.2 MHz in 1.2 V mode.
     - phase_margin at 0, 1 and 50 mA
   * - DR4
     - The sink-off budget used one 100 um2 device, but four devices give 1.6 sigma.
     - high
     - Input pairs of 720 um2 each, folding sinks of 2500 um2, detector loads of 400 um2.
     - sink_off_mc (30 samples), margin_mv printed by the sink bench
   * - DR5
     - After an overshoot only the divider drains 1 uF, and a tester reading within 3 to 5 ms
       trims 1 % low.
     - high
     - 20 uA bleed on VOUT from yl_bias. Benches wait 1 ms after an overshoot, and the tester
       reads at 1 mA.
     - function, function_tt, error
   * - DR6
     - Pass leakage at ff, 125 C exceeds the 1.2 V divider current; the output creeps to
       the trip.
     - high
     - 3.2 mm pass; the diode-connected mirror device turns the pass off when the driver
       stops; driver at L = 1 um so its own leakage stays under 20 nA at 125 C.
     - sink_off and error_1v2 at ff_hot, 125 C
   * - DR7
     - A sink sized for 30 mA at ss, 125 C carries 45 to 85 mA at ff, -40 C.
     - medium
     - Sink as an 800:1 mirror of a reference set by VREF across a poly resistor, gated by
       the detector. The mode-down slopes give 34.7 to 50 mA over the three corners and both
       temperature ends, and the dip below 1.2 V is at most 12.7 mV.
     - mode_down at ff_hot, -40 C
   * - DR8
     - Without VDIG the level shifters come up in any state.
     - medium
     - Level shifters hold a low output without VDIG; MODE low selects 1.2 V; code 00000 is
       nominal.
     - startup with tdig = 200 us (early_error_pct printed)
   * - DR9
     - Settling static benches by transient takes CI past 30 minutes.
     - medium
     - Static benches start from an operating point and step conditions with alter and
       alterparam; dropout is a .dc sweep; sink from a 20 us window.
     - CI wall time, in the run log

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The 50 mA load returns 20 us after a release at ss, -40 C. The OTA has pushed the pass
       gate 0.9 V beyond conduction, and the extra slew adds about 75 mV to the undershoot.
     - high
     - The gate is pulled down by the driver's own current, not a fixed bias, so the travel
       back into conduction is fast. The loadstep bench steps from rest, 20 us after a
       release and 70 us after a change into the mode under test, and reports the worst.
     - undershoot, load_settle
   * - R2
     - A push-pull source follower reaches only 1.2 to 1.6 V on the pass gate at ss, -40 C,
       and cannot turn the pass off at no load.
     - high
     - Current-mode buffer: an NMOS follower on the OTA output whose drain current flows
       through a diode-connected 1:320 copy of the pass, with a degeneration resistor and a
       current limiter in its source. With no drive the diode takes the gate to VIN less a
       subthreshold Vsg, so the pass turns off; at dropout the gate is pulled as far as the
       limiter allows.
     - dropout at ss_cold; sink_off at ff_hot
   * - R3
     - The loop's finite gain moves the feedback tap by 4.2 mV over load and is highest at
       no load; with the OTA balanced at mid-swing only 2.9 mV of margin is left.
     - high
     - The OTA's load resistor returns to a copy of the no-load driver voltage, so the OTA
       balances at no load. The sink bench runs at 0 mA and prints the trip margin: a mean of
       8.0 mV and a sigma of 1.25 mV over 30 samples at tt.
     - sink_off, sink_off_mc; margin_mv
   * - R4
     - The serial trim protocol is undefined; a tester sending MSB first into an LSB-first
       register sets -16 for +1.
     - medium
     - yl_trim shifts an eight-bit frame in, DRIFT[2] first and TRIM[0] last, on rising SCLK
       and copies it to the shadow register on a rising SLOAD (P1). The trim procedure writes
       its pin sequence for every frame to tests/cases/trim_sequences.txt, the logic bench
       replays all 256 frames from it, and the top bench writes +5 and -5 through the pins on
       transistors. The planted fault shift_trim0_first (shifting towards shift[0]) gives
       37,640 failed checks.
     - logic_bench; top_step

Review of the first cut
-----------------------

The first cut met every transistor row on the schematic at three corners; this review ran its
benches at conditions no row asked for. Figures below are from the full ``signoff run`` of
2026-12-25 with yl_core extracted, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Newton fails on the regulator, so operating points come from ngspice's fallbacks, and
       a 30-sample sink run at tt with another seed than CI's lost one sample to a failed
       transient fallback.
     - high
     - Not mended at the cause. Newton from the start point fails on every operating point;
       hand decks place the first trouble at the OTA's folding node f2 with its output VO and
       the weak diodes that set its cascode gates, and three attempts (nodesets, the bias
       start-up, an ideal bias as a diagnosis) left the transient count within sampling
       noise. ``make sink-mc100`` (tt, 100 samples, seed 4242, tree of 764d267): every sample
       simulated, 9 of 207 operating points by the 3 ms transient, none lost. Sink bench at tt, 30 samples of
       seed 11: 10 of 132 with the first cut (schematic), 6 of 132 now (yl_core extracted).
     - make sink-mc100 (doc/sink_mc100.txt); pending (newton); "Operating point" in the
       design notes
   * - C2
     - Sink-off margin at ff, 125 C, no load about 4 sigma: the OTA's output cascode in
       triode at VO = 0.372 V.
     - high
     - A 120 kOhm level shift between VO and the driver gate, with its 1.2 uA supplied into
       VO and a copy under the balance diode, keeps the output branch saturated (VO 0.595 V
       at ff, 125 C, no load, hand deck on the schematic); detector taps 1.5 % below the
       feedback taps. Margin sigma over mean 0.121 at ff_hot and 0.118 at ff_hot_3v0 over
       CI's 30 samples (the mean 8.3 and 8.4 sigma from zero); 0.128 and 0.126 over 30
       samples of seed 7 (``signoff sim``, yl_core extracted).
     - sink_margin_mc (ff_hot, ff_hot_3v0, 30 samples, at most 1/6); sink_off_mc; the core's
       sink_off on its extraction
   * - C3
     - DISCH stays high 4.4 to 6 us after the output reached its target, so sink and pass
       conduct together.
     - medium
     - The detector's second-stage device M30 at W = 8 um, L = 4 um instead of 40 and 20 um,
       the same W/L, so the trip is unchanged and o1 carries 60 fF instead of 1.6 pF.
       In CI's run of 8ca83ae the release is 0.54 to 0.78 us over the five corners at -40, 27
       and 125 C, but 1.09 us at ss_cold_3v6, -40 C (D7). In make crossings it misses at ff
       with high R and C, -40 C, 3.6 V (1.17 us with a 0.1 us step).
     - release (1 us, -40, 27 and 125 C at every corner); pending (crossings,
       yanlin:spec:release)
   * - C4
     - The 1.2 V to 2.5 V change draws 135 to 284 mA from VIN.
     - medium
     - Printed at every corner, no limit yet: 11 to 99 mA in the 2.5 V to 1.2 V change and
       129 to 283 mA in the 1.2 V to 2.5 V change, both worst at ff_hot, -40 C.
     - modechange prints peak_vin_down_ma and peak_vin_up_ma
   * - C5
     - The undershoot was measured against the level before the first step, which can
       understate a later step's dip.
     - medium
     - Each step is measured from the level just before it; the transient dip and the static
       droop are printed apart; the row's figure is the worst dip.
     - tests/test_post.py: test_loadstep_measures_each_step_from_its_own_level,
       test_loadstep_deepest_dip_from_a_higher_level, test_loadstep_dip_and_droop_apart
   * - C6
     - The sink's reference amplifier XM4 at the edge of saturation at ss, -40 C (Vds 92 mV,
       Vdsat 89 mV).
     - low
     - The pair's bodies go to VIN, so the body effect raises its threshold: Vds - Vdsat of
       0.18 to 0.25 V over tt, ss and ff at both temperature ends (hand decks on the
       schematic).
     - mode_down at ss_cold and ss_cold_3v6
   * - C7
     - Iq at ff, 125 C about 1.6 times the typical figure.
     - low
     - Printed at every corner: 79 uA (ss_cold, 1.2 V mode) to 180 uA (ff_hot,
       2.5 V mode), 111 and 114 uA at tt. The iq row stays at typical.
     - iq_corners (stretch row of the project's own, no limit)

Review of the signed-off design
-------------------------------

The signed-off design was read as netlists, decks and run folders, and its benches were run
where no row looks. D1 to D7 are its findings, and P1 to P3 come from the review of the plan for
the next stages, which showed that the current limit and dropout are one design problem (P2) and
fixed the serial frame (P1) and the drift code (P3).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With VDIG late the level shifters' power-up state followed ngspice's time step: MODE
       high on the 1.2 V rail at ss_cold on a 1 us ramp with a 0.1 us step, and
       early_error_pct = 3.18 % (code 01111) in CI's startup run at ss_cold_3v6.
     - high
     - A VDIG detector in every level shifter holds its latch low while VDIG is absent, at
       under 1 nA a cell with VDIG present. The startup deck's VIN ramp has a point every
       1/200 of its length. The level shifter's block bench is loaded by yl_divider and covers
       ramps of 0.1 us to 10 ms at tt, ss and ff, -40 and 125 C.
     - startup_early at every corner, startup_early_mc (30 samples at ss_cold); the overshoot
       at power-up at ff_hot_3v0 on the 1 us ramp and at ss_cold_3v6 on the 200 us ramp is
       removed by yl_core's start-up input (design notes, section "Start-up input")
   * - D2
     - Dropout at ss, 125 C was 339 mV nominal and 350.5 mV at mean + 3 sigma over ten seeds,
       capped by the driver's limiter.
     - medium
     - The limiter is 270 units of one device over 18 poly units in parallel, against one
       unit over 15 poly units in series that carries 2 uA from VREF across 300 kOhm in the
       sink. Its limit sits above what dropout needs at ss, 125 C. The design notes, section
       "Current limit from VREF", give the sizings.
     - dropout_mc (30 samples at ss_cold, 125 C, 3 sigma): 328.8 mV with yl_core extracted;
       phase_margin (47.3 deg at least)
   * - D3
     - No defined current limit: a 0.5 Ohm short drew 156 to 247 mA and the 1.2 V to 2.5 V
       change up to 283 mA, spread by the limiter's copy of the bias line.
     - medium
     - The limit is 270 times a current set by VREF across poly, so it spreads with the poly
       over the corners and by 2.2 % (sigma) over mismatch. The ceiling is 300 mA rather than
       the 200 mA first planned, because dropout needs about 155 mA of drive at ss, 125 C
       (P2).
     - short_circuit, peak_vin_up and peak_vin_down (at most 300 mA at every corner),
       short_circuit_mc and peak_vin_up_mc (30 samples at ff_hot, -40 C, 3 sigma),
       short_dissipation (printed)
   * - D4
     - yl_ldo_top's trim code at power-up was never simulated, since the top bench started
       from an operating point with VDIG up.
     - medium
     - The datasheet states that RST_N must be held low while VDIG rises. The top bench ramps
       VDIG over 100 us with RST_N held until 50 us after, then reads the code and the output.
     - top_reset, top_reset_code at every corner
   * - D5
     - The datasheet had no line or load regulation, start-up time, absolute maximum ratings
       or current limit.
     - low
     - A line regulation bench, load regulation from the error bench's points at 3.3 V, the
       start-up time from the startup bench, ratings from the kit's model ranges, and the
       current limit from the short bench. doc/datasheet.py lists each row, and the datasheet
       gives their figures from named runs until a whole run generates its tables again.
     - line_regulation, load_regulation_2v5, load_regulation_1v2, startup_time,
       short_circuit, short_dissipation (printed)
   * - D6
     - The level shifter's block bench named the kit by its absolute path.
     - low
     - The bench reads PDK_ROOT.
     - ``ngspice -b benches/blocks/level_shifter.sp`` from a clone
   * - D7
     - 0.1 us steps missed a 30 ns tap dip below VREF. startup_early skipped peaks and
       ramps between 0.2 and 10 ms.
     - low
     - Release at 20 ns steps: 1.09 us at ss_cold_3v6, -40 C (CI, 8ca83ae). Docs narrowed.
     - release; pending
   * - P2
     - A current limit of 100 to 200 mA breaks dropout, which needs about 155 mA at ss,
       125 C, and with the old reference's spread the ceiling would land near 340 mA.
     - high
     - The floor is set by dropout and the ceiling is 300 mA. The limit's reference comes
       from VREF across poly, and its ratio rests on matched poly units (D2, D3).
     - short_circuit, short_circuit_mc, dropout_mc
   * - P1
     - An eight-bit yl_trim written with five-bit frames loads DRIFT with the old
       shift[2:0]: the top bench's second write (-5 after +5) loads DRIFT = 101, which moves
       the read at 125 C by 0.44 % and the measured step by 22 %, and a TRIM write after a
       DRIFT write returns DRIFT to 000 where the 27 C verify cannot see it.
     - high
     - Every write is a whole eight-bit frame, DRIFT[2] first and TRIM[0] last; the one-read
       procedure sends DRIFT = 000, and SDO reads all eight bits back. The logic bench replays
       all 256 frames, and writes two pairs of frames without a reset between them with their
       read-back; the top bench writes eight-bit frames.
     - logic_bench; top_step
   * - P3
     - A two's complement drift code over a resistor of higher temperature coefficient makes
       code 000 hold four exchanged units, +60 ppm/C above the built divider: every row of the
       specification moves by +0.59 % at 125 C and -0.40 % at -40 C, and the coded range,
       -60 to +45 ppm/C, misses the needed -15 to +90 ppm/C.
     - medium
     - The drift code is unsigned, 0 to 7, and code 000 is the divider as built. A first build
       exchanged 2^b units of 9.22 kOhm of res_high_po for p-diffusion 2 um wide per bit,
       through one gate in each path, for 15.0 ppm/C a code at tt. It is not in the design,
       because it made every simulation about a third slower (design notes, section "Drift
       trim, first build").
     - pending (drift_trim)

Review of the limiter plan and the simulation cost
--------------------------------------------------

The limiter from VREF was built once and set aside for its simulation cost, and this review
read that attempt against the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The window from the floor at dropout to the ceiling into a short is 1.94:1, and VREF
       across poly spreads 1.405:1 over the corners, so the limit's sigma must be 6 % or
       less. Unit devices without degeneration spread 9.2 %.
     - high
     - The limiter and its reference unit are degenerated by matched poly units, 0.3 V at
       the limit, and the reference current comes from a copy of the sink's follower. The
       spread into a short is 2.2 % over CI's samples.
     - short_circuit_mc (237.9 mA), dropout_mc (328.8 mV)
   * - L2
     - The peak of the 1.2 V to 2.5 V change had no mismatch row, and the limiter's gate
       charge lifted it above the held short.
     - medium
     - 3.6 pF on the limiter's gate and the degeneration hold the peak 26 mA above the short
       at ff_hot, -40 C. No foldback is built; the design notes weigh it.
     - peak_vin_up_mc (262.9 mA), peak_vin_up
   * - L3
     - CI's time: one extracted device a finger, and faults that rerun a whole row at every
       corner.
     - medium
     - Every bench simulates yl_core from its merged extraction (parallel fingers as one
       device with mult and m, 418 devices to 60). The benches stop when their figures are
       read and save only what their posts read. The feed-forward and trim segment faults are
       aimed at one-point rows. The design notes keep CI's time by bench and fault.
     - phase_margin_worst, trim_dnl_tt; CI's time in the design notes, section "Simulation
       time"
