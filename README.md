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

RESULTS

## Commands

The project needs the `signoff` command, its sign-off tool, which runs the benches at every
corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every figure still missed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make channel` | Runs the whole channel at the typical corner and prints the four outputs (`out_xm020` to `out_xp040`, volts) and `line_error_pct` |
| `make test` | Runs the measurement tests and then `signoff run signoff/yelmir.toml`, as CI does |

Both build a Python environment in `build/venv` from `requirements.txt` first. ngspice 45,
`signoff` and the SKY130 kit under `PDK_ROOT` must be on the machine.

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | Hand-written SPICE subcircuits, one block a file, with `yelmir.spice` as the top level |
| `benches/` | ngspice testbenches, one for each bench of `signoff/yelmir.toml`, and their shared fixture |
| `yelmir/` | `measure.py`, the line fits, loop-gain margin, settling and noise integration used by the benches |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | Design review and design notes |
