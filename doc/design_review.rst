Design review
=============

The plan was reviewed before any design work by readers who had only the requirements and the
plan. They worked cases by hand from the kit's model cards and ran no simulation. Each finding
below was fixed in the plan, and no limit was eased. The last column names the row of
``signoff/yelmir.toml`` or the run that covers the case in this project.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - PMOS threshold taken as 0.6 V, but pfet_01v8 is 1.05 V at tt and 1.18 V at ss_cold. At
       ss_cold, 1.62 V, x = +0.4 the Mref gate would sit near 0.10 V with the amplifier's
       second stage in triode, and the IREF pin near 0.17 V
     - serious
     - Every PMOS in the signal path is pfet_01v8_lvt, matched units sized for its mismatch
       constant. IREF held at 0.35 V or more
     - ``channel`` and ``nonlinearity`` at ss_cold. The linearity bench prints ``iref_pin_v``
       and ``gref_v``
   * - PMOS overdrive is nearly flat over temperature, so ss_hot is not the worst PMOS corner
     - moderate
     - Worst corner restated for each stack (PMOS at ss_cold)
     - as above
   * - A Tian probe at the REF pin cannot open a loop whose sense and drive are one net
     - serious
     - Kelvin pins SENSE_K and REF_K. The probe sits between REF and REF_K
     - ``phase_margin``
   * - Start-up slews Mref's gate from VDD, 22 to 28 us against 20 us
     - serious
     - While EN is low, Mref's gate is tied to the input diode's gate. The amplifier's tail
       carries at least 4 uA
     - ``startup`` at every corner and both span ends
   * - EN low cannot cut the input diode while the chip's reference draws 100 uA
     - moderate
     - The input diode stays biased while EN is low. The transient operating-point fallback is
       switched off (``optran 1 1 1 0 0 0``), so an unconverged point fails the run
     - ``startup``, which prints ``en_low_supply_ua``
   * - A PMOS input pair cannot sit at VCM = 0.9 V in the integrator
     - serious
     - NMOS input pair folded into LVT PMOS cascodes
     - ``channel`` and ``integrator_phase_margin``
   * - The reset transmission gate is off near 0.9 V at ss_cold
     - serious
     - NMOS-only reset switch, Ron of 2 kOhm or less at ss_cold, leakage checked at ff_hot
     - ``integrator_loop`` prints ``switch_ron_ohm`` at every corner. ``channel`` at ss_cold
       and ff_hot
   * - The loop crossing moves about 3x over corners and span, and the first-stage mirror pole
       was left out. At ff_cold, x = +0.4 the margin is 42 to 48 deg
     - serious
     - Crossing set at ff_cold, x = +0.4, at 450 kHz or below. Nulling zero on the REF pole.
       Mirror pole above 3x the crossing
     - ``phase_margin`` at ff_cold, x = +0.4
   * - The offset budget sat at 91 % of the limit, while a 30-sample 3 sigma spreads about 13 %
     - serious
     - Design for sigma of 0.0036 or less and a systematic offset under 0.0005
     - ``offset`` and ``gain_error``, 30 samples
   * - The noise budget left out the NMOS mirror's flicker noise
     - moderate
     - NMOS mirror devices of 1,200 um2 or more, target 73.5 dB
     - ``noise`` at ss_hot
   * - OUT must also carry the reset IR step and the low MIM corner, 0.29 to 1.20 V at ss_cold
     - moderate
     - Integrator output range 0.27 to 1.23 V with at least 70 dB of gain
     - ``channel`` at ss_cold

A second reading of the plan added two cases. Both held for the plan, and each is now covered
by a row of the whole run.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A hot die with the low MIM corner is never run. At 125 C, cap low, x = +0.4, OUT must
       reach about 0.31 V (0.309 V at ss in the whole run) while each NMOS in the output stack needs more than 4kT/q of
       saturation voltage
     - moderate
     - The output stage is sized for 0.27 V at 125 C, and the channel runs at ss and ff,
       1.62 V, 125 C with the low passives as a project row
     - ``channel_hot_cap_low``
   * - The Kelvin pins carried no capacitance in the benches, so the REF pole sat at 1.1 MHz
       instead of about 0.6 MHz, and the reading estimated that the loop looked about 11 deg better
       than it is at ff_cold, x = +0.4
     - serious
     - Every bench puts 50 pF on each of the four sensor pins, and the nulling zero and the
       crossing are placed for the 0.6 MHz pole
     - ``phase_margin``, whose probe sits between the two 50 pF pins

The built channel was then read as netlists and decks and simulated by a reviewer who had no
part in it, with the shortest benches at a grid of crossing corners and 200 mismatch samples
beside it. Every binding row held on the schematic. The cases below were found and are now
covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The noise row counts only the current into SUM. At ss_hot, x = +0.4, the core gave
       163 uV at OUT, the OTA 86 uV during the integration (its 16.5 pF input shunt raised the
       noise gain to about 2.15 over a 10 MHz bandwidth) and reset 48 uV, 71.3 dB against a
       700 mV span
     - serious
     - The input shunt is gone, the pair runs at 100 uA and 30 pF of MIM on OUT sets the
       bandwidth. The amplifier's Miller capacitor and tail grew and the subtraction mirror
       moved to LVT segments, so the core's own noise fell too
     - ``output_noise`` (project row, ss_hot, at least 72 dB) and ``noise``
   * - SUM steps by IOUT(1 + Cout/Cf)/Gm when reset opens, and that charge is lost from the
       integral. At tt, x = +0.4, OUT ended 11.4 mV above 0.9 V - 2 us IOUT/15 pF
     - moderate
     - The larger Gm cuts the part that depends on x, but the OTA now also drives the ramp of
       its 30 pF load. OUT ends 10.0 mV above the ideal at tt and 11.8 mV at 125 C, of which
       3.6 mV does not depend on x (Integrator section of the design notes). The model
       carries the rest
     - the model agreement row
   * - The Mref/10 cascode had 7 to 14 mV of saturation margin at ff_hot
     - moderate
     - Units of 50/17.6 at the same gate area, 352/2 cascodes, and a gate line of its own
       (VCPR) for the Mref side
     - ``make margins``, kept in doc/margins.rst
   * - The integrator's output mirror kept 36 to 42 mV at 125 C with the low passives, and XMPc2
       44 mV with OUT at 1.227 V
     - moderate
     - Cascode gate diodes at six and nine times the density of their cascodes, and a
       96/0.75 output mirror
     - ``make margins``, and ``channel_hot_cap_low``
   * - IOUT swings by +26 and -53 uA for about 1 us after EN rises, so an EN edge during an
       integration clips OUT for that period
     - minor
     - EN changes only while RST is high, as the datasheet's timing table states
     - ``startup``
   * - The arms are cut by series NMOS switches at SENSE and REF instead of at the cascode
       gates, a departure from the plan
     - none
     - none needed. At ss_cold, 1.62 V, x = +0.4 the switches drop 13 and 19 mV
     - ``channel`` and ``nonlinearity`` at ss_cold

The design was read a third time with the core drawn and the model and datasheet in, beside a
first use from a fresh clone, a measurement of the drawn core and a check of the model against
its own runs. The cases below come from that reading. Each is fixed or stated, and the last
column names what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ``make channel`` stopped in a fresh clone with no GDS of the core, because it built the
       Python environment but not the layout, and the README named no install step for
       ngspice, Magic, Netgen or python3-venv
     - serious
     - ``make channel`` and ``make test`` each install the missing tools
       (``tools/install.sh``), build the environment and draw every layout. The README opens
       with the two commands and says what the machine must already hold
     - ``make channel`` in a fresh clone with an empty HOME, and CI, which runs the same
       script
   * - VDD ripple reaches Mref's VSG, because GREF is held against VSS by the amplifier's
       NMOS output stage while Mref's source is VDD. At tt, x = +0.4 the review measured
       0.023, 0.23, 2.2 and 9.5 x/V at 1 kHz, 10 kHz, 100 kHz and 1 MHz
     - serious
     - The amplifier's second stage sinks into a PMOS diode on GREF that Mref and Mref/10
       mirror, after a folded-cascode first stage, and an amplifier holds the Mref/10 drain at
       the Mref units' drain. The design notes (Supply rejection) give the figures that decided
       the form
     - ``psrr_1khz``, ``psrr_100khz`` and ``psrr_1mhz`` at every corner, and the fault
       ``compensation_to_vdd``, caught by ``psrr_100khz``
   * - The ``output_noise`` row stopped the core's sinc-weighted noise at 250 kHz, but OUT is
       sampled, so the whole band folds in. The review measured about 72.6 dB at ss_hot over
       the whole band against the row's 73.6 dB
     - moderate
     - The core's part is swept and integrated to 30 MHz. The specification's own noise row
       keeps its 10 Hz to 250 kHz band. ``signoff sim signoff/yelmir.toml output_noise
       --corner ss_hot`` on the extracted leaves gives 72.64 dB
     - ``output_noise``
   * - OUT's level moves with the supply through the reset switch's charge, 4 to 8 mV/V
     - minor
     - The reset is three switches. XMC shorts Cf with no current through it, XMS leads IOUT to
       OUT, and XMJ joins SUM to Cf's plate during the integration and takes up the others'
       charge. The switch's resistance carrying IOUT was a second path, as large as the
       charge, which a dummy alone does not cut. The design notes (OUT's supply path) give the
       figures
     - ``out_supply`` at every corner
   * - EN rising draws an inrush of about 8 mA for 3 ns
     - minor
     - The 20 us discard after EN rises already covers the data. The startup bench now prints
       the peak and its charge, and the datasheet states both
     - ``startup``, which prints the inrush at every corner
   * - OUT leaves the 0.37 to 1.17 V window at the low MIM corner (0.306 to 1.202 V at 125 C,
       1.62 V)
     - minor
     - The datasheet gives 0.27 to 1.23 V, the integrator's output range, as the range an ADC
       must accept
     - ``channel_hot_cap_low``
   * - The matched unit array's rows are unevenly spaced, and Mexc/10 and Mref/10 sit 20.6 um
       apart, half a pitch either side of the centre
     - minor
     - The unit rows now sit at one pitch, so every group's centroid lies on the array's centre
       in y. The two copies stay single units side by side at the centre, since halves would
       no longer equal the arm units
     - ``offset`` over mismatch, ``layout/centroids.py`` and the layout picture
   * - The model's channel check mostly repeated its own fit, since the integrator was fitted
       on the channel at x = 0 plus an ideal test current at the same sample instant
     - minor
     - The integrator's parameters are fitted on the integrator alone, an ideal current into
       SUM at integrations of 1 and 3 us, so the model row tests the model's structure. A test
       ties the model's timing constants to the decks
     - ``model_agreement``

Review of the macro
-------------------

The landed macro was read a fourth time as netlists, layout and LEF, and simulated at tt and
ss_cold on the extracted macro and its leaves, beside a chip team's first use of it: a fresh
clone's ``make channel``, the LEF read into OpenROAD with the macro placed in a 1.2 by 1.6 mm
die and its 13 pins routed to the die's edge, and the GDS read with KLayout. Every pin was
reached with no DRC marker, the pins' labels and metal matched the LEF, and no metal lay
outside its SIZE. The cases below are what a chip would have met. Each is fixed or stated, and
the last column names what covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - No pin in the LEF had a DIRECTION or a USE, so a router took every pin for a signal
       input, OUT included. VDD and VSS were routed as 0.14 um met2 wires of about 265 Ohm,
       0.19 V of drop at 0.73 mA, which no power grid could join
     - serious
     - Every port gets its class and use in Magic before the LEF is written, from the
       datasheet's direction: VDD power, VSS ground, RST and EN signal, the others analog.
       VDD and VSS also run as met4 straps across the top of the macro, which the chip's met5
       stripes via onto
     - ``chip_power`` and ``chip_pins`` in ``signoff/yelmir_macro.toml`` (both supplies joined
       by pdngen and 13 pins reached, in both pin placements), and ``tests/test_lef.py``
   * - The LEF obstructed met4 only over the bounding box of the macro's own met4 and left met5
       open. A chip wire on met5 across the Cf array couples 18.5 fF to SUM, and one 1.8 V edge
       during an integration moves OUT by 2.2 mV, 0.28 % of span. Chip wires on met4 could
       cross the unit array's met3 source sheet
     - serious
     - An obstruction over the whole macro on li1 to met5, outside the pins, written by
       ``yelmir/lef.py`` in place of Magic's. met5 stays open over the two power straps alone
     - ``chip_keepout`` and ``chip_drc`` in ``signoff/yelmir_macro.toml`` (no chip wire inside
       the outline and no DRC marker, with the die's pins on every edge and on the top edge
       alone), and ``tests/test_lef.py``
   * - The pins that reach only gates (EN, RST, VCM, SENSE_K and REF_K) had no antenna diode.
       RST with a long chip wire on met3 gave a side-area ratio of 3,391 against 400
     - moderate
     - A 4 um² n+ diode to the substrate under each of those pins, in the top schematic and
       the layout, matched by the macro's LVS. Its leakage at 125 °C is 149 pA, 1.5e-6 in x on
       a Kelvin pin (``antenna_diode`` bench). Magic's default extraction style also counted
       the diode as gate in the LEF, so the LEF is written with its original style
     - ``chip_antenna`` in ``signoff/yelmir_macro.toml``: no violation in either placement,
       where RST alone read 603.7 against 400 with the pins on the top edge before the diodes
   * - No largest capacitance on SUM was stated, although the chip joins IOUT to SUM and a
       second core may add its IOUT there. At ss_cold the switch's 1.26 kOhm with SUM's
       capacitance gave 0.50 dB of peaking from VCM to OUT with nothing added, 1.29 dB at 3 pF
       and 3.6 dB at 20 pF
     - moderate
     - The integrator's loop bench takes SUM's capacitance as a parameter. The datasheet
       states 10 pF beyond the integrator, the block's own IOUT (0.26 to 0.38 pF) and a second
       core's included, with the margin and the peaking against it
     - ``integrator_sum_phase_margin``, 57.3 deg at ss_cold with 10 pF
   * - Cell names such as integrator_ota and reset_switch would collide with other IP when the
       chip merges GDS
     - minor
     - Every cell and subcircuit is named ``yelmir_…``
     - signoff's LVS of each drawn cell against its ``yelmir_…`` subcircuit, and the cell
       names in the GDS
   * - The whole macro reads a span of 757 mV at tt against 791 mV on the leaves, from 667 fF
       that the extraction puts across Cf. Magic's SKY130 technology lets no capm plate shield
       met4 from met3, so the ten plates' 7,420 um² count as 623 fF that the kit's device
       already holds. About 44 fF is real
     - minor
     - The README, the datasheet and the design notes name the 757 mV an extraction artefact
       and give the arithmetic. The met4 over every MIM array is now drawn as 0.4 um strips
       over via3 rows about 9 um apart, which takes the extracted capacitance across Cf to
       158 fF and the whole macro's span at tt to 782.9 mV against 790.7 mV on the leaves
     - README, datasheet (Transfer) and design notes (Integrator layout)
   * - With IOUT and SUM left apart, OUT reads as mid-scale. At tt, x = +0.4 OUT stays at 0.896
       to 0.908 V and IOUT rises to 1.62 V, and nothing is harmed
     - minor
     - The datasheet says so, in its special cases and where it tells how to join the two pins
     - datasheet
   * - ``make channel`` printed a second result line, ``channel tt temp=125 vdd=1.62``, the hot
       low-MIM row forced to tt. The README did not say what the command prints, how long it
       takes, what disk it needs, how far the pins run in (up to 43 um) or which way each
       pin points
     - minor
     - ``make channel`` pins temp and vdd to the typical corner's, so there is one run. The
       README explains each line it prints, gives 1 min 49 s and 258 MB for a fresh clone, and
       tables each pin's direction, type and depth from the GDS
     - a fresh clone's ``make channel``
   * - The macro had no Verilog blackbox, no schematic symbol, no SYMMETRY and no prBoundary, so
       a chip's synthesis needed a module written by hand and its schematic had nothing to
       place
     - minor
     - ``verilog/yelmir.v`` with VDD and VSS under ``USE_POWER_PINS``, ``xschem/yelmir.sym``,
       SYMMETRY X Y and a prBoundary outline at the LEF's SIZE
     - ``verilog/yelmir.v`` with its Yosys test, ``xschem/yelmir.sym`` with its xschem test
       (``tests/test_xschem.py``), SYMMETRY and prBoundary in ``tests/test_lef.py``
   * - On the extracted macro at five corners, each EN edge briefly forward biases junctions on
       the cascode gate lines and OTA fold nodes and puts over 1.95 V across some FETs; the
       datasheet said otherwise
     - minor
     - Stated, not repaired
     - datasheet

Review of the supply-rejection plan
-----------------------------------

The plan for the VDD-referred drive was read before the amplifier was redesigned. The cases
below come from that reading, and each is covered by a row of ``signoff/yelmir.toml``.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The 1 kHz limit of 0.003 x/V lay under the plan's own residue: 0.0014 for an ideal
       drive, 0.004 for 1 mV/V at the amplifier's input and 0.0004 for the 10 MOhm source
     - serious
     - The amplifier holds 66 dB of supply rejection at its own input, and the row is set at
       0.005 x/V. The folded-cascode first stage gives 66.4 dB or more over the corners and
       span ends on the schematic, the least at ss_hot, x = +0.4
     - ``psrr_1khz``
   * - The supply-rejection rows read IOUT with reset closed, while the user reads OUT, which
       moves 4.4 to 8.5 mV/V through the reset switch's charge
     - serious
     - The reset switch's charge path is cut, and a fourth row holds OUT
     - ``out_supply``, at most 0.003 x/V at every corner
   * - The cure had no noise budget, and output_noise had 0.64 dB of margin
     - moderate
     - The amplifier's noise was run at ss_hot on the schematic before the core was redrawn,
       72.35 dB. The fold sinks run at 1.2 times the pair's gm, not under a third, because the
       fold nodes must stay under 0.32 V at ff_hot. The mirror load that they replace ran at
       1.16 times the pair's gm
     - ``output_noise``

