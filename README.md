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
                        yelmir_integrator: folded-cascode OTA, 15 pF MIM, NMOS reset switch ─► OUT
```

OUT = 0.9 V − (2 us / 15 pF)·IOUT at the end of each integration, from 1.17 V at x = −0.2 to
0.37 V at x = +0.4.

## Layout

The bridge core (`yelmir_core`) is drawn by `layout/yelmir_core.py`, which CI runs before the
sign-off. It is 362 um by 909 um. From the bottom up it holds the NMOS rows (the subtraction
mirror and the amplifier's load, each as a cross-coupled quad), the amplifier's input pair as a
cross-coupled quad, the PMOS bias row, the outer and inner arm cascodes in the column order of
their units, and the common-centroid array of the 34 matched PMOS units with dummies at both
ends. The 88 pF Miller capacitor lies over the cascodes on met3 and met4, and a met3 sheet over
the unit array holds every unit source at one level. Each device group sits in a substrate-tie
ring, and the nets run in met2 channels between the rows and on a met3 spine on the left edge,
where the ports are labelled. The integrator stays a schematic.

![Layout of yelmir_core](doc/layout.png)

The picture is made by `make plots` (`layout/plot.py`) from the GDS that `make layout` writes.

## Results

Every figure below comes from the CI script (`.ci/run`) run on 2026-12-24 in a clean clone
with an empty HOME, which ran `signoff run signoff/yelmir.toml` and
`signoff run signoff/yelmir_core.toml` whole, and was copied from the tables that they wrote
to `build/signoff/NAME/spec/table.md`. Worst is the worst figure over the corners, span ends
and mismatch samples that the row asks for. In the runs of `signoff/yelmir.toml` the core is
Magic's extraction of the drawn layout (capacitance only) and the integrator is its
schematic. signoff's own table calls such a run "met on the schematic", since one of its cells
is a schematic. The model rows are not measured yet, and `signoff/pending` lists them with
every other part not built yet, so that configuration ends in SIGNOFF OPEN. The drawn core's
own configuration, with DRC in both decks, LVS, extraction, its loop row and its fault, ends in
SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Integrator outputs at x = -0.2, 0, 0.2, 0.4 from their best line, % of span, typical | at most 0.3 | 0.007026 | % | tt | core extracted, integrator schematic | met |
| Integrator outputs at x = -0.2, 0, 0.2, 0.4 from their best line, % of span | at most 0.3 | 0.01405 | % | ff_cold | core extracted, integrator schematic | met |
| End-point nonlinearity of the output current at SUM, reset closed, % of span | at most 0.1 | 0.031021 | % | ff_cold | core extracted, integrator schematic | met |
| Offset referred to x, before trim, mean and 3 sigma | at least -0.015, at most 0.015 | -0.0089978 |  | tt, 3sigma of 30 samples | core extracted, integrator schematic | met |
| Gain error of the output current, before trim, mean and 3 sigma | at least -1.5, at most 1.5 | 0.44728 | % | tt, 3sigma of 30 samples | core extracted, integrator schematic | met |
| Equipotential loop phase margin at both span ends | at least 50 | 62.467 | deg | ss_cold x=0.4 | core extracted, integrator schematic | met |
| Span over rms output current noise, 10 Hz to 250 kHz, sinc-weighted 2 us integration, .noise estimate | at least 72 | 73.969 | dB | ss_hot | core extracted, integrator schematic | met |
| Supply current including the Iref mirror, 1.8 V, 27 C, x = +0.4, each process | at most 1.1 | 0.72792 | mA | ff_hot temp=27 vdd=1.8 x=0.4 | core extracted, integrator schematic | met |
| Integrator OTA phase margin with reset closed | at least 50 | 61.142 | deg | ss_cold | integrator schematic | met |
| Settling of the output current to 0.1 % of span after EN rises | at most 20 | 14.059 | us | ff_hot x=-0.2 | core extracted, integrator schematic | met |
| Model against transistors on the four integrator outputs, % of span | at most 0.2 |  | % |  | | not measured, pending |
| Dynamic range on the model (stretch) | at least 80 |  | dB |  | | not measured |
| End-point nonlinearity, stretch goal | at most 0.05 | 0.031021 | % | ff_cold | core extracted, integrator schematic | met (stretch) |
| Integrator outputs from their best line, hot die with low MIM (project row) | at most 0.3 | 0.0060473 | % | ss_cold temp=125 vdd=1.62 | core extracted, integrator schematic | met |
| Span at OUT over the rms noise of OUT at the end of the integration, .noise estimate (project row) | at least 72 | 73.602 | dB | ss_hot x=0.4 | core extracted, integrator schematic | met |
| Equipotential loop phase margin at both span ends, drawn core (`signoff/yelmir_core.toml`) | at least 50 | 62.467 | deg | ss_cold x=0.4 | core extracted | met |

Both planted faults are caught in these runs: the Miller capacitor wired past its nulling
resistor fails the phase margin row, and the Miller capacitor drawn with its plates exchanged
fails LVS. The CI script took 5 minutes on 8 cores.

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

`make margins` writes the least saturation margin of every signal-path transistor at every
corner and both span ends to `doc/margins.rst`, on the schematic netlists.

## Commands

The project needs the `signoff` command, its sign-off tool, which runs the benches at every
corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every figure still missed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make channel` | Runs the whole channel at the typical corner and prints the four outputs (`out_xm020` to `out_xp040`, volts) and `line_error_pct` |
| `make layout` | Draws the core into `build/gds/yelmir_core.gds` with `$PYTHON_EXE` (a Python with the klayout module) |
| `make plots` | Renders the layout to `doc/layout.png` |
| `make margins` | Simulates the whole channel at every corner and both span ends, and writes the least saturation margin of every signal-path transistor to `doc/margins.rst`. It fails when a run fails or a device keeps less than 50 mV |
| `make crossings` | Runs the shortest benches at 40 crossing corners and writes `results/crossings.rst`, misses included |
| `make mismatch` | Runs the linearity bench with 200 fixed-seed mismatch samples at tt and writes `results/mismatch.rst` |
| `make wires` | Runs the linearity bench at three corners with the core extracted with and without wire resistance, and writes `results/wire_resistance.rst` |
| `make datasheet` | Runs the eight `signoff sim` commands behind the datasheet's curves (the linearity bench at five corners and five temperatures, loop, noise, startup, waveform, psrr and sensor_faults), draws `doc/plots/*.png` and writes their figures to `results/datasheet_runs.rst`. A failed run fails the target |
| `make test` | Runs the measurement tests, draws the layout and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`, as CI does |

Each builds a Python environment in `build/venv` from `requirements.txt` first. ngspice 45,
Magic, Netgen, `signoff`, a Python with the klayout module in `PYTHON_EXE`, and the SKY130 kit
under `PDK_ROOT` must be on the machine.

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | Hand-written SPICE subcircuits, one block a file, with `yelmir.spice` as the top level |
| `layout/` | The core's drawing script and the script that renders it to a PNG |
| `benches/` | ngspice testbenches, one for each bench of `signoff/yelmir.toml`, and their shared fixture |
| `yelmir/` | `measure.py`, the line fits, loop-gain margin, settling and noise integration used by the benches, `margins.py` behind `make margins`, `records.py` behind `make crossings`, `make mismatch` and `make wires`, and `sheet.py` behind `make datasheet` |
| `signoff/` | The two sign-off configurations (`yelmir.toml` for every row, `yelmir_core.toml` for the drawn core), the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `results/` | Records of runs too long for CI |
| `doc/` | Design review, design notes, the saturation margins that `make margins` records, the layout picture and the datasheet's plots in `doc/plots/` |
