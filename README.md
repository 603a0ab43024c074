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
macro, and PD cuts every bias. The mirror bank, with its steering pair,
replicas, mirrors and cancellation sources, is drawn in common-centroid rows
by a klayout.db script and simulated from its extraction.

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
Every figure comes from one run of `make signoff` (`signoff run` on
signoff/rectifier.toml and signoff/mirror_bank.toml), with the mirror bank
simulated from the extraction of its drawn layout and the bias cell,
conveyor and resistor bank from their schematics with estimated wire loads
(signoff's own table calls such rows "met on the schematic"). The corners
are tt (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 0 C, worst-case passives) and
fast (ff, 3.6 V, 70 C, best-case passives). A mismatch row gives mean minus
and plus three sigma of its 30 samples. `scripts/results_table.py` lists
these figures from the run's own tables. The model rows compare the
real-number model with those transistors at tt. The datasheet
(doc/datasheet.rst) gives the conditions, the mismatch spread, noise, supply
rejection, power-down levels, the model's parameters and the typical curves.

| Row | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| function_typical, FW mean error at 100 mV | rectify | within 3% | -0.18% | | |
| function, FW mean error at 100 mV | rectify | within 3% | -0.18% | -0.16% | -0.19% |
| fw_mean at 20 / 150 mV | rectify | within 3% | -0.22% / -0.17% | -0.23% / -0.17% | -0.18% / -0.19% |
| deadzone | deadzone | 2 mV or less | 0 mV | 0 mV | 0 mV |
| offset, 30 samples | offset | within 5 mV | -0.88 to 2.44 mV | | |
| lobe_match at 150 mV (stretch) | rectify | within 0.5% | -0.32% | -0.34% | -0.34% |
| ccii_pm, lowest of IN at VCM and VCM +- 150 mV | loop | 55 deg or more | 72.9 deg | 74.2 deg | 71.6 deg |
| startup after a 1 us / 1 ms ramp | startup | within 3% | -0.18% / -0.18% | -0.16% / -0.16% | -0.19% / -0.19% |
| wakeup at 20 / 150 mV | wakeup | 2% or less | 2.4e-7% / 4.1e-8% | 2.5e-5% / 7.9e-6% | 2.1e-7% / 4.8e-8% |
| pd_current | powerdown | 200 nA or less | | | 4.8 nA |
| idd_active at 150 mV | rectify | 120 uA or less | 81.4 uA | | |
| model_agreement at 20 / 150 mV | model | within 2% | 0.21% / 0.15% | | |
| hp_mean at 100 mV (project) | rectify | within 3% | -0.28% | -0.26% | -0.30% |
| hn_mean at 100 mV (project) | rectify | within 3% | -0.06% | -0.06% | -0.08% |
| hp_wrong, HP's share in the negative half-periods (project) | rectify | 5% or less | 0.12% | 0.13% | 0.12% |
| hn_wrong, HN's share in the positive half-periods (project) | rectify | 5% or less | 0.11% | 0.12% | 0.11% |
| offset_extremes, 30 samples (project) | offset | within 5 mV | | -0.92 to 2.46 mV | -0.83 to 2.43 mV |
| fw_mean_mismatch at 20 mV, 30 samples (project, stretch) | rectify | within 3% | -5.01% to 5.81%, missed | | |
| steer_leak at IN = VCM (project) | steer | 10 nA or less | 4.3 nA | 2.8 nA | 6.4 nA |
| ccii_pm_peak, IN at VCM +- 150 mV (project) | loop | 55 deg or more | 72.9 deg | 74.2 deg | 71.6 deg |
| wake_time at 20 / 150 mV (project) | wakeup | 10 us or less | 3.61 / 3.02 us | 5.02 / 3.72 us | 2.25 / 2.37 us |
| model_e_fw, the model's standing-current error at FW (project) | model | within 0.05 mV | 0.0015 mV | | |
| fw_gain, the bank's FW current gain error (mirror bank) | bank | within 1% | 0.03% | -0.13% | 0.01% |

The drawn mirror bank is 33,969 um2 (134 um by 254 um) and carries 2,694 fF
of wiring capacitance, and it passes the kit's DRC and LVS (`signoff run
signoff/mirror_bank.toml`, SIGNOFF PASS). Every binding row of the
rectifier configuration is met, so it ends SIGNOFF PASS, with one stretch
row missed. The four planted faults are caught: cancel_sink by
function_typical, the same slip (cancel_sink_model) by the model's
standing-current error model_e_fw, which it moves to 9.98 mV, startup_gate
by startup, and layout_fingers by LVS.

The stretch row fw_mean_mismatch is missed. At 20 mV the FW mean is
12.7 mV, and the standing-current residue alone has a sigma of 17.5 nA at
FW, or 0.175 mV and 1.4% of that mean (residue bench, 30 samples at tt,
extracted bank). The design notes (section 3.5) give its contributors. The
specification holds the FW mean on nominal devices, where every corner is
met with margin.

The dead zone reads 0 mV because FW stays above half its ideal value at every
10 uV step of the sweep: the steering through-current and the residue hold FW
slightly above VCM at zero input, more than the systematic offset takes
away. The wake-up error is that small because the released macro has settled
completely within a few microseconds of PD falling, and from then on both
macros follow the same equations. Before that, FW makes an excursion of up
to 138 mV (datasheet section 5, design notes section 3.10), so the outputs
are valid only after the wake-up time. `signoff/pending` holds only the
missed stretch row. The corner crossings were run once with `make
crossings`, before the model and wake_time rows existed; design notes
section 6 holds the table.

![FW, HP and HN against IN at tt](doc/plots/rectify_tt.png)

The plot is made by `make demo` from the schematic at tt, 3.3 V, 27 C and
100 mV peak.

![Mirror bank layout](doc/plots/mirror_bank.png)

The layout plot is made by `make doc/plots/mirror_bank.png` from
build/gds/mirror_bank.gds, which `make layout` draws.

## 2. Pins

The macro has the pins below. PD is a CMOS input on the same supply.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| VCM | input | common mode at VDD/2 from the channel's buffer, 10 ohm or less up to 1 MHz |
| IN | input | 20 to 150 mV peak about VCM, from a 1 kohm source |
| PD | input | high: power-down, every bias cut and every mirror gated off |
| HP | output | VCM + max(IN - VCM, 0) |
| HN | output | VCM + min(IN - VCM, 0) |
| FW | output | VCM + abs(IN - VCM) |

## 3. Contents

The cells are hand-written SPICE subcircuits, one a file. The mirror bank is
also drawn, by a script that places the kit's PCells.

| Path | Contents |
|---|---|
| netlist/bias.spice | beta-multiplier reference, start-up, PD inverters, bias lines |
| netlist/ccii.spice | current conveyor: Miller op-amp with class-AB output and cascoded Z copies |
| netlist/mirror_bank.spice | steering pair and replicas, CM1 to CM4, Io diodes, standing and cancellation sources |
| netlist/resistor_bank.spice | Rin and the three loads, 10 kohm rppd from identical units |
| netlist/rectifier.spice | the top, which only wires the four cells |
| layout/mirror_bank.py | the mirror bank's layout, in common-centroid rows of unit devices |
| layout/rules.py | the project's own measure of two kit rules (LU.b and wide-metal spacing) on a layout |
| bench/ | ngspice testbenches, one for each group of rows, and the block benches; bench/measure holds their measurements |
| bench/crossings.toml | the corner crossings and the block benches, outside CI |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | known-answer cases of the measurements, the rule-check cases, and the planted faults in tests/faults |
| scripts/ | the crossings and curve runs, the plots, the residue split, the mismatch spread table and the results table |
| model/rectifier.sv | timed real-number model of the macro, for chip-level simulation |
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
machines. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off.
SIGNOFF OPEN means that everything that failed is on `signoff/pending`.

| Command | What it does |
|---|---|
| `make check` | the test command: known-answer cases of every measurement, the rule-check cases, the model's tests, and a read of each configuration |
| `make layout` | draws the mirror bank to build/gds/mirror_bank.gds, checking its own two rules as it draws |
| `make signoff` | `signoff run` whole on each configuration in signoff/ |
| `make crossings` | the shortest bench of each block at the eight corner crossings, outside CI (about 9 minutes) |
| `make curves` | the datasheet's curves and model sweeps at tt, outside CI (about 6 minutes) |
| `make demo` | the rectify bench at tt and 100 mV peak, plotted to doc/plots/rectify_tt.png |
| `make doc/plots/mirror_bank.png` | the layout plot |
| `.ci/run` | what CI runs: `make check`, `make layout`, the pending list, then `signoff run` on every configuration |

While designing, one bench runs at one corner with
`signoff sim signoff/rectifier.toml BENCH --corner tt`, and a block bench
with `signoff sim bench/crossings.toml BENCH --corner tt`.
