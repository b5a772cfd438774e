Design notes
============

Each entry is a failure met while the transistors were brought up, first at typical and then
over the corners and the review of the first cut, with its cause and the fix that closed it.
Figures are from ngspice on the schematic, from the ``signoff sim`` run of the bench named, or
from a hand deck (the kit's models at the corner named, the leaf netlists and one bench's
stimulus) where none is named, made just after each fix. A figure from a run with yl_core
simulated from its extracted layout says so. Later fixes moved some of them; the README holds
those of the last whole run.

Port names against net names
----------------------------

The first operating point put MODE at 1.92 V through its 1 kOhm driver and left the trim leg
open. SPICE names are case-insensitive, so the divider's ports T0 to T4 were the same nets as
its internal nodes t0 to t4, and yl_ldo's MODE port was the same net as the level shifter's
output ``mode``. Internal nets were renamed (``n0`` to ``n4`` in yl_divider, ``sel25``,
``sel12`` and ``tr0`` to ``tr4`` in yl_ldo).

The same slip came back with the 1.8 V level: the MID level shifter's output was named ``mid``,
the same net as the MID pin, so the shifter drove the pin's 1 kOhm source to VIN. The 1.8 V level
still regulated, but the iq bench read 448.5 uA at tt in 1.8 V mode. The shifter's outputs are
now ``mid_on`` and ``mid_off``, and iq_1v8 reads 115.5 uA (``signoff sim signoff/yanlin.toml iq
--corner tt``, yl_core extracted).

Bias current and quiescent current
----------------------------------

The beta multiplier ran at 3.15 uA a branch against 2.5 uA and the first cut drew 143 uA at
no load, above the 120 uA limit. The bias resistor was lengthened from 107 um to 125 um and the
cascode, limiter and balance branches of yl_core were cut to 1 to 2.5 uA. The iq bench then
gave 111.6 uA (1.2 V mode) and 114.5 uA (2.5 V mode), and 113.1 uA in 2.5 V mode in the last
whole run.

Offset at no load from the OTA's own balance point
--------------------------------------------------

With a simple PMOS mirror the OTA balanced near VO = VIN - 1.2 V, while the no-load driver
voltage is about 0.5 V, so the feedback tap sat 1.5 mV above VREF at no load and ate a quarter
of the detector margin. The mirror was cascoded and the load resistor returns to a diode that
copies the driver's no-load gate voltage, so the OTA balances at the no-load point. The tap then
sat 0.3 mV from VREF at no load.

Driver leakage at 125 C
-----------------------

At 125 C the sink drew 35 uA in 1.2 V mode: the OTA output had reached its floor of 0.31 V
and the driver, at L = 0.5 um, still passed 91 nA, which the 1:320 mirror turned into 30 uA of
pass current against a 20 uA bleed. The output rose to the trip and the sink regulated against
the pass. The driver was lengthened to L = 1 um (12 nA at 0.3 V, 125 C). A keeper current
into the pass gate was tried first and removed: it raised the driver's no-load current tenfold
and with it the no-load loop gain, and the phase margin at no load fell to 17 degrees.

Sink leakage
------------

The 4 mm sink at L = 0.5 um leaked 0.6 uA at 125 C (tt), against the 0.5 uA limit. Its length
is now 0.8 um with the same 800:1 mirror. The sink bench gives 0.13 uA at tt, 125 C and
0.21 uA at ff_hot, 125 C.

Offset against the detector margin
----------------------------------

In the first 30-sample mismatch run one sample had its detector tripped at the regulation
point and its sink drawing 41 mA against the pass. The OTA's input-referred offset had a sigma
of 1.7 mV and the detector's a similar one, because the folding sinks (50 um2) and the mirror
loads (10 um2 to 20 um2) were small. The folding sinks were made 1250 um2 (2500 um2 now, see
below) and the detector's loads 400 um2. The OTA sigma came to 0.66 mV in a 30-sample hand
deck, and in the last whole run the sink bench's trip margin is 8.0 mV on average with a sigma
of 1.25 mV over 30 samples.

Mirror pole of the OTA
----------------------

Enlarging the OTA's PMOS mirror to 400 um2 for offset put 1.6 pF on the mirror node and a pole
near 2 MHz, and the phase margin at 50 mA in 1.2 V mode fell to 33 degrees. The mirror's offset
share is small against the folding sinks, so it went back to 50 um2 (W = 10 um, L = 5 um), and
the margin there came to 47.8 degrees at tt.

Dropout and phase margin at the corners
---------------------------------------

The first whole sign-off run missed two rows: dropout was 368 mV at ss_cold, 125 C, and the phase
margin 44.7 degrees at ff_hot, -40 C, 50 mA, 1.2 V mode. At dropout the driver's current limiter
had saturated with the pass gate still at 1.07 V. Doubling the limiter fixed dropout (287 mV) but,
with less resistance in the driver's source, raised the driver's gain at 50 mA and took the
margin at tt down to 42 degrees. A 0.5 kOhm poly resistor in the driver's source restores the
gain at 50 mA, and a larger feed-forward capacitor (27 um square, about 1.5 pF) adds lead in
1.2 V mode. The next whole run gave a dropout of 323 mV and a worst margin of 50.3 degrees,
both at ss_cold.

Floor of the OTA output at ff, 125 C
------------------------------------

A run outside CI at ff_hot with VIN = 3.0 V gave 0.96 % for one mismatch sample of the 1.2 V
error at 125 C, and the sink bench's trip margin at ff_hot, 125 C, 1.2 V mode was only 3.3 mV.
At no load there the pass runs 700 times the diode's current (drain-induced barrier lowering at
2.4 V), so the driver must fall to 50 nA and the OTA output to 0.37 V, where its NMOS cascode
leaves saturation and the OTA's gain collapses. The cascode gate was lowered (its bias diode
widened) and the folding sinks and their reference doubled in width, so they stay saturated at
ss, -40 C with the fold nodes lower (0.18 V against a saturation voltage of 0.09 V). The
margin at ff_hot, 125 C came to 5.7 mV and the 1.2 V error there to 0.58 %. The worst phase margin moved from 50.3 to 47.2 degrees.

Phase margin at ss, -40 C with VIN = 3.6 V
------------------------------------------

``make crossings`` then found 41.5 degrees at ss_cold with VIN = 3.6 V, 50 mA, 1.2 V mode,
10 mOhm, a crossing that the sign-off corners do not reach. The OTA's load resistor went from
850 kOhm to 700 kOhm. This lowers the loop gain at 50 mA and raises the OTA output pole
together, and the margin there is now 50.5 degrees (55.9 degrees at ss_cold, 3.0 V). The load
line got steeper (0.63 % from 1 mA to 50 mA at tt), so the trim target, which sits on the tt
load line, moved from 0.11 % to 0.23 % above 2.5 V. With the old target, the 2.5 V error of one
mismatch sample at 125 C reached -0.92 %. It is -0.75 % with the new one.

Operating point
---------------

ngspice's fallback after a failed Newton, gmin and source stepping, a 10 us transient, stops long
before the 1 uF output settles. The error bench then read 2.18 V at one point of a 2.5 V grid.
Every simulation now sets ``optran 1 1 1 1u 3m 0``, so the fallback is a 3 ms power-up that
settles, and every static bench checks that the bias left its zero state.

Newton from ngspice's start point, every node at 0 V, fails on every operating point of the
regulator, in the first cut and now. ``make sink-mc100`` (sink bench, tt, 100 mismatch samples,
seed 4242, doc/sink_mc100.txt, yl_core extracted, run on the tree of commit 764d267) found all
207 operating points through the fallbacks: 37 by dynamic gmin stepping, 121 by true gmin
stepping, 40 by source stepping and 9 (4.3 %) by the 3 ms transient, and none was lost. The sink
bench at tt over 30 samples of seed 11 needed the transient for 10 of 132 operating points with
the first cut's circuit (all on the schematic) and for 6 with the circuit as built (yl_core
extracted), both with the bench's earlier deck, which solved each operating point twice.

The search for the cause used hand decks of one sample (sample 15 of CI's draw at tt, 2.5 V mode,
taken from the run folder of ``signoff sim`` with yl_core extracted) with the stepping turned off. A .nodeset of every node at its solved value lets Newton converge.
Taken out of that set one group at a time, only the OTA's folding node f2 together with its output
VO cannot be found by Newton while every other node starts at its solution. The core alone, from its
schematic netlist, fed 5 uA by a current source, with FB at VREF and the pass gate held, fails the same way. There,
setting either cascode gate (ncas from the weak diode XM5, vpc from XM6) by a source lets Newton
converge, and so does widening XM5 from 1.5 to 6 um, which would take f2 down to 0.13 V and the
folding sinks to the edge of triode. The whole regulator with both cascode gates set by sources
still fails, and nodesets of f1 and f2 alone do not help, even at 0.2592 and 0.2554 V against
0.25924 and 0.25538 V solved (nor anywhere from 0.2 to 0.3 V). The basin is narrow and moves
with small changes; no node lacks a DC path, the bias starts from its own start-up, and the level
shifters' latches follow their inputs.

Three attempts at the count of transient fallbacks, each counted over the operating points of
the sink bench's decks from the run folders, yl_core extracted (both modes, operating point only; sets of 66 from CI's draw and from
seed 11, 206 from the 100-sample draw; 4 and 3 of 66 and 6 of 206 as drawn):

1. .nodeset of the bias nodes (nb, pb, ns, st) at rounded values: 4 and 2 of 66. With the
   loop's nodes (VOUT, FB, the pass gate) and the core's bias nodes added, the one sample that
   needed the transient still did.
2. The bias start-up changed: the injector XM9 at W = 4 um gave 3 and 1 of 66; one pull-up
   device instead of three gave 2 and 4; a continuous current from the pull-ups into nb, with
   the switch removed, gave 1 and 2 of 66 and 3 of 206.
3. As a diagnosis, the bias replaced by ideal current sources: 1 and 0 of 66, but 6 of 206.

Once, Newton from the start point did converge, to a nonphysical state. In CI's run of the 1.8 V
level (commit f579953) one point of the error bench at ss_cold_3v6, -40 C, 2.5 V mode, 3.3 V, no
load, code 0 read 3.637 V, with the lower part of the divider's string near 75 V, DET near
3.7 kV and the tap selectors off, and the model bench's first guess of the balance at the same
corner put the feedback input at 2.894 V. The same deck reached 2.505 V once Newton's first
attempt was skipped. Every operating point of the fixture's decks (error, model, yield and the
divider of the top bench) now starts with gmin stepping (``noopiter``), in steps of up to a
factor of 100 (``gminfactor=100``): on a closed-loop deck of one operating point and six swept
points this took 25 % fewer Newton iterations than the default factor of 10 and left the figures
unchanged to 1e-7 V, and the error bench's grid at ss_cold_3v6, -40 C then needed no transient
fallback, against one before and three with ``noopiter`` alone, and ran in 57 s against 61 s.
The decks of signoff's own benches keep ngspice's defaults, where the two options cost 6 % on a
sink run at ff_hot_3v0.

Newton also fails from a converged neighbour. Every point of a DC sweep of the whole regulator
(the load in 1 mA steps with the loop closed, or the feedback input in 0.3 mV steps with the
output held) falls to dynamic gmin stepping, with itl2 at 50 or 500 and with reltol loosened to
1e-2, and an operating point with six swept points took 12,731 Newton iterations (ff, 3.0 V, 27
C, the error bench's deck). A swept point therefore costs as much as an operating point from the
start, about 0.6 s alone, which is why the benches keep their points few (section "Balance
search").

A 1 pS shunt on every node (ngspice's gshunt) gave 1 of the 66 of seed 11. None moved the
count beyond sampling noise, so the circuit is unchanged, and the item stays pending as
``newton``.

Detector release after the 2.5 V to 1.2 V change
------------------------------------------------

After the change to 1.2 V the sink stayed on 4.4 to 6 us after the output had reached its trip,
and sink and pass conducted together (33 mA from VIN at ss, 125 C, no load). Once the tap
crosses VREF the output hovers about 9 mV below the trip while the two fight, so the detector's
first stage has only about 0.2 uA of differential current to pull its output o1 down by 0.5 V.
o1 carried the gate of the second stage, M30 at W = 40 um, L = 20 um (about 1.6 pF). A hand
deck at ss, 125 C, 3.3 V gave 5.3 us from the tap crossing VREF to DISCH low. M30 is now
W = 8 um, L = 4 um, the same W/L, so the trip of the second stage is unchanged and o1 carries
about 60 fF. The same deck gave 0.54 to 0.70 us at tt and at ss and ff with both temperature and
supply ends. The offset of the second stage divided by the first stage's gain stays under
0.1 mV.

The long M30 had also given the detector a systematic trip offset of +1.7 to +2.5 mV (hand decks
at ff, 125 C, ff, -40 C and tt, 1.2 V mode), which was part of the sink-off margin measured
before. With the small device it is +0.2 to +0.3 mV, as intended.

Sink-off margin at ff, 125 C
----------------------------

At ff, 125 C, no load, the pass runs 700 times the diode's current, the driver carries 50 nA
and the OTA output sat at 0.372 V. The OTA's output cascode XM14 was then in triode (Vds 47 mV
against a Vdsat of 195 mV), the OTA's gain collapsed, and the feedback tap sat 2.0 mV above VREF,
so the trip margin was 5.6 mV with a sigma of 1.3 mV over mismatch. Two changes close it.

A level shift now sits between the OTA output and the driver gate. R3 (120 kOhm) carries 1.2 uA
from VO to the driver gate ``drv``, sunk by M34 and supplied into VO by M35, a copy of the
balance branch's source, so the OTA itself delivers none of it. The balance diode M20 sits under
R4, a copy of R3 carrying the balance current, so the OTA still balances at the no-load driver
voltage. At ff, 125 C, no load, VO is now 0.595 V, XM14 has Vds 0.198 V against Vdsat 0.135 V,
and the tap sits 0.42 mV above VREF (hand deck, 1.2 V mode, 3.6 V).

Three tries came before it. A 200 kOhm shift cost dropout: 355 mV at ss_cold, 125 C, against
350 mV, because the driver gate then tops out 0.33 V below VO. With M34 as a copy of the balance
diode (L = 1 um, gate on ``vbd``) its current grew with the driver gate at 50 mA, the shift grew
with load and the loop gain fell by 10 dB, with the output 1.7 % low at 50 mA. The pole of R3 with
the 36 fF on ``drv`` took 7 degrees at 50 mA in 1.2 V mode at ss, -40 C, 3.6 V (44.8 degrees).
C10, a 2 pF MIM capacitor on VB, now holds the load resistor's return at AC, so above about
500 kHz the OTA sees R1 (580 kOhm) alone while the DC gain still sees R1 plus R4 (700 kOhm), and
the load line is unchanged (2.5038, 2.4991 and 2.4829 V at 0, 1 and 50 mA at tt against 2.5029,
2.4983 and 2.4825 V before). The trim target stays at 0.23 %.

The margin still carried the detector's old systematic offset, which the release repair above
removed. The detector taps now sit 1.5 % below the feedback taps instead of 1 %, which is still
near the 1 % that the specification names and adds 3 mV at the comparator input. ``signoff sim``
of the sink bench at ff_hot then gave a trip margin of 7.0 to 11.7 mV over 30 mismatch samples
with a sigma of 1.08 mV, and 8.3 to 9.0 mV without mismatch at -40, 27 and 125 C. A draw of
seed 7 (30 samples) gave 6.5 to 11.6 mV at ff_hot and 6.7 to 11.9 mV at ff_hot_3v0, sigma over
mean 0.128 and 0.126, against the 1/6 of the project's row. The cost is a
longer residue after an overshoot: 1.5 % of 2.5 V takes about 1.9 ms to bleed at 20 uA, so a
reading 1 ms after an overshoot can stand up to 0.7 % high.

Release at ff with high R and C
-------------------------------

``make crossings`` gave a release of 1.17 us at ff with high R and C, -40 C, 3.6 V, against the
project's own 1 us row. A hand deck of that run (yl_core extracted) shows no fight there: the
pass is off while the sink pulls the output down at 36 mV/us, the tap crosses VREF three times
within 0.4 us although the output falls steadily, and the detector's o1 then takes
0.8 us to fall from 1.76 V, where the first stage's reference-side device has sat in triode,
to the second stage's trip. The output reaches 1.187 V before DISCH falls.

One attempt, not taken: a second tail source of 10 uA, switched in by o2 while the detector is
tripped, so Iq in regulation is unchanged. The first release came 1.13 us after the tap's first
fall, but the pass then lifted the output to 1.2465 V, 46 mV above 1.2 V and above the trip;
the detector tripped again and the release became 3.85 us. The case stays pending.

Headroom of the sink's reference amplifier
------------------------------------------

The input device XM4 of the sink's reference amplifier had Vds 92 mV against Vdsat 89 mV at
ss, -40 C, and 110 mV against 196 mV at ff, 125 C, where the follower's source stood 33 mV below
VREF. The pair's Vsg is only a threshold above the follower's gate, and no sizing of the pair
changes the difference, since a longer pair raises Vdsat with Vsg. The pair's bodies now go to VIN,
so the body effect raises its threshold. XM4 then has Vds - Vdsat of 0.18 to 0.25 V over tt,
ss and ff at both temperature ends, and the reference sits within 4 mV of VREF (hand decks).

Supply rejection
----------------

The stretch row asks for 40 dB at 10 kHz and 50 mA. The worst figure is in 2.5 V mode at 3.0 V,
where the pass runs close to triode at 50 mA and its own gain is low. Three attempts were
simulated by hand deck at ff, 125 C, 3.0 V, 2.5 V mode on the schematic, after the changes
above (33.6 dB there, against 35.3 dB before them):

1. A further 500 kOhm in the OTA load's return, below C10, raising the gain below 100 kHz by 5 dB:
   36.5 dB.
2. A 4 mm pass instead of 3.2 mm: 37.3 dB (37.6 dB at ss, -40 C, 3.0 V).
3. Both together: 40.4 dB (41.5 dB at ss, -40 C, 3.0 V), but the phase margin at ss, -40 C,
   3.6 V, 1.2 V mode fell to 48.9 degrees at both 1 mA and 50 mA (63.7 and 51.7 degrees without
   it), the load line became flatter than the trim target assumes, and the larger pass leaks more
   at ff, 125 C. It was not taken.

The sign-off run on the schematic after these changes gave 34.2 dB at ff_hot_3v0, 2.5 V mode,
and so did the run of 2026-12-25 with yl_core extracted. The row stays unmet and pending.

Layout of yl_core
-----------------

.. image:: yl_core_layout.png

yl_core is drawn by ``layout/yl_core.tcl``, a Magic script that places the kit's generated
devices and draws the straps between their terminals. ``make layout`` writes ``yl_core.mag`` and
the generated device cells into ``build/layout``, and then the merged extraction
``build/layout/yl_core.merged.spice`` that every bench simulates (section "Merged extraction").
Each block drawn later follows the same way: its own script, and a rule of the Makefile that
extracts it flat with ``layout/extract.tcl`` and merges it with ``yanlin.merge``. The tables at
the top of the script give every transistor's W, L and finger count, every resistor's W, total
length and number of segments, the units of the resistor ladder, and the MIM capacitors' W and
L. The floorplan below them lists the guard-ring groups of each row. A change of size is an
edit of those tables, and the placement and straps follow from it. The matched pairs need the
same even finger count on both devices, and a device split into stacked rows needs a finger
count that divides by the number of rows.

The upper row holds the PMOS bias mirrors, the limiter's reference pair XM36 and XM37, the
two tail sources, the start-up input's two sources XM39 and XM40 and its latch XM41 and XM42
in one VIN well, then the
OTA input pair with the start-up input XM38 beside it and the detector input pair, each in its
own well tied to its tail. Next come the detector's NMOS mirror loads with its second stage
XM30 on their left and XM33 on their right, a small VIN well with XM31 and XM32, and the MIM
capacitors C10 and C11 (two units). The lower row starts with the folding sinks, followed by a
VIN well with the OTA's PMOS mirror and cascodes (XM15 to XM18) and the two shift sources XM19
and XM35. The next group holds XM13 and XM14, the level shift XR3 and XM34, the driver XM21,
the load resistor XR1, the balance shift XR4 and the balance diode XM20. The limiter group
follows: XM22 as six stacked arrays of 45 fingers, the reference unit XM24 beside them, and the
resistor ladder of R2 and R5. The bias diodes XM5, XM7, XM2 and XM1 with the latch's XM43, and the start-up input's
capacitor C13 (two units), close the row. Every group except the capacitors has its own guard ring, which also ties its well or the substrate.

The limiter's capacitor was first drawn as one MIM of 45 um by 45 um. The kit's generator
clamps a MIM at 30 um a side, while the script placed the plates' drops for 45 um, so both drops
missed the plates and LVS found nlim split from C11. C11 is now two MIM units of 30 um by 30 um
(3.6 pF), in the schematic as MF = 2, and a capacitor table entry above 30 um is a fault of the
table.

The ladder is one generated row of 35 separate res_high_po segments (W 0.69 um, L 20.4 um)
with its own heads each: a dummy at each end with both ends on VSS, nine units of R2, the 15
units of R5 and nine more of R2, so both resistors share a centroid. The units of R2 join on
metal2 straps across their top and bottom heads, and those of R5 chain in metal1 from head to
head. The stacked arrays and the ladder reach their channel tracks by the same metal3 drops as
the other arrays, so the limiter's source net sl runs about 50 um from the arrays to the
ladder.

Inside a device, metal2 straps at separate heights join the sources, the drains and the gates,
and the first gate net uses the contacts that face the channel. A metal3 drop takes each strap
to a metal2 track in a channel above the upper row or below the lower row, and nets used in
both rows are joined by metal3 spines at the left edge. Every array sits against its row's edge
at the channel, so its drops are short.

The OTA input pair is one array of 26 fingers (W = 20 um, L = 3 um). A shorted dummy stands at
each end with its gate, source and drain on ``tail``. Between the dummies, two-finger units that
share a drain follow the order A B B A three times, so both devices have their centroid at the
middle of the array. The detector pair is drawn the same way with four fingers of 15 um each,
because the schematic's three fingers of 20 um do not split into such units. LVS merges the
fingers, so the total width is the schematic's. The folding sinks XM11 and XM12 are one array
of 20 fingers with shared sources in the order A, B B, A A and so on, ending in A, which also
puts both centroids at the middle. The detector's mirror loads XM28 and XM29 follow the same
order in four fingers.

XR1, XR3 and XR4 are each drawn as one snake by the kit's generator, in 29, 6 and 6 segments,
with contacts only at the two ends. The snake adds 0.13 um a segment at its bends and loses
4.29 um at its end contacts, so the script sets the segment length from the schematic's total,
and the extraction reads 580.06 um and 120.03 um.

VO, drv, o1 and VB are kept apart from the other nets. Their tracks are the nearest to their
row, each with a spare track beside it and the VSS and VIN tracks next, and their drops stand
2 um from the other drops of a device instead of 1 um. VO and drv stay within the lower row and
o1 within the upper one, so none of them needs a spine. VB has a spine, because C10 is in the
upper row. It is kept apart because coupling from VB into pc, the gate of XM19 and XM35, costs
phase margin at 50 mA.

C10 is taller than the upper row. Its lower edge is in line with the row's devices, and it
reaches into the channel above, where no other track runs that far to the right. Both plates
leave on the left, and their metal3 drops stand at least 1.34 um from the MIM (rule capm.11).

The core measures 611.3 um by 109.0 um (66,000 um2 in signoff's area figure). In ``signoff run
signoff/yanlin_core.toml --only drc,lvs,pex`` DRC finds no error in Magic's full rules or in
the KLayout deck, LVS matches the schematic with its 9 ports, and the merged extraction holds
the wiring capacitance that the pex check reports. The nets that set the loop's phase margin,
the detector's speed and the limiter carry the following wiring capacitance in signoff's own
flat extraction of the same layout (``signoff extract`` with the cell's ``extracted`` key
left out, so that the nets carry the schematic's names), coupling to other nets included.

=======  ========  =======================================================
Net      Wiring    Largest parts
=======  ========  =======================================================
VO       14.8 fF   VSS 5.5 fF, VIN 2.4 fF
drv      8.8 fF    VSS 3.9 fF, IBC 1.9 fF
o1       30.7 fF   VSS 8.6 fF, VREF 7.0 fF
o2       29.9 fF   VSS 13.7 fF, DISCH 5.0 fF
d1       82.3 fF   VSS 58.0 fF, DET 7.7 fF
VB       171.5 fF  VSS 152.7 fF
DISCH    10.8 fF   o2 5.0 fF, VSS 3.9 fF
sd       148.8 fF  sl 76.5 fF, nlim 56.7 fF
sl       140.7 fF  sd 76.5 fF, nlim 37.0 fF
nlim     417.3 fF  VSS 267.5 fF, sd 56.7 fF
ss       262.8 fF  VSS 218.4 fF, f1 10.9 fF
=======  ========  =======================================================

VB's wiring only adds to the 1.8 pF of C10. The wire-load estimates C1 to C9 have left the
schematic. The other blocks reach that configuration's sink bench as schematic subcircuits in
``build/netlists/schematic_blocks.spice``, which the Makefile writes from their netlists.

Merged extraction
-----------------

signoff's own extraction gives every finger a device of its own, so yl_core's arrays (270
limiter units, the folding sinks, the input pairs) fill the netlist with parallel copies. ``make
layout`` therefore extracts the drawn core flat with Magic (``layout/extract.tcl``, capacitance
only) and merges it with ``python3 -m yanlin.merge``. Devices with the same model and sizes, the
same gate and bulk (or body) and the same pair of end nets become one device with ``mult=N
m=N`` and the junction areas and perimeters of one finger, averaged over the group with the
drain and source of reversed fingers swapped. ``m`` multiplies the current and the
capacitances in ngspice, and the kit scales every mismatch parameter by 1/sqrt(l w mult), so a
group of N fingers draws one mismatch sample with the spread of N fingers together. Every
coupling capacitor of the extraction stays. The [[cell]] entry of yl_core names the result with
``extracted`` in both configurations, and signoff checks it against the schematic (LVS) and
against Magic's capacitance before every bench simulates it.

Magic extracts 426 devices from yl_core (each finger, each resistor unit and each MIM unit),
and the merged netlist holds 67. The comparison below was run on the layout before the
start-up input, with 418 devices and 60 merged. ``make merge-check`` writes the same extraction once more with
one device a finger (``yanlin.merge --fingers``) and runs one nominal bench and one mismatch row
from both netlists, with the CPU time of each command, into ``doc/merge_check.txt``.

===============================================  ==================  ==================
Run                                              Merged (60)         One a finger (418)
===============================================  ==================  ==================
loadstep at tt, largest undershoot of 4 runs     19.648 mV           19.652 mV
loadstep at tt, CPU time of the 4 runs           92 s                290 s
sink at ff_hot, sink current, 125 C              0.213941 uA         0.213941 uA
sink at ff_hot, sink current, 30 samples, worst  0.2145 uA           0.2150 uA
sink at ff_hot, trip margin, CI's samples        8.69 mV, sigma      9.08 mV, sigma
                                                 1.26 mV             0.91 mV
sink at ff_hot, trip margin, seed 4242           8.40 mV, sigma      8.69 mV, sigma
                                                 1.29 mV             1.15 mV
sink at ff_hot, CPU time of the 33 runs          326 s               1430 s
===============================================  ==================  ==================

The nominal figures agree to within 0.02 %. The schematic gives a trip margin of 9.06 mV with a
sigma of 0.98 mV over CI's samples (``signoff sim signoff/yanlin.toml sink --corner ff_hot
--schematic``). A sigma over 30 samples is known to about 13 %, and the merged netlist's
sigmas lie 10 % and 40 % above those of the finger-by-finger netlist, so the sink rows are
judged on the wider of the two. A group of 12 fingers of one NMOS (W 20 um, L 3 um) drew the
same current spread from both forms over 40 seeds (0.15 % and 0.17 % of the current, hand deck
with signoff's mismatch header), which shows the ``mult`` scaling. The merged netlist costs a
third to a quarter of the CPU time of the other.

OTA output load after layout
----------------------------

In the first floorplan VO ran between both rows and carried 49 fF of wiring, against the 20 fF
that the schematic had assumed. The stability bench at ss, -40 C, VIN = 3.6 V, 50 mA, 1.2 V
mode and 10 mOhm gave 40.5 degrees on the extracted core, against 56.3 degrees on the schematic
without wire loads. Adding 49 fF to VO in the schematic alone gave 44.3 degrees, while the
extracted loads on the folding nodes, the mirror node and the cascode gates each cost under one
degree. XM15 to XM18 were moved into the lower row, so that VO stays within one row and needs
no spine. VO then carried 21 fF, and the same point gave 48.7 degrees, the least of the
stability bench's 36 points at ss_cold_3v6 on the extracted core. At 50 mA, 1.2 V mode and
10 mOhm the other four corners gave 52.5 degrees or more.

The sink bench at tt, 27 C gave these figures on that extracted core and on the schematic of
the time.

=========  =================  ==================  =================  ==================
Mode       isink, schematic   isink, extracted    trip margin,       trip margin,
                                                  schematic          extracted
=========  =================  ==================  =================  ==================
2.5 V      0.72 nA            0.71 nA             7.62 mV            7.89 mV
1.2 V      0.59 nA            0.59 nA             8.03 mV            8.37 mV
=========  =================  ==================  =================  ==================

The trip margin is read while a forced current raises VOUT slowly, so a slower detector reads a
larger margin. With the extracted loads of o1, o2, d1 and DISCH added to the schematic, its
margins were 7.77 mV and 8.23 mV.

Layout after the core's redesign
--------------------------------

The redesign shrank XM30 and added the level shift (XR3, XM34, XM35), the balance shift (XR4
above XM20, whose drain and gate are now vbd) and C10. With XM30 beside the detector's mirror,
C10 at the end of the upper row and the tracks of VO, drv and o1 nearest their rows, the
stability bench at ss_cold_3v6 gave 45.6 degrees on the extracted core at 50 mA, 1.2 V mode,
10 mOhm and -40 C, against 56.0 degrees on the schematic. VO carried 19.8 fF and drv 13.2 fF. On
the schematic, 20 fF added to VO cost 4.2 degrees and 13 fF added to drv cost 3.4 degrees, so
drv is about as sensitive as VO.

Moving every array against its row's edge at the channel and widening the gaps around the drops
of VO and drv brought them to 14.3 fF and 8.9 fF and the margin to 47.2 degrees. Coupling into
pc cost close to 2 degrees more, 1.7 fF from VO and drv and 7.3 fF from VB, whose track ran
beside pc's in the lower channel. With VB kept apart like VO, the supply tracks between the
sensitive tracks and the rest, and the folding sinks moved to the left end of the lower row, the
margin came to 48.5 degrees. XR1, XR3 and XR4 were still straight segments joined in metal1.
Each segment has its own contact heads, which added about 5 % to XR1, and each join loaded the
resistor. Drawn as snakes, they brought the margin to 50.5 degrees.

On the extracted core the stability bench gives these least margins over its 36 points, each at
50 mA, 1.2 V mode, 10 mOhm and -40 C.

============  ==================
Corner        Phase margin
============  ==================
ss_cold_3v6   50.5 deg
ff_hot        53.7 deg
tt            54.1 deg
ss_cold       54.9 deg
ff_hot_3v0    55.5 deg
============  ==================

The mode change bench gave these figures on the extracted core of that layout, with the release
delay on the schematic for comparison, all read with a largest step of 0.1 us. The release is
missed at ss_cold_3v6, -40 C, where the detector tap touches VREF once before its last fall.

==========  ===========  ==========  ==========  ==================  ==================
Corner      Temperature  Down        Up          Release, schematic  Release, extracted
==========  ===========  ==========  ==========  ==================  ==================
ss_cold     -40 C        34.2 us     10.0 us     0.66 us             0.79 us
ss_cold     27 C         34.7 us     10.2 us     0.70 us             0.74 us
ss_cold     125 C        36.0 us     11.5 us     0.65 us             0.69 us
ff_hot      -40 C        25.5 us     5.1 us      0.54 us             0.64 us
ff_hot      27 C         25.8 us     5.4 us      0.51 us             0.60 us
ff_hot      125 C        26.7 us     6.1 us      0.49 us             0.51 us
==========  ===========  ==========  ==========  ==================  ==================

On that layout the peak VIN current of the 2.5 V to 1.2 V change was higher on the extracted
core, 60.9 mA at ss_cold, -40 C (27.5 mA on the schematic) and 98.5 mA at ff_hot, -40 C
(60.1 mA).

The bench now reads the release from a run of the 2.5 V to 1.2 V change alone with the step
capped at 20 ns (section "Simulation time"). In CI's run of commit 8ca83ae (yl_core
extracted) the tap at
ss_cold_3v6, -40 C first falls below VREF 33.02 us after MODE, rises above it again 31 ns later
while sink and pass fight, and falls for good 0.35 us after its first fall. DISCH falls 0.74 us
after that, so the release reads 1.09 us against the project's own 1 us. At every other corner
and temperature it reads 0.78 us at most (ss_cold, -40 C).

The sink bench at ff_hot gives 0.18 uA and 0.21 uA of sink current in regulation on the
extracted core, the same as on the schematic, and trip margins of 8.95 mV in 2.5 V mode and
8.81 mV in 1.2 V mode, against 8.94 mV and 8.80 mV on the schematic.

Static-error model
------------------

The model (``yanlin/model.py``) opens the loop at the OTA's feedback input and holds the
output at its target V_h. The error amplifier, which is the OTA loaded by the driver and the pass
and with the divider and the bleed on the output, balances at an input of VREF + V_os, and its
net output current falls by G_m for each volt on that input and by G_out for each volt on the
output. With the divider ratio beta the closed loop gives

    V_OUT = (VREF + V_os) / beta / (1 + 1 / (A beta)) + V_h / (1 + A beta),   A = G_m / G_out

The trim scales 1 / beta by (1 + s code), and load enters through V_os, which is found again at
each load. The model bench (``benches/model.py``) and the tester's part of the error bench take
every parameter from block simulations of the same run: the divider ratio with the output held
(at each of the 32 codes in the model bench, at -16, 0 and +15 for the tester's step), and the
balance of the error amplifier with the output held.

One draw for the blocks and the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice draws the kit's mismatch (AGAUSS in the device wrappers) once, when it expands the
instances, in instance order and from the seed of ``.option seed``. A second deck with another
netlist draws other numbers for the same devices. The bench therefore writes one circuit for
everything it measures: yl_ldo_open on the board, with three fixture resistors that either close
the loop (FBD to FBC) or open it, drive FBC from a source and hold VOUT from another source
(``yanlin/fixture.py``). The fixture is switched by ``alterparam`` and ``reset``, which keep the
draw, so the transistor figure (closed loop, the operating point of VOUT) and the block figures
(open loop) come from the same devices with the same mismatch. The error bench's two decks carry
the same circuit text, so they expand the same instances in the same order with the same seed.

That the draw is kept shows in the figures. In ``signoff sim signoff/yanlin.toml model --corner
tt`` of 2026-12-25 (schematic blocks, yl_core extracted) the untrimmed output spread by 3.6 mV
(sigma) in 2.5 V mode over CI's 10 samples, and the model followed each sample to within
0.014 mV. A block draw apart from the transistors' would have missed by about the output's
spread.

Balance search
~~~~~~~~~~~~~~

The first search swept the feedback input in 1 mV steps and interpolated the zero of the net
current. It missed the balance by 0.36 mV at tt, no load, because the pass runs below threshold
there and the current changes by a factor of e every 0.35 mV. The search then swept within 20 mV of
VREF in 2 mV steps (the balances of the first sign-off run lay from -6.6 mV to +2.0 mV), then in
0.3 mV steps about the first crossing, and ended with three inputs 60 uV apart at three
held outputs 1 mV apart, through which a parabola gives the balance, G_m and G_out. The balance
at tt agrees with a sweep in 2 uV steps to 0.1 uV.

Every point of these sweeps falls to gmin stepping, as an operating point from the start does
(section "Operating point"). The first guess is now the feedback input of the closed loop at the
same conditions, which lies within about 0.5 mV of the balance with the output held (the
output's distance from the held level over the loop gain of 42 to 45 dB). The 0.3 mV sweep spans
1.5 mV about it, and a search takes one operating point and 20 swept points in place of 51. The
error bench at tt printed the same figures, to every digit, at -40, 27 and 125 C, and the model
bench at ff_hot moved by 0.4 uV (``signoff sim signoff/yanlin.toml error --corner tt``,
2026-12-26, against CI's run of 0f20e16). The saving is smaller than the count suggests, because
a swept point takes less time than an operating point from the start: the error bench's tester
deck took 26 to 41 s a run in CI's run of f579953 against 21 to 41 s in that of 0f20e16.

Trim read at the row's temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The error bench set the read's 27 C with ``option temp=27`` before ``reset``. ``reset`` reads the
deck's ``.temp`` again, so every operating point of the runs at -40 C and 125 C was at the row's
temperature, and the part was trimmed at the temperature where it was then checked. The
temperature is now set after ``reset``, and a test holds that order. At tt, 125 C the worst trimmed
error in 2.5 V mode moved from -0.62 % to -0.81 % and in 1.2 V mode from 0.52 % to -0.60 %, and the 10-sample rows from -0.75 %
to -0.84 % (2.5 V mode) and from 0.59 % to 0.70 % (1.2 V mode), all within the 1 % limit
(``signoff sim signoff/yanlin.toml error --corner tt`` of 2026-12-25).

Last sweep of the balance
~~~~~~~~~~~~~~~~~~~~~~~~~

The first runs of the tester deck at -40 C and 125 C failed with "the balance lies outside the
last sweep". The last sweep ran from 60 uV below to 60 uV above the crossing in 60 uV steps, and
rounding left ngspice two inputs in place of three, so the nine points were not the grid the
parabola assumed. The sweep now ends half a step past its last input, and the fit refuses any
sweep that is not three rising inputs at three rising held outputs (tests/test_fixture.py).

Error grid by sweeps
~~~~~~~~~~~~~~~~~~~~

One attempt to shorten the error bench replaced its 36 operating points by four nested sweeps
of load (1 mA steps) and line, each point started from the last. The grid deck then took 150 s
against 40 s, because each swept point of the closed loop cost about 0.25 s, so the operating
points were kept and only the two load lines of the datasheet are swept (2.5 mA steps).

Printed figures split by notes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first runs of the tester deck lost figures: ngspice writes its notes on gmin stepping to
stderr without buffering, and they landed inside the printed lines. The decks' stdout and stderr
now go to separate files, and a figure that is missing, or is not a number, fails the run.

Serial write on transistors
---------------------------

yl_ldo_top simulates yl_trim as the kit's sky130_fd_sc_hd cells (16 dfrtp_1 from Yosys), with
3 fF of estimated wire load on each signal net. In the first top runs the shift register raced
at ss_cold and ff_hot and the codes 7, 9 and 1 came back in place of 5. The cells' netlists carry
almost no charge on their inner nodes, so ngspice stepped 1 to 2 ns through a clock edge, longer
than a flip-flop's clock-to-output delay, and one stage took its neighbour's new bit. Buffers on
the inputs, a tighter charge tolerance and gear integration did not help, and a 100 ps largest
step did but made the run too slow. The pin sources of ``benches/top_pins.spice`` (written by
``python3 -m yanlin.serial``) carried a point every 50 ps through each edge of SCLK and SLOAD,
which keeps the waveforms and forces short steps only there; SDI moves half a period away from
any clock edge and keeps its two corners. The bench reads the code back from the register's
outputs and prints it beside the output step.

The eight-bit frame doubled the top bench: 2,732 core-seconds over its five runs in CI's run of
99ea10b against 1,314 with five-bit writes, the longest run 564 s, and the whole of ``.ci/run``
took 34 minutes 34 s. Without the pacing on SDI, and with the top bench's rows first among the
project's own, CI's run of b4b3d7e took 2,980 core-seconds in the top bench, the longest run
622 s, and 35 minutes 22 s in all: the pacing of SDI was not the cost, and the top runs still
start about 21 minutes into the run, after every run of the locked rows.

The forced points were then cut. SLOAD copies the shift register while it stands still, so its
edges keep their two corners. Without points on the falling edges of SCLK the register failed at
three corners: at tt both writes read back as -9, at ss_cold +5 and -5 as +6 and -1, at ff_hot -5
as -1. A long step through a falling edge leaves a flip-flop's two latches open together for that
step, and the stage takes its neighbour's bit. With a point every 100 ps through both edges of
SCLK and 2 ns beyond (the largest step that had been enough), every corner read back +5 and -5
and the step stayed within 0.17 % of the model's (``signoff sim signoff/yanlin.toml top`` at the
five corners, 2026-12-26). The top deck at tt took 200 to 220 s with eight runs on the machine,
against 340 s alone with the 50 ps points on both clocks.

Another draw
~~~~~~~~~~~~

With seed 77 in place of CI's draw (``signoff sim signoff/yanlin.toml model --corner tt --samples
10 --seed 77``, and the same for the error bench, 2026-12-25) the model followed the transistors
within 0.017 mV in 2.5 V mode and 0.0024 mV in 1.2 V mode, and the trimmed error stayed within
-0.83 % (2.5 V mode, 125 C) and -0.69 % (1.2 V mode, 125 C).

With the 1.8 V level in the divider, the same seed (``signoff sim levels/yanlin_levels.toml
error_middle --corner tt --samples 10 --seed 77``, 2026-12-26) left the trimmed error within
-0.80 % (2.5 V mode), -0.69 % (1.2 V mode) and -0.64 % (1.8 V), all at 125 C. The sink bench at
ff_hot over 30 samples of seed 4242 held the sink off within 0.215 uA, with the trip margin's
sigma at 0.121 of its mean against the 1/6 allowed.

Yield
~~~~~

``benches/yield.py`` runs at tt without CI's mismatch, so it writes its own copies of the corner's
header with the kit's mismatch switched on, at seeds 7001 to 7020, and simulates the blocks at
27 C, 3.3 V and no load with each: the balance in both modes and the divider at codes -16, 0 and
+15. The 20 rows of offset, log ratio at code 0 and trim scale (both modes) give the covariance
from which 2,000 model samples are drawn (numpy, seed 2000). The nominal model, from the run's
own header, covers -40, 27 and 125 C, 3.0 and 3.6 V and 0 and 50 mA in both modes, with the
divider's code table taken at 27 C. Each sample is trimmed by the procedure and counted when
every point lies within 1 %. The offset drift with temperature, line and load is taken as the
nominal one for every sample; the error bench's mismatch rows at -40 and 125 C check the
transistors for CI's 10 samples. In the run of 9fe0ae1 the offset spread over the 20 seeds was
0.71 mV (sigma), the codes ran from -1 to +4, and every sample passed with the worst at -0.86 %.

Quiescent current over mismatch
-------------------------------

Four mismatch samples at tt gave 99.8 to 116.8 uA of quiescent current, so the mean plus three
sigma passes the 120 uA that the specification sets at typical. Over 30 samples at tt in 2.5 V
mode (seed 99, operating points of a hand bench on the schematic that splits the supply current
by branch) the current was 114.5 uA on average with a sigma of 7.1 uA. The beta multiplier's
branch current spread 7.0 % (sigma) over the same samples and followed the quiescent current
with a correlation of 0.91, so it sets most of the spread. Its pair (XM3 at 10 um2 and XM4 at
40 um2 of gate) and its PMOS mirror (XM1 and XM2 at 20 um2 each) work against only 70 mV across
XR1, and a few millivolts of threshold mismatch there move every bias current of the macro by
several percent. The copies of that current (the OTA's tail and folding sinks, and the 20 uA
bleed) add the rest, about 3.5 uA of sigma. The stretch row iq_mc prints the mean minus and plus
three sigma over 30 samples at tt in both modes. With CI's samples (``signoff sim
signoff/yanlin.toml iq --corner tt``) the iq bench gave 96.2 to 133.8 uA in 2.5 V mode, sigma
9.7 uA, so mean + 3 sigma is 143 uA and the row is unmet. A larger pair and mirror in yl_bias would narrow
it, and yl_bias is left as it is until it is drawn.

Power-up of yl_ldo_top
----------------------

The top bench used to start from an operating point with VDIG up and RST_N low, so the trim
register's state while VDIG rises was never simulated. ``benches/top_reset.sp`` now ramps VDIG
over 100 us with VIN up, holds RST_N low until 50 us after VDIG has settled, and then releases
it. MODE follows VDIG, so the output starts at 1.2 V and changes to 2.5 V as VDIG rises. The
largest step is held to 0.5 us through the run, a two-hundredth of the ramp, so the flip-flops'
power-up is not left to the step control. At tt (``signoff sim signoff/yanlin.toml top --corner
tt``, schematic, yl_core extracted) the code read 00000 while RST_N was held and 20 us after its
release, and the output 330 us after the release stood within 0.0001 % of the same part's output
at code 0 after a normal reset.

Level shifters' state without VDIG
----------------------------------

With VDIG late, the state of the six level shifters followed ngspice's time step. CI's startup
run at ss_cold_3v6 (1 us ramp, VDIG 200 us late, 0.2 us step) printed early_error_pct =
3.18 %, with TRIM[3:0] up (code 01111) before VDIG. The same deck run by hand with a 5 ns step
came up right.

At ss, -40 C the latch has no gain below about 1.45 V of VIN, so its nodes sit where their
capacitance to VIN puts them. LATCHB carries the gates of M9 and M6 (3.2 um2 of PMOS gate on
VIN) and LATCH carries those of M11 and M3 (1.7 um2). With a 5 ns step LATCH stood at 0.37 V and
LATCHB at 0.79 V when VIN reached 1.45 V, and the latch resolved low. With a 0.2 us step
ngspice went from 1.36 to 1.45 us (VIN from 1.31 to 1.63 V) in one step and landed in the other
state, which it then kept. Both states were stable, because IN and INB are both low without
VDIG, and the skew of the latch only decided a race. The latch nodes carry a few fF, so the
wrong step was probably within ngspice's default charge tolerance (1e-14 C) and was accepted.

The cell now has a VDIG detector, which leaves the latch one state while VDIG is absent. A long
PMOS (M15, gate on VDIG) pulls the node HOLD up through two diode-connected PMOS (M13, M14), and
HOLD drives M17, which holds LATCH low (OUT low, OUTB high). Once VDIG passes the threshold of
M16, HOLD falls to VSS and M17 lets go. The two diodes take part of VIN - VDIG, so with VDIG
present the stack draws at most 0.35 nA a cell (VIN 3.6 V, VDIG 1.6 V, ff, 125 C). Without VDIG,
HOLD stands at 2.07 V (125 C) to 2.29 V (-40 C) with VIN at 3.0 V at tt, ss and ff, and an
operating point started from the wrong state ends in the right one at each of them. A 3 um by
3 um MIM capacitor from VIN to HOLD makes HOLD follow a fast ramp before the stack conducts. With
the detector, LATCH stayed at 0 V through the same ramp and LATCHB had followed VIN by 1.41 us
(VIN 1.45 V) at every step tried.

Figures at ss_cold_3v6 with the 1 us ramp and VDIG 200 us late:

=========================  ===================================  ==================================
Cell                       Ramp without extra points            Ramp with a point every 5 ns
=========================  ===================================  ==================================
latch skew only            3.18 % (code 01111) at a 0.2 us      right at 0.5, 0.2 and 0.1 us steps
                           step, right at 5 ns
with the VDIG detector     0.212 % at a 0.2 us step, right at   0.212 %
                           0.5, 0.2 and 0.1 us and 5 ns
=========================  ===================================  ==================================

The percentages are early_error_pct from ``signoff sim signoff/yanlin.toml startup --corner
ss_cold_3v6`` (yl_core extracted), the states from the startup deck by hand, read 48 us after
the ramp (OUT of every shifter below 30 nV, VOUT 1.2030 to 1.2034 V, wherever the state is
called right).

The startup deck's VIN ramp has a point every 1/200 of its length (5 ns through a 1 us ramp),
written by ``python3 -m yanlin.ramp`` into the ramp's PWL source, so the step is short only
through the ramp. Its largest step is tramp/1000, at least 0.2 us, which keeps the 0.2 us of the
startup row's runs and lets a 10 ms ramp run in 13 s. The whole run ramps VIN over 100 us with a
0.2 us largest step, 1/500 of its ramp, and is unchanged. The other benches start from an
operating point, and the fallback for a failed one ramps over 3 ms in 1 us steps.

The level shifter's bench (``ngspice -b benches/blocks/level_shifter.sp`` after ``make
netlists``) loads the seven shifters with yl_divider as in yl_ldo, MID's among them, with VOUT at
1.2 V, and covers ramps of 0.1 us, 1 us, 10 us, 200 us and 10 ms with VDIG 200 us after each
ramp. ``benches/blocks/level_shifter_corners.sh`` runs it at the other corners. Worst over the
five ramps, schematic, run of 2026-12-26 with the 1.8 V level's decode in the divider. With
MID's shifter in yl_ldo, the start-up deck with its step capped at 10 ns on the 0.1 us ramp
(``signoff sim signoff/yanlin.toml startup`` with ``tmax`` set in a copy of the deck, yl_core
extracted) read early errors of 0.1545, 0.1803 and 0.1453 % at tt, ss_cold and ff_hot, within
3e-5 % of CI's run of 40568c7 with the deck's own step:

=================================  ==========  ==========  ==========  ==========  ==========
Figure                             tt, 27 C    ss, -40 C   ss, 125 C   ff, -40 C   ff, 125 C
=================================  ==========  ==========  ==========  ==========  ==========
VIN / VDIG (V)                     3.3 / 1.8   3.0 / 1.6   3.0 / 1.6   3.6 / 1.6   3.6 / 1.6
Highest OUT before VDIG (mV)       0.21        0.21        0.53        0.13        0.24
Lowest OUTB below VIN (mV)         7.0         6.0         8.7         5.8         8.2
Delay, worst output (ns)           6.8         8.3         10.2        6.0         7.3
Static current a cell (nA)         0.05        0.03        1.0         0.03        6.7
=================================  ==========  ==========  ==========  ==========  ==========

The cell without the detector drew 5.5 nA at ff, 125 C in the same bench (1 us ramp), so the
detector adds about 1.2 nA a cell there.

Overshoot at power-up before VDIG
---------------------------------

An overshoot at power-up that stops between 1 % and the detector's trip (+1.5 %) leaves the
output there, because the sink lets go at the trip and only the bleed and the divider drain the
output, at about 30 uV/us. With CI's 30 mismatch samples on the 1 us ramp at ff_hot_3v0
(``signoff sim signoff/yanlin.toml startup --corner ff_hot_3v0`` at the startup_early_mc point,
yl_core extracted), three samples rose to the trip 10 us after the ramp (1.2179 to 1.2191 V),
and 200 us later two of them still stood above 1 % (early_error_pct 1.086 % and 1.057 %,
samples 7 and 22). The shifters held code 00000 in each, since the level fell steadily. With
seed 1234 there the worst sample read 0.930 %. At ss_cold, where the startup_early_mc row runs,
CI's samples read -0.012 to 0.447 % and those of seed 1234 -0.092 to 0.440 %. The nominal runs
read at most 0.66 %, on the 200 us ramp at ss_cold_3v6, from the decay of the same kind of
overshoot. On these fast ramps the start-up input (section "Start-up input") removes the
overshoots. On ramps of 0.5 ms and slower at -40 C the output still overshoots 1.2 V by more
than 1 % while VIN is near 2 V, and only the bleed drains it.

Overshoot at power-up with the limiter from VREF
------------------------------------------------

With the limiter from VREF, CI's startup run at ss_cold_3v6 on the 200 us ramp read
early_error_pct = 1.161 % (yl_core extracted), against 0.66 % with the first cut's limiter, and
the row startup_early was missed. The startup deck at the same point on the schematic, with the
limiter's, the OTA's and the driver's nodes saved, shows the cause. Below VIN = 2.07 V the OTA
cannot regulate at -40 C, because its PMOS pair at VREF needs about 2 V, so VO follows VIN and
the driver is fully on. The first cut's limiter took its gate from the bias line, which is
still weak at such a VIN, and held the drive back. The limiter from VREF gets its 2 uA from the
sink's follower, whose amplifier is out of regulation too, so it stands at its full limit, and
the driver pulls the pass gate to 0.18 V at VIN = 1.64 V. The output then follows VIN and
reaches 1.234 V (2.8 % high) at VIN = 2.07 V, before the OTA takes over. The sink stops it at the
trip, 1.218 V, and the bleed drains the rest at 17 uV/us at -40 C, so 200 us after the ramp it
still stands 0.81 % high on the schematic and 1.16 % high extracted (1.075 % with the KLU solver
of the sign-off run, section "Simulation time").
The start-up input of the next section removes the case.

Start-up input
--------------

The OTA has a third input, XM38 (W 10 um, L 3 um), beside the VREF input XM9, with its drain on
f1 and its gate on a node ``ss``. Two PMOS devices in series (XM39 and XM40, W 0.5 um, L 20 um
each, gates on the bias line pc) charge C13 (two 30 by 30 um MIM units, 3.6 pF) on ss from the
moment the bias starts. ss starts at VSS with VIN, and falls with VIN through XM39's drain
junction when VIN falls. Once ss passes the threshold of the inverter XM42 and XM43, about 1 V
below VIN, its output sn turns on XM41 (W 2 um, L 1 um), which ties ss to VIN. While VIN is too
low for the VREF input to conduct, XM38, whose gate is near VSS, still does, so the tail current
divides between XM38 and the FB input and the loop holds the output near the level that ss sets,
instead of driving the pass fully on. Once ss has risen well past VREF, XM38 turns off and VREF
takes over; ss runs on to near VIN, where XM38 carries only leakage. On the schematic (``signoff
sim signoff/yanlin.toml startup --corner X --schematic`` on the 1 us ramp, ss read from the deck
with its nodes saved) ss rises at 4.4 mV/us at ss_cold, 5.4 mV/us at tt and 7.7 mV/us at ff_hot.

At ss_cold_3v6 on the 200 us ramp the output now rises under the loop, reaches 1.2 V without the
overshoot and reads early_error_pct = 0.212 % (yl_core extracted, ``signoff sim
signoff/yanlin.toml startup``), against 1.075 % before. The same run gave 0.218 % at most over
every corner and ramp and startup_early_mc 0.438 % at most over CI's 30 samples at ss_cold, and
0.475 % with seed 4242. The power-up overshoot at ff_hot_3v0 on the 1 us ramp, which left two of
CI's 30 samples above 1 %, is gone: the same 30 samples read -0.117 to 0.395 %. ``make
crossings`` with the start-up bench alone (doc/crossings_startup.txt) met every row at the eight
crossings, startup_early at most 0.228 %.

XM38 is small, so it is not a soft start of bounded slope. Beside the 240 um FB input it needs
some 0.4 V more gate drive for the same current, so once VIN is high enough for the VREF input
the loop follows the lower of VREF and about ss + 0.4 V, and on a fast ramp in 2.5 V mode the
output still rises at the current limit to about 2.1 V (164 mV/us at tt on the schematic) and
then follows ss to 2.5 V. The bounded ramp, with ss held at VSS while the bias starts or SHDN is
high, belongs to the shutdown and soft start of the hard macro. Until then a VIN that falls
below about 2 V without reaching VSS and rises again starts with ss still high, and the input
does not act.

Three earlier versions were run:

- XM38 of W 40 um with one L 8 um source: ss rose at 19 mV/us at ss_cold_3v6, faster than the
  output could follow at VIN = 1.6 V, and the output overshot as before (0.916 % on the
  schematic).
- XM38 of W 40 um with one L 20 um source: startup met everywhere on the extraction, but the
  release after the 2.5 V to 1.2 V change read 1.033 us at ss_cold_3v6, -40 C, against 0.756 us
  before, both with the bench's 0.1 us step. DISCH fell at the same time; the tap now touched
  VREF 0.4 us earlier, once, before its last fall, because XM38's drain loads f1. With XM38 of
  W 10 um, as built, that step read 0.736 us there, and the step capped at 20 ns reads 1.09 us,
  because the tap still touches VREF once before its last fall (section "Layout after the core's
  redesign").
- XM38 of W 10 um with one L 20 um source: at ss with low R and C, -40 C, 3.0 V, on the 200 us
  ramp ss outran VIN's headroom, the VREF and start-up inputs both lost their current near
  VIN = 2 V, and the output overshot to 1.234 V (0.849 % on the schematic). Two sources in
  series halve the current and give 0.229 % there.

The latch is there for the solver. Without it ss rests at DC on the 15 nA source alone, and
every operating point of the DC benches took about twice the Newton iterations: the model
bench at tt took 85.2 s of CPU against 40.6 s before the start-up input (``signoff sim
signoff/yanlin.toml model --corner tt``, extracted), the dropout bench at ss_cold_3v6 61 s
against 44 s, and CI's whole run grew from 11,349 to 16,647 core-seconds and 37.5 minutes. With
XM38's gate tied to VIN the model bench took 38 s on the schematic, and with a 2 um source in
place of the 15 nA one 42 s, so the weak node was the cause. With the latch the model bench
takes 41.8 s and the dropout bench 44.3 s, and on the schematic its figures agree to 1e-8 V
with those of a netlist in which XM38's gate is tied to VIN. XM42 was first drawn long (L 20 um) like XM43: sn then followed VIN too slowly on a
fast ramp, XM41 closed at power-up, the input never acted, and startup_early read 1.052 % at
ff_hot_3v0 on the 10 us ramp. XM42 of L 2 um keeps XM41 open until ss has risen. With the
start-up deck's step capped at 10 ns on the 0.1 us ramp (``signoff sim signoff/yanlin.toml
startup`` with ``tmax`` set in a copy of the deck, yl_core extracted), the input acted as with
the deck's own step: start-up times of 80, 102 and 54 us and early errors of 0.155, 0.182 and
0.142 % at tt, ss_cold and ff_hot.

The cost is 1 deg of phase margin or less (47.28 deg at the least margin point, extracted,
against 47.4 deg) and 20 % of the core's area.

Current limit from VREF
-----------------------

The first cut's limiter XM22 (W 40 um, L 0.5 um) copied a weak diode fed 1.2 uA from the bias
line, so the limit followed the bias over the corners. A short through 0.5 Ohm drew 142.6 mA
(ss_cold, 125 C) to 283.8 mA (ff_hot, -40 C), and dropout at ss_cold, 125 C was 338.8 mV with
yl_core extracted and 350.36 mV at mean + 3 sigma over CI's 30 samples, so dropout_mc was missed.
A limiter of 340 one-finger units with its reference from VREF met dropout_mc (342.6 mV, seed
2718, schematic) but spread 9.2 % into a short, and its 340 extracted devices made every bench
2.7 to 4 times slower. That second cost is gone with the merged extraction (section "Merged
extraction").

The limiter as built rests its ratio on poly. The driver XM21 sinks its current through the
limiter XM22 and then R2 to VSS. XM22 is 270 units of one device (W 2 um, L 0.5 um), and R2 is
18 units of one res_high_po resistor (W 0.69 um, L 20.4 um, about 10 kOhm each) in parallel.
The reference is one unit of the same device, XM24, over 15 of the same resistor units in
series (R5), and it carries 2 uA. Both sides sit at the same current density, so their
gate-source voltages cancel and the driver stops at 270 times the reference current whatever
the corner. Each resistor unit has its own heads, so the ratio of R5 to R2 is 270 in the heads
as in the bodies. At the limit the resistors carry 0.3 V, which divides a unit's threshold
offset by about 0.35 V against some 40 mV without them.

The 2 uA comes from VREF across poly, as the sink's current does. yl_sink's reference follower
drives a second NMOS, XM16 (W 5 um, L 1 um, half the follower's width), whose source runs into
300 kOhm of res_high_po, so its source sits at VREF and it draws VREF / 300 kOhm. The current
enters yl_core at the port ILIM and is turned by a long PMOS pair (XM36, XM37, W 4 um, L 8 um)
into the reference unit. The old 1.2 uA branch XM23 is gone, so the quiescent current rose by
2.8 uA, to 117.1 uA at tt in 2.5 V mode (``signoff sim signoff/yanlin.toml iq --corner tt
--schematic``). Two MIM capacitors of 30 um by 30 um (3.6 pF) hold nlim. At the start of the
1.2 V to 2.5 V change the driver's drain falls by about 1 V in 40 ns, and the limiter's gate
charge lifted nlim by 119 mV with 1.8 pF on it.

Each sizing below is a ``signoff sim --schematic`` run at the corner named with the limiter's
sizes edited in the netlist: dropout at ss_cold, 125 C, the short and the peak of the 1.2 V to
2.5 V change at ff_hot, -40 C, and the phase margin at ss_cold_3v6 in 1.2 V mode at 50 mA,
10 mOhm and -40 C. A spread is over CI's 30 samples.

===========================================================  ========  ========  ========  ========
Limiter                                                      Dropout   Short     Peak      Margin
===========================================================  ========  ========  ========  ========
reference from a W 5 um, L 1 um PMOS copy of the sink's      318.3 mV  315.4 mA  330.2 mA
diode; 300 units of W 1 um, L 1 um, 20 units in parallel,
15 in series, 1.8 pF
the same, 30 samples                                                   269 to
                                                                       375 mA
reference from the NMOS copy of the follower; 240 units of   325.4 mV  205.6 mA  244.2 mA
W 1 um, L 1 um, 24 in parallel, 10 in series, 1.8 pF
the same, 30 samples                                                   194 to    233 to
                                                                       216 mA    255 mA
240 units of W 2 um, L 0.5 um, 1.8 pF                        321.9 mV  206.6 mA  255.3 mA
the same with 4 pF                                           321.9 mV  206.6 mA  226.8 mA
280 units, 28 in parallel, 10 in series (R2 357 Ohm), 4 pF   308.0 mV  234.9 mA  260.5 mA  49.5 deg
320 units, 32 in parallel, 10 in series, 4 pF                300.3 mV  262.0 mA  292.2 mA
280 units, 20 in parallel, 14 in series (R2 505 Ohm), 4 pF   316.8 mV  233.5 mA  255.5 mA  52.1 deg
270 units, 18 in parallel, 15 in series (R2 556 Ohm), 4 pF   321.8 mV  226.1 mA  246.1 mA  53.0 deg
256 units, 16 in parallel, 16 in series (R2 625 Ohm), 4 pF   328.5 mV  215.9 mA  233.4 mA  54.1 deg
===========================================================  ========  ========  ========  ========

The PMOS copy of the sink's diode spread 5.5 % (sigma over the mean) into the short, because
the sink's 10 um2 diode and the 5 um2 copy carry 12 mV um of threshold spread each in weak
inversion. The NMOS copy of the follower puts its offset against the 0.6 V across its resistor
instead, and the spread fell to 2.2 %. As before, lowering the degeneration buys dropout at
about 3 to 6 mV a degree of phase margin. The limiter now saturates at ss_cold, 125 C only
above the drive that dropout needs, so it costs dropout through its triode drop alone (45 mV
at 0.35 mA for 300 units of W 1 um, L 1 um). The sizing taken is the one with 270 units, with
the capacitor drawn as two MIM units of 3.6 pF in all.

With yl_core drawn and extracted (merged), before the start-up input, ``signoff sim
signoff/yanlin.toml`` gave these figures at the rows' corners, with CI's seeds and with seed
4242. CI's run of 0f20e16, with the start-up input, gave 328.8 mV, 237.9 mA, 262.9 mA and
47.3 deg for the same rows, its mismatch draws moved by the devices added.

=====================================================  ==================  ==================
Row                                                    CI's samples        Seed 4242
=====================================================  ==================  ==================
dropout at ss_cold, 125 C, nominal                     321.0 mV
dropout_mc, mean + 3 sigma                             327.7 mV            328.3 mV
short_circuit at ff_hot, -40 C, nominal                226.3 mA
short_circuit_mc, mean + 3 sigma                       241.4 mA            240.4 mA
peak_vin_up at ff_hot, -40 C, nominal                  252.0 mA
peak_vin_up_mc, mean + 3 sigma                         266.1 mA            265.4 mA
least phase margin, ss_cold_3v6 (36 points)            47.4 deg
=====================================================  ==================  ==================

The short's spread over CI's samples is 4.98 mA on a mean of 226.5 mA, a sigma of 2.2 % against
the 6 % that the window from dropout to the 300 mA ceiling allows. dropout_mc keeps 22 mV of
margin. The least phase margin fell from 50.5 to 47.4 degrees, because the limiter in triode
and the smaller R2 degenerate the driver less than the first cut's narrow limiter did.

Two other levers widen the window and were not taken.

- A larger pass with its diode scaled, so the ratio stays. It lowers the drive that dropout
  needs at the same limit, at the cost of area and of the pole at the pass gate. A pass of
  4.0 mm with a 12.5 um diode gave 284.1 mV of dropout at ss_cold, 125 C against 321.8 mV,
  232.3 mA into the short at ff_hot, -40 C against 226.1 mA, and 52.6 degrees of phase margin
  at the least point against 53.0 (``signoff sim --schematic``, the pass's netlist edited, the
  limiter as built). With the limiter as built the window already holds three sigma on both
  sides, so the pass stays at 3.2 mm until it is drawn with its rails, whose drop the 38 mV
  could then pay for.
- A foldback keyed to VIN - VOUT (0.3 V at the floor, 2.4 V at the start of the upward change,
  3.45 V into a short). It would cut the pass's dissipation into a short, now 789 mW at ff_hot,
  -40 C, but it adds a second loop that must still start into a resistive load of 50 mA at each
  level and keep 60 mA or more at 2.4 V at ss. Without it the upward change at ss_cold draws
  136 to 165 mA at its peak and takes 11.2 us at most over the three temperatures (``signoff
  sim signoff/yanlin.toml modechange --corner ss_cold --schematic``, 4 pF on nlim), so the
  foldback would buy only the dissipation, which the datasheet states instead.

Dropout sweep
-------------

Every point of the dropout bench's DC sweep needs gmin stepping (132 of 221 points at ss_cold,
125 C), and the sweep from 3.3 to 2.2 V in 5 mV steps took 65 s with yl_core extracted. It now
runs from 3.0 to 2.5 V in 10 mV steps, which starts in regulation at every corner and passes
the 2 % point by more than 0.1 V, and the 30 samples of dropout_mc fit in CI. Dropout at
ss_cold, 125 C came to 338.8 mV against 339.2 mV with the old sweep (``signoff sim`` with
yl_core extracted).

Third output level
------------------

The 1.8 V level takes its feedback tap where the string below it is 2.5/1.8 times the 2.5 V
tap's, so that the one trim code read in 2.5 V mode sets it as it sets the other two; a third
of the string would have put it 0.08 % off, because the 2.5 V tap sits at 0.2398 of the
string and not at 0.24. The detector tap is 1.5 % below it, as for the other levels. The old
126.3 kOhm segment between the 2.5 V tap and the 1.2 V detector tap is now three: 44.14 kOhm,
2.46 kOhm and 79.52 kOhm, from the kit's res_high_po at 1.41 um (278 Ohm of head and
230.3 Ohm/um of body at 27 C, fitted from two lengths). The model bench read the 1.8 V ratio as
0.33308 against 0.33307 wanted (``signoff sim signoff/yanlin.toml model --corner tt``,
2026-12-26). Two NOR gates on VIN, fed by the MODE and MID level shifters, select one of the three
tap pairs, so without VDIG the 1.2 V pair is selected.

Its rows of the model bench, the quiescent current and the one sink point that its planted fault
needs run in CI (40568c7: model within 0.0052 mV, trim step 0.1963 % at least, 115.5 uA at tt).
The rest run in ``make levels`` (section "Simulation time"), whose run of the same tree met every
row at every corner: the trimmed error within -0.59 % (tt, 125 C) and -0.71 % over ten samples,
the changes between neighbouring levels within 18.5 us down and 6.3 us up (ss_cold, 125 C), the
sink off within 0.20 uA (ff_hot_3v0, 125 C) with a trip margin of 8.3 mV at least, undershoot
within 18.8 mV, and a phase margin of 55.0 degrees at least (ss_cold_3v6, 50 mA, 10 mOhm,
-40 C), above the 47.3 degrees of 1.2 V mode at that point.

Drift trim, first build
-----------------------

The drift trim is not in the design. A first build was simulated and set aside for its
simulation cost: its drift units, their six transmission gates and three more level shifters
added 366 circuit equations to the regulator's 1,274, and a sink run at ff_hot_3v0, -40 C took
24.9 s against 18.4 s without them (the two decks run side by side), about a third more, on every
bench. Each level shifter brings about 95 circuit equations (95 between decks of one and of two
shifters at tt), so the ten of that build would hold 950 of the 1,640. With the 1.8 V level's rows CI had already taken 38.5 minutes. The figures below are of
that build, from ``signoff sim`` runs of it at the corners named (2026-12-26, yl_core extracted,
the divider from its schematic), and they fix its sizes for the next.

Each bit b of DRIFT exchanges 2^b units of 9.22 kOhm of res_high_po for p-diffusion of the same
resistance at 27 C, through one transmission gate in each path, so the gates' resistance is in
the string at every code. A unit is 1.84 % of the string, and the p-diffusion's temperature
coefficient is 1.475e-3/C against the poly's 0.621e-3/C from 27 to 125 C on the kit's cards, so a
code adds 15.7 ppm/C to the ratio. The first units, 8.78 kOhm, gave 14.29 ppm/C a code in the
model bench at tt, and the units were scaled by 15/14.29. R5 below them was shortened by the
units' poly and by the 352 Ohm that the three gates add, so code 000 leaves the 2.5 V ratio where
it was (0.23964 with the gates alone against 0.23981 before). The model bench at tt then read
15.00 ppm/C a code and a 27 C shift of at most 0.0005 % over the codes.

The p-diffusion is 2 um wide. Over the kit's corners its sheet resistance moves by +13.19 % and
-13.80 % (res high with fets ss, res low with fets ff) against +12.95 % and -14.08 % for the poly
at 1.41 um, because the narrower active edge of the ss and ff corners offsets part of the
p-diffusion's own spread. At code 7 the exchanged units are 12.9 % of the string, so the 27 C
output moves by at most 0.04 % with the code at those corners. At 1 um the p-diffusion moved
+10.8 % and -11.8 %, which would move the output by 0.28 %.

The kit's res_generic_pd subcircuit cannot be simulated in this string. Its two well diodes
(sky130_fd_pr__model__parasitic__diode_pd2nw) carry a series resistance of 900e-12 Ohm, and with
it ngspice's solution no longer sums the currents at the resistor's ends to zero, by some
microamps. In a deck of two 115 kOhm poly resistors and one p-diffusion unit between them, the
upper node read 0.575 V with the subcircuit and 1.301 V with its resistor alone, where the
currents do sum to zero. With the diodes' series resistance set to zero in a copy of the model,
outside the project, the node read 1.301 V again.
The first build therefore drew each p-diffusion unit as the kit's resistor model of that device,
``rpdiff``, and left the well junction out of the simulation. A drawn divider would have to
carry the well, tied to VIN, as a terminal that LVS sees.

With the units in the string the drift bench ran the two-temperature procedure at tt for a
reference that drifts by -50 and +50 ppm/C: the part's own slope read -59.7 and +40.2 ppm/C, the
procedure picked codes 4 and 0, and the output stayed within 0.80 % over every level, 3.0 and
3.6 V, 0 and 50 mA and -40, 27 and 125 C, against -1.25 % in 2.5 V mode for the same parts with
DRIFT = 000. At ss_cold_3v6 the model bench read 15.03 ppm/C a code and a 27 C shift of 0.031 %.

The junction's leakage was taken from the kit's diode alone, driven by voltage sources, where its
own current is exact: at 125 C and 1.3 V of reverse bias (a node at 2.3 V in 2.5 V mode, VIN at
3.6 V) one unit end of 93.8 um2 and 95.8 um leaks 116 pA at tt, ss and ff alike. The 14 ends of the
seven units inject 1.6 nA into the string above the taps, 0.03 % of its 5 uA, and lower the output
by about 0.005 % through the 70 kOhm above them. The kit's p-diffusion model carries no voltage
coefficient, so none is simulated. A unit holds at most 46 mV at 2.5 V, and the well-to-resistor
voltage differs by about 1.2 V between the 2.5 V and 1.2 V modes, so each 0.1 %/V of sensitivity to
that voltage would move the 1.2 V level against the 2.5 V level by 0.015 % at code 7.

Simulation time
---------------

CI runs every bench at every corner of its rows, each run on one core, with signoff spreading
the runs over the machine's cores. The table gives the core-seconds of each bench in the sign-off
run of commit 8ca83ae on 8 cores (17 minutes 18 s for the whole of ``.ci/run`` on a clean
clone, 931 s of it in yanlin's spec check), taken from each run
folder's first and last file, with the number of runs of each bench and of each row. Rows of the
same bench and conditions share their runs.

===========  =====  =======  ========================================================================
Bench        Runs   Core-s   Rows (runs of each)
===========  =====  =======  ========================================================================
dropout      45     402      dropout (15), dropout_mc (30)
error        35     1579     error_2v5 (15), error_1v2 (15), error_2v5_mc (20), error_1v2_mc (20),
                             untrimmed_2v5 (15), untrimmed_1v2 (15), load_regulation_2v5 (15),
                             load_regulation_1v2 (15)
flow         1      93       flow_setup_slow (1), flow_hold_slow (1), flow_setup_fast (1),
                             flow_hold_fast (1), flow_route (1)
iq           71     300      iq (2), iq_corners (10), iq_mc (60), iq_1v8 (1)
line         12     75       line_regulation (12)
loadstep     20     333      undershoot (20), load_settle (20)
logic        1      2        logic_bench (1), logic_reset (1)
modechange   45     722      mode_down (15), mode_up (15), release (15), peak_vin_down (15),
                             peak_vin_up (15), peak_vin_up_mc (30)
model        15     491      model_2v5 (5), model_1v2 (5), model_1v8 (5), model_2v5_mc (10),
                             model_1v2_mc (10), trim_step (5), trim_step_1v2 (5), trim_step_1v8 (5),
                             trim_dnl (5), trim_inl (5), trim_dnl_tt (1)
psrr         10     16       psrr (10)
short        45     195      short_circuit (15), short_circuit_mc (30), short_onset_peak (15),
                             short_dissipation (15)
sink         166    1230     sink_off (15), sink_off_mc (150), sink_margin_mc (60), sink_off_1v8_tt (1)
stability    180    553      phase_margin (180), phase_margin_worst (1)
startup      75     456      startup (20), startup_early (25), startup_early_mc (30), startup_time
                             (20)
top          5      772      top_step (5), top_reset (5), top_reset_code (5)
whole        5      19       function_tt (1), function (5)
yield        1      99       yield (1)
total        732    7337     yanlin_core's sink bench adds 5 runs and about 40 core-seconds
===========  =====  =======  ========================================================================

The mode change bench runs the 2.5 V to 1.2 V change twice. The first run stops 55 us after MODE
falls and caps the step at 20 ns, because near the release the detector tap can touch VREF for
some 30 ns while sink and pass fight, and a 0.1 us step steps over the touch. The release and
that change's peak VIN current are read from it, and the post fails when the second run, the
whole 705 us at the deck's 0.1 us step, shows the sink's last release within 5 us of the first
run's end. Capping the whole run instead took 36,083 time points against 7,304 and about 2.8
times the CPU time (signoff's deck of the bench at ss_cold_3v6, -40 C, run alone by ngspice with
and without the cap). Both the mode change and the sink benches check the bias on the
transient's own operating point, where a separate op used to solve the same point a second
time. The check takes the whole vector of the bias node: a sink run whose sink is on at the
operating point stops at its first point, and indexing that one-point vector voided the run, so
the planted 1.8 V tap fault was not caught by its figure until the index was dropped. Run at every
corner with 8 runs at a time (``signoff sim``), the mode change bench of commit 92d1bf0 took 857
core-seconds against 651 for that of 290ff95, one uncapped run after an op. The sink bench of
8ca83ae without mismatch samples took 121 against 169 for that of 290ff95, the two side by side
with four runs each at a time, and gave the same figures. In CI's run of 40568c7, with the older decks, the spec check took
12,998 core-seconds and the whole of ``.ci/run`` 29 minutes 33 s, and the benches of more than
100 core-seconds there whose decks have not changed since took 0.48 to 0.71 of their time.

Between the runs of 0f20e16 (12,309 core-seconds, 28 minutes 4 s) and 40568c7 the error bench
fell by 476 core-seconds with the fixture's gmin stepping and the balance's first guess, and the
sink bench rose by 1,111: 36 of its operating points fell to the transient fallback against 14,
with the 1.8 V level's selectors in the divider. The eight-bit frame with points every 100 ps on
both edges of SCLK left the top bench at 1,366 core-seconds in the run of 40568c7 against 1,314
with five-bit writes and points every 50 ps on both clocks.

The sign-off run of commit 18eeedf, the same design with Sparse everywhere and the load lines
in every error run, took 15,747 core-seconds and 35 minutes for the whole of ``.ci/run``, and
that of 1e8f9fb, before the start-up input, 11,349 core-seconds and 25 minutes 42 s. The
planted faults took 41 s of wall time in yanlin and 10 s in yanlin_core in the run of 8ca83ae,
where the layout fault fails LVS and runs no simulation. Each circuit fault reruns one point:
feedforward_to_vss the phase margin at ss_cold_3v6 in 1.2 V mode at 50 mA, 10 mOhm and -40 C
(phase_margin_worst), trim_segment_short the trim's step error at tt (trim_dnl_tt), and
mid_detector_above_tap the sink current at 1.8 V at tt, 27 C (sink_off_1v8_tt), where the sink
is on at the operating point and the bench reads its current. Aimed at the locked rows, the first reran all 180 points
of phase_margin.

The benches stop once their figures are read and save only the nodes their posts read. The sink
bench's run of each mode ends once the tripped sink draws 1 mA, the mode change bench changes
back after 300 us and ends 400 us later, the short bench ends 61 us after the short closes, the
start-up bench reads its final level 800 us after VIN and VDIG are up, and the whole run leaves
its step to the error control up to 10 us. The whole run raises VDIG with VIN and reads only
settled levels, and its settled errors with the 10 us limit stayed within 1.2e-4 of their values with
the old 0.2 us cap at all five corners (``signoff sim signoff/yanlin.toml whole``, both decks). The error bench sweeps its two load lines, a quarter
of its run, only at nominal tt, where they feed the datasheet's curve. KLU in place of Sparse
gave the same figures to the digits printed in 6 to 45 % less CPU time a run (loadstep 33 %,
mode change 26 %, sink and start-up 20 %, the top bench 9 %), and nothing to the error bench,
whose time goes into its 80 operating points. In a sign-off run with KLU everywhere, source
stepping failed at one operating point of the error bench's fourth mismatch sample at tt,
-40 C, where Sparse had completed it, and the 3 ms transient fallback had not finished after
20 minutes, so signoff voided the run. The decks of the command benches' fixture (error, model,
yield and the divider of the top bench) therefore keep Sparse through an ``.options sparse``
line, and the same deck then completed in 36 s. The start-up bench's early reading at
ss_cold_3v6 on the 200 us ramp, which follows an overshoot at the edge of the loop's waking,
read 1.075 % with KLU against 1.161 % with Sparse.

With every row of the 1.8 V level, CI's run of commit f579953 took 38.5 minutes for the whole of
``.ci/run`` and 17,032 core-seconds in yanlin's spec check, against 28 minutes and 12,309 for
0f20e16. The new rows cost about 2,600 of them: the mode change deck of four changes (15 runs,
514 core-seconds), 90 more stability runs (about 480), 10 load step runs (about 350), 15 sink runs
(about 150), the 1.8 V points of the error bench (nine a run, about 400, several of them at no
load needing the transient fallback at ss) and the 1.8 V level of the model bench. The longer
rows therefore run in ``make levels`` (``levels/yanlin_levels.toml``, doc/levels.txt), and CI
holds the 1.8 V rows of the model bench, the quiescent current and the one sink point that the
planted tap fault needs; signoff/pending lists the rest. The error bench's 1.8 V grid runs only
when it is asked for (``python3 benches/error.py middle``). The first build of the drift trim
would have added a third to every simulation (section "Drift trim, first build") and its own
bench of two reference drifts at five corners, about 1,500 core-seconds more.

