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
                        yelmir_integrator: folded-cascode OTA, 15 pF MIM, NMOS reset switches ─► OUT

The block has two cells, and both are drawn. ``yelmir_core`` holds the bias, both arms, the
amplifier, the two copies and the subtraction mirror. ``yelmir_integrator`` holds the
folded-cascode OTA, the 15 pF MIM integration capacitor and three NMOS reset switches. Inside
the OTA a 30 pF MIM capacitor from its output to VSS sets the bandwidth. It belongs to the
integrator and is always there, so it is not a load that the user connects and it takes
nothing from the 2 pF that OUT may drive. The amplifier senses both arm nodes through Kelvin
pins that carry no current, so lead and trace drops in the force paths stay out of the balance.

The equipotential amplifier is a folded cascode, a PMOS input pair folded into NMOS cascodes
under a cascoded PMOS mirror, followed by an NMOS stage that sinks its current into a PMOS
diode on GREF. Mref and Mref/10 mirror that diode, so GREF sits one gate-source voltage below
VDD at every frequency and supply ripple leaves Mref's current alone. A 162 pF MIM capacitor
with a nulling resistor from the first stage's output to VSS sets the loop's dominant pole.
While EN is low a replica of the output stage holds that node near its working level, so the
loop starts without slewing the capacitor. A small amplifier on the gate of the Mref/10
cascode holds the copy's drain at the Mref units' own drain voltage at every supply.

While RST is high one switch shorts the integration capacitor, a second leads IOUT from SUM to
OUT, and the OTA holds both near VCM. When RST falls, a third switch joins SUM to the capacitor,
IOUT flows onto it and OUT falls by about IOUT times 2 us over 15 pF, from 1.16 V at x = -0.2 to
0.38 V at x = +0.4 at the typical corner (``make channel``). OUT is sampled at the end of the
low half of RST.

.. figure:: layout.png
   :width: 50 %

   The macro, 411.0 um by 1056.3 um. The core is on the left, with its NMOS rows at the
   bottom, the amplifier's input pair and the PMOS bias rows above them under the amplifier's
   162 pF capacitor, then the arm cascodes and the common-centroid array of the 34 matched
   PMOS units at the top. The integrator stands to the right of the core's lower rows, and the
   pins lie along the bottom edge (``make plots``).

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
     - The core's output current. Joined to SUM in the chip (Joining IOUT and SUM)
   * - SUM
     - analog
     - VCM
     - Summing node of the integrator. A second core may add its current here. Up to 10 pF
       in all, the block's own IOUT included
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
     - High closes the reset switches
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
   * - Capacitance on SUM
     - up to 10 pF beyond the integrator, counting the block's own IOUT, the chip's wire from IOUT
       and a second core's IOUT

Absolute maximum ratings
------------------------

Every transistor in the block is one of the kit's 1.8 V devices (nfet_01v8, nfet_01v8_lvt,
pfet_01v8 and pfet_01v8_lvt), and the capacitors are MiM capacitors. The kit's documentation
states the voltages over which its models hold and gives no separate stress ratings, so those
voltages are the limits below (SkyWater SKY130 PDK documentation, Device Details, sections "1.8V NMOS
FET", "1.8V low-VT NMOS FET", "1.8V PMOS FET", "1.8V low-VT PMOS FET" and "MiM Capacitor",
each under "Operating Voltages where SPICE models are valid"). Beyond them nothing is
characterized, and the block must not be operated there even briefly. These ratings are those
of the pins. Inside the block the kit's ranges fail briefly at each EN edge: junctions on the
cascode gate lines and at the OTA's fold nodes are forward biased, and some FETs have more than
1.95 V across them. This is not repaired.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Taken from
   * - VDD to VSS
     - 0 V
     - 1.95 V
     - VDS and VGS of the 1.8 V FETs, 0 to 1.95 V
   * - Any other pin
     - VSS - 0.3 V
     - VDD + 0.1 V
     - body bias of the 1.8 V FETs, VBS to +0.3 V (NMOS) and -0.1 V (PMOS)
   * - Voltage across a MIM capacitor
     - 
     - 5.0 V
     - MiM capacitor, not reached by any pin within the rows above

Note that the supply range of the operating conditions reaches 1.98 V, 30 mV beyond the 1.95 V
to which the kit states its 1.8 V models valid. The ff_cold corner runs at 1.98 V, so its
figures rest on the models slightly outside their stated range, and a chip that can hold VDD
at or below 1.95 V should do so.

The block has no ESD protection of its own. Every pin that reaches a pad needs the pad's own
clamps.

Electrical characteristics
--------------------------

Unless a row says otherwise, every figure is at x = -0.2 to +0.4 with the sensor and the
reference resistor of the operating conditions, 100 uA out of IREF, VCM = 0.9 V, RST at
250 kHz and 2 pF on OUT. The corners are those of the results table: tt (1.8 V, 27 C), ss_hot
and ff_hot (1.62 V, 125 C, passives high), ss_cold (1.62 V, -40 C, passives low) and ff_cold
(1.98 V, -40 C, passives low).

.. include:: characteristics.rst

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
     - The switches short the integration capacitor and join SUM to OUT, and the OTA holds
       both near VCM while it sinks IOUT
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

With EN low the arms, the copies and the integrator are off and OUT is not driven. The input
diode keeps drawing current from the chip's reference, and a replica of the amplifier's output
stage, mirrored from it, holds the first stage's output near its working level.

Transfer
--------

At the end of an integration OUT is, to within 0.031 % of span at every corner (the model
bench's agreement with the transistors in a ``make model-records`` run),

::

    IOUT = I0 + G x + G2 x^2 + G3 x^3
    OUT  = Vreset + Vopen - IOUT T / Cf + (1 + Csum/Cf) dVsum(IOUT)

with Vreset the OTA's level with reset closed, Vopen the step of the switches' charge when reset
opens, T = 1.9985 us, Cf the integration capacitance, Csum SUM's own capacitance, and dVsum how
far SUM moves between the reset and the sample, about 1.05 mV per uA at the typical corner.
The model bench fits the core's terms on the core alone with reset closed, and the
integrator's on the integrator alone, driven by an ideal current into SUM with integrations of
1 and 3 us. The channel's 2 us integration is then a prediction, so the model row checks the
model's form and not only its fit. ``results/model_parameters.rst`` lists every parameter at
the five corners, as the model bench fitted them in a ``make model-records`` run. At the
typical corner G is 10.010 uA, I0 is -1.7 nA, Cf is 15.02 pF and Vopen is 1.19 mV, so the span
at OUT is 789.4 mV (``results/model_transfer.rst``). Cf follows the MIM corner, and the span
runs from 700 mV (capacitors high) to 896 mV (capacitors low).

The whole macro as Magic extracts it reads a span of 781.1 mV at tt (``signoff sim
signoff/yelmir_macro.toml channel --corner tt``), and most of the difference from the leaves is
an extraction artefact. Magic's SKY130 technology keeps capm on a plane of its own, so it never lets the capm
plate shield the met4 that contacts a Cf unit's top plate from the unit's met3 bottom plate,
and it counts the two metals as a plate capacitor although the kit's MIM device already holds
that capacitance. With a full met4 sheet over each unit the extraction put 667 fF across Cf,
and the macro read 757 mV. The double count was

::

    10 plates x 27.24 um x 27.24 um = 7,420 um2 of met4 over met3
    7,420 um2 x 84.03 aF/um2 (Magic's met4 over met3) = 623 fF

so only about 44 fF is real, 19 fF in the gaps and the border of the array and 25 fF of
fringe. The met4 over every MIM array is now drawn as 0.4 um strips over via3 rows about 9 um
apart, joined by one bar, and the extraction of the same run puts 159 fF across Cf. The span
scales as 1/Cf, so with Cf = 15.02 pF at tt

::

    781.1 mV x (15.02 + 0.159) / (15.02 + 0.044) = 787.1 mV

and the whole macro's span at tt is about 787 mV, against 789.1 mV on the extracted leaves
(``make channel``). The macro's row judges the line through the four outputs, not the span, and
a calibrated system sees only the gain. A system that calibrates gain and offset at the two ends
of the span reads x back at 0 and +0.2 to within 0.015 % of the span of x on the transistors
and 0.043 % on the model at every corner (``results/model_calibration.rst``).

Results
-------

.. include:: results.rst

The Netlist column gives what each row ran on. A drawn cell is Magic's extraction of its
layout with capacitance only, and any other cell is its schematic.

Each configuration's planted faults are caught by its own ``signoff run``. In
``signoff/yelmir.toml`` the amplifier's first-stage capacitor wired past its nulling resistor
fails the phase margin row, a Mref/10 copy drawn 1 um short fails the gain error row, and the
first-stage capacitor returned to VDD in place of VSS, which lets the output stage's gate follow
the supply, fails the psrr_100khz row. The first-stage capacitor drawn with its plates exchanged
fails LVS in ``signoff/yelmir_core.toml``, and the OTA's 30 pF load strapped with its plates
exchanged, which shorts OUT to VSS, fails LVS in ``signoff/yelmir_integrator.toml``.

The results table above comes from the run that its first line names, which came before the
amplifier was redesigned for supply rejection, so its figures are the old core's and it holds
no psrr or out_supply row. The electrical characteristics and every other figure of this
datasheet come from runs on the redesigned core, each named where it is given.

Main curves
-----------

Each plot is drawn by ``python -m yelmir.sheet`` from the runs of ``make datasheet``, which
simulates yelmir_core, yelmir_ota and yelmir_reset_switch as Magic extracts them from their drawn
layouts (capacitance only). The corner of each is named in its caption.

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

Noise and dynamic range
-----------------------

ngspice has no periodic noise analysis, so the noise at OUT is an estimate from ``.noise`` in
three parts: the core's current noise weighted by the integration's sinc and referred to OUT,
the integrator's own noise while the integration runs, and the noise held on OUT when reset
opens. OUT is sampled, so noise above the 250 kHz clock folds into the sample, and the
``output_noise`` row counts the core's part from 10 Hz to 30 MHz, past the equipotential loop's
peak near 0.6 to 0.8 MHz. At ss_hot and x = +0.4 the three parts are 164, 29 and 31 uV against
a span of 699 mV, 72.31 dB (the characteristics run of ``make datasheet``). The
specification's own noise row keeps its band of 10 Hz to 250 kHz, where the core alone gives
73.54 dB in the same run. The model counts the core over that band too, and gives 149.5, 28.8
and 30.7 uV there, 73.07 dB (``results/model_noise.rst``).

We define the dynamic range as the span at OUT over the rms noise of the mean of N = 16
consecutive conversions, 64 us of data at 15.6 kS/s, counting the 1/f terms from 10 Hz and the
white terms over their whole band. White noise falls by 3 dB with each doubling of N, while the
1/f noise of the core's current, with a corner near 1.5 kHz, does not fall once the averaging's
band reaches that corner. At the typical corner a doubling of N gains 2.8 dB from N = 1, 2.1 dB
from N = 8 and only 1.1 dB from N = 64, so the doubling to N = 16 is the last that still gains
2 dB. The model gives 82.24 dB at ff_hot, 82.38 dB at ss_hot and up to 83.33 dB at the cold
corners, above the stretch row's 80 dB.

The 1/f integral starts at 10 Hz, the lower edge of the specification's noise band. Noise
slower than that moves many consecutive readings together, so we count it as drift, which the
system's calibration against the reference resistor and a known point takes out along with the
offset. A system that calibrates less often sees more of it. With the 1/f terms counted from
1 Hz the dynamic range at N = 16 falls to 81.64 to 82.21 dB over the corners, and from 0.1 Hz
to 80.65 to 81.16 dB. Every dynamic range figure in this section comes from the
``make model-records`` run in ``results/model_noise.rst``.

Application information
-----------------------

Sensor and reference resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sensor goes from SENSE to VSS and the reference resistor from REF to VSS, both 2.5 kOhm
nominal. Each has a Kelvin lead of its own. SENSE_K joins SENSE at the sensor's terminal and
REF_K joins REF at the reference resistor's terminal, so the drop in the force lead carries no
error into the balance. The sense pins carry no current. Both resistors return to VSS at one
point near the block, since a drop in a shared return is not sensed by the Kelvin leads. The
benches hold 50 pF on each force and sense pin and 0.5 Ohm in each Kelvin lead, and the
equipotential loop keeps its phase margin with that load (the phase margin row). The
reference resistor sets the gain, so its tolerance and drift go straight into the reading.

Supply and decoupling
~~~~~~~~~~~~~~~~~~~~~

Every current of the core is set by a PMOS gate held against VDD, Mref's gate GREF included, so
supply ripple reaches the output current only through what the equipotential loop and the
cascodes leave of it. Referred to x, one volt of ripple on VDD moves IOUT by 0.0018 at 1 kHz,
0.033 at 100 kHz and 0.11 at 1 MHz at tt, and by up to 0.0030, 0.041 and 0.23 over the five
corners (the supply rejection rows of the electrical characteristics, reset closed, the worse
span end, which is x = +0.4). The figure rises with frequency as the loop's gain falls.

These figures hold with the benches' reference current, a source of 100 uA with 10 MOhm and
1 pF from IREF to VSS. IREF sits at a fixed drop below VDD, so ripple on VDD drives a current
into that 1 pF, 6.3 uA per volt at 1 MHz, which the excitation mirror carries into Is and IOUT
as if it were Iref. That is a floor of about 0.06 in x per volt at 1 MHz, rising 20 dB a decade
(worked by hand), set by the source and not by the block. In the benches its phase lies partly
against the block's own response, so a source with less capacitance does not lower the 1 MHz
figure but raises it. With 1 fF in place of the 1 pF the 1 MHz figure is 0.16 at tt and
0.13 to 0.29 over the five corners, the largest at ss_cold, while 1 kHz moves by under 0.0001
and 100 kHz by 0.004 or less (a scratch copy of the psrr bench, ``signoff sim
build/scratch/psrr_iref.toml psrr_iref_1f --corner CORNER`` at the five corners). The source's
part, the difference of the two runs, is 0.03 to 0.06 in x per volt at 1 MHz. A chip's own
reference brings its own capacitance on IREF, so its 1 MHz figure depends on that
capacitance and its phase, and lies near the 1 fF case when the capacitance is well under
1 pF. The 10 MOhm adds 0.1 uA per volt at low frequency, a gain change
of 0.1 % per volt, about 0.0004 in x per volt at x = +0.4.

The table gives the amplitude of a sine ripple on VDD that moves IOUT by as much as the rms
noise of one conversion, 0.00013 in x at tt and 0.00015 at ss_hot (span over noise at OUT in
the characteristics run). It is worked by hand from the two figures at each corner.

.. list-table::
   :header-rows: 1

   * - Ripple frequency
     - Amplitude at tt, 1 pF source
     - Least over the corners, 1 pF source
     - Least over the corners, 1 fF source
   * - 1 kHz
     - 73 mV
     - 43 mV, ss_cold
     - 43 mV, ss_cold
   * - 100 kHz
     - 4.1 mV
     - 3.5 mV, ss_hot
     - 3.6 mV, ss_hot
   * - 1 MHz
     - 1.2 mV
     - 0.56 mV, ss_cold
     - 0.44 mV, ss_cold

The 2 us integration averages ripple above about 100 kHz and removes ripple at 500 kHz and
its multiples, but ripple locked to the 250 kHz clock stays in OUT at up to 0.64 of its effect
on IOUT (worked by hand). VDD should therefore come from a regulator of its own, or be
decoupled so that ripple stays under the least amplitudes of the table, about 40 mV at 1 kHz,
3 mV at 100 kHz and 0.4 mV at 1 MHz.

The switch that joins SUM to the integration capacitor has its gate at VDD during the
integration, so a step on VDD within an integration also reaches OUT through its channel:
10 mV moves OUT at the sample by about 89 uV at tt (design notes, OUT's supply path).

When EN rises the block draws an inrush from VDD of 5.4 mA peak at tt, about 4 ns wide, and
27 pC above the EN-low current in the first 20 ns (startup bench at tt, x = +0.4,
``make datasheet``). The peak reaches 7.7 mA at ff_cold (the inrush row of the electrical
characteristics). The VDD decoupling next to the block must supply it. A 1 nF capacitor, for
example, droops by about 27 mV (worked by hand). VCM sets OUT's level while reset is closed and
its noise reaches OUT there, so VCM needs a decoupling capacitor at the pin or a source well
under 1 kOhm. The benches drive it through 1 kOhm, which adds about 18 uV at OUT at ss_hot
(design notes, known thin margins) and is not counted in the noise rows.

Sampling OUT
~~~~~~~~~~~~

OUT is valid at the end of the low half of RST. The benches read it 2 ns before RST starts to
rise, 1.9985 us after the middle of its falling edge, with 2 pF on OUT throughout. A sampling
ADC can track OUT during the integration and must open its sampling switch just before RST
rises, with its input capacitance and the wiring within 2 pF. At x = +0.4 OUT still falls by
about 0.27 V/us at the sample (4 uA on 15 pF, worked by hand), so the sampling instant must be
fixed against RST's rising edge. A shift in it is a gain error, and its jitter adds about
0.27 mV rms per ns rms.

The ADC must accept 0.27 to 1.23 V, the integrator's output range. At the typical corner OUT
ends at 0.375 V for x = +0.4 and 1.164 V for x = -0.2 (``make channel``). At 125 C and 1.62 V
with the low MIM corner it reaches 0.307 to 1.202 V (``channel_hot_cap_low`` row), outside the
0.37 to 1.17 V that the typical corner suggests, so the ADC's range must be set by the wider
window.

OUT's reading moves with VDD. From 1.62 to 1.98 V at each corner's temperature it rises by
0.0016 to 0.0024 in x per volt at x = +0.4 over the five corners, and moves by 0.0003 or less
at x = 0 (the ``out_supply`` row, ``signoff sim signoff/yelmir.toml out_supply --corner
CORNER`` at tt, ss_hot, ss_cold, ff_cold and ff_hot). Nearly all of it is the core's output
current, which follows VDD through the equipotential amplifier, so a system that calibrates at
one supply sees a gain change of about 0.4 to 0.6 % per volt. The reset switches add at most
0.0003 in x per volt. The switch that shorts the integration capacitor carries no current, so
its resistance, which falls as VDD rises, leaves nothing on the capacitor, and the switch that
joins SUM to the capacitor takes up the others' channel charge when reset opens.

Joining IOUT and SUM
~~~~~~~~~~~~~~~~~~~~

IOUT and SUM are separate pins 6 um apart, and the chip joins them with a short wire. A second
core may bring its own IOUT to the same node. Every capacitance on that node loads the
integrator's reset loop. While reset is closed SUM hangs on OUT through the switch that carries
IOUT, away from the OTA's input, so a larger capacitance on SUM adds phase margin and takes
away the peaking of the closed-loop response from VCM to OUT. The table gives the reset loop
with reset closed on the extracted OTA and reset switches, with a capacitance from SUM to VSS
in place of everything outside the integrator (``signoff sim signoff/yelmir_integrator.toml
integrator_loop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2 --at csum=0,3p,5p,10p,20p``).

.. list-table::
   :header-rows: 1

   * - Capacitance on SUM
     - Phase margin at ss_cold
     - Crossing at ss_cold
     - Peaking, VCM to OUT, ss_cold
   * - 0
     - 57.7 deg
     - 11.5 MHz
     - 0.51 dB
   * - 3 pF
     - 61.6 deg
     - 10.7 MHz
     - 0.15 dB
   * - 5 pF
     - 64.4 deg
     - 10.3 MHz
     - 0.01 dB
   * - 10 pF
     - 69.8 deg
     - 10.0 MHz
     - 0
   * - 20 pF
     - 73.8 deg
     - 10.2 MHz
     - 0

ss_cold has the slowest switches and the least margin up to 3 pF. From 5 pF on ff_cold has
the least, 64.4 deg at 5 pF and 67.9 deg at 10 pF. At the other corners the peaking is at most
0.09 dB. The design review's figures on the whole macro (Review of the macro) were measured
with the earlier single reset switch, which put SUM's capacitance at the OTA's input.

SUM may carry up to 10 pF beyond the integrator. The ``integrator_sum_phase_margin`` row holds
the loop with 10 pF on SUM at every corner, at 50 deg or more, and it reads 67.9 deg at its
least, at ff_cold (``signoff run signoff/yelmir_integrator.toml -j 2``). The block's own IOUT
takes 0.26 to 0.38 pF of that over the five corners, 0.18 pF of it the extracted wiring and the
rest the drains of the Mref/10 cascode and of the NMOS output cascode (``signoff sim
signoff/yelmir.toml iout_capacitance --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2``, between
1 and 10 MHz). A second core adds about as much again, so more than 9 pF is left for the chip's
wires. With 10 pF added on SUM the span at tt falls by 0.55 %, from 789.5 to 785.2 mV, the line
error of the four outputs stays at 0.0055 % at tt and 0.010 % at ss_cold, and the output noise
at ss_hot reads 72.61 dB with it and without it (scratch copies of the channel and output_noise
decks with a capacitor from SUM to VSS, run with ``signoff sim`` at tt and ss_cold and at
ss_hot).

If IOUT and SUM are left apart, the integrator receives no current and OUT stays near VCM,
which reads as mid-scale, x near 0. IOUT then rises to the supply. Nothing is harmed, but a
system cannot tell that reading from a real one (Special cases).

Enable and start-up
~~~~~~~~~~~~~~~~~~~

EN may change only while RST is high. After EN rises, IOUT settles to 0.1 % of span within
14.1 us at the worst corner (the start-up row of the electrical characteristics), so the system
discards every conversion whose integration starts less than 20 us after the edge. IOUT swings
for about 1 us after the edge, so an EN edge during an integration would clip OUT (design
review).

Temperature
~~~~~~~~~~~

The core's gain and offset hardly move with die temperature, but the channel's span at OUT
follows the integrator, through the charge that SUM's step takes from the integral. A system
that calibrates once sees it. At tt the span falls from 790.3 mV at -40 C to 787.1 mV at 125 C,
0.4 %, and the mid-scale level stays within 0.7699 to 0.7700 V (``channel`` bench at -40, 27,
85 and 125 C, ``make datasheet``), while the core's gain error stays within +0.080 to
+0.141 % and its offset within -0.00042 to +0.00016 (``linearity`` bench at five
temperatures). The span's drift is about 25 ppm/K, so a transmitter that needs better than
that over temperature calibrates the channel, not the core alone.

.. figure:: plots/temperature.png

   Span and mid-scale level at OUT (left) beside the core's gain error and offset (right),
   against die temperature at tt (channel and linearity benches, ``make datasheet``).

Special cases
-------------

These come from the runs of ``make datasheet`` at the typical corner, each listed with its
bench and command in ``results/datasheet_runs.rst``. The sensor cases and the sweep beyond the
span are the ``sensor_faults`` bench, the EN-low current is the ``startup`` bench, and the
ripple is the ``psrr`` bench. The case of IOUT and SUM left apart was measured in the design
review (Review of the macro).

.. list-table::
   :header-rows: 1

   * - Case
     - Behaviour
   * - Sensor open (1 GOhm)
     - SENSE rises and REF follows it as far as Mref can drive it. IOUT settles to its 22.4 uA
       clip with reset closed, OUT clips at the low rail, and the supply carries 2.07 mA
   * - Sensor shorted (1 mOhm)
     - REF falls to 0 V and Mref turns off, so IOUT is -10.0 uA, OUT clips at 1.78 V, and the
       supply carries 0.54 mA
   * - x beyond the span
     - IOUT stays within 1 % of span of its line from x = -0.9, the sweep's end, to +2.16, and
       clips at 22.4 uA above about x = +2.2 (``sensor_faults`` sweep). OUT covers 0.27 to
       1.23 V, which at the typical corner is x from -0.25 to +0.48, worked out from the
       model's tt parameters in ``results/model_parameters.rst``. Beyond that OUT clips, at
       1.56 V for x = -0.5 and at the low rail for x = +1.0, and it starts again from VCM at
       the next reset
   * - EN low
     - The supply carries 132 uA, the input diode's 100 uA, the 10 uA of the replica that
       presets the amplifier, and their bias
   * - IOUT and SUM not joined
     - At x = +0.4 OUT stays at 0.896 to 0.908 V, which reads as mid-scale (x near 0). IOUT
       rises to 1.62 V, and nothing is harmed (design review, Review of the macro)
   * - Supply ripple
     - Referred to x, a volt of ripple on VDD moves the output current by 0.0018 at 1 kHz
       (-55 dB), 0.033 at 100 kHz (-30 dB) and 0.11 at 1 MHz (-19 dB) at x = +0.4, and by
       0.00032, 0.024 and 0.057 at x = -0.2 (Supply and decoupling)

Layout and pins
---------------

Yelmir is delivered as one hard macro, top cell ``yelmir``, 411.0 um wide and 1056.3 um tall
(0.434 mm², the SIZE of the LEF that ``make layout`` writes). The core, 377 um by 1008 um, takes
the left side. The integrator, 98.9 um by 533.7 um, stands at the right beside the core's lower
rows, under the overhang of its upper rows, with its bottom level with the core's. Below both
cells a 48 um channel of met2 tracks joins VDD, VSS, EN and IBIAS between them and brings every
port to its pin. IBIAS has no pin. ``make layout`` writes the GDS to ``build/gds/yelmir.gds``
and the LEF to ``build/lef/yelmir.lef`` (CLASS BLOCK, ORIGIN 0 0).

Every pin is a met3 rectangle on the bottom edge, drawn from y = 0 up to its track and labelled
over its whole area, so the LEF holds one PIN rectangle for each of the 13 ports. The sensor and
reference pins sit together at the left, each force pin next to its Kelvin pin. IOUT and SUM
are two pins side by side, and the chip must join them with a short wire. The table gives each
pin's centre from the macro's lower left corner, as written to the LEF, and how far its met3
runs in from the edge to its track (``$PYTHON_EXE layout/pins.py build/gds/yelmir.gds``). A
chip wire can join a pin anywhere along that length.

=======  ======  =====  ==========  ================  =============
Pin      Edge    Layer  Width (um)  Centre x, y (um)  Runs in (um)
=======  ======  =====  ==========  ================  =============
IREF     bottom  met3   2.0         17.50, 0          43
SENSE    bottom  met3   2.0         27.10, 0          41
SENSE_K  bottom  met3   2.0         33.10, 0          39
REF      bottom  met3   2.0         39.10, 0          37
REF_K    bottom  met3   2.0         45.10, 0          35
VSS      bottom  met3   10.0        55.10, 0          33
VDD      bottom  met3   10.0        81.90, 0          26
EN       bottom  met3   2.0         91.90, 0          19
IOUT     bottom  met3   2.0         313.10, 0         17
SUM      bottom  met3   2.0         319.10, 0         15
VCM      bottom  met3   2.0         325.10, 0         13
OUT      bottom  met3   2.0         331.10, 0         11
RST      bottom  met3   2.0         337.10, 0         9
=======  ======  =====  ==========  ================  =============

The LEF gives every pin a direction and a use. VDD is INOUT POWER, VSS is INOUT GROUND, RST
and EN are INPUT SIGNAL, and every other pin takes its direction from the pin table (input
INPUT, output OUTPUT, analog INOUT) with USE ANALOG. The LEF also holds SYMMETRY X Y, and the
GDS a prBoundary outline (235/4) at the LEF's SIZE, so the macro can be mirrored beside a pad
ring.

Power straps
~~~~~~~~~~~~

Besides their edge pins, VDD and VSS each have a met4 strap 20 um tall across the whole width of
the macro near its top edge, VSS from y = 998.3 to 1018.3 um and VDD from 1022.3 to 1042.3 um.
They lie over the unit array's met3 VDD sheet, clear of the macro's own met4, which ends at y =
580.6 um, and far from SUM and the Cf array. Each strap lands by via3 only on the core's own
column of its net. In the LEF they are further PORTs of the VDD and VSS pins, and the chip's
power grid joins them with met5 stripes laid along each strap, with via4 down onto it. The chip
bench of ``signoff/yelmir_macro.toml`` does exactly this with pdngen (6 um met5 stripes centred
on the straps) and finds both supplies joined (row ``chip_power``).

Fed from the straps alone, the macro's VSS current runs down the core's 3 um met3 VSS column on
the left, about 14 Ohm end to end by its sheet resistance (293 squares at 47 mOhm), so the
macro's ground sits about 10 mV above the chip's at 0.73 mA. This is an estimate that no
simulation holds. It shifts the whole macro's ground and not a ratio, but a chip that can also
reach the VDD and VSS pins on the bottom edge should join them as well.

Keep-out
~~~~~~~~

The LEF obstructs the whole outline on li1, met1, met2, met3, met4 and met5, outside each
layer's pins, and on met5 it leaves open only the two windows over the power straps. No chip
wire may cross the macro. Magic writes the pins and their antenna areas, and ``yelmir/lef.py``
then replaces Magic's obstructions, which cover only the bounding box of what is drawn on each
layer. The chip bench routes the eleven signal pins from every edge of a 1.2 by 1.6 mm die, and
then from the top edge alone, and finds no chip wire inside the outline beyond pin access and
the straps' vias (row ``chip_keepout``), no DRC marker and all 13 pins reached. The only chip
metal over the macro is then the two 6 um met5 stripes that lie along the straps, inside the
met5 windows, and each is covered end to end by its own via array onto the strap.

Antenna diodes
~~~~~~~~~~~~~~

EN, RST, VCM, SENSE_K and REF_K reach only gates, so each has a 2 by 2 um n+ diode to the
substrate (``sky130_fd_pr__diode_pw2nd_05v5``, area 4 um²) inside the macro under its pin. The
LEF gives each of them ANTENNADIFFAREA 4.0, and the chip bench finds no antenna violation with
the die's pins on either placement (row ``chip_antenna``). The diode's own bench
(``signoff sim signoff/yelmir.toml antenna_diode``) gives its leakage and load:

==========  ==================  ==================  ==================  =================
Corner      Leakage at 0.20 V   Leakage at 0.35 V   Leakage at VDD      Capacitance
==========  ==================  ==================  ==================  =================
ss_hot      147 pA              149 pA              151 pA              6.1 fF
ff_hot      147 pA              149 pA              151 pA              4.4 fF
tt          under 1 pA          under 1 pA          under 2 pA          5.0 fF
==========  ==================  ==================  ==================  =================

At 27 °C and below the figure is ngspice's own gmin conductance, so the diode's leakage lies
under it. At 125 °C a Kelvin pin draws 149 pA out of its sensor or reference resistor, which is
1.5e-6 of Iref and so 1.5e-6 in x for each pin. The two Kelvin diodes are equal, so their
effects on x largely cancel.

The picture of the macro is in the How it works section.

What was not run
----------------

- ``signoff run`` extracts every drawn cell with capacitance only. Wire resistance was checked
  with ``make wires`` at three corners for the linearity figures alone, on the core before the
  redesign (its run on the redesigned core did not finish), and once on the whole
  macro for the channel at tt before the amplifier was redesigned (0.0063 % against 0.0068 %
  with capacitance only, a scratch copy of ``signoff/yelmir_macro.toml`` with
  ``parasitics = "rc"`` run as ``signoff sim build/macro_rc.toml channel --corner tt``,
  20 minutes on one thread). That run was not repeated on the redesigned core.
- Mismatch runs only at the typical corner, 30 samples in CI and 200 in ``make mismatch``.
- The noise figures are ``.noise`` estimates, since ngspice's devices are silent in transient.
- The special cases and the temperature sweeps were run at the typical process only. The
  supply rejection was run at the five corners for the electrical characteristics, and its
  curve at tt.
- No overvoltage case at the pins was simulated.
- OUT was simulated with a constant 2 pF load. A sampling capacitor switched onto OUT was not.
- The chip bench places and routes the macro from its LEF and checks the router's DRC, the
  antenna rule and the keep-out. Its chip wires were not extracted or simulated with the
  channel, and the drop on the core's VSS column when the chip feeds the straps alone is an
  estimate from sheet resistance.
- A second core summed at SUM is not built. The ``integrator_sum_phase_margin`` row holds its
  capacitance on SUM, and nothing holds its current or its noise.

Pending
-------

``signoff/pending`` lists every item that CI does not yet meet, each with its reason.
