.. ----------------------------------------------------------------------
.. design_review.rst
.. Review findings of the rectifier plan and their cover
.. ----------------------------------------------------------------------

=============================
Rectifier plan: review record
=============================

1. Scope
========

The plan of the macro (Rectifier macro: architecture and budgets) was
reviewed before design work by reviewers who had no part in it and who worked concrete cases through it by hand. Every finding
below came with a failing case. None eased a limit of the specification. A
second reading of the plan later added the case numbered S1, and the review
of the first transistor cut added the cases numbered B1 to B5.

2. Findings
===========

The table gives each finding with its failing case, its severity, the fix
taken into the design and the run that covers it. The figures in the
failing cases are the reviewers' hand calculations on the plan, not
simulations; the simulated figures of the design are in the README. The rows named in the last
column are in ``signoff/rectifier.toml`` and its locked limits.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Steering gate biases set at the thresholds leave both steering devices
       conducting at the crossover: 0.05 to 1.2 uA flows from B into A,
       uncancelled. FW rises 3.2 mV at zero input at tt and 24 mV at ff, 70 C.
     - high
     - Each steering gate line comes from a replica stack at a set current
       density, so each steering device carries at most 10 nA with Z at VCM.
     - ``steer_leak`` (10 nA) and ``offset`` at every corner
   * - R2
     - Z sits at a conducting edge for the whole lobe, so the Z copies lose
       (Z - X)/R_Z all lobe long: 1.0 to 1.6% of the mean at 20 mV with
       10 Mohm.
     - medium
     - Cascoded copies and output pair from the same cascode lines for
       R_Z of 100 Mohm or more, C_Z of 0.3 pF or less, each loss budgeted.
     - ``fw_mean`` at 20 mV (slow corner) and ``deadzone`` at every corner
   * - R3
     - The first block diagram gave the cancellation sources the wrong sign:
       HP would gain a second Io (+314% at 20 mV).
     - medium
     - Each source is named by device and direction: NMOS sink Io at HP,
       NMOS sink 2Io at FW, PMOS source Io at HN.
     - ``hp_mean`` and ``hn_mean`` at every corner
   * - R4
     - A model whose standing-current error is taken at IN = VCM carries the
       steering through-current into every lobe: 8.5% high at 20 mV.
     - medium
     - The error is fitted to FW = G abs(x - os) + e over 3 to 10 mV of the
       DC sweep. The model is not built yet, so this fix is still to be
       shown.
     - ``model_agreement`` at 20 mV, listed in ``signoff/pending``
   * - R5
     - Rin and the loads return to the VCM pin. A bench whose input rides on
       that pin hides its impedance, which at 100 ohm takes the lobes 2.9%
       and 1.0% low.
     - medium
     - The VCM pin is specified at 10 ohm or less up to 1 MHz, and every
       bench feeds IN from an ideal VDD/2 node and the VCM pin through
       10 ohm.
     - ``fw_mean`` and ``lobe_match`` at every corner
   * - R6
     - Power-down levels that turn both steering devices fully on, or swing
       them 2.6 V, and a wake-up budget that charged CM1 and CM3 in parallel.
     - medium
     - Steering gate lines go to VCM in power-down, every other line has a
       named rail, and the wake-up budget counts each line's own swing with
       CM1 and CM3 in series.
     - ``pd_current`` (fast) and ``wakeup`` at every corner
   * - R7
     - The offset budget left out the Z copies' mismatch: 0.66 to 1.32 mV
       sigma with small copies at 5 uA, so one 30-sample run in three fails.
     - high
     - First-stage gain carries the loop, the output quiescent current is
       about 2 uA, and output and copy devices are 300 um2 or more.
     - ``offset`` with 30 samples
   * - R8
     - The planted start-up fault was judged by the wake-up bench, whose
       reference run can sit at the same dead operating point.
     - medium
     - The fault is judged by the start-up row after a supply ramp from
       0 V, and the wake-up bench refuses a reference that does not
       rectify. The planted fault is not built yet.
     - ``startup``; the fault is listed in ``signoff/pending``
   * - S1
     - The loop bench took the phase margin at IN = VCM, where the class-AB
       output stage has its least transconductance. At a 150 mV peak one
       output device carries 15 uA and the crossover moves up, so a margin
       met at zero input can be missed at every signal peak.
     - medium
     - The loop bench runs its double injection at IN = VCM and at VCM plus
       and minus 150 mV, prints the lowest margin as the conveyor's, and
       prints the lowest of the two peaks on its own.
     - ``ccii_pm`` and ``ccii_pm_peak`` at every corner
   * - B1
     - The 1 uA Io units and the mirror units ran in weak inversion, where
       threshold mismatch weighs most. The standing-current residue had a
       sigma of 47.9, 38.1 and 60.7 nA at HP, HN and FW (residue bench, 30
       samples, tt, schematic), the offset row read 3.53 mV against 5 mV, and
       the FW mean error at 20 mV spread from -8.1% to +8.1% (sigma 4.2%).
     - high
     - Every Io source and sink is mirrored from two local diodes in strong
       inversion (NMOS 4/16, PMOS 4/8), the N mirror units are 4/8 and the
       P mirror units 8/4, and the conveyor's input pair has twice the area.
       The residue sigma fell to 17.4, 15.0 and 20.0 nA on the schematic.
     - ``offset``, ``offset_extremes`` and the stretch row
       ``fw_mean_mismatch``; the residue bench outside CI
   * - B2
     - The offset row ran its 30 samples at tt only, while the residue and
       the conveyor's offset move with process and temperature.
     - medium
     - A project row holds the same figure and limits at slow and fast.
     - ``offset_extremes``
   * - B3
     - The half-wave means were whole-period means, so HP and HN swapped
       read 0% error.
     - medium
     - The rectify bench prints the share of each half-wave's area that lies
       in the wrong half-periods of the input. A swap reads 100%. The limit
       of 5% is reached only by a residue of 3.5 mV at 100 mV peak.
     - ``hp_wrong`` and ``hn_wrong`` at every corner, and the known-answer
       case ``rectify_swapped``
   * - B4
     - The design notes quoted block-bench figures (residue sigma, conveyor
       settling, bias line spread) from decks that were not in the project.
     - low
     - The block benches are committed under ``bench/`` and run by
       ``signoff sim bench/crossings.toml BENCH``. Each figure in the notes
       names its bench.
     - the block benches, outside CI
   * - B5
     - The pending list left out two unbuilt parts: the script measuring the
       two layout rules, and the corner crossings.
     - low
     - Every unbuilt part stays listed until it is built. Both are now
       built.
     - ``signoff/pending``
