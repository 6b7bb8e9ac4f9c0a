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

At the end of each integration OUT falls from 1.16 V at x = −0.2 to 0.38 V at x = +0.4 at the
typical corner, a span of 789 mV (`make channel`) that follows the MIM corner from 700 to 896 mV
(the model bench's channel at the five corners, `make model-records`). The whole extracted macro
reads 781.1 mV at tt (`signoff sim signoff/yelmir_macro.toml channel --corner tt`), and the
difference is mostly an extraction artefact. Magic never lets a capm plate shield the met4 above
it from the met3 plate below, so it counts the met4 that contacts each Cf unit's top plate as a
capacitor to the bottom plate, although the kit's MIM device already holds it. With a full met4
sheet over the ten units that came to 623 fF of the 667 fF it put across Cf. The met4 is now
drawn as strips over the via rows alone, the extraction puts 159 fF across Cf, and with the 44
fF that the count of the full sheet found real the span at tt is 781.1 mV × (15.02 + 0.159) /
(15.02 + 0.044) = 787.1 mV, 2 mV under the extracted leaves (datasheet, section Transfer). The
datasheet, `doc/datasheet.rst`, describes the block as a user sees it: its pins, operating
conditions, the timing of RST and EN, the transfer and its model, the results at every corner,
the main curves, the noise and dynamic range, and its behaviour with a broken sensor, beyond the
span and with EN low.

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
channel tt temp=27.0 vdd=1.8: out_xm020=1.1644, out_x000=0.90144, out_xp020=0.63838, out_xp040=0.37528, line_error_pct=0.003178
row channel_tt, met: 0.00317802 % (at most 0.3) at tt temp=27.0 vdd=1.8
row channel, met: 0.00317802 % (at most 0.3) at tt temp=27.0 vdd=1.8
row channel_hot_cap_low, met: 0.00317802 % (at most 0.3) at tt temp=27.0 vdd=1.8
Not a sign-off. Configured netlists; runs in build/signoff/yelmir.sim.channel/spec
```

The first line gives OUT at the end of the integration for x = -0.2, 0, +0.2 and +0.4, in
volts, and how far those four lie from their best line, in % of span. Every row that reads the
channel bench is then judged on that one run, so the row of the hot die with the low MIM
corner appears here at the typical corner too. Its own case (125 °C, 1.62 V) runs in `make test`.
The last line is signoff sim's own. It says that the run was a simulation of the configured
netlists (the drawn cells extracted, the others as schematics) and not a sign-off, and where
the decks and logs are. In a fresh clone with an empty HOME, `make channel` took 2 min 19 s on
this shared machine, about 70 s of it the simulation and the rest the set-up and the layout,
and left 259 MB in `build/` (195 MB of it the Python environment, 43 MB of GDS). It needs
network access once, for pip.

## Layout

Yelmir is delivered as one hard macro, top cell `yelmir`, 411.0 um by 1056.3 um (0.434 mm², the
SIZE of the LEF that `make layout` writes). `make layout` draws it from scripts and writes
`build/gds/yelmir.gds` and, with Magic, `build/lef/yelmir.lef`. Neither is committed.

The bridge core (`yelmir_core`, 377 um by 1008 um) is drawn by `layout/yelmir_core.py`. From the
bottom up it holds three NMOS rows (the subtraction mirror, the amplifier's fold sinks and fold
cascodes as common-centroid quads, its output stage, the NMOS half of the Mref/10 drain
regulation and the bias), a row with the amplifier's resistors, its input pair as a
cross-coupled quad, two PMOS bias rows (the cascoded mirror load as quads, the diode on GREF and
the PMOS half of the drain regulation), the outer and inner arm cascodes in the column order of
their units, and the common-centroid array of the 34 matched PMOS units in three rows at one
pitch, with dummies at both ends. The amplifier's 162 pF capacitor lies over the rows below the
arm cascodes on met3 and met4, and a met3 sheet over the unit array holds every unit source at
one level.

The integrator (`yelmir_integrator`, 98.9 um by 533.7 um) is drawn by
`layout/yelmir_integrator.py` as two leaves, `yelmir_ota` and `yelmir_reset_switch`, and the ten
Cf units. The OTA's input pair, pair cascodes, output mirror, fold sources, fold cascodes and
bleeds are each a common-centroid quad, its 30 pF load lies over the fold and bias rows, and the
Cf array lies over its lower rows with SUM on the top plate. Both scripts share the device
drawing in `layout/draw.py`. Each device group sits in a substrate-tie ring.

The top script `layout/yelmir.py` places the integrator beside the core's lower rows, under the
overhang of its upper rows, and a channel of met2 tracks along the bottom joins VDD, VSS, EN and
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
| IREF | input | analog current | bottom | met3 | 2 | 17.5, 0 | 43 |
| SENSE | analog | analog | bottom | met3 | 2 | 27.1, 0 | 41 |
| SENSE_K | analog | analog, Kelvin sense | bottom | met3 | 2 | 33.1, 0 | 39 |
| REF | analog | analog | bottom | met3 | 2 | 39.1, 0 | 37 |
| REF_K | analog | analog, Kelvin sense | bottom | met3 | 2 | 45.1, 0 | 35 |
| VSS | ground | ground | bottom | met3 | 10 | 55.1, 0 | 33 |
| VDD | supply | power | bottom | met3 | 10 | 81.9, 0 | 26 |
| EN | input | digital | bottom | met3 | 2 | 91.9, 0 | 19 |
| IOUT | output | analog current | bottom | met3 | 2 | 313.1, 0 | 17 |
| SUM | analog | analog | bottom | met3 | 2 | 319.1, 0 | 15 |
| VCM | input | analog | bottom | met3 | 2 | 325.1, 0 | 13 |
| OUT | output | analog | bottom | met3 | 2 | 331.1, 0 | 11 |
| RST | input | digital | bottom | met3 | 2 | 337.1, 0 | 9 |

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
| Integrator outputs at x = -0.2, 0, 0.2, 0.4 from their best line, % of span, typical | at most 0.3 % | 0.003178 |  |  |  |  | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Integrator outputs at x = -0.2, 0, 0.2, 0.4 from their best line, % of span | at most 0.3 % | 0.003178 | 0.001641 | 0.003868 | 0.007475 | 0.006229 | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| End-point nonlinearity of the output current at SUM, reset closed, % of span | at most 0.1 % | 0.008861 | 0.003827 | 0.004194 | 0.01756 | 0.0127 | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Offset referred to x, before trim, mean and 3 sigma | at least -0.015, at most 0.015 | -0.008848 to 0.008648 (mean minus and plus 3 sigma of 30 samples) |  |  |  |  | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Gain error of the output current, before trim, mean and 3 sigma | at least -1.5, at most 1.5 % | -0.301 to 0.5221 (mean minus and plus 3 sigma of 30 samples) |  |  |  |  | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Equipotential loop phase margin at both span ends | at least 50 deg | 81.1 | 88.54 | 62.07 | 69.1 | 89.3 | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Span over rms output current noise, 10 Hz to 250 kHz, sinc-weighted 2 us integration, .noise estimate | at least 72 dB |  | 73.54 |  |  |  | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Supply current including the Iref mirror, 1.8 V, 27 C, x = +0.4, each process | at most 1.1 mA | 0.8808 (temp=27 vdd=1.8) | 0.8746 (temp=27 vdd=1.8) | 0.8735 (temp=27 vdd=1.8) | 0.8871 (temp=27 vdd=1.8) | 0.8879 (temp=27 vdd=1.8) | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Integrator OTA phase margin with reset closed | at least 50 deg | 64.4 | 66.34 | 61.56 | 62.7 | 66.55 | extracted leaves yelmir_ota, yelmir_reset_switch | met |
| Settling of the output current to 0.1 % of span after EN rises | at most 20 us | 7.973 | 12.85 | 5.167 | 4.455 | 13.48 | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Model against transistors on the four integrator outputs, % of span | at most 0.2 % | 0.02208 | 0.01936 | 0.03078 | 0.01408 | 0.02272 | model, fitted to block runs on the extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Dynamic range on the model (mean of N = 16 conversions, 1/f terms from 10 Hz) | at least 80 dB | 82.85 | 82.38 | 83.33 | 83.26 | 82.24 | model, fitted to block runs on the extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met (stretch) |
| End-point nonlinearity, stretch goal | at most 0.05 % | 0.008861 | 0.003827 | 0.004194 | 0.01756 | 0.0127 | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met (stretch) |
| Integrator outputs at x = -0.2, 0, 0.2, 0.4 from their best line, % of span, hot die with low MIM | at most 0.3 % |  |  | 0.00223 (temp=125 vdd=1.62) | 0.005034 (temp=125 vdd=1.62) |  | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| OUT's reading in x per volt of VDD from 1.62 to 1.98 V, the larger of x = 0 and +0.4 | at most 0.003 x/V | 0.001599 | 0.002 | 0.002626 | 0.001745 | 0.001621 | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Span at OUT over the rms noise of OUT sampled at the end of the 2 us integration, core to 30 MHz, .noise estimate | at least 72 dB |  | 72.31 |  |  |  | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Output current's reading in x per volt of VDD ripple at 1 kHz, reset closed, worse span end | at most 0.005 x/V | 0.001821 | 0.002692 | 0.002977 | 0.001839 | 0.002255 | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Output current's reading in x per volt of VDD ripple at 100 kHz, reset closed, worse span end | at most 0.05 x/V | 0.03297 | 0.0413 | 0.03573 | 0.02869 | 0.04085 | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Output current's reading in x per volt of VDD ripple at 1 MHz, reset closed, worse span end | at most 0.3 x/V | 0.1085 | 0.1126 | 0.2285 | 0.1213 | 0.1031 | extracted leaves yelmir_core, yelmir_ota, yelmir_reset_switch, Cf units as kit devices | met |
| Equipotential loop phase margin at both span ends, drawn core extracted (yelmir_core) | at least 50 deg | 81.1 | 88.54 | 62.07 | 69.1 | 89.3 | extracted yelmir_core | met |
| Integrator loop phase margin with reset closed, drawn OTA extracted (yelmir_integrator) | at least 50 deg | 64.4 | 66.34 | 61.56 | 62.7 | 66.55 | extracted leaves yelmir_ota, yelmir_reset_switch | met |
| Integrator loop phase margin with reset closed and 10 pF on SUM, the datasheet's largest (yelmir_integrator) | at least 50 deg | 69.56 (csum=10p) | 72.38 (csum=10p) | 69.77 (csum=10p) | 67.88 (csum=10p) | 71.82 (csum=10p) | extracted leaves yelmir_ota, yelmir_reset_switch | met |
| Integrator outputs at x = -0.2, 0, 0.2, 0.4 from their best line, % of span, whole macro extracted (yelmir_macro) | at most 0.3 % | 0.003138 | 0.0009669 | 0.004264 | 0.007209 | 0.005893 | whole macro extracted | met |
| Detailed router's DRC markers in the chip, both pin placements (yelmir_macro) | at most 0 | 0 |  |  |  |  | LEF and blackbox, placed and routed | met |
| Nets that check_antennas finds in violation in the chip, both pin placements (yelmir_macro) | at most 0 | 0 |  |  |  |  | LEF and blackbox, placed and routed | met |
| Macro pins joined by chip wire to their die pin or to the power grid, both pin placements (yelmir_macro) | at least 13 | 13 |  |  |  |  | LEF and blackbox, placed and routed | met |
| VDD and VSS each joined by pdngen's vias to the chip's power grid, both pin placements (yelmir_macro) | at least 2 | 2 |  |  |  |  | LEF and blackbox, placed and routed | met |
| Chip wire inside the macro's outline beyond pin access and the straps' own vias, both pin placements (yelmir_macro) | at most 0 um | 0 |  |  |  |  | LEF and blackbox, placed and routed | met |
<!-- end of the generated results table -->

That run (commit 7ef640b, named on the first line of `doc/results.rst`) came before the
equipotential amplifier was redesigned for supply rejection, so the table holds the old core's
figures and no psrr or out_supply row. In it every configuration ended in SIGNOFF PASS and
every row was met, with nothing on `signoff/pending`. The rows of `signoff/yelmir.toml` ran on
the extracted leaves (yelmir_core, yelmir_ota and yelmir_reset_switch, with the Cf units as kit
devices), the integrator's row on the extracted OTA and reset switch, the macro's row on the
whole extracted macro, and the chip rows on the macro's LEF and blackbox, placed and routed by
OpenROAD. The planted faults now aimed at the new amplifier are the first-stage capacitor wired
past its nulling resistor (phase margin row), the Mref/10 copy drawn 1 um short (gain error
row), the first-stage capacitor returned to VDD (psrr_100khz row), the first-stage capacitor
drawn with its plates exchanged (the core's LVS) and the OTA's load strapped with its plates
exchanged (the OTA's LVS). The macro's LEF holds its 13 pins, each on the boundary, with their
directions and uses, and its obstructions cover the outline on every routing layer
(`tests/test_lef.py`).

The figures of the redesigned core in this README and in the datasheet come from the runs
named beside them. At tt the four outputs of `make channel` are those shown above, and the
supply rejection referred to x at the worse span end is 0.0018, 0.033 and 0.11 per volt at
1 kHz, 100 kHz and 1 MHz (0.0030, 0.041 and 0.23 at the worst corner), from the
characteristics run of `make datasheet`.

Runs too long for CI are recorded in `results/`, each with the command that wrote it. Every
record below was made again after the amplifier's redesign, on the netlists and layout of commit
e854d11, on the extracted leaves (yelmir_core, yelmir_ota and yelmir_reset_switch, with the Cf
units as kit devices) unless it says otherwise.

- `make crossings` (`results/crossings.rst`) runs the shortest benches at 40 corner crossings.
  Every binding limit is met. The worst phase margin is 62.1 deg at ss, 1.62 V, -40 C, low
  passives, x = +0.4, and the worst nonlinearity 0.087 % at fs, 1.98 V, 125 C, high passives,
  under the 0.1 % limit and over the 0.05 % stretch row, with the channel's worst line error
  of 0.047 % at the same corner. The worst start-up is 15.3 us and the integrator's least
  phase margin 60.6 deg, both at fs, 1.62 V, 125 C.
- `make mismatch` (`results/mismatch.rst`) runs the linearity bench with 200 fixed-seed
  mismatch samples at tt. The offset's mean plus and minus 3 sigma spans -0.0089 to 0.0085,
  the gain error's -0.27 to 0.51 %, and the worst nonlinearity is 0.058 % (one sample over the
  stretch row's 0.05 %).
- `make wires` (`results/wire_resistance.rst`) runs the linearity bench at tt, ss_cold and
  ff_hot with the drawn cells extracted with wire resistance as well, since `signoff run`
  extracts capacitance only. Its run on the redesigned core did not finish in the session that
  redesigned it (the resistive extraction of the new core needs gmin stepping at every point), so
  `results/wire_resistance.rst` still holds the run on the earlier core.
- `make datasheet` (`results/datasheet_runs.rst`) runs the benches behind the datasheet's
  curves, special cases and electrical characteristics, at the corners that the table names,
  and draws `doc/plots/`.
- `make model-records` runs the model bench at the five corners and writes, from the model,
  the transfer at 601 points of x (`results/model_transfer.rst` and `.csv`), the noise
  spectrum from 10 Hz to 10 MHz with the dynamic range against the number of averaged
  conversions (`results/model_noise.rst`), a two-point calibration of the four outputs
  (`results/model_calibration.rst`) and the fitted parameters (`results/model_parameters.rst`).
  Every corner keeps IOUT within 0.018 % and OUT within 0.032 % of span of their lines on all
  601 points, the model agrees with the four outputs of the transistors to within 0.031 % of
  span (ss_cold), and the dynamic range at N = 16 is 82.24 to 83.33 dB.

`make margins` writes the least saturation margin of every signal-path transistor at every
corner and both span ends to `doc/margins.rst`, on the schematic netlists. Every device keeps
at least 50 mV, and the least is the amplifier's input pair with 57.2 mV at ff_hot, x = -0.2.

The make targets set their own core counts, up to 8. On this shared machine the records were
run on at most 4 cores, with the commands behind the targets called directly
(`python -m yelmir.records crossings -j 4`, the same for `mismatch`, `python -m yelmir.margins
-j 4` and `python -m yelmir.model_records -j 1`), and with
`make datasheet DATASHEET_CORES=4`. The core count changes a record's time and not its figures.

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
