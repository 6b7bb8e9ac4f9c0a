Yelmir datasheet
================

Yelmir is a SKY130 hard IP block that reads one resistive sensor, an RTD or a strain gauge of
2.5 kOhm, against an external reference resistor of the same value. It is a linearized
current-mode Wheatstone bridge. A reference current of 100 uA flows only into the sensor, and
an equipotential amplifier drives the reference resistor until its node sits at the sensor's
voltage, so the reference arm carries Iref(1 + x) with x = dR/R. Cascoded one-tenth copies of
the two arm currents are subtracted, which gives an output current IOUT = x Iref/10 that is
linear in x, and an integrate-and-reset stage turns 2 us of that current into a voltage at OUT
once every 4 us. The linearization is that of Farshidi, "A Low-Voltage Current-Mode Wheatstone
Bridge using CMOS Transistors", section IV, built with cascoded mirrors so that it holds to a
few hundredths of a percent of span at every corner.

.. contents::
   :local:
   :depth: 1

How it works
------------

::

                VDD
 IREF ─► input diode ═╤═ Mexc ─── Is = Iref ────────► SENSE ──┬── Rs = R(1+x) ── VSS
 (100 uA out)         │                              SENSE_K ─┘
                      └═ Mexc/10 ── Is/10 ─► NMOS subtraction mirror      │ (−)
                                                       │           equipotential amplifier
                         Mref/10 ── Ir/10 ─────────────┤                  │ (+)   ▲
                            ▲                          │    Mref ── Ir ──►│ REF ──┴── Rref = R ── VSS
                            └──── gate (GREF) ◄────────┼───────────────── amplifier output
                                                       │                  REF_K joined at Rref
                                   IOUT = (Ir − Is)/10 = x·Iref/10
 ─────────────────────────────────────── yelmir_core ──┼─────────────────────────────────────────
                                                       ▼ SUM (VCM = 0.9 V)
                        yelmir_integrator: folded-cascode OTA, 15 pF MIM, NMOS reset switch ─► OUT

The block has two cells. ``yelmir_core`` holds the bias, both arms, the amplifier, the two
copies and the subtraction mirror, and is drawn. ``yelmir_integrator`` holds the
folded-cascode OTA, its 30 pF output load, the 15 pF MIM integration capacitor and the NMOS
reset switch, and is a schematic. The amplifier senses both arm nodes through Kelvin pins that
carry no current, so lead and trace drops in the force paths stay out of the balance.

While RST is high the reset switch joins SUM to OUT and the OTA holds both near VCM. When RST
falls, IOUT flows onto the integration capacitor and OUT falls by about IOUT times 2 us over
15 pF, from 1.17 V at x = -0.2 to 0.38 V at x = +0.4 at the typical corner. OUT is sampled at
the end of the low half of RST.

.. figure:: layout.png
   :width: 50 %

   The drawn core, 362 um by 909 um, with the NMOS rows at the bottom, the PMOS bias row, the
   arm cascodes under the 88 pF Miller capacitor, and the common-centroid array of the 34
   matched PMOS units at the top (``make plots``).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - Analog supply
   * - VSS
     - ground
     - 0 V
     - Ground and substrate
   * - IREF
     - input
     - 0.35 V or more
     - Reference current, 100 uA drawn out of the pin by the chip's current reference
   * - SENSE
     - analog
     - 0.20 to 0.35 V
     - Sensor force pin. The sensor goes from SENSE to VSS. Up to 50 pF
   * - SENSE_K
     - analog
     - as SENSE
     - Sensor Kelvin sense, joined to SENSE at the sensor
   * - REF
     - analog
     - 0.20 to 0.35 V
     - Reference resistor force pin, 2.5 kOhm to VSS. Up to 50 pF
   * - REF_K
     - analog
     - as REF
     - Reference Kelvin sense, joined to REF at the resistor
   * - IOUT
     - output
     - VCM
     - The core's output current. Joined to SUM in the chip
   * - SUM
     - analog
     - VCM
     - Summing node of the integrator. A second core may add its current here
   * - OUT
     - output
     - 0.27 to 1.23 V
     - Integrator output. Drives up to 2 pF
   * - VCM
     - input
     - 0.9 V
     - Integrator reference and reset level. Gate load only
   * - RST
     - input
     - CMOS
     - High closes the reset switch
   * - EN
     - input
     - CMOS
     - High enables the channel

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Die temperature
     - -40 to 125 C
   * - Process corners held
     - tt, ss and ff, with the passives at their low or high corner (see Results)
   * - Reference current
     - 100 uA out of IREF, from a source of 10 MOhm or more
   * - Sensor and reference resistor
     - 2.5 kOhm nominal, x = dR/R from -0.2 to +0.4, up to 50 pF on each force and sense pin
   * - VCM
     - 0.9 V, through 1 kOhm or less, decoupled (its noise reaches OUT while reset is closed)
   * - RST
     - 250 kHz, 2 us high and 2 us low, edges of 1 ns
   * - OUT load
     - up to 2 pF

Timing of RST and EN
--------------------

.. list-table::
   :header-rows: 1

   * - Phase
     - RST
     - Length
     - What happens
   * - Reset
     - high
     - 2 us
     - The switch joins SUM and OUT, and the OTA holds both near VCM while it sinks IOUT
   * - Integration
     - low
     - 2 us
     - IOUT charges the integration capacitor. Sample OUT at the end of this phase, before RST
       rises
   * - Enable
     - high throughout
     - at least 20 us before the first conversion that counts
     - EN changes only while RST is high. After EN rises, IOUT settles to 0.1 % of span within
       14.1 us at the worst corner (the startup row), so conversions whose integration starts
       less than 20 us after the edge are discarded

With EN low the arms, the copies and the integrator are off, OUT is not driven, and only the
input diode keeps drawing current from the chip's reference.

Transfer
--------

At the end of an integration OUT is, to within 0.021 % of span at every corner (the model row
below),

::

    IOUT = I0 + G x + G2 x^2 + G3 x^3
    OUT  = Vreset + Vopen - IOUT T / Cf + (1 + Csum/Cf) dVsum(IOUT)

with Vreset the OTA's level with reset closed, Vopen the step of the switch's charge when reset
opens, T = 1.9985 us, Cf the integration capacitance, Csum SUM's own capacitance, and dVsum how
far SUM moves between the reset and the sample, about 1.05 mV per uA at the typical corner.
``results/model_parameters.rst`` lists every parameter at the five corners, as the model bench
fitted them in a ``make model-records`` run. At the typical corner G is 10.012 uA, I0 is
-1.6 nA, Cf is 15.00 pF and Vopen is 3.65 mV, so the span at OUT is 791.6 mV. Cf follows the
MIM corner, and the span runs from 703 mV (capacitors high) to 903 mV (capacitors low). A system
that calibrates gain and offset at the two ends of the span reads x back at 0 and +0.2 to within
0.03 % of the span of x at every corner (``results/model_calibration.rst``, on the model and on
the transistors).

Results
-------

.. include:: results.rst

The two planted circuit faults and the layout fault are caught in the same runs. A Miller
capacitor wired past its nulling resistor fails the phase margin row, a Mref/10 copy drawn
1 um short fails the gain error row, and a Miller capacitor drawn with its plates exchanged
fails LVS.

Main curves
-----------

Each plot is drawn by ``python -m yelmir.sheet`` from the runs of ``make datasheet``, which
simulates the core as Magic extracts it from the drawn layout (capacitance only) with the
integrator's schematic. The corner of each is named in its caption.

.. figure:: plots/transfer.png

   Output current against x with reset closed, and its end-point residual in % of span, at the
   five corners (linearity bench).

.. figure:: plots/loop.png

   Equipotential loop gain and phase at the worst corner for phase margin, ss_cold at
   x = +0.4 (loop bench).

.. figure:: plots/noise.png

   Output current noise density at ss_hot and x = +0.4, alone and weighted by the sinc of the
   2 us integration (noise bench).

.. figure:: plots/startup.png

   Output current after EN rises, tt, x = +0.4 (startup bench).

.. figure:: plots/waveform.png

   OUT and RST over four clock periods at x = -0.2 and +0.4, tt (waveform bench).

.. figure:: plots/psrr.png

   Supply rejection referred to x, from 1 kHz to 1 MHz, tt (psrr bench).

.. figure:: plots/temperature.png

   Gain error and offset against die temperature from -40 to 125 C, tt (linearity bench).

Noise and dynamic range
-----------------------

ngspice has no periodic noise analysis, so the noise at OUT is an estimate from ``.noise`` in
three parts: the core's current noise weighted by the integration's sinc from 10 Hz to 250 kHz
and referred to OUT, the integrator's own noise while the integration runs, and the noise held
on OUT when reset opens. In the ``output_noise`` row at ss_hot and x = +0.4 they are 141, 29 and
30 uV against a span of 704 mV, 73.6 dB. The model gives 141.5, 28.7 and 30.6 uV there, 73.57 dB
(``results/model_noise.rst``).

We define the dynamic range as the span at OUT over the rms noise of the mean of N = 16
consecutive conversions, 64 us of data at 15.6 kS/s, counting the 1/f terms from 10 Hz and the
white terms over their whole band. White noise falls by 3 dB with each doubling of N, while the
1/f noise of the core's current, with a corner near 1 kHz, does not fall once the averaging's
band reaches that corner. At the typical corner a doubling of N gains 2.8 dB from N = 1, 2.1 dB
from N = 8 and only 1.1 dB from N = 64, so the doubling to N = 16 is the last that still gains
2 dB.
The model gives 83.2 dB at ss_hot and ff_hot and up to 84.2 dB at the cold corners, above the
stretch row's 80 dB. A single conversion counted over the whole band gives 72.6 dB at ss_hot.
Every figure in this section comes from the ``make model-records`` run in
``results/model_noise.rst``, except the ``output_noise`` row's, which comes from the CI run of
the results table.

Special cases
-------------

These come from the runs of ``make datasheet`` at the typical corner, each listed with its
bench in ``results/datasheet_runs.rst``.

.. list-table::
   :header-rows: 1

   * - Case
     - Behaviour
   * - Sensor open (1 GOhm)
     - SENSE rises and REF follows it. IOUT reaches 35.1 uA with reset closed, OUT clips at the
       low rail, and the supply carries 0.82 mA
   * - Sensor shorted (1 mOhm)
     - REF falls to 0 V and Mref turns off, so IOUT is -10.0 uA, OUT clips at 1.78 V, and the
       supply carries 0.56 mA
   * - x beyond the span
     - IOUT stays within 1 % of span of its line from x = -0.9, the sweep's end, to +1.69, and
       clips at 35 uA above about x = +2.2. OUT covers 0.27 to 1.23 V, which at the typical
       corner is x from -0.25 to +0.48 on the model. Beyond that OUT clips, at 1.56 V for
       x = -0.5 and at the low rail for x = +1.0, and it starts again from VCM at the next reset
   * - EN low
     - The supply carries 120 uA, the input diode's 100 uA and its bias
   * - Supply ripple
     - Referred to x, a volt of ripple on VDD moves the output current by 0.024 at 1 kHz
       (-32 dB), and the figure rises by 20 dB a decade to 6.5 to 9.5 per volt near 1 MHz

The supply rejection is the block's weak point. The amplifier's output, the gate of Mref, is
held against VSS, while Mref's source is VDD, so a ripple on VDD reaches Mref's gate-source
voltage in full and only the equipotential loop's gain takes it out again. That gain falls by
20 dB a decade, so 1 mV of ripple at 100 kHz moves one conversion by about 0.002 in x, 0.4 % of
span. To stay below the noise of one conversion, about 0.00013 in x, the ripple must stay
under about 60 uV at 100 kHz or 5 mV at 1 kHz, so VDD should come from a quiet regulator of its
own. A
ripple at 500 kHz or its multiples is removed by the 2 us integration.

What was not run
----------------

- The integrator is simulated as a schematic with estimated wire loads. Only the core is
  drawn and extracted.
- ``signoff run`` extracts the core with capacitance only. Wire resistance was checked with
  ``make wires`` at three corners for the linearity figures alone.
- Mismatch runs only at the typical corner, 30 samples in CI and 200 in ``make mismatch``.
- The noise figures are ``.noise`` estimates, since ngspice's devices are silent in transient.
- The supply rejection, the special cases and the temperature sweep were run at the typical
  process only.
- A second core summed at SUM is not built.

Pending
-------

``signoff/pending`` lists every item that CI does not yet meet. It holds no row at this
release.

Layout and pins
---------------

Yelmir is delivered as one hard macro, top cell ``yelmir``, 402.9 um wide and 956.7 um tall
(0.385 mm², the figure ``yelmir.area_um2`` of ``signoff run signoff/yelmir_macro.toml``).
The core takes the left side. The integrator stands beside the core's lower rows, under the
overhang of the matched unit array, with its bottom level with the core's. Below both cells a
48 um channel of met2 tracks joins VDD, VSS, EN and IBIAS between them and brings every port to
its pin. IBIAS has no pin. ``make layout`` writes the GDS to ``build/gds/yelmir.gds`` and
the LEF to ``build/lef/yelmir.lef`` (CLASS BLOCK, ORIGIN 0 0).

Every pin is a met3 rectangle on the bottom edge, drawn from y = 0 up to its track and labelled
over its whole area, so the LEF holds one PIN rectangle for each of the 13 ports. The sensor and
reference pins sit together at the left, each force pin next to its Kelvin pin. IOUT and SUM
are two pins side by side, and the chip must join them with a short wire. The table gives each
pin's centre from the macro's lower left corner, as written to the LEF.

=======  ======  =====  ==========  ================
Pin      Edge    Layer  Width (um)  Centre x, y (um)
=======  ======  =====  ==========  ================
IREF     bottom  met3   2.0         15.10, 0
SENSE    bottom  met3   2.0         29.50, 0
SENSE_K  bottom  met3   2.0         35.50, 0
REF      bottom  met3   2.0         41.50, 0
REF_K    bottom  met3   2.0         47.50, 0
VSS      bottom  met3   10.0        57.50, 0
VDD      bottom  met3   10.0        71.50, 0
EN       bottom  met3   2.0         81.50, 0
IOUT     bottom  met3   2.0         305.00, 0
SUM      bottom  met3   2.0         311.00, 0
VCM      bottom  met3   2.0         317.00, 0
OUT      bottom  met3   2.0         323.00, 0
RST      bottom  met3   2.0         329.00, 0
=======  ======  =====  ==========  ================

.. figure:: layout.png
   :width: 40 %

   The macro, with the core on the left, the integrator to the right of its lower rows and the
   pin channel along the bottom edge (``make plots``).
