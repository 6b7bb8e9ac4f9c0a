# Yelmir

Yelmir is a SKY130 hard IP block: a linearized current-mode Wheatstone bridge front end for one
resistive sensor (RTD or strain gauge, R = 2.5 kOhm) against an external reference resistor.
The excitation current Iref (100 uA) flows only into the sensor arm. An equipotential amplifier
drives the reference arm until both arm nodes sit at the same voltage, so the reference arm
carries Iref(1+x) with x = dR/R. Cascoded one-tenth copies of both arm currents are subtracted
at the summing node, which gives IOUT = x·Iref/10, and a folded-cascode integrate-and-reset
stage on a 15 pF MIM capacitor turns 2 us of that current into a voltage at OUT. This is the
linearization of the current-mode bridge in Farshidi, "A Low-Voltage Current-Mode Wheatstone
Bridge using CMOS Transistors", section IV, built with cascoded mirrors.

```
                VDD
 IREF ─► input diode ═╤═ Mexc ─── Is = Iref ────────► SENSE ──┬── Rs = R(1+x) ── VSS
 (100 uA out)         │                              SENSE_K ─┘
                      └═ Mexc/10 ── Is/10 ─► NMOS subtraction mirror      │ (−)
                                                       │           equipotential amplifier
                         Mref/10 ── Ir/10 ─────────────┤                  │ (+)   ▲
                            ▲                          │    Mref ── Ir ──►│ REF ──┴── Rref = R ── VSS
                            └──── gate (GREF) ◄────────┼───────────────── amplifier output
                                                       ▼                  REF_K joined at Rref
                                   IOUT = (Ir − Is)/10 = x·Iref/10
 ─────────────────────────────────────── yelmir_core ──┼─────────────────────────────────────────
                                                       ▼ SUM (VCM = 0.9 V)
                        yelmir_integrator: folded-cascode OTA, 15 pF MIM, NMOS reset switches ─► OUT
```

At the end of each integration OUT falls from 1.17 V at x = −0.2 to 0.38 V at x = +0.4 at the
typical corner, a span of 791 mV that follows the MIM corner from 702 to 902 mV (the model
bench's channel runs at the five corners, `make model-records`). The whole extracted macro
reads 782.9 mV at tt (channel bench of `signoff run signoff/yelmir_macro.toml`), and the
difference is an extraction artefact. Magic never lets a capm plate shield the met4 above it
from the met3 plate below, so it counts the met4 that contacts each Cf unit's top plate as a
capacitor to the bottom plate, although the kit's MIM device already holds it. With a full met4
sheet over the ten units that came to 623 fF of the 667 fF it put across Cf, and the macro read
757 mV. The met4 is now drawn as strips over the via rows alone, the extraction puts 158 fF
across Cf, and with the 44 fF that is real the span at tt is 782.9 mV × (15.01 + 0.158) /
(15.01 + 0.044) = 788.8 mV, about 789 mV (datasheet, section Transfer). The datasheet,
`doc/datasheet.rst`, describes the block as a user sees it: its pins, operating conditions, the
timing of RST and EN, the transfer and its model, the results at every corner, the main curves,
the noise and dynamic range, and its behaviour with a broken sensor, beyond the span and with
EN low.

## Getting started

On a fresh clone two commands do the whole set-up, each building what it needs (the missing
apt tools, the Python environment and every layout):

```
make channel    # the whole channel at the typical corner, its drawn cells extracted
make test       # the measurement tests and signoff run on every configuration, as CI runs them
```

The machine must already hold `signoff`, the SKY130 kit under `PDK_ROOT` and a Python with the
klayout module in `PYTHON_EXE`, as the Commands section below describes. Only a last line of
SIGNOFF PASS from `signoff` is signed off.

`make channel` simulates the channel once, at the typical corner, and prints one line of
results followed by the rows that judge it:

```
channel tt temp=27.0 vdd=1.8: out_xm020=1.1677, out_x000=0.90413, out_xp020=0.64049, out_xp040=0.37674, line_error_pct=0.0069968
row channel_tt, met: 0.00699677 % (at most 0.3) at tt temp=27.0 vdd=1.8
row channel, met: 0.00699677 % (at most 0.3) at tt temp=27.0 vdd=1.8
row channel_hot_cap_low, met: 0.00699677 % (at most 0.3) at tt temp=27.0 vdd=1.8
Not a sign-off. Configured netlists; runs in build/signoff/yelmir.sim.channel/spec
```

The first line gives OUT at the end of the integration for x = -0.2, 0, +0.2 and +0.4, in
volts, and how far those four lie from their best line, in % of span. Every row that reads the
channel bench is then judged on that one run, so the row of the hot die with the low MIM
corner appears here at the typical corner too. Its own case (125 °C, 1.62 V) runs in `make test`.
The last line is signoff sim's own. It says that the run was a simulation of the configured
netlists (the drawn cells extracted, the others as schematics) and not a sign-off, and where
the decks and logs are. In a fresh clone with an empty HOME, `make channel` took 1 min 49 s to
2 min on this shared machine, about 55 s of it the simulation and the rest the set-up and the
layout, and left 257 to 258 MB in `build/` (195 MB of it the Python environment, 43 MB of GDS).
It needs network access once, for pip.

## Layout

Yelmir is delivered as one hard macro, top cell `yelmir`, 402.9 um by 963.4 um (0.388 mm², the
figure `yelmir.area_um2` of `signoff run signoff/yelmir_macro.toml`). `make layout` draws it from
scripts and writes `build/gds/yelmir.gds` and, with Magic, `build/lef/yelmir.lef`. Neither is
committed.

The bridge core (`yelmir_core`, 362 um by 915 um) is drawn by `layout/yelmir_core.py`. From the
bottom up it holds the NMOS rows (the subtraction mirror and the amplifier's load, each as a
cross-coupled quad), the amplifier's input pair as a cross-coupled quad, the PMOS bias row, the
outer and inner arm cascodes in the column order of their units, and the common-centroid array
of the 34 matched PMOS units in three rows at one pitch, with dummies at both ends. The 88 pF
Miller capacitor lies over the cascodes on met3 and met4, and a met3 sheet over the unit array
holds every unit source at one level.

The integrator (`yelmir_integrator`, 98.9 um by 533.9 um) is drawn by
`layout/yelmir_integrator.py` as two leaves, `yelmir_ota` and `yelmir_reset_switch`, and the ten
Cf units. The OTA's input pair, pair cascodes, output mirror, fold sources, fold cascodes and
bleeds are each a common-centroid quad, its 30 pF load lies over the fold and bias rows, and the
Cf array lies over its lower rows with SUM on the top plate. Both scripts share the device
drawing in `layout/draw.py`. Each device group sits in a substrate-tie ring.

The top script `layout/yelmir.py` places the integrator beside the core's lower rows, under the
overhang of the unit array, and a channel of met2 tracks along the bottom joins VDD, VSS, EN and
IBIAS between the two cells. All 13 pins are met3 rectangles on the bottom edge, each labelled
over its whole area, so the LEF holds one rectangle for each. The five pins that reach only
gates (EN, RST, VCM, SENSE_K and REF_K) each have a 4 um² antenna diode to the substrate under
the pin. VDD and VSS also run as two met4 straps, 20 um tall, across the top of the macro over
the unit array, for the chip's met5 power stripes to via onto. The LEF gives every pin its
direction and use, obstructs the whole outline on li1 to met5 outside the pins (met5 stays open
over the two straps alone), and holds SYMMETRY X Y. The GDS has a prBoundary outline at the
LEF's SIZE.

| Pin | Direction | Type | Edge | Layer | Width (um) | Centre x, y (um) | Runs in (um) |
|---|---|---|---|---|---|---|---|
| IREF | input | analog current | bottom | met3 | 2 | 15.1, 0 | 43 |
| SENSE | analog | analog | bottom | met3 | 2 | 29.5, 0 | 41 |
| SENSE_K | analog | analog, Kelvin sense | bottom | met3 | 2 | 35.5, 0 | 39 |
| REF | analog | analog | bottom | met3 | 2 | 41.5, 0 | 37 |
| REF_K | analog | analog, Kelvin sense | bottom | met3 | 2 | 47.5, 0 | 35 |
| VSS | ground | ground | bottom | met3 | 10 | 57.5, 0 | 33 |
| VDD | supply | power | bottom | met3 | 10 | 71.5, 0 | 26 |
| EN | input | digital | bottom | met3 | 2 | 81.5, 0 | 19 |
| IOUT | output | analog current | bottom | met3 | 2 | 305.0, 0 | 17 |
| SUM | analog | analog | bottom | met3 | 2 | 311.0, 0 | 15 |
| VCM | input | analog | bottom | met3 | 2 | 317.0, 0 | 13 |
| OUT | output | analog | bottom | met3 | 2 | 323.0, 0 | 11 |
| RST | input | digital | bottom | met3 | 2 | 329.0, 0 | 9 |

The direction is the datasheet's (section Pins). Each pin's met3 runs in from the bottom edge
to its track, as far as the last column gives (`$PYTHON_EXE layout/pins.py build/gds/yelmir.gds`),
and a chip wire can join it anywhere along that length. IOUT and SUM are two pins side by side,
and the chip joins them with a short wire. SUM may carry up to 10 pF beyond the integrator,
the block's own IOUT and a second core's included (datasheet, section Joining IOUT and SUM).

## What a chip team receives

| View | What it is | How it is made |
|---|---|---|
| `build/gds/yelmir.gds` | The layout of the macro, top cell `yelmir`, every cell named `yelmir_…` | `make layout`, from the scripts in `layout/`. Not committed |
| `build/lef/yelmir.lef` | The abstract for placement and routing: SIZE, SYMMETRY, the 13 pins with their direction, use and antenna areas, the power straps, and obstructions over the whole outline | `make layout`: Magic writes the pins from the GDS (`layout/lef.tcl`), and `yelmir/lef.py` replaces its obstructions. Not committed |
| `ip/*.spice` | The SPICE netlists, `ip/yelmir.spice` with the subcircuit `yelmir` and a file for each block below it | Written by hand, and held to the layout by signoff's LVS |
| `verilog/yelmir.v` | The blackbox module with every pin, and VDD and VSS under `ifdef USE_POWER_PINS` | Written by hand |
| `xschem/yelmir.sym` | The schematic symbol with the 13 pins and their directions. Its netlist line instances `yelmir` in the pin order of `ip/yelmir.spice`, and it includes every netlist of `ip/` | Written by hand. The chip adds `xschem/` to its `XSCHEM_LIBRARY_PATH` |
| `doc/datasheet.rst` | The datasheet | Written by hand, with its results table and electrical characteristics from `make results-table`, `lef.py`, which rewrites the LEF's obstructions over the whole outline, and `chip.py`, which runs the chip bench in OpenROAD and measures its routed wires |

![Layout of the yelmir macro](doc/layout.png)

The picture is made by `make plots` (`layout/plot.py`) from the GDS that `make layout` writes.

## Results

The table below is the datasheet's results table. It is written by `make results-table`
(`python -m yelmir.results_table`) from the values that the last `signoff run` of each
configuration left in `build/signoff/NAME/spec/values.csv`, and its first line in
`doc/results.rst` names that run. The Netlist column gives what each row ran on, from the
cells that its configuration lists. A drawn cell is Magic's extraction of its layout
(capacitance only), and a cell without a layout is its schematic, which signoff's own table
reports as "met on the schematic". The model row compares the Python model, fitted to block
runs at the same corner, with the transistors.

<!-- results table: generated by python -m yelmir.results_table, do not edit -->
| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| Integrator outputs at x = -0.2, 0, 0.2, 0.4 from their best line, % of span, typical | at most 0.3 % | 0.006997 |  |  |  |  | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Integrator outputs at x = -0.2, 0, 0.2, 0.4 from their best line, % of span | at most 0.3 % | 0.006997 | 0.001992 | 0.007724 | 0.01405 | 0.005802 | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| End-point nonlinearity of the output current at SUM, reset closed, % of span | at most 0.1 % | 0.01622 | 0.001689 | 0.0217 | 0.03102 | 0.007628 | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Offset referred to x, before trim, mean and 3 sigma | at least -0.015, at most 0.015 | -0.009309 to 0.01064 (mean minus and plus 3 sigma of 30 samples) |  |  |  |  | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Gain error of the output current, before trim, mean and 3 sigma | at least -1.5, at most 1.5 % | -0.1377 to 0.4148 (mean minus and plus 3 sigma of 30 samples) |  |  |  |  | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Equipotential loop phase margin at both span ends | at least 50 deg | 73.46 | 84.25 | 60.68 | 61.59 | 85.47 | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Span over rms output current noise, 10 Hz to 250 kHz, sinc-weighted 2 us integration, .noise estimate | at least 72 dB |  | 73.95 |  |  |  | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Supply current including the Iref mirror, 1.8 V, 27 C, x = +0.4, each process | at most 1.1 mA | 0.727 (temp=27 vdd=1.8) | 0.7254 (temp=27 vdd=1.8) | 0.7245 (temp=27 vdd=1.8) | 0.7284 (temp=27 vdd=1.8) | 0.7292 (temp=27 vdd=1.8) | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Integrator OTA phase margin with reset closed | at least 50 deg | 62.92 | 63.43 | 57.58 | 61.83 | 64.26 | extracted leaves yelmir_ota, yelmir_reset_switch | met |
| Settling of the output current to 0.1 % of span after EN rises | at most 20 us | 8.87 | 12.78 | 5.839 | 5.898 | 13.53 | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Model against transistors on the four integrator outputs, % of span | at most 0.2 % | 0.01678 | 0.03408 | 0.02904 | 0.007999 | 0.03343 | model, fitted to block runs on the extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Dynamic range on the model (mean of N = 16 conversions, 1/f terms from 10 Hz) | at least 80 dB | 83.73 | 83.15 | 84.1 | 84.19 | 83.15 | model, fitted to block runs on the extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met (stretch) |
| End-point nonlinearity, stretch goal | at most 0.05 % | 0.01622 | 0.001689 | 0.0217 | 0.03102 | 0.007628 | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met (stretch) |
| Integrator outputs at x = -0.2, 0, 0.2, 0.4 from their best line, % of span, hot die with low MIM | at most 0.3 % |  |  | 0.006243 (temp=125 vdd=1.62) | 0.00309 (temp=125 vdd=1.62) |  | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Span at OUT over the rms noise of OUT sampled at the end of the 2 us integration, core to 30 MHz, .noise estimate | at least 72 dB |  | 72.61 |  |  |  | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Equipotential loop phase margin at both span ends, drawn core extracted (yelmir_core) | at least 50 deg | 73.46 | 84.25 | 60.68 | 61.59 | 85.47 | extracted yelmir_core | met |
| Integrator loop phase margin with reset closed, drawn OTA extracted (yelmir_integrator) | at least 50 deg | 62.92 | 63.43 | 57.58 | 61.83 | 64.26 | extracted leaves yelmir_ota, yelmir_reset_switch | met |
| Integrator loop phase margin with reset closed and 10 pF on SUM, the datasheet's largest (yelmir_integrator) | at least 50 deg | 65.3 (csum=10p) | 63.11 (csum=10p) | 57.01 (csum=10p) | 65.59 (csum=10p) | 64.75 (csum=10p) | extracted leaves yelmir_ota, yelmir_reset_switch | met |
| Integrator outputs at x = -0.2, 0, 0.2, 0.4 from their best line, % of span, whole macro extracted (yelmir_macro) | at most 0.3 % | 0.00674 | 0.002325 | 0.007481 | 0.01381 | 0.006143 | whole macro extracted | met |
| Detailed router's DRC markers in the chip, both pin placements (yelmir_macro) | at most 0 | 0 |  |  |  |  | LEF and blackbox, placed and routed | met |
| Nets that check_antennas finds in violation in the chip, both pin placements (yelmir_macro) | at most 0 | 0 |  |  |  |  | LEF and blackbox, placed and routed | met |
| Macro pins joined by chip wire to their die pin or to the power grid, both pin placements (yelmir_macro) | at least 13 | 13 |  |  |  |  | LEF and blackbox, placed and routed | met |
| VDD and VSS each joined by pdngen's vias to the chip's power grid, both pin placements (yelmir_macro) | at least 2 | 2 |  |  |  |  | LEF and blackbox, placed and routed | met |
| Chip wire inside the macro's outline beyond pin access and the straps' own vias, both pin placements (yelmir_macro) | at most 0 um | 0 |  |  |  |  | LEF and blackbox, placed and routed | met |
<!-- end of the generated results table -->

In that run every configuration ended in SIGNOFF PASS and every row was met, with nothing on
`signoff/pending`. The rows of `signoff/yelmir.toml` ran on the extracted leaves (yelmir_core,
yelmir_ota and yelmir_reset_switch, with the Cf units as kit devices), the integrator's row on the
extracted OTA and reset switch, the macro's row on the whole extracted macro, and the chip
rows on the macro's LEF and blackbox, placed and routed by OpenROAD. The four
planted faults were caught: the Miller capacitor wired past its nulling resistor failed the
phase margin row (18.8 deg at ss_cold), the Mref/10 copy drawn 1 um short failed the gain error
row (6.3 % at 3 sigma), the Miller capacitor drawn with its plates exchanged failed the core's
LVS, and the OTA's load strapped with its plates exchanged failed the OTA's LVS (VSS shorted to
OUT). The macro's LEF holds its 13 pins, each on the boundary, with their directions and uses, and
its obstructions cover the outline on every routing layer (`tests/test_lef.py`).

Runs too long for CI are recorded in `results/`, each with the command that wrote it:

- `make crossings` (`results/crossings.rst`) runs the shortest benches at 40 corner crossings.
  Every figure is met. The worst phase margin is 62.0 deg at ss, 1.98 V, -40 C, low passives,
  x = +0.4, and the worst nonlinearity 0.039 % at the same corner.
- `make mismatch` (`results/mismatch.rst`) runs the linearity bench with 200 fixed-seed
  mismatch samples at tt. The offset's mean plus and minus 3 sigma spans -0.0089 to 0.0083,
  the gain error's -0.15 to 0.45 %, and the worst nonlinearity is 0.027 %.
- `make wires` (`results/wire_resistance.rst`) runs the linearity bench at tt, ss_cold and
  ff_hot with the core extracted with wire resistance as well, since `signoff run` extracts
  capacitance only. Nonlinearity, offset and gain error stay within 0.003 %, 0.0004 and 0.02 %
  of the capacitance-only figures.
- `make datasheet` (`results/datasheet_runs.rst`) runs the benches behind the datasheet's
  curves and special cases, at the corners that the table names, and draws `doc/plots/`.
- `make model-records` runs the model bench at the five corners and writes, from the model,
  the transfer at 601 points of x (`results/model_transfer.rst` and `.csv`), the noise
  spectrum from 10 Hz to 10 MHz with the dynamic range against the number of averaged
  conversions (`results/model_noise.rst`), a two-point calibration of the four outputs
  (`results/model_calibration.rst`) and the fitted parameters (`results/model_parameters.rst`).
  Every corner keeps IOUT within 0.031 % and OUT within 0.023 % of span of their lines on all
  601 points.

The records of `make crossings`, `make mismatch`, `make wires` and `make margins` were made
before the integrator was drawn, with the integrator as its schematic, and were not run again
on the drawn integrator. The linearity bench behind the mismatch and wire records holds SUM
with reset closed, so the integrator's layout reaches them only through SUM's level. None of
the records, `make datasheet` and `make model-records` included, was run again after the MIM
arrays' met4 was drawn as strips. Against the results table before it, that change moved the
extracted loops' margins by under 2 deg, the start-up settling by under 0.6 us, the noise rows
by under 0.04 dB and the line errors by under 0.001 % of span, and the circuits and the
schematics are unchanged.

`make margins` writes the least saturation margin of every signal-path transistor at every
corner and both span ends to `doc/margins.rst`, on the schematic netlists.

## Commands

The machine must already hold the project's sign-off tool `signoff`, the SKY130 kit under
`PDK_ROOT` (default `/opt/pdk`), and a Python with the klayout module in `PYTHON_EXE` (default
`/opt/eda/bin/python3`). Everything else is set up by the first two commands below on a fresh
clone. `tools/install.sh` installs ngspice, Magic, Netgen, Yosys, xschem, make and python3-venv
with apt-get when one of them is missing, and fails with a message when signoff, OpenROAD
(which apt does not carry), the OpenROAD flow's sky130hd platform under `FLOW_HOME`, the kit or
klayout is not there. The Python environment is then built in `build/venv` from `requirements.txt`, and every
layout is drawn into `build/gds/`. CI runs the same script.

signoff runs the benches at every corner and holds each figure to the specification. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every figure still missed
stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make channel` | Sets up the machine, the environment and the layout, then runs the whole channel once at the typical corner and prints the four outputs (`out_xm020` to `out_xp040`, volts), `line_error_pct` and the rows that judge that run |
| `make test` | Sets up the same, runs the measurement tests and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`, as CI does |
| `make layout` | Draws the core, the integrator and the macro into `build/gds/` with `$PYTHON_EXE`, and writes the LEF `build/lef/yelmir.lef` with Magic and `yelmir/lef.py` |
| `make chip` | Places the macro in a 1.2 by 1.6 mm die with OpenROAD, joins VDD and VSS to a power grid with pdngen, routes the other pins from every edge and then from the top edge alone, and prints DRC markers, antenna violations, pins reached, supplies joined and chip wire inside the macro for each run (the chip bench of `signoff/yelmir_macro.toml`, in `build/chip/`) |
| `make plots` | Renders the macro to `doc/layout.png` |
| `make margins` | Simulates the whole channel at every corner and both span ends, and writes the least saturation margin of every signal-path transistor to `doc/margins.rst`. It fails when a run fails or a device keeps less than 50 mV |
| `make crossings` | Runs the shortest benches at 40 crossing corners and writes `results/crossings.rst`, misses included |
| `make mismatch` | Runs the linearity bench with 200 fixed-seed mismatch samples at tt and writes `results/mismatch.rst` |
| `make wires` | Runs the linearity bench at three corners with the core extracted with and without wire resistance, and writes `results/wire_resistance.rst` |
| `make datasheet` | Runs the `signoff sim` commands behind the datasheet's curves, special cases and electrical characteristics on `DATASHEET_CORES` cores (default 4), draws `doc/plots/*.png` and writes their figures to `results/datasheet_runs.rst`. A failed run fails the target |
| `make model-records` | Runs the model bench at the five corners and writes the model's records to `results/model_*.rst` and `results/model_transfer.csv` |
| `make results-table` | Writes `doc/results.rst` and the README's results table from the last `signoff run` of each configuration, and the datasheet's electrical characteristics, `doc/characteristics.rst`, from that run and the characteristics run of `make datasheet` |

A hand-run `signoff sim` needs the environment's Python first on the path, since the benches'
post scripts import numpy from it:

```
export PATH=$PWD/build/venv/bin:$PATH
signoff sim signoff/yelmir.toml linearity --corner tt -j 2 --samples 0
```

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | Hand-written SPICE subcircuits, one block a file, with `yelmir.spice` as the top level |
| `layout/` | The drawing scripts of the core, the integrator and the macro, their shared device drawing, the LEF script for Magic, the script that renders the layout to a PNG and `pins.py`, which lists each pin's edge, width and depth from a GDS |
| `verilog/` | The macro's blackbox module |
| `xschem/` | The macro's schematic symbol |
| `benches/` | ngspice testbenches, one for each bench of `signoff/yelmir.toml`, and their shared fixture |
| `yelmir/` | `measure.py`, the line fits, loop-gain margin, settling and noise integration used by the benches, `margins.py` behind `make margins`, `records.py` behind `make crossings`, `make mismatch` and `make wires`, `sheet.py` behind `make datasheet`, `model.py` (the channel's behavioural model), `model_bench.py` (the model bench that signoff runs), `model_records.py` behind `make model-records`, and `results_table.py` and `characteristics.py` behind `make results-table` |
| `signoff/` | The four sign-off configurations (`yelmir.toml` for every row of the specification, `yelmir_core.toml` for the drawn core, `yelmir_integrator.toml` for the drawn OTA and `yelmir_macro.toml` for the whole macro with its LEF and the chip bench), the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, the model and the views (the LEF, the pins in the GDS, the blackbox read by Yosys and the symbol netlisted by xschem), the chip bench's OpenROAD script in `tests/chip/`, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `results/` | Records of runs too long for CI |
| `doc/` | The datasheet with its generated results table and electrical characteristics, design review, design notes, the saturation margins that `make margins` records, the layout picture and the datasheet's plots in `doc/plots/` |
