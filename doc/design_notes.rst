.. ----------------------------------------------------------------------
.. design_notes.rst
.. Design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------

==========================
Rectifier: design failures
==========================

Each note gives a failure seen in simulation of the schematic, its cause and
the fix now in the netlist or bench. The bias cell and conveyor figures come
from two block testbenches, ``bench/bias_lines.sp`` (bias bench) and
``bench/ccii_block.sp`` (ccii bench). Both run the whole macro, so the bias
lines carry the gates of their real consumers and the conveyor is fed from
the real bias cell. They are listed in ``bench/crossings.toml``, which CI
does not run, and each of their figures was made with
``signoff sim bench/crossings.toml BENCH --corner CORNER``. The mirror bank
notes come from a block testbench, kept outside the project, that fed the
cell from an ideal stand-in for the bias lines. The other notes come from
the benches of ``signoff/rectifier.toml``. Every figure is from the
schematic.

1. Bias cell
============

1.1 Unit drains outside their window at the fast corner
-------------------------------------------------------

The PMOS unit's drain sat 0.419 V below VDD at ff, 70 C, past the 0.4 V
window, because the triode device that sets the cascode line tracks the
spread of the bias current (0.82 to 1.28 uA over the corners). A wide
subthreshold clamp beside each triode device now conducts only at hot, fast
corners and holds the drains within 0.32 to 0.39 V.

1.2 Start-up stuck on a 1 us supply ramp
----------------------------------------

The sense node ``run`` was pulled to about VDD/2 through the sense copy's
capacitance, so the start-up never fired and its NOR gate drew 22 uA. A
150 fF cap_cmim on ``run`` holds it low during the ramp.

1.3 Start-up kick that never ended
----------------------------------

The latch that holds ``run`` low (7 uA) was stronger than the sense copy, so
the lines settled at 2.8 times their value and the cell drew 42 uA. The
latch is now 0.3 um by 40 um (about 2 uA) and the sense copy 0.8 of the
reference.

1.4 pb line too slow for its load
---------------------------------

With a 2 uA branch the pb line took 1.15 us to charge its gates at the slow
corner. A 3 uA branch takes 0.80 us.

1.5 Reference started by leakage with its start-up disabled
-----------------------------------------------------------

With the start-up device's gate tied to its off rail the reference still
started 2 to 5 ms after a ramp at tt, because the beta multiplier's loop
gain in weak inversion is its device ratio K = 4, so zero current is not a
stable state. ``xmidle`` now holds the reference's NMOS gate at VSS while the
start-up is armed, which leaves ``xmstart`` the only way out of zero current.

2. Current conveyor
===================

2.1 First-stage gain too low
----------------------------

An sg13_hv NMOS of 2 um length has an intrinsic gain of only about 48 dB, so
the plain pair with a mirror load fell short of 50 dB. The pair is now
cascoded, and the mirror load is cascoded on pc, for 87 dB at tt.

2.2 Loop gain of the wrong sign at the fast corner
--------------------------------------------------

With the output cascodes on nc and pc and wide output devices in weak
inversion, the PMOS output gate sat 40 mV under the ceiling that the mirror
cascode sets, the NMOS feed cascode kept only 11 mV, and the DC loop gain
came out at -3400. The output devices now run in strong inversion, and their
cascodes sit on two deeper lines made inside the cell.

2.3 False plateau in the loop gain
----------------------------------

A plain voltage injection at FB showed a -3 dB plateau at high frequency,
because the output node's impedance is not small against the injection
there. The loop is now measured by Tian's double injection.

2.4 Phase margin of 38 degrees with the NMOS output carrying the signal
-----------------------------------------------------------------------

The floating pair puts a pole between the two output gates, so the NMOS side
lagged. A 2 pF cap_cmim between the two gates and nulling resistors of
78 kohm bring the margin to 72 degrees or more at every corner and level.

2.5 Systematic offset from a 2 uA class-AB feed
-----------------------------------------------

With a 2 uA feed the input offset was -0.27 mV, because nb units with their
drains at 0.35 V run 1.7% low and pb units 0.35% low, and the difference
lands on the first stage's output. A 1 uA feed gives -0.14 mV.

3. Mirror bank
==============

3.1 Steering gap too narrow
---------------------------

The replica ratio was first sized for a subthreshold slope of 1/(n Vt), but a
common-gate device whose source moves sees a slope of 1/Vt. The through-current
came out at 7.3 nA with a 52 mV gap. The replicas now hold 300 steering devices
each, and the steering devices are smaller (PMOS 16 um to 8 um, NMOS 3 um to
2 um), for about 4 nA and an 87 mV gap.

3.2 CM1 and CM4 input devices in triode at 16 uA
------------------------------------------------

The cascode line was set for the unit density, so at 16 uA the bottom devices
left saturation and the gain error reached 4%. The mirrors now use 8 um by
2 um units with 16 um by 2 um cascodes and their own cascode-line diodes.

3.3 Hot-carrier current in CM1's output cascode
-----------------------------------------------

With 2.6 V across CM1's output cascode at ff, its extra drain current added
0.18% to the HP gain. An upper cascode gated by VCM now shares that voltage,
also on the standing sink at B.

3.4 CM4 ratio at the fast corner
--------------------------------

Short cascodes (1 um) let the drain voltage move CM4's ratio by 0.21% at ff.
The cascodes are now 2 um long.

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

5. Departures from the plan
===========================

The first cut departs from the architecture document (Rectifier macro:
architecture and budgets) in the ways below. None eases a limit.

- The steering gate lines are made inside the mirror bank, by replica stacks
  of 300 steering devices each, next to the devices that they bias, so that
  replica and steering device match within one drawn block. The bias cell
  leaves its VCM pin unconnected.
- The mirror bank draws 12 Io where that document (section 4.1) counted 8 Io.
  The extra branches are its own Io diode, from which every NMOS Io sink is
  mirrored so that each cancellation matches the standing current that it
  cancels inside the bank, and two cascode lines for the wide-swing mirrors.
  The macro still draws 80.4 uA at tt with a 150 mV peak input, against 120 uA
  (rectify bench, schematic).
- The standing-current residue at each output has a sigma of 45 to 60 nA under
  mismatch (block testbench, 20 samples at tt), or 0.45 to 0.6 mV at FW, where
  the offset budget (section 4.3) allowed 0.1 mV. The 1 uA units run in weak
  inversion, where their threshold mismatch weighs most. The offset row is met
  with a mean plus three sigma of 3.53 mV over its 30 samples (offset bench,
  schematic).
- The conveyor's output and copy cascodes sit on two lines made inside the
  cell, one diode drop from each rail, rather than on nc and pc, because the
  output devices run in strong inversion. Each copy shares its output device's
  line. The input pair's cascode gates follow the mirror gate, so in
  power-down they go to VDD while the tail is off.
- The conveyor alone settles in 1.0 to 1.75 us after its lines return (block
  testbench), where the wake-up budget (section 4.4) allowed 1 us. The whole
  macro still matches its settled waveform to within 1e-6 % of the input peak
  from 10 us after PD falls (wakeup bench, schematic).
- The steering and replica devices are 0.45 um long. Every VDD-to-VSS path
  through them also passes a device of 2 um or longer.
