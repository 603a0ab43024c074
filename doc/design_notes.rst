.. ----------------------------------------------------------------------
.. design_notes.rst
.. Design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------

==========================
Rectifier: design failures
==========================

Each note gives a failure seen in simulation, its cause and the fix now in
the netlist, layout or bench. The block figures come from block testbenches
that are listed in ``bench/crossings.toml``, which CI does not run:
``bench/bias_lines.sp`` (bias bench) and ``bench/ccii_block.sp`` (ccii
bench) run the whole macro, so the bias lines carry the gates of their real
consumers and the conveyor is fed from the real bias cell, and
``bench/residue.sp`` (residue bench) and ``bench/bank_gain.sp`` (bank bench)
run the mirror bank with the bias cell and its real loads. Every figure of
sections 1 and 2, and of the conveyor items of section 5, was made with
``signoff sim bench/crossings.toml BENCH --corner CORNER --schematic``, with
the ``--at`` option where one is named. The ``--schematic`` option simulates
the mirror bank from its netlist, where ``signoff/rectifier.toml`` otherwise
takes its extraction. Each figure of section 3 says whether the mirror bank
was extracted. The other notes come from the benches of
``signoff/rectifier.toml``.

1. Bias cell
============

The bias bench ramps the supply in 1 us with PD high, releases PD at 10 us
and holds IN at VCM. The unit figures are read at 30 us on the conveyor's
class-AB feeds, an nb unit under nc and a pb unit under pc, whose drains sit
where every unit's drain does. Each line is timed from PD falling until it
stays within 1 mV of its final value. The table gives the bias bench's
figures at the three locked corners, from the schematic.

===============================================  ========  ========  ========
Figure                                           slow      tt        fast
===============================================  ========  ========  ========
nb unit current, ``i_nb_ua`` (uA)                0.822     0.997     1.278
pb unit current, ``i_pb_ua`` (uA)                0.823     0.998     1.280
nb unit drain, ``nb_drain_v`` (V)                0.317     0.349     0.372
pb unit drain below VDD, ``pb_drain_v`` (V)      0.319     0.361     0.389
nb line charge, ``nb_charge_us`` (us)            0.85      0.80      0.75
pb line charge, ``pb_charge_us`` (us)            0.90      0.85      0.79
nc line charge, ``nc_charge_us`` (us)            1.68      1.37      0.69
pc line charge, ``pc_charge_us`` (us)            2.57      1.93      1.50
===============================================  ========  ========  ========

1.1 Unit drains outside their window at the fast corner
-------------------------------------------------------

The PMOS unit's drain once sat more than 0.4 V below VDD at the fast corner,
past its window, because the triode device that sets the cascode line tracks
the spread of the bias current. A wide subthreshold clamp beside each triode
device now conducts only at hot, fast corners. Over the three corners the
unit current spans 0.82 to 1.28 uA and the unit drains stay within 0.317 to
0.389 V (bias bench, schematic).

1.2 Start-up stuck on a 1 us supply ramp
----------------------------------------

The sense node ``run`` was pulled towards mid-rail through the sense copy's
capacitance, so the start-up never fired and its NOR gate drew a static
current. A 150 fF cap_cmim on ``run`` holds it low during the ramp. After a
1 us ramp the full-wave mean error is now -0.15%, -0.16% and -0.18% at the
slow, typical and fast corners (startup bench with ``--at tramp=1e-6``,
schematic). Section 6 gives it at the corner crossings.

1.3 Start-up kick that never ended
----------------------------------

The latch that holds ``run`` low was stronger than the sense copy, so the
lines settled at several times their value and the cell drew several times
its current. The latch is now 0.3 um by 40 um and the sense copy 0.8 of the
reference. The nb and pb units now carry 0.997 and 0.998 uA at tt (bias
bench, schematic).

1.4 pb line too slow for its load
---------------------------------

With a 2 uA branch the pb line charged its gates too slowly at the slow
corner. With a 3 uA branch it is within 1 mV of its final value 0.90 us
after PD falls at the slow corner (bias bench, schematic). The pc line is now
the slowest of the four, at 1.50 to 2.57 us over the three corners (bias
bench, schematic).

1.5 Reference started by leakage with its start-up disabled
-----------------------------------------------------------

With the start-up device's gate tied to its off rail the reference still
started from leakage alone after a ramp at tt, because the beta multiplier's
loop gain in weak inversion is its device ratio K = 4, so zero current is not
a stable state. ``xmidle`` now holds the reference's NMOS gate at VSS while
the start-up is armed, which leaves ``xmstart`` the only way out of zero
current.

1.6 PD input drawing current at a weak high level
-------------------------------------------------

The first PD inverter was sized as plain logic (4 um and 2 um wide at L of
1 um). At the fast corner with PD at 0.8 VDD its PMOS still had 0.72 V of
gate drive and the sleeping macro drew 2.29 uA, eleven times the power-down
limit. A stage with a series diode on its input PMOS and a keeper for
hysteresis drew 7.45 nA there, but with it the DC, AC and offset benches
found their operating point only through ngspice's transient fallback, and
so did a stage with a 0.5/20 input PMOS (deadzone, loop and offset decks at
tt, bias cell from its schematic). The input stage is now current-starved,
a 0.5/4 PMOS against a 1/2 NMOS, followed by a buffer, and every one of
those benches converges directly. The power-down current with PD at
0.8 VDD reads 71 nA at fast (pd_current_weak row of the sign-off run,
bias cell from its schematic).

2. Current conveyor
===================

The ccii bench closes the conveyor's loop through a 0 V injection source at
FB. With IN at VCM it first reads, at 10 mHz, the first stage's gain from FB
to GP and the loop gain by voltage injection alone, which is exact at that
frequency because FB is a gate. The transient then ramps the supply in
1 us with PD high and IN 100 mV above VCM, releases PD at 10 us and returns
IN to VCM at 20 us. The wake-up time runs from PD falling until X - IN stays
within 1 mV (1% of the step) of its final value, and the input offset is
X - IN at the end of the run. The table gives the ccii bench's figures at
the three locked corners, from the schematic.

===============================================  ========  ========  ========
Figure                                           slow      tt        fast
===============================================  ========  ========  ========
pair gm/gds, ``pair_gain_db`` (dB)               47.1      47.9      48.3
first stage, ``a1_db`` (dB)                      88.5      88.8      94.5
DC loop gain, ``loop_gain_db`` (dB)              81.1      81.5      87.1
DC loop phase, ``loop_phase_deg`` (deg)          -0.009    -0.008    -0.012
input offset, ``offset_mv`` (mV)                 -0.0036   -0.0060   -0.0137
wake-up, ``settle_us`` (us)                      2.54      2.09      1.66
===============================================  ========  ========  ========

2.1 First-stage gain too low
----------------------------

An sg13_hv NMOS of 2 um length has an intrinsic gain of only 47.1 to 48.3 dB
at the pair's bias (ccii bench, schematic), so the plain pair with a mirror
load could not give the first-stage gain needed. The pair is now cascoded,
and the mirror load is cascoded on pc, for 88.8 dB at tt (ccii bench,
schematic).

2.2 Loop gain of the wrong sign at the fast corner
--------------------------------------------------

With the output cascodes on nc and pc and wide output devices in weak
inversion, the PMOS output gate sat just under the ceiling that the mirror
cascode sets, the NMOS feed cascode was left with almost no headroom, and
the DC loop gain came out negative. The output devices now run in strong
inversion, and their cascodes sit on two deeper lines made inside the cell.
At the fast corner the DC loop gain is 87.1 dB with a phase of -0.012
degrees, so it is positive (ccii bench, schematic).

2.3 False plateau in the loop gain
----------------------------------

A plain voltage injection at FB showed a false plateau at high frequency,
because the output node's impedance is not small against the injection
there. The loop is now measured by Tian's double injection.

2.4 Low phase margin with the NMOS output carrying the signal
-------------------------------------------------------------

The floating pair puts a pole between the two output gates, so the NMOS side
lagged. A 2 pF cap_cmim between the two gates and nulling resistors of
78 kohm bring the lowest margin over the three input levels to 71.6 degrees
or more at the locked corners (loop bench, schematic). Section 6 gives it at
the corner crossings.

2.5 Systematic offset from a 2 uA class-AB feed
-----------------------------------------------

With a 2 uA feed the input offset was larger, because nb and pb units with
their drains near 0.35 V run low by different amounts, and the difference
lands on the first stage's output. With the 1 uA feed the offset is
-0.006 mV at tt and within -0.014 to -0.004 mV over the three corners (ccii
bench, schematic).

2.6 Offset spread of the input pair
-----------------------------------

Once the mirror bank's residue was reduced (section 3.5), the offset row
still read 3.03 mV as mean plus three sigma over its 30 samples at tt
(offset bench, schematic), where about 2.5 mV was wanted for margin. FW
holds the magnitude of the conveyor's offset, and the pair of 60 um by 2 um
had an offset sigma near 0.9 mV by hand from the kit's NMOS threshold
mismatch of 7 mV um. The pair is now 120 um by 2 um, and the offset row
reads 2.44 mV at tt, with 2.46 and 2.43 mV at slow and fast (``signoff run
signoff/rectifier.toml``, extracted mirror bank). The wider pair moved the
loop's lowest margin at tt from 79.9 to 72.9 degrees (loop bench).

3. Mirror bank
==============

3.1 Steering gap too narrow
---------------------------

The replica ratio was first sized for a subthreshold slope of 1/(n Vt), but a
common-gate device whose source moves sees a slope of 1/Vt, so both steering
devices carried too much current at zero input. The replicas now hold 300
steering devices each, and the steering devices are smaller (PMOS 16 um to
8 um, NMOS 3 um to 2 um). The through-current is 4.25 nA at tt and 2.82 to
6.42 nA over the three corners (steer bench, extracted mirror bank).

3.2 CM1 and CM4 input devices in triode at 16 uA
------------------------------------------------

The cascode line was first set for the unit density, so at 16 uA the bottom
devices left saturation and the gain error reached several percent. The
mirrors now have 16 um by 2 um cascodes and their own cascode-line diodes.

3.3 Hot-carrier current in CM1's output cascode
-----------------------------------------------

With 2.6 V across CM1's output cascode at ff, its extra drain current raised
the HP gain. An upper cascode gated by VCM now shares that voltage, also on
the standing sink at B.

3.4 CM4 ratio at the fast corner
--------------------------------

Short cascodes (1 um) let the drain voltage move CM4's ratio at ff. The
cascodes are now 2 um long.

3.5 Standing-current residue from weak-inversion units
------------------------------------------------------

The 1 uA Io units (NMOS 4/4, PMOS 8/4 on the bias cell's pb line) and the
mirror units (8/2, four to a mirror side) ran in weak or moderate inversion,
where threshold mismatch weighs most, and every mirror ratio error
multiplies Io as well. The table gives the residue sigma over 30 samples at
tt with the mismatch of one device group alone, from the residue bench's
sample decks rerun by ``scripts/residue_split.py`` with the kit's mismatch
switched off outside the group (schematic). The column before is the first
cut, the column after the present netlist.

==================  ==============  ==============  ==============  ==============
Group               HP before (nA)  HP after (nA)   FW before (nA)  FW after (nA)
==================  ==============  ==============  ==============  ==============
N Io units          25.5            6.7             36.8            9.4
P Io units          8.7             5.6             8.7             5.6
CM1                 26.7            11.0            26.7            11.0
CM3                 13.7            7.9             13.0            7.6
CM2                 0.0             0.0             13.7            7.9
steering            0.6             0.7             1.1             1.3
all devices         47.9            17.4            60.7            20.0
==================  ==============  ==============  ==============  ==============

HN follows HP with CM2 and CM4 in place of CM1 and CM3 (38.1 nA before,
15.0 nA after, all devices). The cascodes add less than 0.5 nA.

Every Io source and sink is now mirrored from two local diodes in strong
inversion, an NMOS of 4/16 and a PMOS of 4/8. The reference pb unit only sets Io, so its own mismatch cancels out of every
residue. The N mirror units are 4/8 and the P mirror units 8/4. With the
mirror bank extracted, wake-up sequence included, the residue sigma is
17.4, 14.8 and 19.3 nA at HP, HN and FW (``signoff sim bench/crossings.toml
residue --corner tt --samples 30``), against 15.1, 17.0 and 17.5 nA before
the wake-up sequence was added. The split by group above was not run again.
The FW mean error at 20 mV over 30 samples at tt now lies within -5.88% to
+5.49% as mean plus and minus three sigma, against a first-cut spread of
-8.1% to +8.1% over the samples themselves (sigma 4.2%), so the stretch row
fw_mean_mismatch is still missed (``signoff sim signoff/rectifier.toml
rectify --corner tt --at amp=0.02 --samples 30``, extracted mirror bank,
TRIM at 0000). Its figure
is the residue against a 12.7 mV mean, and the mirror groups that remain
weigh about equally, so a further halving needs every unit at four times its
area.

3.6 Positive lobe gain at the slow corner
-----------------------------------------

With the longer N mirror units, CM1's bottom devices sat at 0.237 V of
drain voltage at 16 uA at the slow corner, in triode, and the input and
output sides differed by 2 mV there. The FW current gain on the positive
side read -0.44% (bank bench, slow, schematic). The cascode-line diode
``xncasd`` is now 1 um by 12 um instead of 8 um, which raises the line, and
the gain error is -0.13% at slow and within 0.03% at tt and fast (bank
bench, extracted mirror bank). The residue at the fast corner, where the
input cascode has the least headroom at rest, moved from 15.0 to 15.2 nA
(bank bench, schematic).

3.7 Replicas drawn finger by finger
-----------------------------------

The replicas were first written as 600 fingers each, of 1 um (NMOS) and 4 um
(PMOS). The extraction keeps every finger as a device, 1371 in the bank
(``signoff sim signoff/rectifier.toml rectify``, its extracted netlist), and
one run of the rectify bench at tt took 145 s against 35 s now (extracted
mirror bank). The replicas now have 60 fingers of 10 um and 80 fingers of
30 um, for 295 extracted devices. The wider fingers no longer match the
steering devices' own, so the through-current at tt rose from 3.40 nA (the
deadzone bench's device probes, schematic) to 4.25 nA, and it is 6.42 nA at
the fast corner (steer bench, extracted mirror bank), within the 10 nA of
the project row.

3.8 PMOS replica too tall for its well ties
-------------------------------------------

With 40 um fingers the PMOS replica failed the kit's LU.a rule in three
places, because its middle was more than 20 um from the nearest NWell tie
above and below it (``signoff run signoff/mirror_bank.toml --only drc``).
Fingers of 30 um pass.

3.9 Wire loads of the drawn bank
--------------------------------

The extraction carries 2694 fF of wiring capacitance over the bank
(``signoff run signoff/mirror_bank.toml``), far more than the 10 to 20 fF a
net that the schematic first estimated. The steering nodes a and b carry 181
and 191 fF, the mirror gates cm3in and cm4in 190 and 185 fF, the outputs 85
to 115 fF and the PMOS replica node sp 353 fF, summed from the extracted
netlist of ``signoff run signoff/rectifier.toml``. Every row of the macro
that is built, the stretch row fw_mean_mismatch aside, is met with these
loads in that run.

3.10 FW excursion while the bank's cascode lines came up
--------------------------------------------------------

After PD fell, FW first sagged about 19 mV below VCM and then, 2.6 us after
the release at tt, jumped about 121 mV above abs(IN - VCM) for 0.31 us
(release bench, tt, extracted mirror bank, before the mend). The conveyor
woke first and overshot by 210 mV at 0.59 us, and its Z copy pushed about
3.8 pC through the PMOS steering device into node A. CM1 could not take that
charge, because its cascode line ncas was made at the end of the chain pb,
xpref, nio, xnpio, pio, xpncas and reached half its value only at 2.13 us.
Node A rose to 3.13 V meanwhile, and once ncas turned CM1 on, CM3 released
the charge into FW as a 12 uA pulse. The sag before it came from the FW
cancellation sinks, which were on at 1.8 us while pcas kept CM2 and CM3 off
until 3.65 us. The excursion did not depend on the input and read 99 to
108 mV at slow and 130 to 138 mV at fast (glitch bench of
``bench/datasheet.toml``). The drawn bank also coupled 32 fF from en to pc,
which kicked pc to 3.53 V at tt and 3.84 V at fast.

The mend holds the outputs while the macro wakes and releases them in two
steps made from the circuit's state:

- HP, HN and FW are held at VCM through transmission gates until hold
  falls, so every current that the waking bank puts out lands in the holds.
- rel1 rises once nio, pio, ncas and pcas are each sensed at half their
  current or more and a delay has run (timed by the Io chain since the
  mend of section 3.14). It
  arms the second step. X is not compared with IN, because a settled X
  trails a 150 mV input by up to 9 mV and a few-mV window closes whenever a
  20 mV input crosses VCM before the conveyor has started. ncas and pcas now
  take their current from pb and nb directly.
- hold falls once B, cm3in and cm4in each carry at least half their
  standing current, sensed by two mirror units on each gate against a
  quarter of an Io unit. The sense nodes are held at not-settled until rel1,
  so a mirror gate pulled by the settling conveyor before the lines are up
  cannot open the holds.
- A, B, cm3in and cm4in are clamped to their off rails in power-down only,
  as before (section 3.13 gives why they are not held until rel1).
- The spine of the drawn bank is ordered by function: the logic nets at its
  outer edge, VSS between them and every line. Every enable runs only as a
  gate track of a switch or logic band. The extracted bank now couples
  0.2 fF or less from en, enb, rel1, rel1b, hold or holdn to any bias line,
  mirror gate or steering node, against 32 fF from en to pc before (the
  extracted netlist of the run named below).

The wakeup bench prints the two steps' times and the conveyor's settling
time, read as the last time that X is more than 2 mV from the X of the
macro that never powers down. The table gives them from the sign-off run
before the mend of section 3.14 (``signoff run signoff/rectifier.toml`` in
``.ci/run`` on a clean clone, extracted mirror bank, the other cells from
their schematics, every release at the input's rising zero crossing).

==========================  =============  =============  =============
Figure, 20 / 150 mV peak    slow           tt             fast
==========================  =============  =============  =============
Conveyor settled (us)       1.12 / 2.08    1.01 / 0.92    0.83 / 0.76
Step 1, rel1 (us)           2.77 / 2.76    2.34 / 2.33    2.23 / 2.22
Margin (us)                 1.65 / 0.68    1.34 / 1.41    1.40 / 1.46
Step 2, outputs (us)        4.02 / 4.23    3.50 / 3.52    3.22 / 3.08
Wake-up time (us)           4.10 / 4.28    3.58 / 3.57    3.29 / 3.12
wake_over (mV)              0.34 / 0.30    0.35 / 0.27    0.36 / 0.24
wake_under (mV)             -0.32 / -0.09  -1.09 / -0.04  -1.32 / -0.06
==========================  =============  =============  =============

FW now stays below its settled waveform until the holds open and never
falls more than 1.4 mV below VCM. The wake-up takes 3.1 to 4.3 us, against
2.3 to 5.0 us before.

The restart case (PD raised again 1 us after a release and released again
2 us later) meets the single-release limits at slow and fast: wake_over
0.15 to 0.36 mV, wake_under -0.06 to -0.20 mV and a wake-up time of 3.04 to
4.30 us (``signoff sim signoff/rectifier.toml restart --corner slow,fast
--at amp=0.02,0.15``, extracted mirror bank). Its margin, which no row
holds, is 1.24 to 1.53 us except at slow and 150 mV, where X returns within
2 mV of the reference macro's X only 3.14 us after the second release,
0.36 us after the first step. FW is not disturbed there, because the
outputs stay held until B, cm3in and cm4in are sensed at their levels, but
the delay of the first step does not cover the conveyor after a wake cut
short at that corner. The mend of section 3.14 covers it, and the restart
rows, restart_margin among them, are now judged at every corner.

3.11 Step-2 sense nodes slowed by their own inverse
---------------------------------------------------

The first drawn sequence opened the holds only 6.9 to 9.1 us after the
release (tt, slow and fast at 150 mV, extracted mirror bank, on a
development copy of the wakeup bench), so the wake-up time reached 9.2 us at
slow against 10 us. The sense node of cm4in carried 144 fF, 26 fF of it to
its own inverted output in the next spine column, which slowed it further
by the Miller effect, and one mirror unit against an eighth of Io left it
only Io/8 to swing with. The logic nets are now ordered so that no sense
node has its inverse beside it, the sense and logic bands sit at the
boundary of the NMOS and PMOS regions, the step-2 devices are placed first
in their bands, and each sense copy is two mirror units against a quarter
of Io. With the other changes of sections 3.10 and 3.13 the holds now open
3.1 to 4.2 us after the release (table of section 3.10).

3.12 An early first step that FW does not show
----------------------------------------------

The planted fault early_release makes rel1 from the power-down enable alone,
so the second step is armed as PD falls, before the bank's lines are up and
before the conveyor has settled. It was meant to be caught by wake_over,
but FW does not move: wake_over reads 0.24 to 0.41 mV at tt and fast, 20 and
150 mV (``signoff sim signoff/rectifier.toml wakeup --corner tt,fast --at
amp=0.02,0.15`` on a copy with every rel1 input of the bank driven by the
power-down enables, with the bias cell's earlier PD input). While the lines
are down the mirrors pass no current and the second step's references are
off, so the holds stay closed until the mirrors have reached their standing
levels. The same fault read a first step 0.74 us before the conveyor had
settled (fast, 150 mV, on a copy of the first mend of section 3.13 with the
patch applied), and it is caught by the wake_margin row, which holds that
margin to 0.5 us or more (faults check of the sign-off run).

3.13 Clamps released by the first step left the operating point unsolved
------------------------------------------------------------------------

The first mend kept A, B, cm3in and cm4in clamped until rel1, as the plan
has it. Every bench that starts from a DC supply then lost its operating
point: gmin and source stepping failed, ngspice fell back to a transient
operating point, and in one of the 30 offset samples at tt that failed too
(``.ci/run`` on a clean clone). The same held with each part of the
sequence alone driving the clamps (the line sensing, the delay, or the
steering gates held at VCM in their place), and disappeared from the
deadzone deck only when the clamps followed the power-down enables
(deadzone deck of that run at tt, with the bank's schematic, one variant at
a time). The failures left in the loop and offset decks came from the PD
input stage (section 1.6). The clamps now follow
the power-down enables as before the mend, and rel1 arms the second step
instead. The conveyor's Z current then reaches A and B while the lines come
up, which disturbs X a little longer (conveyor settled at up to 2.1 us at
slow and 150 mV, against 1.1 us with the clamps), but the outputs stay held
until B, cm3in and cm4in are sensed at their levels, and every wake-up row
is met with a shorter wake-up (table of section 3.10).

3.14 First release step ahead of the conveyor at the positive peak
------------------------------------------------------------------

Released at the positive peak of a 150 mV input, the conveyor settled
3.13 us after the release at slow, while rel1 rose at 2.78 us, so the
margin was -0.37 us against 0.5 us (wakeup_phase bench at slow, phase 90,
extracted mirror bank, before the mend). The restart case at slow and
150 mV read -0.35 us. Node by node, the positive half needs Z to come down
from the rail to one Vsg above sp, and sp, the gate of the PMOS steering
replica, is held at VCM in power-down and must fall about 1 V to 0.46 V on
the Io unit xrepps, which reaches it only once the Io chain is up. That
took from 21.5 to 23.9 us in a release at 20 us, and X stayed 2 to 3 mV
from the reference macro's X while Z followed. At the negative peak the
NMOS replica's gate sn rises 0.8 V on a replica a quarter the size, which
is why that half settled in time.

The delay that stood for the conveyor's settling did not cover this. It
charged an NMOS gate on tm from a quarter pb unit, and below its threshold
that gate has almost no capacitance, so tm rose to 1.45 V within 0.5 us of
the release and the delay ended about 1 us after it, before the line
sensing. Doubling the gate area moved rel1 by 0.01 us. A gate on VDD fed
from pb still ended with the line sensing, because pb's first undershoot
charged tm to 0.8 V at once. The delay now runs from a quarter Io unit on
pio, so it starts with the Io chain that slews sp and scales with the same
current, and the timing gate is an NMOS whose gate is on VDD and whose
channel is tm, which keeps it in inversion over the whole ramp (64 um2).
rel1 now rises 3.8 to 5.0 us after the release.

The table gives the wake-up figures after the mend at each corner, from
the sign-off run (``signoff run signoff/rectifier.toml`` in ``.ci/run`` on
a clean clone, extracted mirror bank, the other cells from their
schematics, TRIM at 0000).
Phase 0 is the rising zero crossing, 90 the positive peak and 270 the
negative peak; the restart releases 3 us after a zero crossing.

===================================  ===========  ===========  ===========
Figure                               slow         tt           fast
===================================  ===========  ===========  ===========
Conveyor settled, phase 90 (us)      3.40         1.99         1.02
Step 1, rel1 (us)                    5.00         4.42         3.78
Margin, 20 / 150 mV, phase 0 (us)    3.80 / 2.34  3.42 / 3.50  2.94 / 3.01
Margin, 150 mV, phase 90 / 270 (us)  1.59 / 2.91  2.43 / 2.74  2.76 / 2.49
Margin, restart, 20 / 150 mV (us)    3.77 / 1.62  3.49 / 2.51  3.00 / 2.84
Wake-up time, worst (us)             6.39         5.67         4.84
wake_over, worst (mV)                0.30         0.32         0.35
wake_under, worst (mV)               -0.11        -0.97        -1.23
===================================  ===========  ===========  ===========

The wake-up now takes 4.0 to 6.4 us, against 3.1 to 4.3 us, because the
holds open 0.1 to 1.2 us after rel1. That is inside the 10 us of the
wake_time row and the plan's wake-up budget.

4. Testbenches
==============

4.1 Wake-up operating point found only by the transient fallback
-----------------------------------------------------------------

At tt the wake-up bench's operating point, taken with the released macro in
power-down, failed gmin and source stepping and was found only by ngspice's
transient fallback. A sleeping macro has nodes held only by devices that are
off, such as Z between its two off copies and two off steering devices. The
bench now ramps the supply from 0 V in 1 us, so the run starts from a known
all-zero state, the released macro falls asleep as the supply rises, and the
reference macro starts through its own start-up before the comparison.

4.2 Means biased by the measure's window ends
---------------------------------------------

A known-answer case (an ideal rectifier with a gain of 1.02) read each
half-period mean 0.2% high with ngspice's ``meas avg``, a bias the size of
one 20 ns time step over a 10 us window. That is 40% of the lobe-match limit.
Every mean is now taken on a uniform grid after ``linearize``, and the same
case reads its 2% gain error as 1.999%.

4.3 Loop gain divided by zero
-----------------------------

Tian's formula divides by the current into the loop's input, which is zero at
DC when that input is a gate, so the loop bench stopped with a division
error. The formula is now multiplied out so that no term divides by that
current, and a two-pole known-answer case reads 55.58 degrees against the
55.60 of its closed form.

4.4 First point of a DC sweep off the line
------------------------------------------

The bank bench first swept the Z current from -16 to +16 uA. At tt its
negative side read a gain error of -0.47%, because the sweep's first point,
solved from the operating point alone, put the FW current at 15.943 uA
where a sweep from -17 uA gives 16.003 uA at the same -16 uA (bank bench,
schematic). The sweep now runs from -17 to +17 uA, and the negative side
reads +0.03%.

4.5 Guards that always or never tripped
---------------------------------------

ngspice's control language did not read ``if length(ihp) ne 3 or
length(ihn) ne 3`` as two comparisons joined by ``or``, so the steer
measurement refused every input and its known-answer cases printed no
figure. Each comparison now stands in its own parentheses, also in the bank
measurement's guard on the sweep range. Negative values typed after
``compose ... values`` are read as one expression, so the steer cases give
them in parentheses.

4.6 Two layout builds racing in the kit's temporary file
--------------------------------------------------------

With the fault cancel_sink_model added, signoff rebuilt the layout for two
faults at once, and one build failed: the kit's PCell library writes its
preprocessed via code to a file of a fixed name in the temporary folder and
deletes it after loading, so the other build found it gone. The fault was
reported as a failed build, not a catch. The Makefile now gives every
layout build its own temporary folder under build/tmp.

4.7 Two new testbench measures that read wrong at first
-------------------------------------------------------

The first PD level bench (``bench/pd_levels.sp``) also printed the supply
current at the first point of its falling sweep, with PD at VDD, and read
-28 uA. That point is the first of a DC sweep, which can be off the line
(section 4.4). The figure was dropped, since the pd_current row holds the
power-down current from a transient. Two known-answer cases of the
wake-up time first put the end of their error ramp exactly on the 2 mV
band at a grid point, so the measure read 9.98 us or 9.99 us by rounding.
The ramp now crosses the band between grid points, at 29.984 us.

4.8 PD levels timed from the supply current
-------------------------------------------

The pd_levels bench took its levels at 10% and 90% of the awake supply
current, so it timed the first PD inverter's own crowbar current, not the
macro's state. It now reads en, enb and the reference current, and prints
nothing unless each crosses exactly once on each sweep. Its first version
printed no figure: ngspice has no ``sum()``, ``v-sweep`` inside a ``let`` is
read as a subtraction, and a vector made by ``let`` belongs to the plot that
was current, so it vanished after ``setplot``. Crossings are now counted as
the mean of a step vector times its length, the sweep is read as
``v(pd)``, and each value is computed inside its own plot. Six known-answer
cases (``pd_levels_*``) cover the measure.

4.9 Wake-up figures lost to the uniform grid
--------------------------------------------

The first wake-up measure with a variable release time printed nothing,
because the release time was read before the data were put on a uniform
grid, and ``linearize`` keeps only the vectors that it is given. It is now
read after. A case of an ideal rectifier then read wake_over 0.314 mV where
0 was expected, because ngspice's default tolerances let the ideal
abs(IN - VCM) dip 0.3 mV below zero for one step after a crossing. The
excursion cases run with tighter tolerances. ``sequence.inc`` placed after
``wakeup.inc`` found none of its vectors, because the latter left the
linearized plot current. ``wakeup.inc`` now returns to the transient at its
end, and the case ``sequence_after_wakeup`` holds that.

4.10 PD levels from DC sweeps that did not finish
-------------------------------------------------

With the gain trim and the mended wake-up in, the pd_levels bench's DC
sweeps of PD failed at tt as well as at fast: near the switching point gmin
and source stepping failed and ngspice's transient operating point stopped
with the time step too small, after 4.5 minutes (``signoff sim
bench/datasheet.toml pd_levels --corner tt``). The bench now reads both
levels from one transient in which PD ramps up and down at 1 mV/us, which
needs no operating point at each level. Its first version stopped at en's
edge with the time step too small at node VCM, and neither itl4, rshunt, a
trapezoidal method nor 10 pF on VCM moved it. The stop stayed with the
mirror bank's schematic and an ideal resistor bank, and went away without
the mirror bank. The bench runs with trtol=1, and each corner now takes
about 75 s.

4.11 Operating point lost in two mismatch samples
-------------------------------------------------

The first tap tree drove each level through a buffer of two inverters. With
it, 2 of the 30 mismatch samples of the rectify bench at tt and 20 mV found
no operating point: gmin stepping, source stepping and the transient
fallback all failed, with NaN at the tree's nodes and at FW (``signoff sim
signoff/rectifier.toml rectify --corner tt --at amp=0.02 --samples 30``,
samples 7 and 27). A 1 Tohm shunt on the 14 tree nodes did not help, while
ideal gate drives, gates tied to the rails or one inverter per bit each let
both samples converge, and so did a 10 Tohm shunt on every node. The cause
was not isolated further. Each bit now drives one gate of every switch of
its level directly and the other through one inverter, as the plan has it,
and all 30 samples converge without any shunt (same command). The trim
search starts every sample from a supply ramp with PD high, as the wakeup
bench does, so it does not depend on that operating point.

4.12 Start-up run stopped halfway up the 1 ms ramp
--------------------------------------------------

To shorten the sign-off, the start-up bench's largest time step went from
50 ns to 100 ns, which read the FW mean error at tt 0.006 points from the
50 ns run. In the next sign-off run the 1 ms ramp at slow stopped at
0.48 ms with the time step too small at VCM, so the startup row had no
value and the startup_gate fault could catch nothing (``.ci/run`` on a
clean clone). The bench now runs with trtol=1, which holds the truncation
error tighter. The six runs then read -0.16% to -0.23% (``signoff sim
signoff/rectifier.toml startup --corner tt,slow,fast``). The failed run's
deck at slow, rerun by ngspice alone, took 130 s with trtol=1 at 100 ns and
185 s at 50 ns steps, which read -0.228% and -0.222%.

4.13 Benches shortened for the sign-off's cost
----------------------------------------------

The sign-off had grown to 37 minutes and about 137 core-minutes, and the
trim adds 60 transients. No row, corner or sample was dropped. The rectify
bench now measures over the second and third periods and ends at 61 us,
where means over 20 to 40 us and 60 to 100 us agreed within 0.00001 points
at tt and 150 mV. The offset bench ends at 5 us and averages over 3 to
5 us, which read the same as 18 to 20 us to 0.000001 mV on a mismatch
sample, because the macro starts from its operating point at zero input.
The trim search runs one period from 10 us after a release at 2 us (section
8.2). A trim bench run is one DC sweep (section 8.2). README section 1
gives the time of the sign-off run.

With the four leaves extracted the first sign-off took 43.7 minutes and
189.6 core-minutes, with two to three other simulations running beside it
for its first half, so the benches were shortened again (section 9.6).
The rectify bench measures over the second period alone and ends at 41 us,
with the positive and negative lobes of that period. The wake-up benches
compare the released macro with the reference over one period, 10 to 30 us
after the release, instead of two, and release PD at 10 us instead of
20 us, with the input's phase moved by 180 degrees so that it stands where
it stood at 20 us (the restart's second release comes at 13 us). They end
at 41 us (44 us for the restart). The known-answer cases that test a
transient too short for the window were shortened with them. That sign-off
took 33.6 minutes and 169.6 core-minutes, and its longest part was the
early_release fault, whose six wake-up runs follow one another. The
wake-up benches now solve with KLU beside the 1e12 ohm shunt. Against
that sign-off, the margins and wake-up times read within 0.01 us and the
excursions within 0.05 mV, and a wake-up run took about 90 s instead of
120 s. The sign-off then took 24.7 minutes and 138.5 core-minutes on 8
cores (README section 1).

4.14 Demo plot drawn empty
--------------------------

After the rectify bench was cut to end at 41 us, ``make demo`` still drew
its axes from 60 to 100 us, so the plot showed no trace, and nothing
failed. The committed plot came from a longer run before that. The plot now
takes the last whole period of the data after the first one, the bench's
own window, and stops with an error where the run ends before a second
whole period or a trace has no finite sample in that window. The demo
writes its plot to ``build/demo``, and the committed plot is copied from it
only by its own make target, so a demo run leaves the checkout unchanged.

5. Departures from the plan
===========================

The first cut departs from the architecture document (Rectifier macro:
architecture and budgets) in the ways below. None eases a limit.

- The steering gate lines are made inside the mirror bank, by replica stacks
  of 300 steering devices each, next to the devices that they bias, so that
  replica and steering device match within one drawn block. The bias cell
  leaves its VCM pin unconnected.
- The mirror bank draws 13 Io where that document (section 4.1) counted
  8 Io. The extra branches are its own two Io diodes, from which every Io
  source and sink is mirrored so that each cancellation matches the standing
  current that it cancels inside the bank, their reference, and two cascode
  lines for the wide-swing mirrors. The macro draws 84.2 uA at tt with a
  150 mV peak input, against 120 uA (``signoff run
  signoff/rectifier.toml``, extracted mirror bank).
- The standing-current residue at FW has a sigma of 19.3 nA under mismatch
  (residue bench, 30 samples at tt, extracted mirror bank), or 0.19 mV at
  FW, where the offset budget (section 4.3) allowed 0.1 mV. The offset row
  is met with a mean plus three sigma of 2.09 mV over its 30 samples at tt,
  and the project row offset_extremes with 2.09 mV at slow and 2.10 mV at
  fast (``signoff run signoff/rectifier.toml``, extracted mirror bank).
- The conveyor's output and copy cascodes sit on two lines made inside the
  cell, one diode drop from each rail, rather than on nc and pc, because the
  output devices run in strong inversion. Each copy shares its output device's
  line. The input pair's cascode gates follow the mirror gate, so in
  power-down they go to VDD while the tail is off.
- The conveyor settles within 1 mV of a 100 mV input step 1.66 to 2.54 us
  after PD falls over the fast, typical and slow corners (ccii bench,
  schematic), where the wake-up budget (section 4.4) allowed 1 us after its
  lines return. The bench feeds it from the real bias cell, whose pc line
  alone takes 1.50 to 2.57 us to come within 1 mV (bias bench, schematic), so
  the two overlap and no figure is given for the conveyor alone. The whole
  macro still matches its settled waveform to within 1e-6 % of the input peak
  from 10 us after PD falls at tt (wakeup bench, schematic).
- The steering and replica devices are 0.45 um long. Every VDD-to-VSS path
  through them also passes a device of 2 um or longer.
- The wake-up departs from the plan's section 7 in four ways. A and B keep
  only their power-down clamps, and the first step arms the second instead
  of releasing them (section 3.13). The conveyor's settling is covered by
  the line sensing and a delay made from the reference current, whose
  margin the wake_margin row holds, not by a comparison of X with IN
  (section 3.10). The second step senses cm4in beside B and cm3in, so that
  HN is released with its own mirror up. The planted early-release fault is
  caught by wake_margin, because FW does not show it (section 3.12).
- The wake-up devices grew the drawn bank from 33,969 to 52,286 um2 and its
  wiring from 2,694 to 4,178 fF (sign-off run), and the sense references and
  the cascode lines fed from pb and nb raise the active current from 81.4
  to 84.2 uA at tt and 150 mV. The compacted bank (section 9.4) is
  34,450 um2 with 3,262 fF of wiring.
- The top cell stacks the bias cell above the conveyor, where the plan's
  floorplan (section 9) draws it between the conveyor and the resistor
  bank, so that X runs 19 um and crosses no enable (section 9.5).

6. Corner crossings
===================

The locked corners pair the slow process with the low supply and cold, and
the fast process with the high supply and hot. The corners below, in
``bench/crossings.toml``, take the other pairings that the specified ranges
allow (3.0 to 3.6 V, 0 to 70 C) and the skewed processes. The passives
column gives the kit's resistor, capacitor and HBT corner, which are set
together.

===========  =======  ======  ===========  ========
Corner       Process  Supply  Temperature  Passives
===========  =======  ======  ===========  ========
slow_high    ss       3.6 V   0 C          wcs
fast_low     ff       3.0 V   70 C         bcs
sf_cold      sf       3.3 V   0 C          typical
sf_hot       sf       3.3 V   70 C         typical
fs_cold      fs       3.3 V   0 C          typical
fs_hot       fs       3.3 V   70 C         typical
ss_res_low   ss       3.0 V   0 C          bcs
ff_res_high  ff       3.6 V   70 C         wcs
===========  =======  ======  ===========  ========

``make crossings`` runs the shortest bench of each block once at every
crossing, and the power-down bench at the four hot ones. Each run is
``signoff sim bench/crossings.toml BENCH --corner CORNER --samples 0`` with
the ``--at`` option given in its column, so every figure is from nominal
devices, with the mirror bank extracted from its layout and the other three
cells from their schematics. The bank gain column is the mirror bank's own
block bench (``bench/bank_gain.sp``). With ``--at``, every row of a bench is
judged at that level, so the two rectify columns also hold rows written for
100 mV or 150 mV. The table gives, for each run, the figures that rows of
``signoff/rectifier.toml`` judge, each with its row's verdict, and every
figure of the bank gain bench, which no row judges. The script keeps each
run's log in ``build/crossings/`` and writes the table to
``build/crossings/table.rst``, from which the table below is copied. The
table is from the run with the wake-up sequence and the gain trim in, TRIM
at 0000 (``make crossings``, mirror bank extracted); the runs took 15
minutes on a machine shared with other runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start-up, 1 us ramp (``startup`` ``--at tramp=1e-6``)
     - Loop (``loop``)
     - Dead zone (``deadzone``)
     - Bank gain (``bank``)
     - Rectify, 20 mV (``rectify`` ``--at amp=0.02``)
     - Rectify, 150 mV (``rectify`` ``--at amp=0.15``)
     - Power-down (``powerdown``)
   * - slow_high
     - fw_err_pct -0.1972, met
     - | pm_deg 72.54, met
       | pm_peak_deg 72.54, met
     - span_mv 0, met
     - | fw_gain_neg_pct 0.04763
       | fw_gain_pos_pct -0.005943
       | fw_gain_err_pct 0.04763
       | fw_residue_na 7.681
     - | fw_err_pct -0.2307, met
       | hp_err_pct -0.2948, met
       | hn_err_pct -0.1116, met
       | lobe_pct -0.5259, missed (stretch)
       | idd_ua 43.69, met
       | hp_wrong_pct 0.2179, met
       | hn_wrong_pct 0.2748, met
     - | fw_err_pct -0.183, met
       | hp_err_pct -0.2302, met
       | hn_err_pct 0.01307, met
       | lobe_pct -0.3466, met (stretch)
       | idd_ua 73.76, met
       | hp_wrong_pct 0.1221, met
       | hn_wrong_pct 0.1528, met
     -
   * - fast_low
     - fw_err_pct -0.1808, met
     - | pm_deg 71.81, met
       | pm_peak_deg 71.81, met
     - span_mv 0, met
     - | fw_gain_neg_pct 0.009143
       | fw_gain_pos_pct -0.01044
       | fw_gain_err_pct -0.01044
       | fw_residue_na 12.04
     - | fw_err_pct -0.2292, met
       | hp_err_pct -0.3547, met
       | hn_err_pct -0.1953, met
       | lobe_pct -0.4449, met (stretch)
       | idd_ua 63.93, met
       | hp_wrong_pct 0.2034, met
       | hn_wrong_pct 0.2509, met
     - | fw_err_pct -0.1686, met
       | hp_err_pct -0.3241, met
       | hn_err_pct -0.08334, met
       | lobe_pct -0.3556, met (stretch)
       | idd_ua 99.86, met
       | hp_wrong_pct 0.1164, met
       | hn_wrong_pct 0.1479, met
     - idd_na 4.657, met
   * - sf_cold
     - fw_err_pct -0.161, met
     - | pm_deg 70.89, met
       | pm_peak_deg 70.89, met
     - span_mv 0, met
     - | fw_gain_neg_pct 0.03424
       | fw_gain_pos_pct -0.01554
       | fw_gain_err_pct 0.03424
       | fw_residue_na 8.662
     - | fw_err_pct -0.2064, met
       | hp_err_pct -0.3389, met
       | hn_err_pct -0.1332, met
       | lobe_pct -0.4483, met (stretch)
       | idd_ua 49.45, met
       | hp_wrong_pct 0.1765, met
       | hn_wrong_pct 0.2389, met
     - | fw_err_pct -0.1475, met
       | hp_err_pct -0.2802, met
       | hn_err_pct -0.02521, met
       | lobe_pct -0.346, met (stretch)
       | idd_ua 82.41, met
       | hp_wrong_pct 0.1079, met
       | hn_wrong_pct 0.1404, met
     -
   * - sf_hot
     - fw_err_pct -0.2315, met
     - | pm_deg 74.41, met
       | pm_peak_deg 74.41, met
     - span_mv 0, met
     - | fw_gain_neg_pct 0.02016
       | fw_gain_pos_pct -0.007539
       | fw_gain_err_pct 0.02016
       | fw_residue_na 10.26
     - | fw_err_pct -0.2884, met
       | hp_err_pct -0.3465, met
       | hn_err_pct -0.1694, met
       | lobe_pct -0.4561, met (stretch)
       | idd_ua 56.71, met
       | hp_wrong_pct 0.2133, met
       | hn_wrong_pct 0.2773, met
     - | fw_err_pct -0.2184, met
       | hp_err_pct -0.2816, met
       | hn_err_pct -0.05555, met
       | lobe_pct -0.3494, met (stretch)
       | idd_ua 89.14, met
       | hp_wrong_pct 0.1273, met
       | hn_wrong_pct 0.1615, met
     - idd_na 4.809, met
   * - fs_cold
     - fw_err_pct -0.1629, met
     - | pm_deg 71.1, met
       | pm_peak_deg 71.1, met
     - span_mv 0, met
     - | fw_gain_neg_pct 0.03107
       | fw_gain_pos_pct -0.005434
       | fw_gain_err_pct 0.03107
       | fw_residue_na 8.608
     - | fw_err_pct -0.2124, met
       | hp_err_pct -0.3349, met
       | hn_err_pct -0.1289, met
       | lobe_pct -0.444, met (stretch)
       | idd_ua 48.34, met
       | hp_wrong_pct 0.1804, met
       | hn_wrong_pct 0.2416, met
     - | fw_err_pct -0.1488, met
       | hp_err_pct -0.2773, met
       | hn_err_pct -0.01894, met
       | lobe_pct -0.3404, met (stretch)
       | idd_ua 81.32, met
       | hp_wrong_pct 0.1097, met
       | hn_wrong_pct 0.1421, met
     -
   * - fs_hot
     - fw_err_pct -0.234, met
     - | pm_deg 74.6, met
       | pm_peak_deg 74.6, met
     - span_mv 0, met
     - | fw_gain_neg_pct 0.01893
       | fw_gain_pos_pct 0.0006968
       | fw_gain_err_pct 0.01893
       | fw_residue_na 10.17
     - | fw_err_pct -0.2938, met
       | hp_err_pct -0.3481, met
       | hn_err_pct -0.1733, met
       | lobe_pct -0.4627, met (stretch)
       | idd_ua 55.41, met
       | hp_wrong_pct 0.2185, met
       | hn_wrong_pct 0.2833, met
     - | fw_err_pct -0.2199, met
       | hp_err_pct -0.2807, met
       | hn_err_pct -0.05335, met
       | lobe_pct -0.3473, met (stretch)
       | idd_ua 87.85, met
       | hp_wrong_pct 0.1298, met
       | hn_wrong_pct 0.1639, met
     - idd_na 4.563, met
   * - ss_res_low
     - fw_err_pct -0.1148, met
     - | pm_deg 70.32, met
       | pm_peak_deg 70.32, met
     - span_mv 0, met
     - | fw_gain_neg_pct 0.009238
       | fw_gain_pos_pct -0.04053
       | fw_gain_err_pct -0.04053
       | fw_residue_na 7.859
     - | fw_err_pct -0.1738, met
       | hp_err_pct -0.392, met
       | hn_err_pct -0.1804, met
       | lobe_pct -0.396, met (stretch)
       | idd_ua 57.86, met
       | hp_wrong_pct 0.1463, met
       | hn_wrong_pct 0.2048, met
     - | fw_err_pct -0.1072, met
       | hp_err_pct -0.3458, met
       | hn_err_pct -0.07694, met
       | lobe_pct -0.3571, met (stretch)
       | idd_ua 94.35, met
       | hp_wrong_pct 0.09318, met
       | hn_wrong_pct 0.1255, met
     -
   * - ff_res_high
     - fw_err_pct -0.2538, met
     - | pm_deg 75.46, met
       | pm_peak_deg 75.46, met
     - span_mv 0, met
     - | fw_gain_neg_pct 0.04829
       | fw_gain_pos_pct 0.05446
       | fw_gain_err_pct 0.05446
       | fw_residue_na 11.52
     - | fw_err_pct -0.2551, met
       | hp_err_pct -0.2653, met
       | hn_err_pct -0.1301, met
       | lobe_pct -0.6405, missed (stretch)
       | idd_ua 48.28, met
       | hp_wrong_pct 0.3024, met
       | hn_wrong_pct 0.3538, met
     - | fw_err_pct -0.2381, met
       | hp_err_pct -0.22, met
       | hn_err_pct -0.007108, met
       | lobe_pct -0.3621, met (stretch)
       | idd_ua 77.88, met
       | hp_wrong_pct 0.1551, met
       | hn_wrong_pct 0.1822, met
     - idd_na 6.209, met

Every block works at every crossing, and every row is met at its own
level. The stretch row lobe_match, written for 150 mV, misses with a 20 mV
input at ff_res_high (-0.641%) and slow_high (-0.526%) against its 0.5%
limit. At 150 mV, the level of the row, it reads -0.362% and -0.347% at
those corners. The lowest loop margin is 70.3 degrees at ss_res_low, the FW
mean error stays within -0.29% to -0.11%, and the power-down current at the
hot crossings is 6.21 nA or less.

The crossings above were run before the bias cell, the conveyor and the
resistor bank were drawn and the mirror bank compacted (section 9), and
were not run again on the drawn macro.

7. Real-number model
====================

The model's parameters come from the model bench of
``signoff/rectifier.toml`` (``model/characterise.py``), which runs the whole
macro with the mirror bank extracted and then the model in Icarus Verilog.
The figures below come from ``signoff sim signoff/rectifier.toml model
--corner tt --at amp=0.02`` unless another run is named.

7.1 Output let through for one step at the release
--------------------------------------------------

The first model timed its power-up delay from an event on the falling PD
edge. That event and the model's step loop ran at the same instant, and
when the loop ran first it saw PD low with the old release time, so FW left
VCM for one 1 ns step at the release (0.77 uV in the model's record). The
step loop now restarts the delay itself at every step in which PD is high,
so no edge event is left to race. The tests of ``tests/run_model.py`` hold
the outputs at exactly VCM until the delay has passed.

7.2 Power-up delay read 0.8 us short
------------------------------------

The first characterisation released PD at 10 us, where the 50 kHz input
turns negative, and read a power-up delay of 2.83 us. The wakeup bench
releases PD at 20 us on a rising input and read 3.61 us (``signoff sim
signoff/rectifier.toml wakeup --corner tt --at amp=0.02``, extracted mirror
bank), because the time
at which FW enters its 2% band depends on the input's phase at the
release. The characterisation now releases PD at 20 us, like the wakeup
bench, and reads 3.60 us at 20 mV.

7.3 Model and transistors fed different common modes
----------------------------------------------------

The model bench gave the model an ideal VCM, while the transistors' VCM pin
sat behind 10 ohm and moved with the output currents, so about 95% of the
0.21% and 0.15% agreement was that difference. The model bench now feeds
the model's VCM through 10 ohm from (x + HP + HN + FW) / 10 kohm, and the
agreement reads -0.07% and -0.03% at 20 and 150 mV (``make model-params``,
tt).

7.4 Model bench operating point
-------------------------------

The model bench's transient took its operating point with PD high and
reached it only through ngspice's transient fallback. Its transients now
start as the wakeup bench does, from a supply ramped in 1 us with PD high.
The DC sweeps and AC runs still reach their operating point only through
the transient fallback at slow and fast, and in the positive-lobe AC run at
tt, since the bias cell's new PD stage. This is open. A macro left asleep
would fail the fit, so no wrong state passes silently.

7.5 Crossing span fitted at 1 V
-------------------------------

The first fit of the span of the Z node's crossing moved the wrong bound of
its bisection and read 1000 mV, so T_LEAD was fitted at 373 ns.
The bisection is mended, and the known-answer cases
``crossing_span_narrow`` and ``crossing_span_wide`` of
``tests/run_model.py`` catch it.

7.6 Standing-current error that measured the rounding
-----------------------------------------------------

The straight lines fitted over 3 to 10 mV of each side took up the rounding
near zero input, V_ROUND^2 / (2 x), about 1.5 uV of the 1.55 uV read as
e_FW. The fit now takes the rounding off first, and e_FW reads 0.78 uV at
tt.

8. Gain trim
============

The FW load is a string of 15 segments of rppd 7 um by 0.81 um (40.05 ohm
each with its contact heads) from the mirror bank's FW output, tap 15, down
to tap 0, and a main part of four units of 7 um by 64.99 um (2419.8 ohm
each) to VCM. Tap 8 reads -0.0009% against Rin at tt, -0.052% at slow and
+0.045% at fast (the resistor bank alone in ngspice with the kit's
resistor models). The FW pin senses one tap through four levels of
transmission gates (NMOS 1/0.45, PMOS 2/0.45), and each TRIM bit drives one
gate of its level directly and the other through one inverter on VDD.

The table gives the trim rows at each corner from ``signoff sim
signoff/rectifier.toml trim --corner CORNER`` (extracted mirror bank, the
other cells from their schematics).

============================================  ======  ======  ======
Figure                                        slow    tt      fast
============================================  ======  ======  ======
Fall of the gain at 1000, trim_down_pct (%)   3.155   3.203   3.247
Rise of the gain at 0111, trim_up_pct (%)     2.760   2.803   2.841
Step farthest from 0.4%, trim_step            0.986   1.001   1.015
============================================  ======  ======  ======

The planted fault tree_swap, with levels 0 and 3 driven by TRIM3 and TRIM0,
reads trim_step 10.0 at tt (a step of ten taps), and the range figures
turn negative.

8.1 Headroom, output resistance and power-down
----------------------------------------------

At slow, 150 mV peak and code 0111, the top of the string and the FW peak
reach VCM + 154 mV. The CM3 and CM2 FW cascodes keep a Vsd of 1.015 V or
more against a saturation voltage of 0.156 V, and the NMOS Io sinks' cascodes
keep 1.07 V of margin (a copy of the rectify bench with device probes, every
cell from its schematic). The bottom units of CM3 and CM2 at FW sit at a Vsd
of 0.205 V against a saturation voltage of 0.254 V at that corner. Their
level is set by pcas, not by the string, so the trim leaves it unchanged.
It is open, and the fw_mean rows are met at slow with it.

The tree adds 16.7 to 16.9 kohm to the FW pin's output resistance at slow
and 11.9 kohm at tt, for codes 0000, 0111 and 1000. With 1 pF the tree alone
makes a pole at 9.4 MHz at slow, and the FW output's -3 dB point is 5.1 to
5.3 MHz at slow and 6.3 to 6.5 MHz at tt (an AC copy of the macro with the
extracted mirror bank). The supply current in power-down at fast is 6.21 nA
at 0000 and 6.30 nA at 1111 (the powerdown bench and a copy with the TRIM
pins tied to VDD).

8.2 Trim bench and search
-------------------------

An operating point of its own for each code took about 7 s at tt, because
each needed dynamic gmin stepping, so a corner took 3 min 46 s. The trim
bench now sweeps a code index in one DC sweep with the TRIM pins decoded by
behavioural sources, in 17 s at tt with the same gains to about 1e-5. A
DC point ends within reltol of its solution, which at the default 1e-4 put
the ideal cases up to 1.8 mV off, about three steps, so the bench runs at
reltol 1e-6 and vntol 1e-9.

The trim search starts each sample from a supply ramp with PD high and
releases PD at 2 us. One period from 10 us read the same FW mean as the
rectify bench over 60 to 100 us within 0.00004 points on four samples at
0000, and two runs of one sample gave identical records. Over 30 samples
at tt the FW mean error at 150 mV spans -1.54% to 1.24% untrimmed and
-0.34% to 0.33% trimmed, as mean -+ 3 sigma (``signoff sim
signoff/rectifier.toml trim_search --corner tt --samples 30``, extracted
mirror bank). The trimmed sigma of 0.112% is the rounding to the step,
0.4% over the square root of 12, or 0.115%. Codes -2 to +3 were picked, 0000
in 12 samples.

9. Layout of the macro
======================

Every leaf is drawn by its own script under ``layout/`` with the kit's
PCells, through the small drawing module ``layout/draw.py``, and each
checks latch-up reach with ``layout/rules.py`` before it writes its GDS.
Each leaf has a substrate tie ring around it and labels every port as a
Metal3 column of the cell's full height, at its right edge (the inputs IN,
PD and TRIM3 to TRIM0 at its left edge), and wires only on Metal1 to Metal3,
with Metal4 to TopMetal1 only in the MIM capacitors' own stacks. The top
cell, ``layout/rectifier.py``, places the leaves and writes its wiring as
straight Metal4 pieces from each leaf's port column to the mirror bank's
spine column of the same net, so the spine serves the macro as its bus.
The table gives each drawn cell from ``signoff run signoff/NAME.toml``.

==============  ================  ==========  ===========  ======================================
Cell            Size (um)         Area (um2)  Wiring (fF)  Own row, worst corner
==============  ================  ==========  ===========  ======================================
bias            130.2 x 122.0     15,880      900          bias_settle_us 1.91 (tt), max 3
ccii            142.6 x 202.5     28,868      1,782        ccii_pm_alone 76.3 deg (fast), min 55
mirror_bank     120.2 x 286.5     34,450      3,262        fw_gain -0.13% (slow), within 1%
resistor_bank   110.5 x 180.5     19,942      1,885        load_ratio 0.167% (fast), max 0.2%
rectifier       272.8 x 523.0     142,672     (macro)      fw_mean_macro -0.24% (slow), within 3%
==============  ================  ==========  ===========  ======================================

9.1 Bias cell
-------------

The reference pair is drawn as xmref2a, xmref1 and xmref2b in one row
between dummies, so the one unit sits at the centroid of the four, and
the PMOS mirror row holds xmref3, xmref4 and the three copies of refp
between dummies. The reference resistor is four straight rppd segments of
1 um by 42.795 um, 44.257 kohm with their heads against 44.260 kohm for the
single 172 um device, and nb's unit current reads 0.99663 uA at tt against
0.99661 uA before (bias bench, schematic). The start-up and PD logic sit in
the bottom and top rows, away from the reference, and the 10 by 10 um run
capacitor in the top left corner.

The first drawn cell missed its own row. nc left its 1 mV band again 3 to
4 us after PD fell, when the mirror bank's wake-up logic kicked it by
about 1.4 mV for 0.1 to 0.2 ns, so bias_settle_us read 3.67 us at tt and no
figure at slow. The kick was there in the schematic too, where nc left the
band about 3.7 us after the release at tt. An NMOS gate of 4 um by 12 um on
nc (xmncdec, about 220 fF) holds the kick to 0.57 to 0.62 mV, and the row
reads 1.91, 1.81 and 1.57 us at tt, slow and fast (``signoff run
signoff/bias.toml``). A first try of 4 um by 8 um left 0.67 to 0.73 mV.

9.2 Conveyor
------------

The input pair is split into four parallel parts of 30/2 um a side and
drawn ABBA BAAB with a dummy at each end, inside a ptap guard ring of its
own. The pair cascodes, the mirror load and its cascodes sit side by side,
and each Z copy sits beside the output device that it copies. The output
bands lie against the port columns, so X and Z stay short, and X has
0.09 fF to en and to enb. The three 2 pF capacitors and the two nulling
resistors, now six straight 50 um units each (77.50 kohm against 77.15 kohm
for one 300 um device), lie above the PMOS region. The own row reads
78.97, 81.26 and 76.34 degrees at tt, slow and fast on the extraction,
against 79.71, 82.12 and 76.93 on the schematic (``signoff run
signoff/ccii.toml`` and ``signoff sim signoff/ccii.toml alone
--schematic``). The single injection of that bench reads about 1.3 degrees
above the double injection of the loop bench at tt.

Two failures were met. The ring's corners and the pair ring's side strips
left Metal1 gaps under 0.18 um, mended with Metal1 corner squares and side
strips that overlap the taps' Metal1. The first bench read a negative loop
gain at 1 Hz, because the 10 ohm VCM source carried Rin's current back to
IN and closed a second, positive loop, so the bench feeds VCM ideally.

9.3 Resistor bank
-----------------

The sixteen units lie in two rows of ABCD DCBA (Rin, HP, HN and the FW main
part), each row between dummies, so every resistor has its centroid at the
middle of the array. Each resistor starts at its port on the upper row, runs
down through both rows and returns to VCM. The dummies are shorted to the
substrate ring, and LVS drops them. The 15 fine segments stand beside the
upper row, each tap on its own Metal3 column up to the tree, whose NMOS and
PMOS rows lie above the array, 3 um clear of the resistor links. X sits
between VSS and VCM at a 1.2 um pitch, which brought it from 58.7 fF to
23.5 fF.

The own row load_ratio runs 30 mismatch samples at each corner, and every
sample holds: the worst is 0.167% at fast against 0.2%, and the nominal
values are 0.0009%, 0.052% and 0.045% at tt, slow and fast (``signoff run
signoff/resistor_bank.toml``). A row with samples alone ran at tt only,
which signoff reported, so the row names its three corners. The ring's side
strips first broke Cnt.b at the corners, and stopping them 0.3 um short
opened a pSD notch, closed by a pSD box over each side. The extraction
carries capacitance only, so the resistance of the links (8 to 55 um of
0.8 um Metal2, estimated at up to 0.015% of ratio) is judged by no check.

9.4 Mirror bank compacted
-------------------------

The bank shrank from 52,080 um2 (142.6 by 365.2 um) to 34,450 um2 (120.2 by
286.5 um) and its wiring from 4,179 fF to 3,262 fF, with the same rows of
devices and every group's centroid kept. Three changes made the room.

- Only the ports have spine columns, with en and enb outermost and VSS
  between them and every other port. Every other net that leaves its band
  rises on Metal3 over the bands at one of its own terminals, and a riser
  of the wake-up logic keeps 3 um from a line's.
- The Metal2 tracks of a band share rows where they do not meet in x.
- The 16 um cascodes and the double mirror copies are drawn in two 8 um
  fingers (ng=2 in the schematic), and narrow bands of the same kind share
  a band: the Io cascodes with the upper cascodes and the NMOS steering
  device, the PMOS replica with the PMOS steering device and the line feeds,
  and the P Io units with their cascodes.

Review finding L3 is mended as follows. Every N Io unit is drawn as two
halves of 2 um, the 2Io at FW as four, point-symmetric about the middle of
three rows, so each output has its centroid on the reference's. Each
steering device sits between dummies of its own kind. A substrate tie ring
of ptap surrounds the bank, tied to the VSS column at its foot and top. Z
lies between the VDD and VCM columns, with 54.5 fF to VCM, 50.0 fF to VDD
and 2.2 fF to HP, where it had 22.4 fF of 75.5 fF to HP. Its full-height
column brings Z to 140 fF, within the 0.3 pF of the plan's section 3.2.

A per-group centroid check (``make centroids``, part of ``make check``)
places the bank as the script draws it and requires every group of the
N and P mirror rows, their cascode rows and the N Io rows to have its
centroid within 1 um of its family's. The halves of 2 um and the FW units
of 4 um sit on one baseline, so the N Io groups lie up to 0.6 um apart in
y. The planted fault slot_swap trades the first CM1 input unit and the
first CM4 output unit; it passes DRC, LVS and the bank's row, and the check
reads both groups 6.9 um off.

Two failures were met. The first compact bank drew the N Io units other
than FW's as 2 um halves beside FW's 4 um units, and FW's mean error at
20 mV fell to -8.34% at tt (rectify bench, extracted bank), because a 2 um
finger carries a different current density from a 4 um one, so the FW sink
no longer copied the reference. With every N Io unit in 2 um fingers it
reads -0.26%. The risers first took the place nearest the middle of their
terminals, which set logic risers beside line risers over the middle bands:
the extraction gave 6.0 fF from pio to rel1b, 5.0 fF from nio to spio and
4.1 fF from cm4in to tm. With 3 um between the two kinds the largest is
0.99 fF, and what remains are the sense devices' own gate-to-drain
neighbours.

9.5 Top cell and views
----------------------

The left column holds the bias cell, the conveyor and the resistor bank,
top down, and the mirror bank stands right of it with its spine 4 um away.
The plan's floorplan puts the bias cell between the conveyor and the
resistor bank. Here the bias cell is on top, so X runs only 19 um from the
conveyor to Rin in the channel and no enable crosses it. Each right-edge
port of a leaf runs on Metal4 to the bank's spine column of its net, which
the top cell extends upward where a wire lands, and the outputs run on
across the bank to the right edge. The bank's VDD and VSS columns strap
the rails. The top cell removes the leaves' labels in its own copy, so only
its pins name nets (the bank's label FW is the top of the FW string).
The area right of the column and above the bank, about 120 by 230 um,
holds no device.

The rectifier configuration simulates the four extracted leaves with
estimated loads on the nets between them (``netlist/rectifier.spice``). The
table compares those loads with the top cell's own wiring, the whole
macro's extraction less the four leaves' (``signoff extract`` on each
configuration). Every estimate covers the drawn wiring except enb's, which
is 6.6 fF over its estimate on a rail-to-rail enable.

==========  ===========  =============
Net         Estimate     Top wiring
==========  ===========  =============
X           20 fF        4.8 fF
Z           15 fF        2.5 fF
HP, HN      30 fF        15.8, 15.3 fF
fwtop       30 fF        2.7 fF
VCM         40 fF        24.0 fF
nb, pb      40 fF        25.7, 39.7 fF
nc, pc      40 fF        40.0, 26.2 fF
en, enb     30 fF        22.2, 36.6 fF
==========  ===========  =============

The LEF is written by the same script: CLASS BLOCK, each pin on its metal,
Metal1 to Metal4 obstructed over the whole macro, and Metal5 and TopMetal1
over the MIM capacitors and their connections, grown by 0.5 um. The CDL is
written from the schematics by ``scripts/cdl.py`` in the kit's CDL forms,
and signoff's LVS of the top cell matches the layout against it.

9.6 Whole macro and the sign-off's cost
---------------------------------------

With the four leaves extracted, one rectify run at tt and 20 mV took 110 s
where it took 32 s with only the bank extracted, although the time points
stayed at 3059. ngspice's default solver spent 57 s in matrix factoring
instead of 4 s, because the extracted couplings fill in its matrix. With
KLU the same run takes 39 s and reads the same figures to five digits, as
did the loop bench (70.9 degrees at tt either way). KLU failed three
benches, so they keep the default solver: the wake-up pair stopped on a too
small time step in the reference macro's start-up at tt and 150 mV, and
the trim bench's and the powerdown bench's operating points fell back to a
transient one that ran for minutes. The powerdown bench with the default
solver then found no operating point at all, since every bias is cut and
many nodes see only leakage. A 1e14 ohm shunt on every node gives them a
path, adds about 0.05 nA to the supply current, and reads 6.27 nA at tt
(18 s).

The first sign-off with the four leaves extracted found two runs that
stopped on a too small time step at VCM a few microseconds into a wake:
one mismatch sample of the trim search (KLU, and the default solver
alike) and the early_release fault's wake-up run at slow and 150 mV. A
1e12 ohm shunt on every node carries both through (fw_err_pct -0.143% for
the sample, and wake_margin -2.86 us for the fault, which it catches). It
adds 1.65 pA a node at most, so the trim search, the trim bench and the
wake-up benches take it, and no bench that reads a current below a
microampere does. The trim bench needed it when the tree_swap fault's
swapped levels left its first point without a solution. The
same run showed that the startup_gate and tree_swap faults had patched the
schematics only, while the rows simulated the layouts drawn before the
patch, so startup_gate was not caught and tree_swap no longer applied to
the edited resistor bank. Both now rebuild the layout, which the bias and
resistor bank scripts draw from the patched schematic's nets.
