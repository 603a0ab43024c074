.. ----------------------------------------------------------------------
.. datasheet.rst
.. Datasheet of the full-wave rectifier macro
.. ----------------------------------------------------------------------

=====================================================
Precision full-wave rectifier macro, IHP SG13G2
=====================================================

1. Description
==============

The macro is a current-mode precision full-wave rectifier for the 50 kHz
bioimpedance channel of a wrist-worn monitor. It runs from one 3.0 to 3.6 V
supply on sg13_hv devices, takes a 20 to 150 mV peak input about a common
mode VCM, and returns the positive half-wave (HP), the negative half-wave
(HN) and the full wave (FW) about the same VCM at unity gain. The FW gain
can be trimmed from -3.2% to +2.8% in steps of 0.4% (section 6). It draws
84 uA at 150 mV and 7 nA in power-down (tt and fast, sign-off run), and its outputs
are held at VCM while it wakes.

.. code-block:: text

    IN --[Y  ccii  X]--+-- Rin 10k -- VCM
         FB <----------+
                      Z --+-- PMOS steering --> A: CM1 (N) --> CM3 (P) --+--> HP   NMOS sink Io
                          |                                             +--> FW   NMOS sink 2Io
                          +-- NMOS steering <-- B: CM2 (P) -------------+--> FW
                                                        +--> CM4 (N) ------> HN   PMOS source Io
    standing: PMOS Io into A, NMOS Io out of B;  HP, HN, FW: 10k rppd to VCM
    bias: beta multiplier, start-up, PD inverters, lines nb pb nc pc en enb

A second-generation current conveyor (CCII), a two-stage Miller op-amp in
unity feedback, holds X at IN, so the current (IN - VCM)/Rin flows through
the 10 kohm rppd resistor Rin and is copied at Z. Two common-gate steering
devices split that current by sign. A standing current Io of 1 uA flows
through both steering paths at all times, so the mirrors CM1 to CM4 never
turn off at the crossover and the dead zone stays below 2 mV. Cascoded
sources matched to the standing current cancel Io at each output, and
10 kohm rppd loads, matched to Rin, return each output current as a voltage
about VCM. The gain is therefore set by a resistor ratio and by mirror
ratios, not by any absolute value. A beta-multiplier reference with its own
start-up circuit biases the macro, and PD cuts every bias and gates every
mirror off.

2. Pins
=======

The macro has the pins below. PD and TRIM3 to TRIM0 are CMOS inputs on the
macro's own supply.

==============  =========  =================================================================
Pin             Direction  Function
==============  =========  =================================================================
VDD             supply     3.0 to 3.6 V
VSS             supply     ground
VCM             input      common mode at VDD/2 from the channel's buffer
IN              input      20 to 150 mV peak about VCM, from a 1 kohm source
PD              input      high: power-down, every bias cut and every mirror gated off
TRIM3 to TRIM0  input      FW gain trim code, two's complement, 0000 for a gain of one
HP              output     VCM + max(IN - VCM, 0), 10 kohm output resistance
HN              output     VCM + min(IN - VCM, 0), 10 kohm output resistance
FW              output     VCM + abs(IN - VCM), 10 kohm and the tap tree's output resistance
==============  =========  =================================================================

3. Electrical characteristics
=============================

Unless stated otherwise, the conditions are those of the testbenches: a
50 kHz sine about VCM = VDD/2 through a 1 kohm source, VCM fed through
10 ohm, 1 pF on each output, and PD low. The corners are tt (tt, 3.3 V,
27 C), slow (ss, 3.0 V, 0 C, worst-case passives) and fast (ff, 3.6 V,
70 C, best-case passives). A mean error is the output's mean about VCM
against its ideal value (2/pi of the peak for FW, 1/pi for HP and HN).

3.1 Specified and project rows
------------------------------

The table holds every row of the specification and the project's own rows
(marked P), with the worst value over the corners at which the row is
judged. Every figure comes from one sign-off run (``.ci/run`` on a clean
clone of commit d78e840, which runs ``signoff run`` on every configuration)
with the four leaves simulated from the extraction of their drawn layouts
and estimated wire loads between them. The rows marked with a leaf's name
come from that leaf's own configuration, and fw_mean_macro from the top
cell's. The model rows compare the model with those transistors.
Mismatch rows give mean minus and plus three sigma of 30 samples.

.. list-table::
   :header-rows: 1
   :widths: 30 22 10 22 16

   * - Row
     - Conditions
     - Corners
     - Worst value
     - Limit
   * - function_typical, FW mean error
     - 100 mV peak
     - tt
     - -0.21%
     - within 3%
   * - function, FW mean error
     - 100 mV peak
     - all
     - -0.25% (slow)
     - within 3%
   * - fw_mean, FW mean error
     - 20 and 150 mV peak
     - all
     - -0.40% (slow, 20 mV)
     - within 3%
   * - deadzone, input span with FW below half its ideal value
     - DC sweep about VCM
     - all
     - 0 mV
     - 2 mV or less
   * - offset, FW at zero input referred to the input
     - IN at VCM, 30 samples
     - tt
     - -1.08 to 2.40 mV
     - within 5 mV
   * - lobe_match, positive against negative lobe (stretch)
     - 150 mV peak
     - all
     - -0.35% (slow)
     - within 0.5%
   * - ccii_pm, conveyor loop phase margin
     - IN at VCM and VCM +- 150 mV
     - all
     - 69.8 deg (fast)
     - 55 deg or more
   * - startup, FW mean error after a supply ramp
     - 1 us and 1 ms ramps, 100 mV
     - all
     - -0.25% (slow, 1 us ramp)
     - within 3%
   * - wakeup, FW against its settled waveform from 10 us after release
     - 20 and 150 mV peak
     - all
     - 1.0e-6% (slow, 20 mV)
     - 2% of the peak or less
   * - pd_current, supply current in power-down
     - PD high, carrier running
     - fast
     - 7.0 nA
     - 200 nA or less
   * - idd_active, supply current
     - 150 mV peak
     - tt
     - 84.2 uA
     - 120 uA or less
   * - model_agreement, model's mean FW against the transistors'
     - 20 and 150 mV peak
     - tt
     - -0.08% (20 mV)
     - within 2%
   * - hp_mean, HP mean error (P)
     - 100 mV peak
     - all
     - -0.33% (fast)
     - within 3%
   * - hn_mean, HN mean error (P)
     - 100 mV peak
     - all
     - -0.11% (fast)
     - within 3%
   * - hp_wrong, HP's share of area in the negative half-periods (P)
     - 100 mV peak
     - all
     - 0.17% (slow)
     - 5% or less
   * - hn_wrong, HN's share of area in the positive half-periods (P)
     - 100 mV peak
     - all
     - 0.18% (slow)
     - 5% or less
   * - offset_extremes, as offset (P)
     - IN at VCM, 30 samples
     - slow, fast
     - -1.12 to 2.41 mV (slow), -1.03 to 2.38 mV (fast)
     - within 5 mV
   * - fw_mean_mismatch, FW mean error under mismatch (P, stretch)
     - 20 mV peak, 30 samples
     - tt
     - -5.45% to 5.43%, missed
     - within 3%
   * - steer_leak, current through both steering devices (P)
     - IN at VCM
     - all
     - 6.4 nA (fast)
     - 10 nA or less
   * - ccii_pm_peak, as ccii_pm at VCM +- 150 mV (P)
     - IN at VCM +- 150 mV
     - all
     - 69.8 deg (fast)
     - 55 deg or more
   * - wake_time, time from release to FW within 2% of the peak (P)
     - 20 and 150 mV peak
     - all
     - 5.21 us (slow, 20 mV)
     - 10 us or less
   * - wake_over, FW above its settled waveform in the 10 us after release (P)
     - 20 and 150 mV peak
     - all
     - 0.15 mV (fast, 150 mV)
     - 10 mV or less
   * - wake_under, lowest FW - VCM in the 10 us after release (P)
     - 20 and 150 mV peak
     - all
     - -0.49 mV (fast, 20 mV)
     - -10 mV or more
   * - wake_margin, conveyor settled to first release step (P)
     - 20 and 150 mV peak
     - all
     - 1.98 us (slow, 150 mV)
     - 0.5 us or more
   * - wake_time_peak, as wake_time, released at either peak (P)
     - 150 mV peak, 90 and 270 degrees
     - all
     - 5.12 us (slow, 90 degrees)
     - 10 us or less
   * - wake_over_peak, as wake_over, released at either peak (P)
     - 150 mV peak, 90 and 270 degrees
     - all
     - 0.10 mV (slow, 90 degrees)
     - 10 mV or less
   * - wake_under_peak, as wake_under, released at either peak (P)
     - 150 mV peak, 90 and 270 degrees
     - all
     - -0.12 mV (fast, 270 degrees)
     - -10 mV or more
   * - wake_margin_peak, as wake_margin, released at either peak (P)
     - 150 mV peak, 90 and 270 degrees
     - all
     - 1.90 us (slow, 90 degrees)
     - 0.5 us or more
   * - restart_over, as wake_over after a second release (P)
     - 20 and 150 mV peak
     - all
     - 0.11 mV (fast, 150 mV)
     - 10 mV or less
   * - restart_under, as wake_under after a second release (P)
     - 20 and 150 mV peak
     - all
     - -0.12 mV (fast, 150 mV)
     - -10 mV or more
   * - restart_time, as wake_time after a second release (P)
     - 20 and 150 mV peak
     - all
     - 5.21 us (slow, 20 mV)
     - 10 us or less
   * - restart_margin, as wake_margin after a second release (P)
     - 20 and 150 mV peak
     - all
     - 1.90 us (slow, 150 mV)
     - 0.5 us or more
   * - pd_current_weak, supply current in power-down, PD at 0.8 VDD (P)
     - carrier running
     - fast
     - 72.3 nA
     - 200 nA or less
   * - model_e_fw, model's standing-current error at FW (P)
     - DC sweep, 3 to 10 mV each side
     - tt
     - -0.00007 mV
     - within 0.05 mV
   * - model_hp_mean, model's HP mean less the transistors' (P)
     - 20 and 150 mV peak
     - tt
     - -0.08 points (20 mV)
     - within 0.5 points
   * - model_hn_mean, model's HN mean less the transistors' (P)
     - 20 and 150 mV peak
     - tt
     - 0.09 points (20 mV)
     - within 0.5 points
   * - model_wake, model's wake-up time less the transistors' (P)
     - 20 and 150 mV peak
     - tt
     - 0.22 us
     - 0 to 0.5 us
   * - model_fw_fast, model's FW mean error less the transistors' (P)
     - 100 mV peak, 500 kHz
     - tt
     - -0.00005 points (fitted)
     - within 0.5 points
   * - model_fw_low, model's FW mean error less the transistors' (P)
     - 1 mV peak, 50 kHz
     - tt
     - -0.22 points
     - within 0.5 points
   * - trim_range_down, fall of the FW gain at 1000 (P)
     - IN at VCM -+ 150 mV, DC
     - all
     - 3.15% (slow)
     - 3.0% or more
   * - trim_range_up, rise of the FW gain at 0111 (P)
     - IN at VCM -+ 150 mV, DC
     - all
     - 2.76% (slow)
     - 2.6% or more
   * - trim_step, the step farthest from 0.4%, in steps (P)
     - every pair of neighbouring codes
     - all
     - 1.015 (fast)
     - 0.5 to 1.5
   * - fw_trimmed, FW mean error after each sample's best code (P)
     - 150 mV peak, 30 samples
     - tt
     - -0.42% to 0.36%
     - within 0.5%
   * - fw_gain, the mirror bank's FW current gain error (mirror bank)
     - -17 to 17 uA into Z
     - all
     - -0.13% (slow)
     - within 1%
   * - bias_settle_us, bias lines within 1 mV after PD falls (bias)
     - whole macro as the lines' load
     - all
     - 1.91 us (tt)
     - 3 us or less
   * - ccii_pm_alone, the conveyor's own phase margin (ccii)
     - X loaded by Rin, loop broken at FB
     - all
     - 76.3 deg (fast)
     - 55 deg or more
   * - load_ratio, largest load-to-Rin ratio error (resistor bank)
     - DC, 30 samples a corner, every sample
     - all
     - 0.167% (fast)
     - 0.2% or less
   * - fw_mean_macro, FW mean error on the whole macro's extraction (top cell)
     - 100 mV peak
     - all
     - -0.24% (slow)
     - within 3%

The stretch row fw_mean_mismatch is missed. The specification holds the FW
mean on nominal devices, where it is met at every corner with a margin of
more than 2.5 points. Section 3.2 gives the spread behind the miss.

3.2 Mismatch spread
-------------------

The spread, noise and supply-rejection figures of sections 3.2 to 3.4 come
from runs made with the mirror bank extracted and the other cells from
their schematics, before the bias cell, the conveyor and the resistor bank
were drawn and the mirror bank compacted. They were not made again on the
drawn macro. The FW mean error at 20 mV over 30 samples is also a row of
section 3.1, which gives it on the drawn macro.

The specification asks for nominal devices except in the offset rows, but
mismatch moves the small-signal figures by far more than the corners do.
The table gives the spread over 30 samples at tt, from ``signoff sim
bench/datasheet.toml rectify --corner tt --samples 30 --at amp=0.02,0.15``
and ``signoff sim bench/datasheet.toml deadzone --corner tt --samples 30``
(extracted mirror bank, TRIM at 0000), tabulated by
``scripts/spread_table.py``. The FW mean error at 150 mV is the spread that
the gain trim takes out (section 6).

======================  =======  ========  =======  ==================  ==================
Figure                  Peak     Mean      Sigma    Mean -+ 3 sigma     Samples, range
======================  =======  ========  =======  ==================  ==================
FW mean error (%)       20 mV    -0.20     1.90     -5.88 to 5.49       -4.96 to 3.62
FW mean error (%)       150 mV   -0.15     0.46     -1.54 to 1.24       -1.14 to 0.80
HP mean error (%)       20 mV    -0.64     6.70     -20.7 to 19.5       -13.8 to 13.5
HP mean error (%)       150 mV   -0.31     1.04     -3.43 to 2.80       -2.81 to 1.56
HN mean error (%)       20 mV    0.39      7.83     -23.1 to 23.9       -17.1 to 14.1
HN mean error (%)       150 mV   0.07      1.26     -3.72 to 3.86       -2.58 to 2.71
Lobe match (%)          20 mV    -1.21     10.8     -33.5 to 31.1       -23.1 to 21.8
Lobe match (%)          150 mV   -0.43     1.43     -4.73 to 3.87       -3.16 to 2.64
Dead zone (mV)          DC       0.84      0.62     -1.02 to 2.70       0 to 2.05
======================  =======  ========  =======  ==================  ==================

The half-wave means and the lobe match follow the conveyor's input offset
to first order, because an offset os moves HP's mean by about os/2 and HN's
by the opposite amount, while FW's mean moves only by os squared over the
peak. HP's sigma of 6.7% at 20 mV, 0.43 mV of its 6.4 mV mean, is the os/2
of an input offset sigma of about 0.9 mV. A user who needs the half-waves or
the lobe match at small inputs must trim the offset. FW's own spread at
20 mV comes mostly from the standing-current residue, 19.3 nA sigma at FW
(design notes, section 3.5). The dead zone, which the specification holds
to 2 mV on nominal devices, exceeds 2 mV in 2 of the 30 samples. The span
is never below 0, so its distribution is not normal and mean minus 3 sigma
means little.

3.3 Noise
---------

The noise figures are estimates from a small-signal .noise analysis with
IN held 50 mV above and below VCM, so that one lobe conducts, because
ngspice has no periodic noise analysis. They come from ``signoff sim
bench/datasheet.toml noise --corner C`` (extracted mirror bank). The
envelope band is 1 Hz to 1 kHz of FW itself, and the carrier band, 49 to
51 kHz, is what rectification folds into that envelope band.

=============================================  ===========  ===========  ===========
Figure at FW, positive / negative lobe         tt           slow         fast
=============================================  ===========  ===========  ===========
Density at 1 kHz (nV/rtHz)                     93.8 / 86.0  94.3 / 86.0  94.9 / 87.7
Density at 50 kHz (nV/rtHz)                    36.6 / 34.8  37.1 / 35.1  36.7 / 35.0
Integral, 1 Hz to 1 kHz (uV rms)               8.10 / 7.36  8.15 / 7.36  8.19 / 7.51
Integral, 49 to 51 kHz (uV rms)                1.64 / 1.56  1.66 / 1.57  1.64 / 1.57
FW load alone at 1 kHz (nV/rtHz)               12.9 / 12.9  12.9 / 12.9  13.1 / 13.1
=============================================  ===========  ===========  ===========

The rppd resistors make noise in the analysis: the FW load's four units
give together the 4kTR density of 10 kohm, and the deck prints no figure if
they give less than half of it. At 1 kHz the conveyor's input pair is 41 to
49% of the total, as flicker noise, and the FW load and Rin are 1.9% each.
No contribution of any device was negative or undefined at any corner
(every term at 1 kHz and 50 kHz listed from the noise runs' records and
read by a scratch script outside the project, which CI does not run).

3.4 Supply rejection
--------------------

Supply rejection is the gain from a small sine on VDD to FW about VCM, from
.ac with IN held 50 mV above and below VCM and VCM fed from its own source.
The figures come from ``signoff sim bench/datasheet.toml psrr --corner C``
(extracted mirror bank). A gain of -65 dB is 65 dB of rejection.

=========================  ===============  ===============  ===============
Gain VDD to FW (dB)        tt               slow             fast
=========================  ===============  ===============  ===============
100 Hz, +50 / -50 mV       -114.4 / -93.1   -117.5 / -99.2   -119.6 / -82.6
50 kHz, +50 / -50 mV       -64.7 / -54.6    -64.3 / -53.8    -65.5 / -55.7
1 MHz, +50 / -50 mV        -27.6 / -31.6    -26.0 / -30.8    -29.5 / -32.2
=========================  ===============  ===============  ===============

The negative lobe rejects less at low frequency, down to 82.6 dB at fast.
At 1 MHz the rejection is only 26 to 32 dB, so supply ripple at and above
1 MHz must be filtered before the macro.

4. Typical curves
=================

Every curve is made by ``make curves`` from runs of ``bench/datasheet.toml``
at tt (3.3 V, 27 C) with the mirror bank extracted, and is plotted by
``scripts/plot_curves.py``. The curves were made before the bias cell, the
conveyor and the resistor bank were drawn and the mirror bank compacted,
and were not made again on the drawn macro. Section 3.1 gives the rows on
the drawn macro.

.. figure:: plots/waves.png

   FW, HP and HN about VCM over two settled periods at 20 and 150 mV peak,
   50 kHz, input dashed (``bench/curves/waves.sp``).

.. figure:: plots/transfer.png

   DC transfer of FW, HP and HN against IN - VCM from -20 to +20 mV, and the
   crossover from -3 to +3 mV (``bench/curves/transfer.sp``). FW bottoms
   out 0.09 mV above VCM at zero input, held up by the steering
   through-current, and the crossover is rounded over about +-0.3 mV.

.. figure:: plots/sweep.png

   Mean FW error against input peak at 50 kHz and against frequency at
   100 mV peak, from the model with the parameters of its tt block runs and
   VCM fed through 10 ohm, and one transistor point of each sweep, 1 mV at
   50 kHz and 500 kHz at 100 mV (sweep bench, ``model/sweep.py``). The
   model's lead is fitted at the 500 kHz point, and the 1 mV point is not
   fitted.

.. figure:: plots/release.png

   FW about VCM as PD falls at 20 us, at 150 and 20 mV peak, abs(IN - VCM)
   dashed (``bench/curves/release.sp``). FW is held near VCM until the
   holds open about 5.5 us after the edge (section 5).

.. figure:: plots/mirror_bank.png

   The drawn mirror bank, 120.2 um by 286.5 um (``make
   doc/plots/mirror_bank.png`` from ``make layout``). Section 9 shows the
   whole macro.

5. Power-down and wake-up
=========================

PD high cuts the reference, every bias line and every mirror gate, clamps
the steering nodes and holds the three outputs at VCM. PD enters through a
current-starved inverter, so a weak high level draws little across the
supply, and it should be driven by CMOS logic on the macro's supply. With
the carrier running, the supply current in power-down at the fast corner is
7.0 nA with PD at VDD (pd_current row) and 72.3 nA with PD at 0.8 VDD
(pd_current_weak row), from the sign-off run with the four leaves
extracted. The powerdown bench shunts every node with 1e14 ohm, which adds
about 0.05 nA (design notes section 9.6). With PD at 0.8 VDD it is 15.6 nA
at tt and 0.31 nA at slow (``signoff sim signoff/rectifier.toml
powerdown_weak --corner tt,slow``, the four leaves extracted).

The PD levels below come from one transient at each corner with IN at VCM,
in which the supply ramps from 0 V with PD low and the macro wakes, then PD
rises from 0 V to VDD at 1 mV/us and falls back at the same rate
(``signoff sim bench/datasheet.toml pd_levels --corner slow,tt,fast``,
extracted mirror bank, the other cells from their schematics, before those
were drawn; not run again). The macro's
state is read from en, enb and the current of the reference. The switching
level is the PD level at which the last of the three changes, on the rising
ramp for power-down and on the falling ramp for wake-up. The high level is
the lowest PD level on the falling ramp, with the macro still asleep, at
which the supply current is 200 nA or less.

=====================================  ======  ======  ======
Figure                                 slow    tt      fast
=====================================  ======  ======  ======
Reference current, awake (uA)          2.05    2.49    3.19
Switching level, PD rising (V)         1.003   1.028   1.041
Switching level, PD falling (V)        1.002   1.027   1.041
Switching level (VDD)                  0.33    0.31    0.29
High level for 200 nA (V)              1.97    2.34    2.72
High level for 200 nA (VDD)            0.66    0.71    0.76
=====================================  ======  ======  ======

The input stage has no hysteresis. On each ramp en, enb and the reference
current switched within 0.03 mV of PD of each other, and the levels up and
down differ by less than 1 mV. Below the high level the input stage
conducts across the supply, so the sleeping macro draws more than 200 nA
while PD lies between the high level and the switching level. A system
must therefore drive PD high at 2.72 V or more, the high level at fast,
which is 1.68 V above the highest switching level and 0.38 V and 0.75 V
above the high levels at tt and slow. PD must be driven low at 0.6 V or
less, which is at least 0.40 V below the lowest switching level (1.00 V at
slow). The corner crossings and mismatch were not run for these levels.

The outputs are held at VCM while the macro wakes and are released in two
steps made from the circuit's state. Once the mirror bank's gate and cascode
lines are sensed at their levels and a delay timed by the Io chain's own
current has run, the first step arms the second. Once B, cm3in and cm4in
each carry at least half their standing current, the holds open and the
outputs join their settled waveform. The table gives the times from PD
falling, read by the wakeup bench against a second macro that never powers
down, from the sign-off run (the four leaves extracted). PD falls at the input's rising zero crossing (phase 0),
at its positive peak (90) or at its negative peak (270), where the wakeup
bench runs at 20 and 150 mV and the wakeup_phase bench at 150 mV. The
wake-up time is the time from which FW stays within 2% of the input peak of
its settled waveform, and the margin is the time from the conveyor's
settling to the first step.

================================  =============  =============  =============
Figure                            slow           tt             fast
================================  =============  =============  =============
Conveyor settled, phase 0 (us)    1.80 / 2.90    1.25 / 1.73    1.18 / 1.18
Conveyor settled, 90 / 270 (us)   2.98 / 2.25    2.07 / 1.76    1.26 / 1.08
First step (us)                   4.88           4.25           3.59
Margin, phase 0 (us)              3.07 / 1.98    3.00 / 2.52    2.42 / 2.42
Margin, 90 / 270 (us)             1.90 / 2.62    2.18 / 2.49    2.33 / 2.51
Outputs released, phase 0 (us)    5.09 / 5.09    4.45 / 4.45    3.77 / 3.77
Outputs released, 90 / 270 (us)   5.09 / 5.10    4.45 / 4.46    3.77 / 3.78
Wake-up time, phase 0 (us)        5.21 / 5.20    4.55 / 4.54    3.87 / 3.85
Wake-up time, 90 / 270 (us)       5.12 / 5.10    4.51 / 4.52    3.84 / 3.85
FW above settled (mV)             0.07 / 0.04    0.06 / 0.05    0.08 / 0.15
FW above settled, 90 / 270 (mV)   0.10 / 0.09    0.05 / 0.07    0.07 / 0.08
Lowest FW - VCM (mV)              -0.08 / -0.08  -0.38 / -0.12  -0.49 / -0.12
Lowest FW - VCM, 90 / 270 (mV)    -0.08 / -0.08  -0.12 / -0.12  -0.12 / -0.12
================================  =============  =============  =============

Rows at phase 0 give 20 / 150 mV peak. Released at the positive peak at
slow, the conveyor settles last, because the PMOS steering replica's gate
must first slew about 1 V on the Io chain's current, and the delay that
runs from that same current keeps the first step 1.90 us behind it.

In the wakeup runs on the four extracted leaves, FW exceeds its settled
waveform by no more than the table gives. On the whole macro's extraction, a
short glitch at PD's fall takes it further above. Before the holds open, FW
is held near VCM but not at it. The mirror currents through the holds raise
it, further at a larger input than the release curve of section 4 shows,
because that curve was made before the leaves were drawn. The outputs are
meant to be used from the wake-up time on. A PD pulse during a wake starts
the sequence again. With PD raised 1 us after a release and released again
2 us later, the outputs after the second release meet the same limits as
after a single release at every corner (restart rows), with a margin of
1.90 us or more.

6. Gain trim
============

The FW load is a tapped string of rppd resistors, so that a system can take
out the gain spread of its own part. Under mismatch the FW mean error at
150 mV spans -1.37% to 1.07% as mean -+ 3 sigma at 0000 in the trim search
of the drawn macro (section 6.2). HP and HN
keep their fixed loads.

.. code-block:: text

    fwtop = tap 15 --[ 15 segments of 0.4% ]-- tap 0 --[ main part, 0.968 of 10k ]-- VCM
    taps 0 to 15 --> tree of transmission gates, one level for each TRIM bit --> FW

The whole FW output current of the mirror bank flows through the whole
string to VCM, and the FW pin senses one tap through the tree. Tap k gives
a load of 10 kohm times (1 + 0.004 (k - 8)). The tree carries no DC current,
so neither its on-resistance nor its temperature coefficient enters the
gain, and every piece of the string is the same rppd as Rin, so the ratio
holds over process and temperature. The FW pin's output resistance is that
of the string below the selected tap plus the on-resistance of the tree's
switches. At code 1000 the top of the string sits 6.2% of the FW output
above the pin, which the FW cascodes absorb.

TRIM3 to TRIM0 are static inputs at CMOS levels on VDD, and each pin drives
one inverter. Tied to VSS they give code 0000, the untrimmed gain of one.
Every testbench ties them to VSS unless it sweeps them, and the figures of
sections 3 to 5 are those of code 0000. The mirror bank's FW hold acts at
the top of the string, so every tap and the FW pin are held at VCM while the
macro sleeps and wakes (section 5), and in power-down the tree keeps its
setting. A change of TRIM while the macro is awake was not simulated.

6.1 Codes
---------

The code k is TRIM3 to TRIM0 read as a two's complement number, TRIM3
being the sign, and the tap is k + 8. The table gives the nominal FW gain,
1 + 0.004 k, of each code.

======  ====  ===  ============
TRIM    Code  Tap  Nominal gain
======  ====  ===  ============
1000    -8    0    0.968
1001    -7    1    0.972
1010    -6    2    0.976
1011    -5    3    0.980
1100    -4    4    0.984
1101    -3    5    0.988
1110    -2    6    0.992
1111    -1    7    0.996
0000    0     8    1.000
0001    1     9    1.004
0010    2     10   1.008
0011    3     11   1.012
0100    4     12   1.016
0101    5     13   1.020
0110    6     14   1.024
0111    7     15   1.028
======  ====  ===  ============

6.2 Range and step
------------------

The trim bench (``bench/trim.sp``) reads FW at each code from operating
points with IN at VCM + 150 mV and at VCM - 150 mV, against code 0000. Its
figure trim_down_pct is the fall of the gain at 1000 and trim_up_pct the
rise at 0111, each the smaller of the two signs, and trim_step is the step
between neighbouring codes, in units of 0.4%, that lies farthest from one.
The mean step is (trim_up_pct + trim_down_pct) / 15. The trim search
(``bench/trim_search.py``) takes 30 mismatch samples at tt. Each runs a
150 mV transient at 0000, picks the code whose gain best cancels its FW
mean error with the nominal step, and runs again at that code with the same
draw.

The table gives the figures of the sign-off run (rows trim_range_down,
trim_range_up, trim_step and fw_trimmed, whose limits section 3.1 gives),
with the four leaves extracted. The trim search runs at tt only.

=====================================================  ===========  ===========  ===========
Figure                                                 slow         tt           fast
=====================================================  ===========  ===========  ===========
Fall of the gain at 1000, trim_down_pct (%)            3.154        3.203        3.246
Rise of the gain at 0111, trim_up_pct (%)              2.760        2.803        2.841
Mean step (%)                                          0.394        0.400        0.406
Step farthest from 0.4%, trim_step (of 0.4%)           0.986        1.001        1.015
FW mean error at 0000, mean -+ 3 sigma (%)                          -1.37, 1.07
FW mean error at each sample's code, fw_trimmed (%)                 -0.42, 0.36
Codes picked                                                        -1 to +2
=====================================================  ===========  ===========  ===========

The trimmed spread is set by the rounding to the step: its sigma is 0.130%,
against 0.4% over the square root of 12, 0.115%. Code 0000 was picked in
10 of the 30 samples.

6.3 Choosing a code
-------------------

A system picks the code of its own part from the mean of FW, measured on
that part with TRIM at 0000 and a known input, for example a 150 mV peak
sine at 50 kHz. With A the input's peak and s the step (0.4%, or the mean
step of the corner from section 6.2), the mean gain g and the code are

.. code-block:: text

    g    = mean(FW - VCM) / (2 A / pi)        over whole periods, TRIM at 0000
    code = round((1 / g - 1) / s)              clipped to -8 .. 7

For an error e = g - 1 of a few tenths of a percent, the code is simply the
rounded -e / s. Within the range of the trim, the trimmed gain then lies
within half a step (0.2%) of one.

The code must come from the mean itself and not from a gain read as the
slope between two DC inputs. The FW mean holds the standing-current
residue, a level at FW that does not follow the input, which a slope leaves
out. Under mismatch its sigma is 19.3 nA at FW (design notes, section 3.5),
or 0.20% of the mean at 150 mV, half a step. The review record (T1)
estimates that a code read from a slope would widen the trimmed spread to
about 0.65% at 3 sigma, against the 0.5% of the fw_trimmed row. Because the
residue is a fixed level, its share of the mean grows as the input falls (a
sigma of 0.19 mV against a mean of 12.7 mV at 20 mV), so a code picked at
one level takes out the residue exactly only at that level. The code should
be picked at the level at which the channel's accuracy matters.

6.4 Trim in the model
---------------------

In the model (section 8), TRIM3 to TRIM0 multiply the whole FW deviation
from VCM by 1 + s k, where s is the parameter TRIM_STEP. ``make
model-params`` sets it at each corner to the mean step of the trim bench,
(trim_up_pct + trim_down_pct) / 15, and a parameter file without it leaves
the nominal 0.4%. HP and HN do not depend on TRIM. An X or Z on any TRIM bit
gives a warning and holds FW at VCM until every bit is known again, and FW
then follows through the output pole.

7. Integration
==============

The macro expects the following around it.

- VCM must come from a buffer with 10 ohm or less output impedance up to
  1 MHz. It carries the currents of the four 10 kohm resistors, up to about
  45 uA at a 150 mV peak, so 10 ohm moves VCM by 0.45 mV against the input
  source (the input's peaks read 149.55 and -149.85 mV about the VCM pin in
  the waves bench at tt, extracted mirror bank). The outputs are referred to
  the VCM pin.
- IN is a MOS gate and was tested from a 1 kohm source.
- HP and HN each have a 10 kohm output resistance to VCM, so a resistive
  load R to VCM scales that output by R/(R + 10 kohm): 1 Mohm costs 1%. FW
  adds the on-resistance of the tap tree's four switches, 11.9 kohm at tt
  and up to 16.9 kohm at slow, so a 1 Mohm load costs FW 2.2% to 2.7%
  (design notes, section 8.1). Loads of 1 pF were tested. A capacitive load
  C adds a pole at 1/(2 pi R_out C), 6.3 to 6.5 MHz at FW at tt and 5.1 to
  5.3 MHz at slow with 1 pF, which does not move the mean of a settled
  output.
- TRIM3 to TRIM0 are driven by static CMOS logic on VDD (section 6).
- PD is driven by CMOS logic on VDD (section 5).
- The macro is placed as one hard block of 272.8 um by 523.0 um (section 9).

8. Model
========

``model/rectifier.sv`` is a timed real-number SystemVerilog module of the
macro for chip-level simulation. Its pins are those of the macro, as the
table shows.

==============  ===========  =======================================================
Pin             Type         Function
==============  ===========  =======================================================
VDD, VSS        real input   supply, with a warning when VDD - VSS is outside 3.0 to
                             3.6 V while PD is low
VCM             real input   common mode, the reference of every output
IN              real input   input
PD              logic input  high: outputs held at VCM. X or Z: a warning, then held
                             as for high
TRIM3 to TRIM0  logic input  FW gain trim code (section 6). X or Z on any bit: a
                             warning, then FW held at VCM
HP              real output  positive half-wave, clipped at VSS and VDD
HN              real output  negative half-wave, clipped at VSS and VDD
FW              real output  full wave, clipped at VSS and VDD
==============  ===========  =======================================================

Every 1 ns the module evaluates the equations below, with x = IN - VCM - os.

.. code-block:: text

    x_l = x + T_lead d/dt (x through the pole tau)
    x_z moves towards x_l with time constant T_cross X_cross / sqrt(x_z^2 + X_cross^2)
    r   = sqrt(x_z^2 + V_round^2),  p = (r + x_z) / 2,  n = (x_z - r) / 2
    HP  = VCM + G_P p           + e_HP
    HN  = VCM + G_N n           + e_HN
    FW  = VCM + (1 + s k) (G_P p - G_N n + e_FW)

The outputs follow these targets through one pole of time constant tau.
They are held at VCM while PD is high or unknown or the supply is below
3.0 V, and for the power-up delay t_wake after that ends. k is the trim
code and s the trim step (section 6). Each lobe has its own gain (G_P,
G_N), and e_FW, e_HP and e_HN are the standing-current errors. V_round
rounds the transfer near zero input, where the class-B steering lifts FW
to about 0.09 mV at tt. x_z stands for the Z node, which
moves slowly while it crosses between the two steering devices' conducting
ranges (T_cross at zero input, X_cross its input span), so at each crossing
part of the input's charge stays on the node and never reaches the
outputs. At 500 kHz and 100 mV peak this costs the mean FW about 0.7% at
tt. T_lead is the conveyor's lead ahead of the steering, which raises
each lobe's gain at high frequency (the lobes' AC gain at IN = VCM +- 50 mV
is 4% and 7% above 1 at 500 kHz at tt). It compiles with ``iverilog -g2012
-Wall`` without a warning, with ``model/`` on the include path.

The parameters come from the model bench of ``signoff/rectifier.toml``
(``model/characterise.py``), which runs the whole macro at the corner
being judged with the four leaves extracted. Each transient starts with
the supply ramped from 0 V in 1 us with PD high and PD released at 20 us,
on a rising input as in the wakeup bench, and the model's own bench does
the same, with
VCM fed through 10 ohm in both. The runs give the parameters as follows.

- G_P, G_N, os and e_FW: straight lines fitted to FW over 3 to 10 mV of each
  side of a DC sweep, where one lobe conducts, with the rounding taken off.
  e_HP and e_HN: the half-waves' levels there on their non-conducting side.
- V_round: FW at the vertex against the fitted lines, from a DC sweep in
  10 uV steps. X_cross: the swing of the Z node over +-0.5 mV against
  +-10 mV in the same sweeps.
- tau: the slower lobe's -3 dB frequency in .ac at IN = VCM +- 50 mV.
  T_cross: the -3 dB frequency of HP + HN in .ac at IN = VCM + os, with tau
  taken off.
- t_wake: a 50 kHz transient at the input level, as the time from the
  release from which FW stays within 2% of the peak of its settled
  waveform.
- T_lead: a 500 kHz transient at 100 mV peak, so that the model's mean FW
  there meets the transistors'. It is the one parameter fitted to a
  transient mean.

``make model-params`` runs the model bench at tt, slow and fast at 20 and
150 mV (about 25 minutes) and writes ``model/rectifier_tt.svh``,
``rectifier_slow.svh`` and ``rectifier_fast.svh``. Their t_wake is the
longer of the two levels', so the model never wakes before the
transistors. The tt file sets the module's defaults, and another corner is
chosen with ``rectifier #(`RECTIFIER_SLOW) u1 (...)`` after an include of
its file. The table gives the files' values.

=================  =========  =========  =========
Parameter          slow       tt         fast
=================  =========  =========  =========
G_P                0.99935    0.99990    1.00032
G_N                0.99942    0.99993    1.00043
os (mV)            0.0034     0.0057     0.0136
e_FW (mV)          -0.0017    -0.0001    0.0064
e_HP (mV)          0.0014     0.0027     0.0102
e_HN (mV)          0.0037     0.0041     0.0077
V_round (mV)       0.066      0.092      0.131
X_cross (mV)       0.094      0.125      0.170
T_cross (ns)       1043       741        532
T_lead (ns)        43.8       42.9       39.9
tau (ns)           59.8       55.1       52.2
t_wake (us)        5.21       4.55       3.87
TRIM_STEP (%)      0.3943     0.4004     0.4058
=================  =========  =========  =========

The model is compared with the transistors by the same bench at the same
stimulus. The table gives the figures of the ``make model-params`` runs
(``signoff sim signoff/rectifier.toml model --corner C --at
amp=0.02,0.15``, the four leaves extracted). The rows model_agreement,
model_hp_mean, model_hn_mean, model_wake, model_fw_fast and model_fw_low
judge them at tt. A difference in points is the model's mean less the
transistors', against the ideal mean.

=============================================  =============  =============  =============
Figure                                         slow           tt             fast
=============================================  =============  =============  =============
Mean FW against transistors (%), 20 / 150 mV   -0.13 / -0.05  -0.08 / -0.03  -0.03 / -0.01
Mean HP difference (points), 20 / 150 mV       -0.19 / -0.09  -0.08 / -0.03  0.02 / 0.04
Mean HN difference (points), 20 / 150 mV       0.18 / 0.14    0.09 / 0.07    -0.01 / 0.00
Transistors' wake-up (us), 20 / 150 mV         5.21 / 5.20    4.55 / 4.55    3.87 / 3.86
Model's wake-up, later by (us)                 0.24           0.22           0.21
FW error at 500 kHz, 100 mV, transistors (%)   1.88           1.84           1.65
FW error at 1 mV, 50 kHz, transistors (%)      -1.06          0.54           3.56
FW error at 1 mV, 50 kHz, model (%)            -1.49          0.32           3.45
=============================================  =============  =============  =============

The model's mean FW at 500 kHz meets the transistors' within 0.0001 points
at every corner, because T_lead is fitted there, so that point checks the
fit and not the model. The 1 mV point is not fitted, and the model meets it
within 0.43 points. The model enters its 2% band about four time constants
after t_wake, so it wakes 0.21 to 0.24 us after the transistors and never
before them. TRIM_STEP is the mean step of the trim bench at the corner.

The sweep bench (``make curves``, tt) gives the model's mean FW error
against the input peak and the frequency, with VCM fed through 10 ohm,
which alone reads -0.20%. One point of each sweep was run on the
transistors.

The table gives the sweep bench's run (``scripts/curves.sh sweep``, that
is ``signoff sim bench/datasheet.toml sweep --corner tt``, extracted mirror
bank), made with the model's earlier parameters before the other leaves
were drawn, and not made again.

===========================  ==================  ========================
Input                        Model, error (%)    Transistors, error (%)
===========================  ==================  ========================
1 mV peak, 50 kHz            0.942               1.150
2 mV peak, 50 kHz            -0.189
5 mV peak, 50 kHz            -0.422
10 mV peak, 50 kHz           -0.379
20 to 300 mV peak, 50 kHz    -0.315 to -0.196
100 mV peak, 5 to 50 kHz     -0.210 to -0.222
100 mV peak, 100 kHz         -0.189
100 mV peak, 200 kHz         0.042
100 mV peak, 500 kHz         2.033               2.033
===========================  ==================  ========================

Below 20 mV the crossing lag takes up to 0.2 points more from the mean,
and at 1 mV the rounding near zero input adds 1.2 points.

The model has no steering through-current of its own and no wake-up
excursion (section 5), and its response above 500 kHz is not fitted. No
transistor run was made between 1 and 20 mV at 50 kHz or between 50 and
500 kHz at 100 mV, so there the model's error is known only from its
agreement at the ends.

9. Layout and views
===================

The whole macro is drawn on IHP SG13G2 and is 272.8 um wide and 523.0 um
tall (142,672 um2), with its origin at the lower left corner. A column of
three leaves, the bias cell on top, the conveyor and the resistor bank,
stands on the left, and the mirror bank on the right with its spine of
Metal3 columns facing the column. Each leaf has its own substrate tie ring,
and the conveyor's input pair sits inside a guard ring of its own. VDD and
VSS are Metal3 rails along the top and bottom edges. The area right of the
column and above the mirror bank holds no device.

.. image:: plots/rectifier.png
   :width: 60%

The plot is drawn from ``build/gds/rectifier.gds`` by
``scripts/plot_layout.py`` (``make doc/plots/rectifier.png``).

9.1 Pin positions
-----------------

The pins are placed as below, in um from the lower left corner. Every
signal pin is a 1 um by 0.4 um Metal4 shape at the edge.

==============  ==========  ===========  ===============================
Pin             Layer       Edge         Position (um)
==============  ==========  ===========  ===============================
VDD             Metal3      top          rail, y 519.99 to 522.99
VSS             Metal3      bottom       rail, y 0 to 3.00
PD              Metal4      left         y 397.44
IN              Metal4      left         y 191.94
VCM             Metal4      left         y 188.04
TRIM3 to TRIM0  Metal4      left         y 12.0, 10.8, 9.6 and 8.4
HP              Metal4      right        y 179.34
HN              Metal4      right        y 178.14
FW              Metal4      right        y 175.74
==============  ==========  ===========  ===============================

9.2 Routing over the macro
--------------------------

Metal1 to Metal4 are used throughout and are obstructed over the whole
macro. The MIM capacitors (the conveyor's three 2 pF capacitors and the
bias cell's run capacitor) lie between Metal5 and TopMetal1, so Metal5 and
TopMetal1 are obstructed over them and their connections, grown by 0.5 um:
three areas of about 39 by 43 um in the conveyor (x 15.6 to 134.7 um, y
347.7 to 390.4 um) and one of about 14 by 12 um in the bias cell (x 27.2 to
43.0 um, y 503.5 to 515.7 um). A chip may route over the rest of the macro
on Metal5 and TopMetal1, and over all of it on TopMetal2.

9.3 Views
---------

The views below are built from the sources by ``make layout`` and are not
committed. The GDS of each leaf is written by its script under
``layout/``, and the top cell and its LEF by ``layout/rectifier.py`` from
the leaves' GDS.

===========================  ================================================================
View                         Contents
===========================  ================================================================
build/gds/rectifier.gds      top cell rectifier with the four leaves
build/lef/rectifier.lef      LEF 5.8 MACRO rectifier, CLASS BLOCK, pins and obstructions as above
build/cdl/rectifier.cdl      CDL netlist of the macro and its leaves, from ``scripts/cdl.py``
model/rectifier.sv           real-number model (section 8)
===========================  ================================================================

``signoff run signoff/rectifier_macro.toml`` checks the top cell's DRC, its
LVS against the CDL netlist, and its LEF, and judges the FW mean error at
100 mV on the extraction of the whole macro at every corner (section 3.1).
Each leaf has a configuration of its own with one row (section 10).

10. Verification
================

``.ci/run`` builds the layout from source and runs ``make check`` (the
known-answer cases of every measurement, the layout rule cases, the mirror
bank's centroid check, the model's known-answer test of its parameter
mapping, its fit and record tests and its self-checking bench,
``model/rectifier_check.sv``) and then ``signoff run`` on every
configuration. ``signoff/bias.toml``, ``ccii.toml``, ``mirror_bank.toml``
and ``resistor_bank.toml`` check each drawn leaf's DRC and LVS and its own
row, ``signoff/rectifier_macro.toml`` the top cell's DRC, LVS and LEF and
the FW mean at 100 mV on the whole macro's extraction, and
``signoff/rectifier.toml`` runs every row of section 3.1 at its corners on
the macro with the four leaves extracted and estimated wire loads between
them.

Each row is judged at tt, slow and fast unless it names fewer. The offset
rows and fw_mean_mismatch run 30 mismatch samples with fixed seeds, and so
does the trim search. The eight corner crossings that the specification's
ranges allow (slow process at high supply, fast process at low supply, the
skewed processes at both temperatures, and passives against transistors)
were run with ``make crossings``, TRIM at 0000, for the shortest bench of
each block, before the bias cell, the conveyor and the resistor bank were
drawn and the mirror bank compacted. They were not run again on the drawn
macro. In that run every row was met at every crossing at its own level. The stretch lobe_match, written for 150 mV, misses with a 20 mV
input at ff_res_high (-0.64%) and slow_high (-0.53%) (design notes, section
6). The wake-up, trim and PD-level benches were not run at the crossings.

The planted faults below are patches that signoff applies to a copy of the
project. Each is caught by the check named.

================================  ==============================================  ==========================
Fault                             Slip                                            Caught by
================================  ==============================================  ==========================
cancel_sink                       FW's 2Io cancellation sink drawn as Io          function_typical
cancel_sink_model                 the same slip                                   model_e_fw (model)
early_release                     first release step made from PD alone           wake_margin
startup_gate                      start-up device gated from its off rail         startup
tree_swap                         TRIM0 and TRIM3 on each other's tree level      trim_step
layout_fingers                    a cancellation source drawn with half fingers   LVS of the mirror bank
slot_swap                         two mirror units of different groups swapped    ``make centroids``
================================  ==============================================  ==========================

Five deliberate breaks of the model's characterisation (offset sign, TAU,
T_WAKE, HP and HN swapped, no PD hold) are applied to copies by
``tests/run_model_breaks.sh``, outside CI, and each is caught by the
model's tests.

``signoff/pending`` lists what is still open, each item with its reason,
and CI prints it.
