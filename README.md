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

## Results

Every figure below comes from one whole run, `signoff run signoff/yelmir.toml` on 2026-12-24,
on the schematic netlists (the core is not drawn yet), and was copied from the table that the
run wrote to `build/signoff/yelmir/spec/table.md`. Worst is the worst figure over the corners,
span ends and mismatch samples that the row asks for. The model rows are not measured yet, and
`signoff/pending` lists them with every other part not built yet, so the run ends in SIGNOFF
OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Integrator outputs at x = -0.2, 0, 0.2, 0.4 from their best line, % of span, typical | at most 0.3 | 0.005766 | % | tt | 0.005766 | 0.005766 | met on the schematic |
| Integrator outputs at x = -0.2, 0, 0.2, 0.4 from their best line, % of span | at most 0.3 | 0.023847 | % | ff_hot | 0.005766 | 0.023847 | met on the schematic |
| End-point nonlinearity of the output current at SUM, reset closed, % of span | at most 0.1 | 0.041085 | % | ff_hot | 0.014457 | 0.041085 | met on the schematic |
| Offset referred to x, before trim, mean and 3 sigma | at least -0.015, at most 0.015 | 0.0080554 |  | tt, 3sigma of 30 samples | -0.0077518 | 0.0080554 | met on the schematic |
| Gain error of the output current, before trim, mean and 3 sigma | at least -1.5, at most 1.5 | 0.34165 | % | tt, 3sigma of 30 samples | -0.095518 | 0.34165 | met on the schematic |
| Equipotential loop phase margin at both span ends | at least 50 | 59.358 | deg | ss_cold x=0.4 | 59.358 | 85.866 | met on the schematic |
| Span over rms output current noise, 10 Hz to 250 kHz, sinc-weighted 2 us integration, .noise estimate | at least 72 | 72.648 | dB | ss_hot | 72.648 | 72.648 | met on the schematic |
| Supply current including the Iref mirror, 1.8 V, 27 C, x = +0.4, each process | at most 1.1 | 0.55846 | mA | ff_cold temp=27 vdd=1.8 x=0.4 | 0.55632 | 0.55846 | met on the schematic |
| Integrator OTA phase margin with reset closed | at least 50 | 66.635 | deg | ss_cold | 66.635 | 73.649 | met |
| Settling of the output current to 0.1 % of span after EN rises | at most 20 | 12.255 | us | ff_hot x=-0.2 | 4.3195 | 12.255 | met on the schematic |
| Model against transistors on the four integrator outputs, % of span | at most 0.2 |  | % |  |  |  | not measured |
| Dynamic range on the model | at least 80 |  | dB |  |  |  | not measured (stretch) |
| End-point nonlinearity, stretch goal | at most 0.05 | 0.041085 | % | ff_hot | 0.014457 | 0.041085 | met on the schematic (stretch) |
| Integrator outputs at x = -0.2, 0, 0.2, 0.4 from their best line, % of span, hot die with low MIM | at most 0.3 | 0.019229 | % | ff_cold temp=125 vdd=1.62 | 0.0033794 | 0.019229 | met on the schematic |

## Commands

The project needs the `signoff` command, its sign-off tool, which runs the benches at every
corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every figure still missed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make channel` | Runs the whole channel at the typical corner and prints the four outputs (`out_xm020` to `out_xp040`, volts) and `line_error_pct` |
| `make margins` | Simulates the whole channel at every corner and both span ends, and writes the least saturation margin of every signal-path transistor to `doc/margins.rst`. It fails when a run fails or a device keeps less than 50 mV |
| `make test` | Runs the measurement tests and then `signoff run signoff/yelmir.toml`, as CI does |

Each builds a Python environment in `build/venv` from `requirements.txt` first. ngspice 45,
`signoff` and the SKY130 kit under `PDK_ROOT` must be on the machine.

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | Hand-written SPICE subcircuits, one block a file, with `yelmir.spice` as the top level |
| `benches/` | ngspice testbenches, one for each bench of `signoff/yelmir.toml`, and their shared fixture |
| `yelmir/` | `measure.py`, the line fits, loop-gain margin, settling and noise integration used by the benches, and `margins.py` behind `make margins` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | Design review, design notes and the saturation margins that `make margins` records |
