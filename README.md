<!-- ---------------------------------------------------------------------
     README.md
     Current-mode precision full-wave rectifier macro
     --------------------------------------------------------------------- -->

# Precision full-wave rectifier macro, IHP SG13G2

This is a current-mode precision full-wave rectifier hard macro for the 50 kHz
bioimpedance channel of a wrist-worn monitor, on IHP SG13G2 with sg13_hv
devices and one 3.0 to 3.6 V supply. A second-generation current conveyor
(CCII, a two-stage Miller op-amp in unity feedback) turns the input's
difference from the common mode into a current through a 10 kohm rppd
resistor. Class-B steering mirrors that keep a standing current Io split that
current by sign and never turn off at the crossover. Matched cascoded sources
cancel Io at the outputs, and 10 kohm rppd loads return the positive
half-wave (HP), negative half-wave (HN) and full-wave (FW) outputs at unity
gain about VCM. A beta-multiplier reference with its own start-up biases the
macro, and PD cuts every bias. As the macro wakes, its outputs are held at
VCM and released in two steps sensed from the circuit's state, so they join
their settled waveform without an excursion. The whole macro is drawn:
each of its four leaves by a klayout.db script of its own with the kit's
PCells, in common-centroid rows, and the top cell, which places and wires
them, with its LEF and a CDL netlist. Every row is judged on the
extraction of the four leaves.

```
 IN --[Y  ccii  X]--+-- Rin 10k -- VCM
      FB <----------+
                   Z --+-- PMOS steering --> A: CM1 (N) --> CM3 (P) --+--> HP   NMOS sink Io
                       |                                             +--> FW   NMOS sink 2Io
                       +-- NMOS steering <-- B: CM2 (P) -------------+--> FW
                                                     +--> CM4 (N) ------> HN   PMOS source Io
 standing: PMOS Io into A, NMOS Io out of B;  HP, HN, FW: 10k rppd to VCM
 bias: beta multiplier, start-up, PD inverters, lines nb pb nc pc en enb
```

## 1. Results

The table gives every row of the specification and the project's own rows.
Every figure comes from one sign-off run (`.ci/run` on a clean clone of
commit d78e840, which runs `signoff run` on every configuration), with all
four leaves simulated from the extraction of their drawn layouts and
estimated wire loads between them. The corners
are tt (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 0 C, worst-case passives) and
fast (ff, 3.6 V, 70 C, best-case passives). A mismatch row gives mean minus
and plus three sigma of its 30 samples. `scripts/results_table.py` lists
these figures from the run's own tables. The model rows compare the
real-number model with those transistors at tt. The model's parameters come
from `make model-params` on the drawn leaves. The datasheet
(doc/datasheet.rst) gives the conditions, the mismatch spread, noise, supply
rejection, power-down levels, the model's parameters and the typical curves.

| Row | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| function_typical, FW mean error at 100 mV | rectify | within 3% | -0.21% | | |
| function, FW mean error at 100 mV | rectify | within 3% | -0.21% | -0.25% | -0.17% |
| fw_mean at 20 / 150 mV | rectify | within 3% | -0.33% / -0.19% | -0.40% / -0.24% | -0.23% / -0.16% |
| deadzone | deadzone | 2 mV or less | 0 mV | 0 mV | 0 mV |
| offset, 30 samples | offset | within 5 mV | -1.08 to 2.40 mV | | |
| lobe_match at 150 mV (stretch) | rectify | within 0.5% | -0.33% | -0.35% | -0.35% |
| ccii_pm, lowest of IN at VCM and VCM +- 150 mV | loop | 55 deg or more | 70.9 deg | 72.0 deg | 69.8 deg |
| startup after a 1 us / 1 ms ramp | startup | within 3% | -0.21% / -0.21% | -0.25% / -0.25% | -0.18% / -0.18% |
| wakeup at 20 / 150 mV | wakeup | 2% or less | 5.3e-7% / 6.9e-8% | 1.0e-6% / 5.3e-7% | 5.9e-7% / 1.1e-7% |
| pd_current | powerdown | 200 nA or less | | | 7.0 nA |
| idd_active at 150 mV | rectify | 120 uA or less | 84.2 uA | | |
| model_agreement at 20 / 150 mV | model | within 2% | -0.08% / -0.03% | | |
| hp_mean at 100 mV (project) | rectify | within 3% | -0.31% | -0.29% | -0.33% |
| hn_mean at 100 mV (project) | rectify | within 3% | -0.09% | -0.09% | -0.11% |
| hp_wrong, HP's share in the negative half-periods (project) | rectify | 5% or less | 0.16% | 0.17% | 0.16% |
| hn_wrong, HN's share in the positive half-periods (project) | rectify | 5% or less | 0.17% | 0.18% | 0.16% |
| offset_extremes, 30 samples (project) | offset | within 5 mV | | -1.12 to 2.41 mV | -1.03 to 2.38 mV |
| fw_mean_mismatch at 20 mV, 30 samples (project, stretch) | rectify | within 3% | -5.45% to 5.43%, missed | | |
| steer_leak at IN = VCM (project) | steer | 10 nA or less | 4.3 nA | 2.8 nA | 6.4 nA |
| ccii_pm_peak, IN at VCM +- 150 mV (project) | loop | 55 deg or more | 70.9 deg | 72.0 deg | 69.8 deg |
| wake_time at 20 / 150 mV (project) | wakeup | 10 us or less | 4.55 / 4.54 us | 5.21 / 5.20 us | 3.87 / 3.85 us |
| wake_over, FW above its settled waveform, 20 / 150 mV (project) | wakeup | 10 mV or less | 0.06 / 0.05 mV | 0.07 / 0.04 mV | 0.08 / 0.15 mV |
| wake_under, lowest FW - VCM, 20 / 150 mV (project) | wakeup | -10 mV or more | -0.38 / -0.12 mV | -0.08 / -0.08 mV | -0.49 / -0.12 mV |
| wake_margin, conveyor settled to first step, 20 / 150 mV (project) | wakeup | 0.5 us or more | 3.00 / 2.52 us | 3.07 / 1.98 us | 2.42 / 2.42 us |
| wake_time_peak, released at the positive / negative peak, 150 mV (project) | wakeup_phase | 10 us or less | 4.51 / 4.52 us | 5.12 / 5.10 us | 3.84 / 3.85 us |
| wake_over_peak, as wake_over (project) | wakeup_phase | 10 mV or less | 0.05 / 0.07 mV | 0.10 / 0.09 mV | 0.07 / 0.08 mV |
| wake_under_peak, as wake_under (project) | wakeup_phase | -10 mV or more | -0.12 / -0.12 mV | -0.08 / -0.08 mV | -0.12 / -0.12 mV |
| wake_margin_peak, as wake_margin (project) | wakeup_phase | 0.5 us or more | 2.18 / 2.49 us | 1.90 / 2.62 us | 2.33 / 2.51 us |
| restart_over after a second release, 20 / 150 mV (project) | restart | 10 mV or less | 0.07 / 0.05 mV | 0.06 / 0.04 mV | 0.08 / 0.11 mV |
| restart_under, 20 / 150 mV (project) | restart | -10 mV or more | -0.12 / -0.12 mV | -0.08 / -0.08 mV | -0.12 / -0.12 mV |
| restart_time, 20 / 150 mV (project) | restart | 10 us or less | 4.55 / 4.54 us | 5.21 / 5.19 us | 3.85 / 3.83 us |
| restart_margin, 20 / 150 mV (project) | restart | 0.5 us or more | 3.04 / 2.28 us | 3.13 / 1.90 us | 2.38 / 2.42 us |
| pd_current_weak, PD at 0.8 VDD (project) | powerdown_weak | 200 nA or less | | | 72.3 nA |
| model_e_fw, the model's standing-current error at FW (project) | model | within 0.05 mV | -0.00007 mV | | |
| model_hp_mean / model_hn_mean at 20 mV, model less transistors (project) | model | within 0.5 points | -0.08 / 0.09 | | |
| model_hp_mean / model_hn_mean at 150 mV, model less transistors (project) | model | within 0.5 points | -0.03 / 0.07 | | |
| model_wake, the model's wake-up less the transistors' (project) | model | 0 to 0.5 us | 0.22 us | | |
| model_fw_fast at 500 kHz, fitted / model_fw_low at 1 mV (project) | model | within 0.5 points | -0.00005 / -0.22 | | |
| trim_range_down, gain fall at 1000 (project) | trim | 3.0% or more | 3.20% | 3.15% | 3.25% |
| trim_range_up, gain rise at 0111 (project) | trim | 2.6% or more | 2.80% | 2.76% | 2.84% |
| trim_step, the step farthest from 0.4%, in steps (project) | trim | 0.5 to 1.5 | 1.001 | 0.986 | 1.015 |
| fw_trimmed, FW mean error at 150 mV after each sample's code, 30 samples (project) | trim_search | within 0.5% | -0.42% to 0.36% | | |
| fw_gain, the bank's FW current gain error (mirror bank) | bank | within 1% | 0.03% | -0.13% | 0.01% |
| fw_mean_macro, FW mean error at 100 mV on the whole macro's extraction (top cell) | rectify | within 3% | -0.20% | -0.24% | -0.17% |

The whole macro is drawn, 272.8 um by 523.0 um. Each leaf passes the kit's
DRC and LVS and its own row, and the top cell passes DRC, LVS against the
macro's CDL netlist, its LEF check and the FW mean error at 100 mV on the
whole macro's extraction (-0.20%, -0.24% and -0.17% at tt, slow and fast);
all six configurations end SIGNOFF PASS. The table gives the leaves.

| Cell | Size | Wiring | Own row, worst corner |
|---|---|---|---|
| bias | 130.2 x 122.0 um | 900 fF | bias_settle_us 1.91 us (tt), 3 us or less |
| ccii | 142.6 x 202.5 um | 1,782 fF | ccii_pm_alone 76.3 deg (fast), 55 deg or more |
| mirror_bank | 120.2 x 286.5 um (34,450 um2) | 3,262 fF | fw_gain -0.13% (slow), within 1% |
| resistor_bank | 110.5 x 180.5 um | 1,885 fF | load_ratio 0.167% (fast, 30 samples a corner), 0.2% or less |

The mirror bank was compacted from 52,080 um2 with every group's centroid
kept (design notes section 9.4). Every binding row of the rectifier
configuration is met, with one stretch row missed. The seven planted faults
are caught: cancel_sink by function_typical, the same slip
(cancel_sink_model) by the model's standing-current error model_e_fw,
early_release by wake_margin, startup_gate by startup, tree_swap by
trim_step, layout_fingers by LVS, and slot_swap, two mirror units of
different groups in each other's slots, by the bank's centroid check
(`make centroids`), since it passes DRC, LVS and every row.
Five deliberate breaks of the model's characterisation are caught by the
model's tests (`tests/run_model_breaks.sh`, outside CI).

The FW gain trim (TRIM3 to TRIM0) moves the FW gain in mean steps of 0.394%
to 0.406%, over at least -3.15% to +2.76% at every corner, and over 30 mismatch samples
at tt it takes the FW mean error at 150 mV to -0.42% to 0.36% with each
sample's best code (the sign-off run; datasheet section 6). Tied to
VSS, TRIM gives the untrimmed macro, which every other row judges.

The stretch row fw_mean_mismatch is missed, at -5.45% to 5.43%. At 20 mV
the FW mean is 12.7 mV, and the standing-current residue alone had a sigma
of 19.3 nA at FW, or 0.19 mV and 1.5% of that mean (`signoff sim
bench/crossings.toml residue --corner tt --samples 30`, extracted bank,
before the other leaves were drawn). The design notes
(section 3.5) give its contributors. The specification holds the FW mean on
nominal devices, where every corner is met with margin.

The dead zone reads 0 mV because FW stays above half its ideal value at every
10 uV step of the sweep: the steering through-current and the residue hold FW
slightly above VCM at zero input, more than the systematic offset takes
away. After PD falls the outputs are held at VCM until the mirror bank's
lines and mirrors are sensed at their levels and a delay timed by the Io
chain has covered the conveyor's settling, so FW joins its settled waveform
3.8 to 5.2 us after the release without an excursion, whether PD falls at a
zero crossing or at either peak of the input (datasheet section 5, design
notes sections 3.10 and 3.14). Some operating points of the loop, offset,
rectify and trim benches are still found only through ngspice's transient
fallback, which signoff notes. `signoff/pending` lists what is open, each
item with its reason. The corner crossings were last run with the trim in,
before the leaves were drawn (`make crossings`), and every row was met at
every crossing at its own level (design notes section 6). They were not run
on the drawn macro.

The sign-off, `.ci/run` on a clean clone with an empty HOME, took 24.7
minutes and 138.5 core-minutes of CPU (user plus system, `/usr/bin/time`) on
8 cores. The longest parts, in core-minutes summed over their runs (each
run holds one core), were the trim search (30 samples of two transients,
29.3), the rectify bench (39 runs, 16.6), the offset bench (90 samples,
13.5), the startup bench (6 runs, 11.4), the three wake-up benches (wakeup,
wakeup_phase and restart, 6 runs each, 9.2 to 10.5 each), the model bench
(two runs, 8.5), and the early_release and startup_gate faults (six runs
each, 7.9 and 5.5). The early_release fault's runs follow one another,
so it sets the end of the run. Most benches solve with KLU, which is three
times faster than ngspice's default solver on the four extracted leaves
(design notes section 9.6).

The same benches took 36.0 minutes and 196.3 core-minutes in `.ci/run` on a
clean clone of commit 5f0b060, with an empty HOME, on 8 cores. That is over
the 30 minutes to which the sign-off is held. No bench or circuit changed
between the two runs, and every bench took longer, in each run's wall time
summed over the bench: the trim search took 45.6 core-minutes, the rectify
bench 20.2, the offset bench 16.7, the startup bench 15.4, the restart,
wakeup and wakeup_phase benches 14.4, 13.2 and 12.8, and the model bench
11.0. At that rate a 2-core host needs about 100 minutes, near CI's limit of
120. `signoff/pending` lists the miss.

![FW, HP and HN against IN at tt](doc/plots/rectify_tt.png)

The plot is made by `make doc/plots/rectify_tt.png`, which runs `make demo`,
from the schematic at tt, 3.3 V, 27 C and 100 mV peak, over the second
period of the input, the rectify bench's window.

![Macro layout](doc/plots/rectifier.png)

The layout plot is made by `make doc/plots/rectifier.png` from
build/gds/rectifier.gds, which `make layout` draws: the bias cell, the
conveyor and the resistor bank in the left column, top down, and the mirror
bank on the right (datasheet section 9).

## 2. Pins

The macro has the pins below. PD is a CMOS input on the same supply.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| VCM | input | common mode at VDD/2 from the channel's buffer, 10 ohm or less up to 1 MHz |
| IN | input | 20 to 150 mV peak about VCM, from a 1 kohm source |
| PD | input | high: power-down, every bias cut and every mirror gated off |
| TRIM3 to TRIM0 | input | FW gain trim, two's complement, 0.4% a step: 0000 is the gain of one, 0111 is +2.8%, 1000 is -3.2%; static CMOS levels |
| HP | output | VCM + max(IN - VCM, 0) |
| HN | output | VCM + min(IN - VCM, 0) |
| FW | output | VCM + (1 + 0.004 k) abs(IN - VCM), k the signed TRIM code |

## 3. Contents

The cells are hand-written SPICE subcircuits, one a file. Each is also
drawn, by a script that places the kit's PCells.

| Path | Contents |
|---|---|
| netlist/bias.spice | beta-multiplier reference, start-up, current-starved PD input, bias lines |
| netlist/ccii.spice | current conveyor: Miller op-amp with class-AB output and cascoded Z copies |
| netlist/mirror_bank.spice | steering pair and replicas, CM1 to CM4, Io diodes, standing and cancellation sources, the wake-up sequence and output holds |
| netlist/resistor_bank.spice | Rin and the HP and HN loads, 10 kohm rppd from identical units, and the FW string with its 16 taps and the TRIM tree |
| netlist/rectifier.spice | the top, which only wires the four cells |
| layout/bias.py | the bias cell's layout, the reference pair in common centroid |
| layout/ccii.py | the conveyor's layout, the input pair in common centroid inside its guard ring, the Miller capacitors |
| layout/mirror_bank.py | the mirror bank's layout, in common-centroid rows of unit devices, and its per-group centroid check |
| layout/resistor_bank.py | the resistor bank's layout, Rin and the loads interdigitated, the FW string and its tree |
| layout/rectifier.py | the macro's top cell, which places the four leaves and wires them, and its LEF |
| layout/draw.py | the kit's PCells, layers and shapes, shared by the layout scripts |
| scripts/cdl.py | the macro's CDL netlist, written from the subcircuits |
| layout/rules.py | the latch-up reach (LU.b) of every part of N+ to a contacted substrate tie, measured on a layout. The wide-line spacing is judged by the kit's DRC deck, which signoff runs |
| bench/ | ngspice testbenches, one for each group of rows, and the block benches; bench/measure holds their measurements |
| bench/trim_search.py, bench/trim_code.py | the trim search, a command bench over 30 mismatch samples, and its code picker |
| bench/crossings.toml | the corner crossings and the block benches, outside CI |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | known-answer cases of the measurements, the rule-check cases, the model's tests, and the planted faults in tests/faults; tests/run_model_breaks.sh tries the model's tests against five deliberate breaks of characterise(), outside CI (about 4 minutes) |
| scripts/ | the crossings and curve runs, the plots, the residue split, the mismatch spread table and the results table |
| model/rectifier.sv | timed real-number model with the macro's pins, for chip-level simulation |
| model/rectifier_tt.svh, rectifier_slow.svh, rectifier_fast.svh | the model's parameters at each corner, generated by `make model-params` |
| model/params.py | writes the parameter files from the model bench's runs and the trim bench's step |
| model/rectifier_check.sv | the model's self-checking bench |
| model/rectifier_tb.sv | the model's sine stimulus and output record |
| model/characterise.py | the model bench: block runs for the model's parameters, then the model against the transistors |
| model/measure.py | the fit and waveform measurements that the model bench and sweeps share |
| model/sweep.py | model sweeps of level and frequency with one transistor point each, outside CI |
| bench/datasheet.toml | the datasheet's benches (noise, supply rejection, PD levels, curves, sweeps), outside CI |
| doc/ | datasheet, review record and design notes |

## 4. Building and testing

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit
under `PDK_ROOT`, Python 3, Icarus Verilog (iverilog and vvp), a Python with
KLayout's module (`PYTHON_EXE`, or PyPI's klayout) and `signoff`, the sign-off command installed on the design
machines. The model compiles with its folder on the include path
(`iverilog -g2012 -I model`). Only a last line of SIGNOFF PASS from
`signoff run` is a sign-off.
SIGNOFF OPEN means that everything that failed is on `signoff/pending`.

| Command | What it does |
|---|---|
| `make check` | the test command: known-answer cases of every measurement, the rule-check cases, the mirror bank's centroid check, the model's tests, the trim picker's tests, and a read of each configuration |
| `make layout` | draws the four leaves and the top cell to build/gds/, checking each leaf's latch-up reach as it draws, and writes build/lef/rectifier.lef and build/cdl/rectifier.cdl |
| `make centroids` | places the mirror bank and checks that every matched group has its centroid on its family's |
| `make signoff` | `signoff run` whole on each configuration in signoff/ |
| `make crossings` | the shortest bench of each block at the eight corner crossings, outside CI (about 15 minutes) |
| `make curves` | the datasheet's curves and model sweeps at tt, outside CI (the model sweep alone took 9 minutes) |
| `make model-params` | the model bench at tt, slow and fast at 20 and 150 mV, and the trim bench at each corner, and the per-corner parameter files, outside CI (about 15 minutes) |
| `make demo` | the rectify bench at tt and 100 mV peak, plotted to build/demo/rectify_tt.png; `make doc/plots/rectify_tt.png` copies it into the documents |
| `make doc/plots/rectifier.png`, `make doc/plots/mirror_bank.png` | the layout plots |
| `.ci/run` | what CI runs: `make check`, `make layout`, the pending list, then `signoff run` on every configuration |

While designing, one bench runs at one corner with
`signoff sim signoff/rectifier.toml BENCH --corner tt`, and a block bench
with `signoff sim bench/crossings.toml BENCH --corner tt`.
