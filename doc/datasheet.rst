Yanlin: 50 mA LDO with selectable 2.5 V, 1.8 V or 1.2 V output
================================================================

Description
-----------

Yanlin is a low-dropout linear regulator hard macro on SKY130, built from g5v0d10v5 devices. It
runs from 3.0 to 3.6 V and gives 2.5 V, 1.8 V or 1.2 V, chosen by the MODE and MID pins, to loads
of 0 to 50 mA on an external 1 uF capacitor with 10 to 100 mOhm ESR. A PMOS pass is driven in current mode by a
folded-cascode OTA, and the output capacitor sets the dominant pole.

An overshoot detector compares a divider tap 1.5 % below the feedback tap with VREF and turns on
a current-limited NMOS sink while the output stands above that threshold. A change to a lower
level is therefore set by the sink and not by the load, and the change from 2.5 V to 1.2 V takes
under 40 us at no load. A
constant bleed of about 20 uA removes what the sink leaves. The pass current is limited to 270
times a reference current set by VREF across a poly resistor, through a limiter whose ratio
rests on matched poly units.

A 5-bit trim in the top leg of the divider scales every level alike by about 0.2 % a step over
-3.2 % to +3.0 %. yl_ldo_top holds the code in a serial register (yl_trim) that the tester writes
through SCLK, SDI and SLOAD after one reading at 27 C.

::

   VIN ─┬──────────────┬────────────────────────────────┬──────────────┐
        │              │                                │              │
     yl_bias ──5 uA──► yl_core                        yl_pass          │
     beta multiplier   OTA, driver, detector          3.2 mm pass ─────┼── VOUT ── 1 uF + ESR
     20 uA bleed       │ DISCH                                         │
                       └──────────► yl_sink (800:1 mirror of VREF/R) ──┤
   VREF ─────────────► ▲ FB, DET ◄── yl_divider: 500 kOhm string ◄─────┘
                                     trim leg on top, taps for each level
   MODE, MID ──────────► level shifters (VDIG to VIN) ◄── TRIM[4:0] ◄── yl_trim ◄── SCLK, SDI, SLOAD, RST_N
                                                                          └──► SDO

Pins
----

=========  =========  =============  ======================================================
Pin        Direction  Level          Function
=========  =========  =============  ======================================================
VIN        supply     3.0 to 3.6 V   input and supply of the analog blocks
VSS        ground     0 V
VOUT       output     2.5, 1.8, 1.2  0 to 50 mA, 1 uF external, ESR 10 to 100 mOhm
VREF       input      0.6 V          reference, gates only
MODE       input      VDIG           high selects 2.5 V
MID        input      VDIG           with MODE low, high selects 1.8 V and low 1.2 V
VDIG       supply     1.6 to 1.95 V  logic supply of yl_trim and the level shifters' inputs
SCLK       input      VDIG           shift clock of yl_trim, rising edge, up to 10 MHz
SDI        input      VDIG           serial frame, DRIFT[2] first, TRIM[0] last
SLOAD      input      VDIG           copies the shift register to the codes on its rising edge
RST_N      input      VDIG           asynchronous reset of yl_trim to codes 000 and 00000, active low
SDO        output     VDIG           last stage of the shift register, for read-back
=========  =========  =============  ======================================================

yl_ldo, the regulator without yl_trim, has TRIM[4:0] as VDIG-level inputs in place of SCLK, SDI,
SLOAD, RST_N and SDO. Without VDIG every level shifter reads low, so the output comes up at
1.2 V with the nominal code.

===========  ===========  ===========
MODE         MID          VOUT
===========  ===========  ===========
1            either       2.5 V
0            1            1.8 V
0            0            1.2 V
===========  ===========  ===========

Operating conditions
--------------------

=========================  ==================  ==========================================
Condition                  Range               Note
=========================  ==================  ==========================================
VIN                        3.0 to 3.6 V        dropout at 50 mA leaves 2.5 V mode below it
VDIG                       1.6 to 1.95 V       may rise at any time after VIN
Load                       0 to 50 mA
Output capacitor           1 uF                ESR 10 to 100 mOhm
VREF                       0.6 V               gates only, no DC current
Junction temperature       -40 to 125 C
=========================  ==================  ==========================================

Absolute maximum ratings
------------------------

The kit states no reliability ratings for its devices. The limits below are the voltage ranges
within which its SPICE models hold (SkyWater SKY130 PDK documentation, section "Device Details",
subsections "5.0V/10.5V NMOS FET", "5.0V/10.5V PMOS FET" and "1.8V NMOS FET"), applied to the
device terminals that each pin reaches. Yanlin has not been characterised beyond them.

=================================  ==============  =================================================
Pin or condition                   Range           Set by
=================================  ==============  =================================================
VIN to VSS                         0 to 5.5 V      gate to source of the g5v0d10v5 devices, 5.5 V
VOUT                               0 V to VIN      the pass's drain and the divider
VREF, MODE, MID, TRIM[4:0]         0 to 5.5 V      gates of g5v0d10v5 devices only
VDIG, SCLK, SDI, SLOAD, RST_N      0 to 1.95 V     the 1.8 V devices of yl_trim's standard cells
Junction temperature               -40 to 125 C    the range of the characteristics
=================================  ==============  =================================================

Power-up
--------

VIN may rise in 0.1 us to 10 ms. Without VDIG every level shifter reads low, so the output comes
up at 1.2 V with the nominal code, and VDIG may follow at any time. yl_trim's registers have no
defined state until they are reset, so RST_N must be held low while VDIG rises and for 50 us
after it has settled. The register then holds code 00000 until the first write.

Characteristics
---------------

Every figure below comes from one run of ``signoff run signoff/yanlin.toml`` by ``.ci/run`` on
a clean clone of commit 8ca83ae, but those whose source names ``make levels``, which come from that
target's run of the same tree outside CI (doc/levels.txt), over five corners:
tt (3.3 V, 27 C); ss_cold (3.0 V, -40 C) and ss_cold_3v6 (3.6 V, -40 C), both with high R and
C; ff_hot (3.6 V, 125 C) and ff_hot_3v0 (3.0 V, 125 C), both with low R and C. Rows with their
own temperature list run at -40, 27 and 125 C at each corner, and mismatch rows use CI's fixed
seeds. On transistors, yl_core (OTA, driver, limiter and detector) is simulated from its merged
extraction, capacitance only, and the other blocks from their schematics. Min and max are over
every corner, condition and sample; typ is the tt figure, and where tt has several conditions
the worst of them. Errors are the worst signed deviation over 3.0, 3.3 and 3.6 V and 0, 1 and
50 mA.

.. include:: characteristics.rst

The trimmed error is read once at 27 C and then held over line, load and temperature, so the
drift over temperature is not trimmed. Quiescent current is held to 120 uA at tt only. It follows
the bias, which runs from 1.65 uA a branch at ss, -40 C to 4.2 uA at ff, 125 C, and the bleed
with it. The driver stops at 270 times the current of VREF across 300 kOhm of poly, and the
pass carries 320 times the driver's current, so the limit follows the poly's sheet resistance
and temperature over the corners, from 146 mA at ss_cold, 125 C to 226 mA at
ff_hot, -40 C into a short, and spreads by 2.2 % (sigma) over mismatch. The 1.2 V to 2.5 V
change draws the most at ff and -40 C too, because it charges 1 uF through the fully driven
pass, and the limiter's gate charge adds about 26 mA to the held limit at its start. Into a
short the pass dissipates up to 0.79 W at 3.6 V, which the package must take without the
junction passing 125 C.

Line regulation is largest in 2.5 V mode at 50 mA, where the pass runs closest to triode. Load
regulation comes from the error bench's trimmed points at 3.3 V and is read over -40 to 125 C.
The start-up time runs from the start of the VIN ramp until the output is within 2 % of its
level, 1.2 V before a late VDIG, and is longest on the 200 us ramp, which it follows.
While VIN is still too low for the error amplifier's VREF input, a start-up input on a slow
internal ramp holds the loop, so on fast ramps the output does not overshoot at power-up, and
it reads within 1 % before VDIG arrives on ramps of 0.1 us, 1 us, 10 us, 200 us and 10 ms. On
ramps of 0.5 ms and slower at -40 C the output still overshoots 1.2 V by more than 1 % while
VIN is near 2 V, and only the bleed drains it, so after a 0.5 ms ramp it stands more than 1 %
high when VDIG arrives 200 us later. A supply that falls below about 2 V without reaching 0 V
and rises again is not covered by the start-up input.

Rows not met
------------

Supply rejection at 10 kHz and 50 mA is a stretch row of the specification (40 dB) and is not
met. Three attempts are recorded in the design notes, section "Supply rejection". The quiescent
current's mean + 3 sigma over mismatch, a stretch row of the project's own, is 145 uA against
120 uA. The sink's release after the 2.5 V to 1.2 V change, a row of the project's own with a
limit of 1 us, is missed at ss_cold_3v6, -40 C (1.09 us), where the detector tap touches VREF
once before its last fall. No requirement sets the release, and both changes settle within
their limits with the sink off in regulation. Every other row of the tables above is met. The
project's list of open items, ``signoff/pending``, also holds the release delay at one
crossing of passives against transistors (ff with high R and C, -40 C, 3.6 V), which ``make
crossings`` runs outside CI, Newton's failure from the start point, which the simulator's
fallbacks cover, the rows of the 1.8 V level that ``make levels`` runs outside CI (their figures
above come from its run), and the drift trim, which is not in the design.

Trim procedure
--------------

The tester holds VIN = 3.3 V, 27 C, MODE high and a 1 mA load, with the nominal code after
RST_N. It waits 1 ms and reads VOUT once, then picks

    code = round((target / VOUT - 1) / step), clamped to -16 to +15.

The step is the model's trim step in 2.5 V mode, a least-squares fit of the divider at codes
-16, 0 and +15. The target is the model's output at 1 mA on its load line at the read conditions,
scaled so that the outputs at no load and 50 mA lie equally far from 2.5 V. At tt these come to
a step of 0.197 % and a target of 2.5058 V. The code is written through SCLK, SDI and SLOAD as
below with DRIFT = 000, and every level is read again at 1 mA. A part passes when each lies
within 0.5 % of 2.5 V, 1.8 V and 1.2 V.

Every write is one eight-bit frame: the drift code DRIFT[2:0], unsigned and 000 in this
procedure, and then the trim code TRIM[4:0], two's complement, DRIFT[2] first and TRIM[0]
last. DRIFT is held for a drift trim, which is not in the design. ``python3 -m yanlin.trim``
writes the sequence of every frame to ``tests/cases/trim_sequences.txt``.

=======================  =================  ==================================================
Event                    Time               Note
=======================  =================  ==================================================
SDI set to bit k         k x 100 ns         k = 0 for DRIFT[2] to 7 for TRIM[0], SCLK low
SCLK rises               k x 100 + 50 ns    shifts bit k in
SCLK falls               (k + 1) x 100 ns
SLOAD rises              850 ns             DRIFT and TRIM take the shifted frame
SLOAD falls              900 ns
=======================  =================  ==================================================

yl_trim is timed after routing for SCLK at 10 MHz with SDI changing up to 20 ns after SCLK
falls, and SLOAD rising a period after the last SCLK rise.

Curves
------

.. image:: loadline_tt.png

.. image:: modechange_tt.png

.. image:: modemid_tt.png

.. image:: loadstep_tt.png

.. image:: loop_tt.png

.. image:: psrr_tt.png

.. image:: dropout.png

.. image:: yl_core_layout.png
