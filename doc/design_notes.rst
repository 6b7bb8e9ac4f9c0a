Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and its fix. The
figures come from ngspice runs of the block alone at the corner named, in development decks
that are not kept in the project, except where an entry names a whole-channel run of
``signoff sim`` or ``make margins``. Entries that name a bench come from
``signoff sim signoff/yelmir.toml BENCH --corner CORNER`` on the schematic, with ``--samples 0``
unless a mismatch figure is given. The project's own figures are those of ``signoff run``.

Bridge core
-----------

Single cascodes on the arms
   With one cascode on Mexc and Mref, moving SENSE and REF from 0.20 to 0.35 V shifted the arm
   currents enough to give 2.7 to 4 nA of nonlinearity in IOUT. Outer cascodes, with their
   gate line VCP2 one res_high_po drop below VCPI, bring that shift down to 0.07 nA.

Cascodes in triode at ff_hot
   The first bias put the Mref/10 and input cascodes into triode at ff_hot, which gave -7.7 nA
   of offset and 2.4 nA of nonlinearity. The cascodes went to 176/2, in weak inversion, and the
   triode top device of the cascode bias to 16 um wide. Both grew again in the margin repair
   below.

Slow start-up with EN at the cascode gates
   Switching the arm cascode gate line (60 to 90 pF) from a 5 uA bias left IOUT unsettled after
   40 us. The arms are now cut by series NMOS switches at SENSE and REF, and the two copy
   cascodes have a small gate line of their own. This departs from the plan, which cut the arms
   at their cascode gates.

Leakage into SUM while EN is low
   An LVT copy cascode with its gate at VDD leaked 236 nA into SUM at ff_hot. Pulling the copy
   drain to VSS instead forward-biased the cascode's drain-to-well junction and drew 12 uA from
   SUM. The Mref/10 gate is now switched to VDD by a standard-Vt switch, which leaves 5 nA.

Current pulse when EN rises
   The falling arm drains kicked VCPI below VSS, a fast switch passed the kick to the copy
   cascode gate, and the Mref/10 cascode's drain-to-well junction conducted 480 uA. A slow
   0.42/4 switch on that gate brings the pulse down to 31 uA for about 0.3 us.

Duplicate instance name
   The tenth Mexc unit and the Mexc/10 copy were both named Xexc10, and ngspice stopped with
   "device already exists". The copies are now Xexcdiv and Xrefdiv.

Mref/10 cascode out of saturation at ff_hot
   The Mref/10 unit and its cascode share VDD - SUM, 0.71 V at 1.62 V. At ff_hot and 14 uA the
   44/20 unit needed 0.52 V of vdsat and the 176/2 cascode 0.13 V, so no cascode bias could
   give both 50 mV, and the cascode kept 8 mV at x = -0.2 (``make margins``, ff_hot). Wider
   units alone cost noise and loop margin (see below). The units are now 50/17.6, with the
   same gate area, and every arm and copy cascode is 352/2, which lowers its vdsat by about
   25 mV. The stack now keeps 68 mV on both the unit and the cascode at ff_hot.

Input cascodes squeezed by the Mref units
   With one cascode gate line, the input cascode above the 10 uA units wanted VCPI high and
   the Mref units at 14 uA wanted it low. At ff_hot their margins added up to about 100 mV, so
   the input cascodes kept 41 mV. The Mref side now has a gate line of its own, VCPR, one
   5 kOhm drop below VCPI, with its own slow switch for the Mref/10 cascode. The input
   cascodes keep 75 mV at ff_hot.

Cascodes at L = 1
   A 352/1 cascode has 0.08 V of vdsat at ff_hot, but its VSG moves with VSD. The Mref and
   Mref/10 cascodes sit at different VSD, which left the two unit drains 11 mV apart at
   ff_cold (4.5 mV with L = 2). The nonlinearity rose from 0.032 % to 0.051 % there
   (``signoff sim`` linearity, ff_cold, trial netlists). The cascodes stay at L = 2.

Wider units cost noise and phase margin
   Going from 44/20 to 55/16 units at equal area took the noise row from 72.65 dB to 72.34 dB
   and the worst phase margin from 59.4 to 55.5 deg (ss_cold, x = +0.4), because both copies
   and gm(Mref)·Rref grow with W/L. The 50/17.6 units cost about 0.2 dB. It is won back by a
   16 um Mref/10 gate switch, whose Ron noise reached the copy gate (0.06 dB), and by a
   quieter amplifier bias reference: Xnref, Xab and Xcpsink at L = 20, and the reference at
   10 uA, 1:1 with Xab (0.16 dB). With the first amplifier the noise row came to 72.66 dB and
   the phase margin to 56.5 deg. The amplifier's noise rework below raised both.

Inner node named like a port
   ngspice ignores case, so an inner node iref merged with the port IREF and the input current
   vanished. The inner nodes are now mexc and mref.

False operating point of the bias alone
   A deck of yelmir_core_bias alone converged with IREF at -20 V at several corners, since no junction
   clamps that node there. The whole core converges at every corner without a nodeset.

Subtraction mirror at high gm/Id
   The four standard-Vt segments of 40/15 made 43 % of the output noise power at ss_hot, and
   most of it was white (noise bench at ss_hot). The mirror input cannot rise much, since
   the Mexc/10 cascode above it needs the room, so a lower gm/Id needs a lower threshold. The
   segments are now LVT at 24/20, which cuts their share from 0.85 to 0.48 nA^2 of weighted
   noise and leaves the offset spread as it was (3 sigma of 0.0079 against 0.0081, linearity
   bench at tt with 30 samples). This departs from the plan's standard-Vt devices of
   1,200 um^2.

Subtraction mirror segments near triode
   With LVT segments under the 20/2 cascodes, the upper segments kept only 53 to 57 mV of
   margin at ff_cold, where the cascode gate line VCN sits lowest. The cascodes are now 80/2,
   whose lower VGS lifts the segment drains, and the upper segments keep 80 mV.

Subtraction mirror input too high
   Segments of 20/20 raised the mirror input to 0.84 V at ff_hot and left the Mexc/10 cascode
   69 mV of margin instead of 153 mV. Segments of 24/20 keep 115 mV there, with the input at
   0.79 V at ff_hot and 0.83 V at ss_hot.

Equipotential amplifier
-----------------------

Input pair well on its common source
   At ff_hot with 0.20 V inputs the pair sat at VSD 0.11 V against a vdsat of 0.145 V. Its
   output conductance rose to 20 uS and the offset reached -0.75 mV. The kit's body effect is
   0.10 to 0.17 V here, not the 0.06 V that the plan assumed. The wells now go to VDD, which
   costs tail margin at ss_cold (0.22 V is left).

Second stage at another current density than the load
   A 100/1 second stage against a 20/20 load let X and D1 settle 0.10 to 0.16 V apart, which
   gave 0.5 to 5.4 mV of systematic offset. The second stage now runs at the load's current
   density (188/4 with the 14 uA tail), and the systematic offset is within 30 uV at every
   corner.

Mirror load at W/L = 2
   The pair's VSD was only 0.20 V at ff_hot, so the gain fell to 74 dB and the CMRR to 51 dB.
   The load is now at W/L = 6, with VGS 0.43 V at ff_hot.

Miller capacitor of 1.8 pF
   The loop crossed at 1.1 to 1.9 MHz, beyond the REF pole, and was unstable. Cc went to 65 pF
   of MIM, which put the crossing at 434 kHz at ff_cold, x = +0.4.

Nulling resistor too small
   With 5.5 to 6.6 kOhm the zero sat above the REF pole, and the cold corners at x = +0.4 had
   47 to 48 deg of margin. 7.1 kOhm with the 65 pF placed the zero on that pole.

Narrower mirror load
   Load units 12 to 25 um wide instead of 37.5, with XN5 scaled so that X stays on D1, lowered
   the load's own noise but cost 0.05 to 0.3 dB of the noise row (noise bench at ss_hot). XN5
   then runs at a lower gm/Id, and near the loop crossing the bias current noise that XP6
   copies from yelmir_core_bias reaches the Mref gate as its current over gm5. The load stays in weak
   inversion, and the amplifier's share is cut with a larger Cc instead.

Load narrowed alone
   Load units of 6/12.5 without a smaller XN5 lifted D1 to 0.59 V at ff_hot. The D1 side of the
   pair went into triode (VSD 0.12 V against a vdsat of 0.14 V), which gave 1.8 % nonlinearity
   and an offset of 0.020 (linearity bench at ff_hot). The pair's headroom at ff_hot caps the
   load's VGS near 0.5 V.

Standard-Vt second stage
   An nfet_01v8 XN5 in weak inversion over a 12 um LVT load keeps gm/Id high in the second
   stage, but the two thresholds drift apart with temperature. X sat from 36 mV below to 20 mV
   above D1 over the corners, which gave up to 0.0014 of offset, -0.37 % gain error and
   0.066 % nonlinearity at ff_hot (linearity bench). XN5 stays LVT at the load's current density.

Filter on the second-stage gate
   A 400 kOhm res_high_po from IBIAS to the XP6 gate kept most of the bias noise out and gained
   0.2 dB at ss_hot, but XP6 then came up with that RC after EN rose. Start-up took 22 to 24 us
   at ss_hot and ff_hot (startup bench), so the filter was dropped.

Larger Miller capacitor
   With Cc at 49 units, the tail at 13 uA and the 7.1 kOhm nulling resistor, start-up at ff_hot,
   x = -0.2 went from 12.3 to 15.2 us (startup bench). The resistor is now 6.4 kOhm and the tail
   14 uA, which gives 13.9 us there, a least phase margin of 64.7 deg at ss_cold, x = +0.4, and
   438 kHz at ff_cold, x = +0.4 (loop bench at each corner).

Trapezoidal integration in start-up
   Branch currents of the arm capacitances alternated by about 12 uA between time steps, so
   IOUT read wrong. The transient benches use ``method=gear``.

Integrator
----------

Low gain at OUT = 1.23 V
   A plain folded cascode with LVT fold sources reached only 59 to 61 dB at 125 C and 1.62 V.
   The sources carried pair plus branch current at VSD 0.19 V, where their Early voltage is
   about 1.5 V. PMOS bleed sources below NMOS pair cascodes now supply most of the pair
   current, so the fold nodes carry only part of it (39 of 100 uA since the noise rework), and
   the fold sources are pfet_01v8.

Phase margin of 7 to 17 deg with reset closed
   Long weak-inversion cascode and mirror devices put the non-dominant poles at 5 to 20 MHz.
   The cascode went to L = 2, the output mirror to 40/1, and a 16.5 pF MIM shunt from the
   inverting input to VSS lowered the feedback factor to about 0.45, which gave 66.6 deg or
   more. A 10 to 15 pF capacitor on OUT instead gave only 50 to 57 deg at the ss corners. The
   shunt was removed later for noise, as the entry on the input shunt below describes.

Fold-source reference cascode in triode
   With an LVT fold reference the replica cascode had 0.04 V of VSD at ff_hot. The fold
   sources and their reference are pfet_01v8.

Bias mirror ratio 10 % off
   Mirror devices 4 um wide fell in another width bin of the kit than the 8 um diode and gave
   4.5 uA instead of 5 uA. Every mirror device is now at least 7 um wide.

Bleed sources at L = 1
   Their current rose with VDD by channel-length modulation at VSD 1.4 V, starved the pair
   cascodes, and the mid-range gain fell to 70 dB at ff_cold. The bleeds went to L = 2, and
   to L = 8 in the noise rework.

Output mirror at L = 0.5
   The gain at OUT = 0.27 V fell to 63 dB. The devices went to 40/1, and to 96/0.75 at 16 uA
   in the noise rework.

Output mirror drain set too high
   At 0.16 V the resistor-high corner left 0.07 V on the cascode at OUT = 0.27 V (70.5 dB).
   The resistor was set to 0.145 V. The noise rework moved most of that drop into the density
   of the cascode gate diode, as described below.

Floating SUM at the start of a transient
   With RST low at t = 0 SUM has no DC path, and only the transient operating-point fallback
   found a point. Every testbench now starts with RST high, and the fallback is switched off.

Noise at OUT from the input shunt
   The first cut put 16.5 pF of MIM on the inverting input for phase margin. That raised the
   OTA's noise gain to about 2.1 over a 10 MHz loop, and the Gm was about 0.7 mS.
   ``signoff sim signoff/yelmir.toml output_noise --corner ss_hot`` gave 71.39 dB against the
   72 dB project row, with 163 uV from the core, 81 uV from the OTA during the integration and
   49 uV held at reset. The shunt is gone. The pair runs at 100 uA (gm about 1.9 mS at
   ss_hot), the bleeds carry 77 uA each at a large overdrive, and 30 pF of MIM on OUT sets the
   crossing at 6.5 to 11.4 MHz with 61 to 68 deg of margin. The same command gave 72.37 dB
   with the first core (164, 29 and 31 uV), and the clean-clone CI run of the final design
   gives 73.60 dB (141, 29 and 30 uV) with the quieter core extracted.

Load capacitance in the SUM error
   The OTA also supplies the ramp current of its load, so SUM moves by about
   IOUT(1 + 32 pF / Cf) / Gm during the integration, and the larger Gm cuts the error less than
   it cuts 1/Gm. At x = +0.4, OUT ends 10.0 mV above 0.9 V - 2 us IOUT / 15 pF at tt and
   11.8 mV at 125 C (``signoff sim signoff/yelmir.toml output_noise --corner tt --at x=0.4``,
   with ``--at temp=125`` for the second, from out_xp040 and iout_xp040, on the final design
   with the core extracted). The first cut gave
   12.2 and 14.3 mV in a development deck. About 3.6 mV of it does not depend on x and comes
   from the switch's charge when reset opens. A 12 pF load cuts the x-dependent part by 40 %,
   but the noise row then falls to 71.8 dB and the margin to 45 deg, so the load stays at 30 pF
   and the model carries the rest.

Oscillation with long output cascodes
   M7 and M8 at 384/2 oscillated near 27 MHz during the integration at tt, x = -0.2, with the
   mirror node swinging by 0.26 V, while both the reset-closed and a reset-open Tian probe at
   OUT showed 64 to 72 deg. The loop runs through the cascode sources and their shared gate
   line, not through OUT. The cascodes are back at L = 1, and a development transient at every
   corner and at 125 C with the low passives shows under 0.1 mV of ripple on the mirror node.

Cascode gates set by resistors alone
   With VDS of M10 set only by 5 uA in a resistor, the low resistor corner and the hot
   saturation voltage left M9 and M10 30 to 47 mV of margin at 125 C with the low passives,
   in the first cut and in the first rework. The cascode gate diodes now run at six and nine
   times the density of their cascodes, which adds a part that rises with temperature. Every
   signal-path device of the integrator keeps 62 mV or more at the end of both span-end integrations at every corner (development deck).

Gain at OUT = 0.27 V with a short mirror
   With 16 uA in 64/0.5 mirror devices the gain at OUT = 0.27 V fell to 69.2 dB at ff_hot. The
   mirror is now 96/0.75, which gives 71.4 dB there and costs 2 to 3 deg of phase margin.

Layout
------

The entries below come from ``signoff run`` with ``--only drc,lvs`` on a scratch analog
configuration of the core, while the drawing script was written.

The core came out at 362 um by 909 um, about three and a half times the area that the plan
expected. Every row of devices has a met2 channel above and below it, every device piece has a
tap on each side, the supply and arm drain tracks are 3 um wide, and the cascodes grew to
352/2 in the margin repair. A second column of device groups would make the block squarer but
would need a second spine, so it was left for a later revision.

Diffusion too far from a tap
   Magic's latch-up rules (LU.2, LU.3) flagged 20 um gates with a tap on one side only, since
   the far strip sat 21 um from it. Every device piece now has a tap on both sides, and wide
   devices are split into pieces no wider than 25 um of diffusion.

Tap implants too close between pieces
   Two PMOS pieces in one merged well put their n-tap implants 0.36 um apart (nsdm.1), and two
   NMOS pieces put their p-taps 0.25 um apart (difftap.3). The tap implants now stop 0.125 um
   out on the well side, and NMOS pieces keep 0.2 um to their edge so that their p-tap
   implants merge.

MIM plate next to a met3 column
   Magic wants 1.34 um from capm to any met3 that is not its own plate (capm.11). The spine
   column of GREF, though joined to the plate, faced the capm at 0.9 um. The array now starts
   1.5 um to the right of the rows' edge.

Contacts 5 nm short
   Device pieces placed at odd multiples of 2.5 nm snapped each contact edge on its own, so
   some licon and mcon came out 0.165 um wide (licon.1, mcon.1) or 0.165 um apart (licon.2).
   Contact centres and device origins are now snapped before the edges are drawn.

Miller top plate left open
   The met4 strap from the RZ column stopped at x = 1.0 um after the capacitor array moved
   1.5 um to the right, so LVS found the capm plate and the nulling resistor end as two nets.
   The strap now reaches 3.0 um, over the met4 sheet.

Corner contacts of the tie rings
   The first licons of two sides of a ring met at a corner 0.12 um apart. Ring contacts now
   start 1 um from each corner.

Wire resistance in the matched array
   ``signoff run`` extracts capacitance only, so a first check extracted the core with wire
   resistance too (``parasitics = "rc"`` on a scratch configuration, linearity bench at tt).
   On the first drawing the gain error went from 0.15 % to 0.93 % and the
   offset from -0.0001 to -0.0016. Three drops did it. The amplifier's second-stage current
   flows in GREF between its two output devices, and the Mref/10 gate switch took GREF there,
   0.25 mV below the Mref gates. The Mref arm current along the VDD tracks of the unit rows
   moved the copies' sources against their arm groups by about 65 uV over the span. The arm
   currents along the 0.4 um drain tracks moved the arm units' drains by 2.4 mV over the span
   but not their copies', which bent the transfer (0.055 % nonlinearity). The gate switch now
   sits in the unit array on the units' own GREF track, IREF is labelled where the input
   current enters, a met3 sheet over the unit array holds every unit source at one level, and
   the supply and arm drain tracks are 3 um wide. The same check then gives 0.0149 %
   nonlinearity, -0.00046 offset and 0.14 % gain error, against 0.0162 %, -0.00014 and
   0.15 % with capacitance only. ``make wires`` repeats it at three corners.

Unit rows at uneven pitch
   Each channel is as tall as the nets it carries, and the middle row of the unit array carries
   eight more above it than the outer rows (the copies' drains, their gate and switch nets and
   the bias). So the middle row sat 3.3 um below the mid-point of the outer rows, and every
   group's centroid came out low, by 0.66 um for the input and excitation groups (4-2-4 over
   the rows) and by 1.32 um for the reference group (3-4-3). Rows marked even now sit at one
   pitch, the largest that their channels need (81.58 um), which makes the core 6.6 um taller.
   ``$PYTHON_EXE layout/centroids.py`` measures every group on the gates of the GDS and now
   reads 0.000 um in y for each.

   The two copies were left as single units side by side in the middle of the centre row,
   10.28 um either side of the centre in x. A common centroid would need each split into two
   half-width devices, whose edges no longer match the arm units', and so trades a gradient
   term for a fixed ratio error. By hand, a current gradient would have to reach about 10 % per
   mm before the 20.56 um spacing added as much as one copy's random ratio error (sigma 0.0022).

Model
-----

Test currents lost across reset
   The integrator block run first stepped its test current through a vector made with ``let``
   and read it back after each ``reset``. A transient makes its own plot the current one, so
   from the second run on the vector was out of reach, ``alterparam`` got no value and every
   run repeated the first. The deck now steps the current with ``foreach`` over a list of
   words, which ngspice keeps as variables outside any plot.

Integrator fitted on the channel's own runs
   The integrator's parameters were fitted on the channel at x = 0 with a test current added,
   sampled at the channel's own instant, so the model row repeated its own fit and would have
   passed with a wrong structure. The integrator is now fitted alone, with an ideal current into
   SUM at 1 and 3 us integrations (``benches/model/integrator_lengths.sp``), and the channel's
   2 us is used only to predict. The row then reads 0.016 % at tt and 0.033 % at ss_hot
   (``signoff sim signoff/yelmir.toml model --corner tt,ss_hot -j 2``), and
   ``tests/test_timing.py`` ties the model's instants to the decks' RST pulses.

Loop peak outside the white plus 1/f density
   The core's current noise has the equipotential loop's peak near 0.6 MHz and rises again
   above 5 MHz (core noise block run of the model bench, tt), which a white plus 1/f density
   cannot follow. The model fits that density over the specification's band, 10 Hz to
   250 kHz, where it stays within 5.3 % of the simulated power at every corner, and
   ``results/model_noise.rst`` lists how far it departs above the band. The integration's sinc
   weights the power there by under 0.41.

Testbenches
-----------

Noise input source without an AC value
   ``.noise`` stopped with "ac input not found", since the Iref source had only a DC value.
   The fixture now gives it ``ac 0``, which leaves the loop and AC benches unchanged.

Core noise sweep short of its band
   The output_noise bench's core sweep first ended at 30 MHz with 20 points a decade from 5 Hz,
   so its last point fell at 28.1 MHz and the post script refused the run as short of the
   30 MHz band. The sweep now ends at 50 MHz, which lands on a point.

Integrator netlist missing from a deck
   Once signoff/yelmir.toml listed the integrator's leaves instead of yelmir_integrator, the
   output_noise deck, which still included only ip/yelmir.spice, stopped with an unknown
   subcircuit yelmir_integrator. Every deck that includes ip/yelmir.spice now includes
   ip/yelmir_integrator.spice as well, and signoff swaps in the extracted leaves below it.

Transmission gates read as inverters
   The margins script first took any PMOS and NMOS with a common gate on EN and a common drain
   for an inverter. A pass switch with its pull-up matched that, so VCPC and VCN counted as
   logic nets and the copy cascodes dropped out of the list. An inverter now needs its
   sources on VDD and VSS.

Series segments read as in triode
   The lower segment of each two-segment NMOS mirror device showed -216 mV of margin, since
   it sits in triode by design. A segment below another of the same gate and model is now
   judged through its top segment, which saturates exactly when the long device does.

CI verdict read too strictly
   ``.ci/run`` compared the last line with "SIGNOFF OPEN" alone, but the line goes on with the
   design's name, so a good run failed CI. The check now matches the verdict word and what
   follows it.

Known thin margins
------------------

These hold every row today but are the first places to look when the corners are closed. The
figures are from the development decks of each block, except those that name a bench.

- The Mref/10 unit and its cascode share 0.71 V from VDD to SUM at 1.62 V. After the repair
  above they keep 68 mV each at ff_hot. The least core margins are now 62 mV on the Mref
  units and 64 mV on the Mref/10 unit, both at ss_cold and x = +0.4 (``make margins``, kept
  in Saturation margins). A SUM that sits higher at the end of an integration takes the same
  amount from the Mref/10 cascode. After the integrator rework its output mirror (XM9, XM10)
  keeps 62.4 and 64.6 mV at ss_cold, x = +0.4, the least of the integrator (``make margins``
  on the merged design).
- The amplifier's white noise is about 40 nV/rtHz at 125 C against the 30 nV/rtHz that the
  noise budget assumed, 34 nV/rtHz of it from the NMOS mirror load (.noise of the noise bench
  at ss_hot, 10 kHz). A narrower load only helps once the bias current of XP6 is quieter.
  About 8 % of the output noise power came from Xnref and Xab in yelmir_core_bias through XP6 in
  those runs, before both went to L = 20 in the margin repair.
  The noise row is met with 1.97 dB to spare at ss_hot (73.97 dB in the whole run of
  ``signoff/yelmir.toml`` with the core extracted).
- The subtraction mirror input reaches 0.83 V at ss_hot (amplifier development deck). The
  Mexc/10 cascode keeps 208 mV at ff_hot after the margin repair (``make margins``), and a
  lower VCPC for the copy cascodes takes from that margin.
- About 5 nA leaks into SUM at ff_hot while EN is low, which matters once a second core shares
  SUM.
- The core's current noise alone allows 73.97 dB at OUT over the specification's band. OUT is
  sampled, so the ``output_noise`` row counts the core's sinc-weighted noise up to 30 MHz,
  past the loop's peak near 0.63 MHz, and reads 72.63 dB at ss_hot (159, 29 and 30 uV from
  the core, the OTA and reset, ``signoff sim signoff/yelmir.toml output_noise --corner
  ss_hot,tt -j 2``, 73.50 dB at tt). Counting the core to 250 kHz alone gave 73.60 dB in the
  same row, so the band above the clock costs 1 dB and leaves 0.63 dB to spare.
- The integrator's own noise leaves out the bench's 1 kOhm in series with VCM, which adds
  18 uV at OUT with reset closed at ss_hot. The chip's VCM source needs a decoupling
  capacitor or a low impedance.
- OUT can sink about 31 uA at ss_cold and ss_hot (development deck). A second core that
  brings IOUT to 8 uA needs 25 uA, since the 30 pF load ramps with OUT.
- The integrator's phase margin is least at ss_cold, 61.1 deg, and its gain over 0.27 to
  1.23 V is least at ff_hot, 71.4 dB at OUT = 0.27 V and 71.8 dB at 1.23 V (development deck).
- Supply rejection is poor above a few kHz: a volt of ripple on VDD moves IOUT by 0.024 in x at
  1 kHz and by 6.5 to 9.5 near 1 MHz (psrr bench at tt, ``make datasheet``). The gate of Mref
  is driven against VSS while its source is VDD, so only the loop gain rejects the ripple. No
  row holds it. Between the loop crossing and the Miller stage's bandwidth the gate sees about
  1/gm of XN5 to VSS, so a capacitor from the gate to VDD would need nanofarads to make it
  follow VDD. A fix needs an output stage held against VDD, which means a new amplifier, loop
  design and layout, and was not tried.

Integrator layout
-----------------

The integrator is drawn as two leaves and their parent. The OTA is 99 um by 467 um, with its
30 pF load hung from the top ring over the fold and bias rows. The reset switch sits under the
OTA's rows, and the ten Cf units form one array of two columns over the OTA's mirror and pair
rows, with SUM on the capm plate. The whole cell is 99 um by 534 um, so that it fits beside the
core's lower rows. The entries below come from ``signoff run signoff/yelmir_integrator.toml
-j 2`` and from ``--only drc,lvs`` on a scratch configuration that lists yelmir_integrator
itself.

Pin vias beyond their track
   The bus tracks first ended 1.5 um beyond the centre of the last pin or drop on them, so the
   via2 array under a 6 um VDD or VSS pin at the end of a track stood partly off the met2
   (via2.4 in both decks, 14 places). Each track now runs 0.5 um beyond the edges of every pin
   and drop that it joins.

Load straps beyond their columns
   With the load two units across, the middle of the array rose above the last OUT track, so
   the via3 of the top-plate strap stood off the end of the OUT column (via3.4, met3.6) and LVS
   found one load unit open. The script now carries both plate columns up to the straps.

Phase margin of the drawn OTA
   The extracted OTA keeps 58.1 deg at ss_cold against 61.3 deg on the schematic, and its
   crossing falls by about 6 % at every corner. Magic puts 1.37 pF between OUT and VSS,
   nearly all of it the met4 sheet of the load over its met3 bottom plate, counted over the
   whole sheet although the capm plate lies between them. Each fold node (f1, f2) carries
   about 200 fF of wiring, because it joins three groups of rows. The row holds with 8.1 deg
   to spare, so both were left as drawn. The same count puts 0.67 pF across the Cf array in
   an extraction of the parent, which takes the span at OUT from 790.7 mV to 757.3 mV in the
   channel at tt (scratch configuration with the core and yelmir_integrator listed, against
   the three leaves in ``signoff/yelmir.toml``), and the whole macro reads the same 757 mV.
   That is an extraction artefact. Magic's SKY130 technology puts capm on a plane of its own,
   so the capm plate never shields the met4 sheet from the met3 bottom plate, and the ten
   plates' 7,420 um² of met4 over met3 at 84.03 aF/um² count as 623 fF that the kit's MIM
   device already holds. About 44 fF of the 667 fF is real (19 fF in the gaps and the border,
   25 fF of fringe), so the span at tt is 757.3 mV x (15.01 + 0.667) / (15.01 + 0.044) =
   788.6 mV, about 789 mV. The load's 20 plates carry 1.25 pF of the same count between OUT
   and VSS, so the extracted OTA's phase margin reads slightly high. The met4 strips of the
   entry Met4 strips over every via row (section Antenna diodes and the MIM arrays' met4) later
   cut the count across Cf to 158 fF.

Macro
-----

The entry below was met in the LEF that ``make layout`` writes, while the top script was
written.

LEF origin away from the corner
   The core keeps its met3 spine left of x = 0, and the pin channel lies below y = 0, so the
   first LEF that Magic wrote had ORIGIN 60.5 49.595. The top script now moves the macro's
   lower left corner to (0, 0) before it writes the GDS, and the LEF's ORIGIN is 0 0.

Views and SUM
-------------

The entries below were met while the symbol, the largest capacitance on SUM and the README's
first command were added.

make channel printed two results
   ``signoff sim signoff/yelmir.toml channel --corner tt`` replaces each row's corners but keeps
   each row's own temp and vdd, so the ``channel_hot_cap_low`` row added a second run at tt,
   125 C and 1.62 V, which is no longer the low MIM case its name describes. ``make channel``
   now also gives ``--at temp=27 --at vdd=1.8``, the typical corner's own values, which leaves
   one run that every row reads.

The symbol's includes lost their folder
   xschem 3.4.7 does not replace ``@symref`` inside ``spice_sym_def``, so an include written
   from it came out as ``/ip/yelmir.spice``. The symbol now finds each netlist with
   ``abs_sym_path ../ip/NAME.spice``, which searches ``XSCHEM_LIBRARY_PATH``, so the chip adds
   the ``xschem/`` folder to that path.

xschem exited 10 on a test schematic
   Nets that only joined the symbol to ``lab_pin`` labels were reported as undriven, and the
   batch run then exited 10 although it wrote the netlist. The test schematic joins every pin to
   an ``iopin`` instead, and the test requires exit 0 and the netlist.

SUM's capacitance barely moves the phase margin
   The first sweep of ``csum`` at ss_cold gave 58.4 deg at 0 and 57.1 deg at 20 pF, so the
   margin alone would have allowed far more than the chip needs. The closed-loop peaking from
   VCM to OUT grows faster (0.42 dB at 0, 2.70 dB at 10 pF, 3.91 dB at 20 pF). Above
   1/(2 pi Ron (Cf + Csum)) the gain from VCM to OUT rises towards 1 + Csum/Cf, and with the
   switch's 1.26 kOhm at ss_cold that corner falls near the OTA's crossing. The bench now prints ``peaking_db`` beside the margin, and the datasheet states 10 pF, where the
   peaking stays under 3 dB at ss_cold and the span at tt moves by 0.55 %.

Antenna diodes and the MIM arrays' met4
---------------------------------------

Each pin that reaches only gates (EN, RST, VCM, SENSE_K and REF_K) has a 4 um2 n+ diode to the
substrate in the top schematic, drawn under its pin at the bottom edge in a p-tap ring. The
rings share a met1 rail that joins the VSS pin. The entries below come from ``signoff run
signoff/yelmir_macro.toml --only drc,lvs,lef``, the LEF that ``make layout`` writes, and
``signoff sim signoff/yelmir_macro.toml channel --corner tt``.

Diode counted as gate in the LEF
   With Magic's default extraction style, the LEF gave each of the five pins the diode's
   4 um2 as ANTENNADIFFAREA and again as ANTENNAGATEAREA, so RST read 4.225 um2 of gate for its
   0.225 and the chip's router would have computed a ratio 19 times too small. The LEF recipe
   now selects the original style (``ngspice(orig)``), which extracts the diode as a diode, and
   only the diode pins' gate areas changed. A test reads the diodes' areas from the LEF.

Met4 strips over every via row
   Finding 31 put 0.62 pF of the 0.67 pF across the Cf array on the met4 sheet over the met3
   plate. Strips 0.4 um wide over each of the nine via rows of a unit only took the extracted
   OUT to SUM capacitance to 407 fF, and the span at tt from 757.2 mV to 770.1 mV, because
   Magic counts 70.5 aF/um along each met4 edge over met3 against 84 aF/um2 of area. The via
   rows now lie about 9 um apart (three rows on a 27.24 um unit), which gives 158 fF and a
   span of 782.9 mV against 790.7 mV on the leaves. The extraction no longer hides part of
   the loops' capacitive load: at ss_cold the core's loop (``signoff sim
   signoff/yelmir_core.toml loop``) reads 60.7 deg at x = 0.4 against 62.5 deg, and
   ``integrator_loop`` on ``signoff/yelmir_integrator.toml`` reads 57.6 deg at 9.81 MHz
   against 58.1 deg at 9.56 MHz. Both hold 50 deg.

The macro as a chip takes it
----------------------------

The entries below were met while the LEF was made ready for a chip's placer, router and power
grid, with the chip bench of ``signoff/yelmir_macro.toml`` (``make chip``) as the test. That
bench places the macro in a 1.2 by 1.6 mm die with OpenROAD, joins VDD and VSS with pdngen and
routes the eleven signal pins from every edge and then from the top edge alone.

Keep-out from Magic alone
   ``lef write -hide`` obstructs each layer only over the bounding box of what the macro draws
   on it, so met4 stayed open outside the Miller capacitor, the load and the Cf array, and met5
   had no obstruction at all. Painting Magic's obstruction types over the cell changed nothing
   in the written LEF, and drawing metal out to the outline on every layer would have added
   floating pieces to the layout. We now let Magic write the pins and replace its OBS with a
   small step (``yelmir/lef.py``) that covers the outline on li1 to met5 outside each layer's
   own pins. With Magic's OBS the chip bench ran 5,439 um (every edge) and 6,431 um (top edge)
   of chip wire inside the outline, mostly met5 stripes of the power grid.

Power pins that pdngen could not reach
   pdngen treats every layer on which a macro has any shape, its pins included, as closed over
   the whole instance for the chip's own grid, and a macro grid's stripes stop at the
   instance's edge, so they never meet the chip's grid. With met4 straps as pins and met5
   closed, pdngen stopped with PDN-0006 (the straps blocked by met5), and with met5 straps as
   pins the chip's stripes were cut 3.2 um short of the macro. The met5 keep-out is therefore
   left open exactly over the two met4 straps, the chip's met5 stripes are laid along the
   straps, and the vias come from a second pdngen pass with a macro grid alone. A 20 um wide
   stripe was still cut at the macro, and a 6 um one was not, so the bench uses 6 um.

Duplicate vias in the second pass
   A second pass with an existing grid retried every met4 to met5 crossing of the chip's grid
   and filed 730 PDN markers for vias that were already there. The macro grid alone files two
   markers, one for each strap via that it builds twice and keeps once, so the bench counts
   the router's DRC markers and leaves pdngen's category out.

Strap vias on the core's inner nets
   Both straps lie across the top of the macro, over the unit array's met3 VDD sheet and clear
   of the macro's own met4, which ends at 703 um. The first script dropped via3 patches onto
   every piece of met3 under the VDD strap, taking them all for VDD. Three 3 um columns of the
   core's inner nets run up there too, so LVS found din, dexc and pm of the unit array on VDD
   (``signoff run signoff/yelmir_macro.toml --only lvs``). Each strap now lands only on the
   core's own column of its net, read from the core's port labels and carried up to the
   strap, and LVS passes. The VSS strap crosses the VDD sheet with no via.

VSS fed from the top
   The core's 3 um VSS column on the left is the only VSS met3 that reaches the straps. When
   the chip feeds only the straps, the whole macro's VSS current runs down that column, about
   14 ohm end to end by its sheet resistance (293 squares of met3 at 47 mohm), and reaches the
   integrator through the channel's VSS track. That is an estimate of about 10 mV at 0.73 mA,
   not a simulation. Straps over the bottom channel, where the 6 um VDD and VSS tracks join
   both cells, would give a shorter path, but they would lie over the met3 columns of the
   signal pins. That was not tried, and the datasheet asks the chip to join the edge pins as
   well where it can.

Supply rejection
----------------

The amplifier now refers GREF to VDD. Its second stage, XN5, sinks its current into XPD, a PMOS
diode on GREF that Mref and Mref/10 mirror, so GREF sits one VSG below VDD at every frequency
and Mref's 50 pF of gate, mostly to its own source, only helps. The first stage is a folded
cascode whose output X carries the dominant pole with a capacitor to VSS, like XN5's source.
The entries below come from ``signoff sim signoff/yelmir.toml BENCH --corner CORNER`` on the
schematic, and from operating-point, AC and loop-break decks that are not kept, at the corner
named.

Which form
   Both forms of the architecture were built on the schematic. The PMOS second stage from VDD
   met its targets at tt, ff_cold and ss_hot at 0.786 mA with 37 devices, but it needed a
   filtered gate on its output sink with a start-up bypass around the filter, a cascode on that
   sink, and its output device had 0.44 V of VSG and 53 mV of margin at ff_hot. The diode form
   holds GREF to VDD with no filter and no bypass, and its start-up is a preset of X (below).
   It draws 0.886 mA (supply bench, ff_hot process at 1.8 V), and gives 0.0029, 0.032 and
   0.10 x/V at 1 kHz, 100 kHz and 1 MHz at the worst corner against 0.0035, 0.034 and 0.12 for
   the other form at the three corners it was run at. The diode form was kept.

NMOS stage straight from a simple first stage
   With the old PMOS pair and NMOS mirror, X is XN5's gate and may not rise above about
   0.52 V at ff_hot, x = -0.2, where the pair's tail sits at 0.72 V. XN5 then runs in weak
   inversion at 2.1 to 2.4 times the diode's gm, so the first stage's capacitor had to grow to
   252 pF for a 450 kHz crossing, and with XN5 at 45 um the pair still went into triode there
   (1.6 mV of loop error). The first stage is now a folded cascode, which lets X sit anywhere
   from 0.55 V to about 1.3 V. XN5 runs in strong inversion at 1.2 to 1.6 times the diode's gm,
   and 162 pF gives the crossing.

Cascodes of the old mirror on the subtraction mirror's gate line
   VCN runs about 0.1 V higher at 125 C than at -40 C, so NMOS cascodes on that line were left
   0.03 to 0.09 V of drain at ss_hot and ff_hot. The fold cascodes now have a gate of their own,
   one cascode VGS over a 51 kOhm drop of 5 uA, which puts the fold nodes at 0.20 V cold and
   0.32 V hot.

Output side of the PMOS load on XN5's gate
   Without cascodes the load's output followed XN5's gate across the span while its diode sat
   still, and the loop error moved from -0.39 to -0.94 mV over the span at ss_hot, a gain error
   of about 0.4 %. Cascodes on the load, their gate one strongly inverted diode below VDD, hold
   both halves at one VSD, and the error stays within 0.16 mV.

Pair wells on VDD
   In weak inversion the pair's gate-to-body capacitance is about 8 pF a side. With the wells
   on VDD it carried ripple straight into SENSE and REF, 25 mV/V at 100 kHz on SENSE at
   x = +0.4, and the 100 kHz figure was 0.047 to 0.056 x/V. The wells are back on the common
   source, which the folded cascode allows, since the fold nodes sit well below the tail: the
   pair keeps 58 mV of margin at ff_hot, x = -0.2. 100 kHz fell to 0.022 to 0.037 x/V.

Fold cascodes 1 um long
   The diode side of the load follows VDD, so the D1-side fold cascode's drain does too, and
   with gm*ro of about 25 the fold node moved 1.2 mV per 0.1 V of VDD, which unbalanced the pair
   by 2.7 nA. The amplifier's own supply sensitivity was 0.52 mV/V at ff_hot between 1.62 and
   1.72 V. Cascodes 4 um long at the same W/L bring it to 0.32 mV/V there. In the finished core
   the amplifier's input moves 0.17 to 0.48 mV/V over the corners and both span ends, from two
   operating points 10 mV apart at each corner's supply, so 66.4 dB at ss_hot, x = +0.4, is the
   least. Cascodes 8 um long gained only 0.3 dB more.

Diode cut in its source
   A PMOS switch between VDD and XPD's source carries the diode's 100 to 190 uA, and its drop
   falls as VDD rises. 100 kHz at ff_hot was 0.096 x/V with it. Moved to the drain with its gate
   on VSS, it held the diode's drain against VSS, and 100 kHz at tt rose from 0.005 to
   0.047 x/V. The diode is now cut at its gate by a transmission gate that carries no DC
   current, with a pull-up while EN is low, and XN5 likewise.

X slewing up from VSS at start-up
   With X held at VSS while EN was low, 234 pF had to charge to about 0.6 V from the 7 uA of
   one side of the tail, and start-up took 15.9 us at tt. While EN is low, X is now held at the
   gate voltage of a replica of XN5 fed from IREF, where XN5 carries about what the diode does
   at Ir = Iref, and start-up is 4.2 to 13.2 us over the corners (startup bench).

Mref/10 at 1.62 V and 125 C
   With the new drive, ff_hot still gave 0.0085 x/V at 1 kHz and ss_hot 0.0057. Mref/10 and its
   cascode share 0.72 V under IOUT there; the unit had 68 mV of margin and a gds of 1.9 uS, and
   the cascode's gm*ro fell to 23 with 83 mV of its own. The copy's drain followed VDD by
   43 mV/V, 79 nA/V at IOUT. Doubling the cascode's length only took that to 27 mV/V.
   An amplifier on the cascode's gate now holds the copy's drain at the Mref units' own drain,
   and 1 kHz is 0.0018 to 0.0029 x/V at every corner.

Range of the drain amplifier
   A five-transistor amplifier with an NMOS pair could not pull the gate below about 0.64 V at
   ss_cold, where it must sit at 0.58 V, and the copy's drain stood 46 mV high. A source
   follower after it reached that low, but its noise went straight onto the gate and reached
   IOUT through the drain's capacitance: the core's noise density rose above 5 MHz and
   output_noise stopped on its sweep check. A PMOS pair after level-shifting followers ran out
   of range at ff_hot instead. The amplifier now mirrors both sides of its NMOS pair to an
   output between a PMOS and an NMOS mirror, which reaches nearly to either rail.

A MOS capacitor drawn as a drain
   The first version of the drain amplifier's compensation capacitor had its gate on VDD and its
   drain on the output, so it added no capacitance. The local loop crossed near 5 MHz and
   oscillated after EN rose. As a gate on the output, LVT, 40/20, it gives the loop its
   dominant pole: 43 to 44 dB of gain, a crossing at 0.45 to 0.71 MHz and 83.5 deg or more of
   margin at every corner and both span ends (loop-break deck with a series source at the
   amplifier's drefdiv input).

OUT's supply path
-----------------

OUT moved with VDD through the reset switch in two ways. The switch's channel charge and gate
overlap, which follow VDD, landed on Cf when it opened, and at x = +0.4 the switch also carried
IOUT while reset was closed, so Cf started each integration holding IOUT times its resistance,
which falls steeply as VDD rises. The reset is now split into three NMOS switches in
``ip/yelmir_reset_switch.spice``. The OTA's input and Cf's top plate form a node of their own,
PLATE. While RST is high XMC shorts Cf from PLATE to OUT with no current through it, and XMS
leads IOUT from SUM to OUT. While RST is low XMJ joins SUM to PLATE, and since it closes just
after the other two open, its channel takes up the charge that they release on SUM and PLATE.
Cf therefore starts from zero whatever the switches' resistance.

The table gives OUT's reading in x per volt of VDD from 1.62 to 1.98 V, from
``signoff sim signoff/yelmir.toml out_supply --corner CORNER`` on the extracted cells, before
the change (the single switch of 48/0.5) and after it. The parts at x = +0.4 are the move of
OUT's reset level, the core's current with reset closed, and what is left, which is the
switches' charge.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, x = 0
     - Before, x = +0.4
     - After, x = 0
     - After, x = +0.4
     - After, reset level, core and switches at x = +0.4
   * - tt
     - -0.0046
     - -0.0065
     - -0.0002
     - +0.0016
     - +0.00004, +0.0016, -0.0001
   * - ss_hot
     - -0.0044
     - -0.0067
     - 0.0000
     - +0.0022
     - +0.00005, +0.0019, +0.0002
   * - ss_cold
     - -0.0046
     - -0.0101
     - 0.0000
     - +0.0022
     - +0.00005, +0.0019, +0.0003
   * - ff_cold
     - -0.0046
     - -0.0059
     - -0.0003
     - +0.0016
     - +0.00004, +0.0017, -0.0002
   * - ff_hot
     - -0.0044
     - -0.0046
     - 0.0000
     - +0.0024
     - +0.00005, +0.0023, +0.00004

Before the change the reset level alone was -0.0026 to -0.0075 at x = +0.4, and the charge
-0.0043 to -0.0047 at either x. After it the switches leave at most 0.0003 at either x, and
the row's 0.0016 to 0.0024 is the core's own current, which moves with VDD through the
equipotential amplifier. The first three entries below come from development decks, the
out_supply deck with a candidate switch cell as a schematic in place of the extracted one, at
tt and ss_cold, except where they name the extracted cells, which are ``signoff sim`` runs of
the out_supply bench at every corner.

A dummy half-switch left the resistance
   A dummy of 24/0.5 on SUM, driven by a third inverter after the switch's gate, cut the
   charge at x = 0 from -0.0046 to +0.0001 at tt and to +0.00002 at ss_cold. At x = +0.4 it
   still read -0.0018 at tt and -0.0054 at ss_cold, because the switch carrying IOUT fell from
   1.08 kOhm at 1.62 V to 75 Ohm at 1.98 V at ss_cold (530 to 90 Ohm at tt). That is 0.0074
   in x per volt from the reset level alone. Scaling the switch and its dummy by 8 took the
   resistance's part to 0.0009 at ss_cold, but the dummy then over-cancelled by 0.006, and the
   pair would have put about 1 pF more on SUM (worked by hand).

A reset gate level that does not follow VDD had no headroom
   With the gate drivers fed from an ideal 1.60 V, the reset level's part fell to 0.00006 at
   ss_cold. The LVT switch has only about 60 mV of overdrive there at 1.62 V, though, so its
   resistance rose to 1.59 kOhm at 1.60 V and moved by about 25 Ohm per mV of gate level. A
   regulator would have had to hold the level within 5 mV from a supply 20 mV above it, so it
   was not built.

XMJ as wide as XMC
   With XMC, XMS and XMJ all 48/0.5, XMJ took up more charge than the other two left on its
   side, and the switches read +0.0021 to +0.0026 at tt and ss_cold. The opening switches send
   more of their charge to OUT, which the OTA drives, than to SUM and PLATE. XMS and XMJ were
   then made equal, so that SUM sits at the same level in both phases, and narrowed. At 36/0.5
   the extracted cells read +0.0004 to +0.0010 from the switches at every corner, and 32/0.5
   leaves -0.0003 to +0.0003.

Fault build without a PLATE track
   The integrator script dropped Cf's bottom plate to the bus track of the plate's net. With
   the MIM plates exchanged by the core's fault patch that net became PLATE, which has no
   track, and ``make layout`` stopped with a KeyError, so the fault could not be planted. Cf's
   bottom plate now drops to the OUT track, which is where it belongs in either case.

PLATE kept off the bus
   A ninth bus track for PLATE made the integrator 4.2 um taller. PLATE now runs from the
   OTA's INN column to the switch cell's PLATE column in met4 at the foot of the switch cell,
   and the switches' fingers are 10 um tall in place of 12, so the integrator is 98.9 um by
   533.7 um against 533.9 um before. ``signoff run signoff/yelmir_integrator.toml --only
   drc,lvs`` and ``signoff run signoff/yelmir_macro.toml --only drc,lvs`` pass.

The split changes the integrator in three other ways. The span at tt falls from 791.0 to
789.5 mV and at ss_hot from 703.1 to 699.2 mV, since the old switch's resistance times Cf
had lengthened each integration by 2 to 9 ns (``signoff sim signoff/yelmir.toml channel``
and ``output_noise --corner ss_hot``). The reset loop no longer carries SUM's capacitance at
the OTA's input. With reset closed it hangs on OUT through XMS, so the phase margin at
ss_cold rises from 57.6 to 61.5 deg with the bench's 3 pF and from 57.0 to 70.0 deg with
10 pF (``signoff sim signoff/yelmir_integrator.toml integrator_loop --corner CORNER``). XMJ's
channel couples its gate, which sits at VDD during the integration, to SUM and PLATE. A
10 mV step on the integrator's VDD in the middle of an integration moves OUT at the sample
by -89 uV at tt against -5 uV before, about 0.9 % of the step (development deck on the
extracted cells). The output_noise row reads 72.61 dB at ss_hot before and after.

Records after the supply-rejection redesign
-------------------------------------------

The records of ``make datasheet``, ``make margins``, ``make mismatch``, ``make crossings`` and
``make model-records`` were made again on the redesigned core. ``make wires`` was started and
had not finished when the work stopped, so its record is still the earlier core's. Two of their
generators had not followed the integrator's split into drawn leaves, and the runs show three
things that the rows at the five corners do not.

Margins deck without the integrator
   ``make margins`` wrote a deck that included ``ip/yelmir.spice`` alone. Since the integrator
   became the parent of two listed leaves, every deck must include its netlist as well, and
   ngspice stopped on the unknown subcircuit ``yelmir_integrator`` at every corner. The script
   now includes each netlist above the cells that the configuration lists, found from the
   netlists themselves, and fails when a subcircuit is defined nowhere.

Records that named a schematic integrator
   The crossing and wire records said that the integrator ran as its schematic, which stopped
   being true when it was drawn. Both now say what their decks simulate from the cells of
   ``signoff/yelmir.toml``.

Nonlinearity at fs, 1.98 V and 125 C
   The worst crossing of the core's nonlinearity is now 0.087 % at fs, 1.98 V, 125 C and high
   passives, against 0.039 % at the worst crossing before the redesign, and the channel's line
   error there is 0.047 % (``make crossings``). The residual is a smooth bow, deepest near
   x = 0, and not a bend at one span end as a device leaving saturation would give. It holds
   the 0.1 % limit and is over the 0.05 % stretch row, which the five corners keep (0.018 % at
   ff_cold). Its cause has not been looked for.

Nonlinearity over mismatch
   Over 200 samples at tt the nonlinearity's mean is 0.016 % with a sigma of 0.011 %, against
   0.016 % and 0.0047 % before (``make mismatch``). Mean plus 3 sigma is 0.049 %, and one
   sample reaches 0.058 %, over the stretch row. The limit of 0.1 % holds. The stretch row is
   judged without mismatch, so CI does not see the spread.

The Iref source's capacitance at 1 MHz
   The plan counted the bench's 1 pF on IREF as a floor of about 0.06 x/V at 1 MHz on top of
   the block's own response. A scratch copy of the psrr bench with 1 fF in its place reads
   0.16 x/V at 1 MHz at tt and 0.29 at ss_cold, against 0.11 and 0.23 with the 1 pF, so the
   source's part lies partly against the block's own, and the psrr_1mhz row (at most 0.3)
   keeps 3 % of margin at ss_cold without it. The datasheet gives both cases.

Thin margins after the redesign
   These rows and records hold, with the least room of the design. output_noise is 72.32 dB at
   ss_hot against 72 (the fold sinks run at 1.2 times the pair's gm). psrr_100khz is
   0.041 x/V at ss_hot against 0.05, and out_supply 0.0026 x/V at ss_cold against 0.003, nearly
   all of it the core's current. Start-up is 13.5 us at ff_hot against 20, over the 10 us that
   was aimed for: when EN rises, XN5's gate, held at VSS while EN is low, shares its charge
   with X through the gate switch, X falls by about 0.4 V for some 100 ns and the loop then
   settles at its slow hot crossing. At fs, 1.98 V, 125 C, high passives, x = -0.2, an
   operating-point deck on the schematic gives the pair only 5 mV of saturation margin, with
   the fold nodes at 0.32 V and the tail at 0.49 V, which may be behind the 0.087 %
   nonlinearity of the crossing record there.
   A smaller fold-sink current would lower both the sinks' saturation voltage and their noise,
   and was not tried.
