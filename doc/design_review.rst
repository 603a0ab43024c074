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
reviewed before design work by reviewers who had no part in it and who
worked concrete cases through it by hand. Every finding below came with a
failing case. None eased a limit of the specification. A second reading of
the plan later added the case numbered S1, and the review of the first
transistor cut added the cases numbered B1 to B5. The plan's sections on the
wake-up, the gain trim and the drawn macro were reviewed in the same way
(cases W1, W2, H1 and T1), and the review of the built circuit, model and
drawn mirror bank added the cases M1 to M6, L1 to L3 and C1. The review of
the wake-up sequence added the cases V1 to V6. H1 and L3 are covered by the
drawn macro.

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
       DC sweep.
     - ``model_agreement`` at 20 mV and ``model_e_fw``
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
       rectify.
     - the fault ``startup_gate``, caught by ``startup``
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
   * - W1
     - A and B released once the bank's lines are up but before the
       conveyor settles (it overshoots X by 210 mV at 0.59 us) pass the
       21 uA overshoot through CM1 and CM3 into FW: wake_over near 200 mV.
     - high
     - The outputs stay held until B, cm3in and cm4in are sensed at their
       standing levels, and that sensing is armed only once nio, pio, ncas
       and pcas are sensed at their levels and a delay made from the
       reference current has run. The margin from the conveyor's settling
       to the first step is printed at every corner. A and B keep their
       power-down clamps only, because clamps released by the first step
       left every DC bench without an operating point (design notes,
       section 3.13).
     - ``wake_over`` and ``wake_margin`` at every corner, ``restart_over``
       at tt, and the fault ``early_release``, caught by ``wake_margin``
       (design notes, section 3.12)
   * - W2
     - A cancellation source cannot share its mirror's cascode line, so the
       FW sinks are on about 0.6 us before B slews down: FW sits 20 mV
       below VCM at tt and 26 mV at fast.
     - high
     - HP, HN and FW are held at VCM through transmission gates until B,
       cm3in and cm4in are each sensed at half their standing current or
       more.
     - ``wake_under`` at every corner and ``restart_under`` at tt
   * - H1
     - The conveyor's and the bias cell's MIM capacitors lie between Metal5
       and TopMetal1, so a LEF that obstructs only Metal1 to Metal4 fails
       the LEF check and invites a short.
     - high
     - The LEF written by ``layout/rectifier.py`` obstructs Metal1 to Metal4
       over the whole macro and Metal5 and TopMetal1 over the capacitors and
       their connections, grown by 0.5 um, and leaves TopMetal2 free
       (datasheet section 9.2).
     - the lef check of ``signoff run signoff/rectifier_macro.toml``, which
       also finds every Metal5 and TopMetal1 shape under an obstruction
   * - T1
     - A trim code picked from a DC slope leaves out the standing-current
       residue, which takes the trimmed spread to about 0.65% against 0.5%.
     - medium
     - The trim search picks the code from the FW mean of the 150 mV
       transient at 0000 and runs the transient again at that code.
     - ``fw_trimmed`` over 30 samples at tt, and the picker's tests in
       ``make check``
   * - M1
     - The model saw an ideal VCM while the transistors' VCM pin sat behind
       10 ohm, which made about 95% of the 0.21% and 0.15% agreement.
     - high
     - The model bench feeds the model's VCM through 10 ohm from the model's
       own output currents.
     - ``model_agreement`` (-0.07% and -0.03% at tt, ``make model-params``)
   * - M2
     - The model's rows and tests saw only its gain: a swapped offset sign,
       a halved TAU, a wrong T_WAKE, HP and HN swapped or no PD hold each
       passed.
     - high
     - Rows on the model's HP and HN means and wake-up against the
       transistors, and a known-answer test of characterise()'s mapping from
       block figures to parameters.
     - ``model_hp_mean``, ``model_hn_mean`` and ``model_wake`` at tt, and
       ``tests/run_model_breaks.sh``, which applies the five breaks to a
       copy: each is caught by ``tests/run_model.py``, the wrong T_WAKE also
       by ``model_wake`` and the swap by ``model_hp_mean``. The offset sign,
       the halved TAU and the missing PD hold move no row (the offset is
       5.5 uV at tt), outside CI
   * - M3
     - The model shipped unfitted defaults, and its T_WAKE of 2 us was
       shorter than every measured wake-up.
     - medium
     - Per-corner parameter files written by ``model/params.py`` from the
       model bench's runs, with the tt values as the module's defaults.
     - ``make model-params`` (outside CI, about 25 minutes), and
       ``model_wake``
   * - M4
     - The model bench's operating point failed gmin and source stepping
       and fell back to a transient.
     - medium
     - The model bench's transients start from a supply ramp with PD high,
       as the wakeup bench does. The DC and AC runs still take the
       transient fallback at slow and fast (design notes, section 7.4).
     - the model bench's logs, read at tt, slow and fast
   * - M5
     - The model read about 0 where the transistors read +2.11% at 500 kHz
       and +1.35% (tt) at 1 mV.
     - medium
     - The model carries the rounding near zero input, the charge lost at
       each crossing and the lobes' lead at high frequency.
     - ``model_fw_low`` at 1 mV, and ``model_fw_fast`` at 500 kHz, which
       holds a fitted point
   * - M6
     - The model's pins were not the macro's, and X or Z on PD, supply
       limits, clipping and separate lobe gains were not handled.
     - low
     - The macro's pins, warnings on the supply and on X or Z at PD,
       clipping at the rails and a gain for each lobe.
     - the self-checking bench ``model/rectifier_check.sv`` in ``make
       check``
   * - L1
     - The drawn bank's spine put en beside pc for 171 um (32 fF), which
       kicked pc to 3.53 to 3.84 V at each release.
     - medium
     - The spine is ordered by function, with the logic nets at its outer
       edge and VSS between them and every line, and every enable runs only
       in a switch or logic band. The extracted bank couples 0.2 fF or less
       from any enable to any line.
     - the extracted netlist of the mirror bank (design notes, section
       3.10), and ``wake_over`` at every corner
   * - L2
     - layout/rules.py measured again the wide-metal spacing that the kit's
       decks hold, and its tests missed factor-of-two breaks and counted a
       floating P+ island as a tie.
     - medium
     - The wide-metal part is removed. A tie counts only where P+ outside
       the NWell holds a contact under Metal1.
     - ``make rules``: a halved reach, a deleted tie and a floating island
       are among its eight planted cases
   * - L3
     - Gate fill of 14% with 28% of the box empty, N Io units centred on the
       wrong pairs, no dummy beside the steering PMOS, no substrate tie ring,
       Z loaded on one side, and a swap of two units between groups that
       passes every check.
     - medium
     - The bank is compacted to 34,450 um2 from 52,080 um2 (ports alone in
       the spine, the other nets on Metal3 risers, shared track rows). Every
       N Io unit is two 2 um halves, FW's 2Io four, point-symmetric about the
       middle of three rows. Each steering device sits between dummies, a
       ptap ring surrounds the bank, and Z lies between the VDD and VCM
       columns (2.2 fF to HP where it had 22.4 fF). A per-group centroid
       check runs on the bank as drawn (design notes section 9.4).
     - ``make centroids`` in ``make check``, and the fault slot_swap of
       ``signoff/mirror_bank.toml``, which it catches; DRC and LVS of the
       same configuration
   * - C1
     - The first PD inverter drew 2.29 uA at the fast corner with PD at
       0.8 VDD, and the PD levels were timed from the supply current.
     - medium
     - A current-starved PD input stage (a 0.5/4 PMOS against a 1/2 NMOS)
       and a buffer. The pd_levels bench reads en, enb and the reference
       current.
     - ``pd_current_weak`` at fast, and the pd_levels bench of
       ``bench/datasheet.toml``
   * - V1
     - Released at the positive peak of a 150 mV input, the conveyor settled
       3.1 to 3.2 us after the release at slow, after the first release
       step, against a margin of 0.5 us; the restart case showed the same.
     - high
     - The delay that stands for the conveyor's settling runs from a quarter
       Io unit, so it starts with the Io chain that slews the PMOS steering
       replica, on a timing gate held in inversion from VDD (design notes,
       section 3.14). The wakeup_phase bench releases PD at either peak.
     - ``wake_time_peak``, ``wake_over_peak``, ``wake_under_peak`` and
       ``wake_margin_peak`` at 90 and 270 degrees, and ``restart_over``,
       ``restart_under``, ``restart_time`` and ``restart_margin``, every
       corner
   * - V2
     - At slow with IN at VCM + 150 mV the loop bench's operating point
       came from ngspice's transient fallback.
     - low
     - No change asked, because the transient operating point ran to its
       end and its margin agrees with the other points.
     - the loop bench's logs
   * - V3
     - No PD switching level at fast, because the DC sweep did not finish,
       and no PD level above which the power-down current meets 200 nA.
     - medium
     - The pd_levels bench ramps PD up and down in one transient and reads
       both levels at every corner (datasheet, section 5).
     - the pd_levels bench of ``bench/datasheet.toml`` at slow, tt and fast
   * - V4
     - The corner crossings, the mismatch spread and the residue bench were
       older than the wake-up sequence.
     - medium
     - Run again with the trim in and TRIM at 0000, each naming its run.
     - design notes, sections 3.5 and 6, and datasheet, section 3.2
   * - V5
     - The sign-off took 22 to 37 minutes and about 137 core-minutes, and
       the trim adds 60 transients.
     - medium
     - The rectify, offset, startup and trim search benches were shortened
       without dropping a row, corner or sample, and the README names the
       longest runs.
     - the time of ``.ci/run`` on a clean clone (README, section 1)
   * - V6
     - Datasheet section 5 bounded FW during the wake-up by the leaves' runs
       and an older release curve; on the whole macro's extraction FW
       exceeds both.
     - medium
     - Section 5 states only what the project's runs show.
     - datasheet, section 5
