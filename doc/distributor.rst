The varactor bias distributor
=============================

varactor_bias biases the n-wells of four MOS varactors whose gates share the RF node ``rf``. Each well sits at its own voltage, a step of 0.55 V from the next, so the C-V transitions of the four varactors are staggered and the composite curve is wider and less steep than that of one varactor. A ladder of non-silicided poly strips makes the four voltages from a current that the arm_bias reference sets, and each tap reaches its well through a 1.2 kohm poly feed, with a 1 pF MIM capacitor from the well to ``vss`` that holds the well still against the RF swing. The block is laid out, and ``signoff run signoff/varactor_bias.toml`` holds its extracted netlist to every row. Its start-up row is missed and listed in signoff/pending.

The schematic is netlist/varactor_bias.spice. It places the reference of arm_bias with its trim inputs tied to ``vss``, the distributor cell that ``distributor size`` writes to build/netlist/distributor.spice, and the four varactors. Each varactor is four varactor_hvt cells, one ``sky130_fd_pr__cap_var_hvt`` device of 5 x 0.5 um in an n-well of its own, because the kit's generator draws a well a device, and the four wells of a varactor are joined in metal.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - pin
     - direction
     - description
   * - ``vdd``
     - supply
     - 3.0 to 3.6 V
   * - ``vss``
     - ground
     - also the substrate
   * - ``rf``
     - inout
     - the joined varactor gates, biased near 1.4 V and driven by the RF circuit outside the block
   * - ``tap0`` to ``tap3``
     - output
     - the ladder's taps, for measurement only, never loaded in use

Operation
---------

The reference's PTAT and CTAT gates, ``gp`` and ``gc``, are pins of its cell. arm_bias leaves them open, and varactor_bias takes them to the distributor's legs: 9 PMOS units on ``gp`` and 14 on ``gc``, each the reference's own 2/20 um unit, with their drains joined at ``tap3``. The ladder runs from ``tap3`` down to ``vss`` as four ``res_high_po`` strips of the reference segment's width (1.41 um), cut to length: 140.2 um below ``tap0`` and 206.2 um between taps.

Every tap is the ladder current times a resistance of the same material as the reference's R1 and R2. The PTAT unit current is (kT/q) ln 8 / R1 and the CTAT one a base-emitter voltage over R2, so each tap is a resistor ratio times a weighted sum of a PTAT and a CTAT voltage, and the resistor's corner and temperature coefficient cancel. The weights are the two unit counts, which ``distributor size`` chooses so that the sum is flat from -40 to 125 C. The ladder current itself moves with the resistor, from 9.4 to 14.1 uA over the corners, while the taps do not.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - part
     - size
     - note
   * - legs
     - 9 units on ``gp``, 14 on ``gc``
     - 2/20 um ``pfet_g5v0d10v5``, 11.51 uA at tt and 27 C
   * - ladder
     - 32.6, 47.8, 47.8 and 47.8 kohm
     - taps at 0.375, 0.925, 1.475 and 2.025 V; the strips' ends are at most 0.85% of a strip
   * - feeds
     - 1.41 x 4.004 um ``res_high_po``
     - 1.200 kohm at tt and 27 C
   * - bypasses
     - 22.22 um square ``cap_mim_m3_1``
     - 1.0 pF, over 11 times a varactor's 89 fF Cmax
   * - varactors
     - four of 4 x 5/0.5 um ``cap_var_hvt``
     - a well a device, the four wells of a varactor joined, gates on ``rf``

Sizing with distributor size
----------------------------

``make distributor`` runs ``bin/ragbias distributor size -varactors 4 -device sky130_fd_pr__cap_var_hvt -center 1.2 -step 0.55 -ivaractor 2.925u -row build/mag/varactor_unit.mag``. The user guide gives the command's options and what it does. It prints the table below, and the record build/records/distributor.json holds the same figures with the unit currents and the strip's resistance at each temperature.

.. code-block:: text

     legs                   9 units on gp, 14 on gc (9.436 and 13.949 for a flat sum), 2/20 um each
     ladder current         11.5140 uA at 27 C
     tap0                   0.3750 V, strip 32.569 kohm, 140.209 um
     tap1                   0.9250 V, strip 47.768 kohm, 206.203 um
     tap2                   1.4750 V, strip 47.768 kohm, 206.203 um
     tap3                   2.0250 V, strip 47.768 kohm, 206.203 um
     feed                   4.004 um for 1200 ohm
     bypass                 1.00 pF, 22.22 um square
     predicted at -40 C     0.3766, 0.9290, 1.4814, 2.0338 V, ladder 11.901 uA, supply 22.629 uA
     predicted at 27 C      0.3750, 0.9250, 1.4750, 2.0250 V, ladder 11.514 uA, supply 22.512 uA
     predicted at 125 C     0.3724, 0.9187, 1.4649, 2.0111 V, ladder 10.778 uA, supply 21.945 uA
     row's cell             0.901 fF to vss and 0.582 fF to its well on rf, a device
     predicted C-V          width 3.772, steepest slope 0.256 of a bank at 1.2000 V, dip 0.577, at 1 MHz

The dc bench at tt, 3.3 V and 27 C gives the predicted taps to 0.1 mV, 11.514 uA down the ladder and 22.512 uA from the supply.

Layout
------

mag/varactor_bias.tcl draws the distributor from its record and then assembles the block, and ``make mag`` runs it. Every resistor, capacitor and varactor comes from the kit's Magic generators, drawn by the project's scripts.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - part
     - how it is drawn
   * - spines
     - twelve metal3 spines at the distributor's left edge, one a net (``vdd``, ``vss``, ``gp``, ``gc``, the taps and the wells), 1 um apart. The links to the rest of the block leave them on metal4 at the left edge, and the spines of ``vdd``, ``vss`` and the taps run on to the block's top edge, where they are its pins.
   * - feeds and bypasses
     - a column beside the spines: the four bypass MIMs of 22.22 um, 27 um apart, each with its feed to its left. The feed's upper pad sits level with the bypass's top plate, and metal2 lines take the well to its spine and its plate, the tap to its spine, and the lower plate to ``vss``.
   * - legs
     - the 23 PMOS units in 8 rows of 3 in one n-well, ringed by an n-tap on ``vdd`` with a tap bar after every second row, above the bypasses. ``gp`` and ``gc`` alternate along the rows, and every track of the group runs left to its spine.
   * - ladder
     - one row, right of the column, of a dummy, the four strips from ``vss`` up and a dummy, their tops in line, in a p+ ring on ``vss``. Neighbouring ends are strapped in metal1, and each tap is taken up or down to a metal2 line of its own that runs left over the column to its spine. The dummies are as long as the longest strip and tied to ``vss`` at both ends, and the schematic lists them.
   * - reference
     - the arm_bias reference cell at the block's origin, with its three trim pins tied to its ``vss`` pin in metal1 above its top edge. ``vss``, ``gp``, ``gc`` and ``vdd`` leave its top edge on metal2 and go up to metal4 at one height a net, lowest on the right, and run to the distributor. ``nbias`` is left open.
   * - varactors
     - a row of sixteen varactor_unit cells above the reference, each varactor's four side by side and 1.2 um between varactors. A unit (mag/varactor.tcl) is one varactor_hvt cell with its gate taken up to a 1 um wide piece of the ``rf`` trunk on metal2, as wide as the row's pitch of 3.3 um, and its well on a metal2 pad. Each varactor's wells drop on metal2 to a line of their own under the row and go up to metal4 to the distributor, the leftmost varactor lowest, so that no drop crosses another varactor's line. The trunk is joined across the gaps and ends in the ``rf`` pin just left of the row. The first unit's substrate ring is tied to the ``vss`` line.

The distributor is 94.2 x 221.4 um and the block 284.6 x 221.4 um. signoff gives 20931 um2 and 63118 um2 as their areas, against the stretch row's 30000 um2 for the block. The reference takes 22519 um2, and the ladder's 206 um strips set the block's height.

The script draws from any record of ``distributor size``: test distributor-8.1 draws three varactors of three units, with 17 legs in 6 rows, and Magic finds no DRC error. ``signoff run signoff/varactor_bias.toml`` passes drc, lvs, pex, lef and rebuilt on all seven cells, and ``make antenna`` finds no gate over its limit in the distributor or the block. The planted fault feed_unmarked places the first feed as a copy of the feed cell with its resistor layers swapped for plain poly and poly contacts, so that Magic extracts no resistor there, and LVS of the distributor fails on ``tap0`` and ``well0`` shorted.

Benches
-------

The benches are ngspice decks in bench/, each followed by a script that reads what the deck wrote and prints the remaining figures. Each adds the kit's n-well diode (``sky130_fd_pr__model__parasitic__diode_pd2nw``, 36 um2 and 24 um) from every well to the substrate, because the varactor card has none. ``rf`` is held at 1.4 V in the dc and startup benches.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - bench
     - what it does
     - figures
   * - dc
     - operating point. The ladder current is the block's supply current less that of a second reference, test equipment tied as the block ties its own, because a device's current cannot be read by name in an extracted netlist. The bench then injects -1 uA and +1 uA into every well and writes each feed's drop, and bench/distributor_dc.tcl prints each feed's resistance as the change of drop over the change of current.
     - tap0_v to tap3_v, iladder_ua, isupply_ua, feed_kohm (one a feed)
   * - startup
     - operating point at the full supply, then a ramp of ``vdd`` from zero over 10 us and 6 us more. bench/distributor_startup.tcl prints how far each tap ends from its operating point, and the time after the ramp of the last entry of the slowest tap into 2% of its operating point, zero when every tap is inside before the ramp ends. A run in which a tap ends outside the band gets no start-up time.
     - tap0_end_pct to tap3_end_pct, tstart_us
   * - cv
     - bench/distributor_cv.spice: the operating point, whose taps it writes, then ``rf`` stepped from -0.3 to 3.3 V in 181 steps of 20 mV with an AC analysis at 1 MHz at each, writing the capacitance into ``rf`` from the imaginary part of its AC current. The same deck holds test equipment: a bank of the same sixteen devices on its own gate node ``rfb``, swept with ``rf``, with every well on one ideal source set to the mean of the block's taps. bench/distributor_cv.tcl measures the two curves.
     - width_ratio, slope_ratio, dip
   * - distributor_proof
     - the cv deck again, at tt, 3.3 V and 27 C. bench/distributor_proof.tcl compares its taps and composite curve with the prediction in build/records/distributor.json.
     - tap_error_pct, cv_error_pct

All four decks start the operating point near the taps (``.nodeset``) and allow the first Newton iteration 1000 steps. Without them ngspice fell back to gmin stepping at some corners, during which the varactor card's log(cosh()) overflowed and ngspice printed an error, which voids a sign-off run.

Results on the schematic
------------------------

``signoff sim signoff/varactor_bias.toml dc startup --schematic`` gave the figures below over the seven corners, 3.0 to 3.6 V and -40 to 125 C, before the block was laid out. The sign-off now holds the extracted block to the same rows (Results after extraction).

.. list-table::
   :header-rows: 1
   :widths: 16 24 30 30

   * - row
     - limit
     - figures
     - worst
   * - tap0
     - 0.35625 to 0.39375 V
     - 0.36753 to 0.38129 V
     - fs, 3.0 V, 125 C
   * - tap1
     - 0.87875 to 0.97125 V
     - 0.90664 to 0.94047 V
     - fs, 3.0 V, 125 C
   * - tap2
     - 1.40125 to 1.54875 V
     - 1.4458 to 1.4997 V
     - fs, 3.0 V, 125 C
   * - tap3
     - 1.92375 to 2.12625 V
     - 1.9849 to 2.0588 V
     - fs, 3.0 V, 125 C
   * - tap_spread
     - 1% sigma over the mean
     - 0.754% (2.26% at 3 sigma), 30 samples at tt
     -
   * - iladder
     - 9 to 15 uA
     - 9.384 to 14.071 uA
     - ff_rhigh, 3.0 V, 125 C
   * - isupply
     - 40 uA at most
     - 19.11 to 26.75 uA
     - ss_rlow, 3.6 V, -40 C
   * - feed
     - 0.9 to 1.5 kohm
     - 0.996 to 1.443 kohm
     - ff_rhigh, 125 C
   * - feed_tt
     - 1.14 to 1.26 kohm
     - 1.200 kohm
     -
   * - startup
     - 2 us at most
     - 0 to 2.42 us, missed
     - ss, 3.6 V, 125 C

The start-up row is missed at one point of 28. At ss, 3.6 V and 125 C the reference's output ends the ramp high, and the taps follow it: tap0 is 3.9% over its operating point as the ramp ends and returns into the 2% band 2.42 us later, while the ladder's own time constant is about 0.35 us. At ss, 3.0 V and -40 C, where the plan expected the slowest start, the figure is 1.64 us. With the reference's earlier 1/10 um PMOS unit, the run at ss, 3.6 V and 125 C gave no figure, because ngspice's transient stopped on the varactor card's overflow. The layout makes the row worse, as the next section shows.

Results after extraction
------------------------

``signoff run signoff/varactor_bias.toml`` on the laid-out block gives the figures below, each row over its points on the netlist that signoff extracts from the block.

.. list-table::
   :header-rows: 1
   :widths: 16 24 30 30

   * - row
     - limit
     - figures
     - worst
   * - tap0
     - 0.35625 to 0.39375 V
     - 0.36775 to 0.38148 V
     - fs, 3.0 V, 125 C
   * - tap1
     - 0.87875 to 0.97125 V
     - 0.90717 to 0.94094 V
     - fs, 3.0 V, 125 C
   * - tap2
     - 1.40125 to 1.54875 V
     - 1.4466 to 1.5004 V
     - fs, 3.0 V, 125 C
   * - tap3
     - 1.92375 to 2.12625 V
     - 1.9860 to 2.0599 V
     - fs, 3.0 V, 125 C
   * - tap_spread
     - 1% sigma over the mean
     - 0.762% (2.28% at 3 sigma), 30 samples at tt
     -
   * - iladder
     - 9 to 15 uA
     - 9.389 to 14.079 uA
     - ff_rhigh, 3.0 V, 125 C
   * - isupply
     - 40 uA at most
     - 19.12 to 26.77 uA
     - ss_rlow, 3.6 V, -40 C
   * - feed
     - 0.9 to 1.5 kohm
     - 0.996 to 1.442 kohm
     - ff_rhigh, 125 C
   * - feed_tt
     - 1.14 to 1.26 kohm
     - 1.199 kohm
     -
   * - startup
     - 2 us at most
     - 0 to 4.75 us, missed at 14 of 28 points
     - ss, 3.6 V, 125 C
   * - cv_width
     - 2.5 at least
     - 3.257 to 3.578
     - fs, 3.0 V, 27 C
   * - cv_slope
     - 0.40 at most
     - 0.2606 to 0.2719
     - ss_rlow, 3.0 V, -40 C
   * - cv_dip
     - 0.30 at least
     - 0.411 to 0.449
     - ff_rhigh, 3.6 V, -40 C
   * - distributor_taps
     - 5% at most
     - 0.049%
     - tt
   * - distributor_cv
     - 3% at most
     - 1.265%
     - tt

The taps move by less than 1.5 mV from the schematic, and the feeds are the extracted res_high_po devices, so the feed rows hold the drawn strips. The dc bench takes the ladder current as the block's supply current less that of its second reference. On the schematic at tt, 3.3 V and 27 C it gives 11.514 uA, as the split bench's current of the bottom strip does, and on the extracted block 11.520 uA. ``rf`` carries 21.1 fF more in the extracted block, 11.2 fF to ``vss`` and 2.5 fF to each well, most of it the varactor cells' own gate wiring, which lifts the composite's least capacitance from 91 to 112 fF at tt and 3.3 V.

The start-up row is missed at 14 of the 28 points after extraction, every one of them at 3.6 V or at ss. At ss, 3.6 V and 125 C the taps end the ramp 9% above their operating point and decay with a time constant of about 2.6 us. The start-up node ``k`` of the reference is at 0 V by 1 us after the ramp, while the reference's PTAT gate ``gp`` is still 70 mV from its operating point there, against 35 mV on the schematic, and creeps back over microseconds. The extraction adds 158 fF from ``gp`` to ``vdd`` inside the reference and 50 fF more in the distributor's legs. The attempts so far:

.. list-table::
   :header-rows: 1
   :widths: 46 30 24

   * - attempt
     - worst
     - points over 2 us
   * - schematic, reference with the 1/10 um PMOS unit
     - no figure (ngspice stopped on the varactor card's overflow)
     - 
   * - schematic, reference with the 2/20 um PMOS unit
     - 2.42 us, ss, 3.6 V, 125 C
     - 1 of 28
   * - first layout: the legs right of the ladder, their tracks over it, and ``rf`` run to the block's left edge
     - 4.86 us, ss, 3.6 V, 125 C
     - 14 of 28
   * - the legs and bypasses moved beside the spines, the ladder to the right
     - 4.75 us, ss, 3.6 V, 125 C
     - 14 of 28

Shortening the legs' wiring moved the figure by 0.1 us, so the slow settling belongs to the reference's PTAT loop, which the block shares with arm_bias. Its slow pole is ``gp``. The node carries the gates of 26 PMOS units of 2/20 um, about 2.2 pF with the nine legs, and only the two diode-connected units of the PTAT branch drive it, about 2.8 uS, which puts the open-loop pole near 0.8 us. The core's positive loop gain of about 0.56 stretches it to about 1.9 us. Runs on copies of the schematic's deck at ss, 3.6 V and 125 C show it (``ngspice -b`` on the run folder of ``signoff sim signoff/varactor_bias.toml startup --schematic``):

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - change to the deck
     - decay time constant
     - PTAT voltage over final at the ramp's end
     - start-up
   * - none
     - 1.98 us
     - 5.35%
     - 2.43 us
   * - 1 pF more from ``gp`` to ``vdd``
     - 2.77 us
     - 9.04%
     - 4.89 us
   * - 1 pF more from ``gn`` to ``vss``
     - 2.15 us
     - 6.24%
     - 2.50 us
   * - 1 pF more from ``gc`` to ``vdd``
     - 1.93 us
     - 5.37%
     - 2.74 us

A 20 nA step out of ``gp`` at 3.6 V settles with 1.92 us in the loop and 0.79 us with ``gn`` held by a source, and it moves ``gp`` by 16.4 mV against 7.16 mV, a ratio of 2.29 that gives the loop gain of 0.56. The extraction puts 405 fF of wiring on ``gp`` (207 fF to ``vdd`` and 105 fF to ``gc``), and the schematic with those capacitances added gives 4.73 us at the worst point, within 0.05 us of the extracted block at 27 of the 28 points. The start-up node ``k`` is at 0.4 mV by 12 us and sets none of it. A faster ``gp`` pole needs more current or less gate area on ``gp`` in the reference's PTAT core, which arm_bias shares, and the row stays listed in signoff/pending with its figure until that is done.

The composite C-V
-----------------

The cv bench's script, with lib/ragbias/cv.tcl, measures the two curves as follows.

- The 10% and 90% levels are those of the bank: its least capacitance over the sweep plus 10% and 90% of its swing.
- A curve's width runs from its first crossing of the 10% level to its last crossing of the 90% level, each crossing interpolated between points and counted from either side, because the hvt card is not monotonic at 125 C. width_ratio is the composite's width over the bank's. A curve that never crosses a level, such as a composite whose swing stops short of the bank's 90% level, gives no figure, and the run fails.
- dC/dV is taken by central differences, one-sided at the ends of the sweep. slope_ratio is the composite's greatest dC/dV over the bank's.
- The peaks of dC/dV are its local maxima that reach half of its greatest value. dip is the least dC/dV between the first and the last peak, over the greatest. A curve with one peak has a dip of 1.

The tests cv-1.1 to cv-8.4 hold the reading and each measurement, with curves of tanh terms whose figures the tests' comments calculate from the tanh model: a width ratio of 3.2035 for four transitions at the block's step of 2.2 V1, and 3.3149 where the composite's swing is 3% short of the bank's, curves just inside and just outside each row's limit, and a non-monotonic curve. A second computation of the three figures on the bench's curve at tt, with numpy in place of the project's code, agrees to six digits (cv-6.1).

``signoff sim signoff/varactor_bias.toml cv --schematic`` gave the figures below before the layout, each the range over 3.0 and 3.6 V and -40, 27 and 125 C at the corner.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - corner
     - width_ratio, at least 2.5
     - slope_ratio, at most 0.40
     - dip, at least 0.30
   * - tt
     - 3.418 to 3.617
     - 0.2641 to 0.2694
     - 0.416 to 0.438
   * - ss
     - 3.299 to 3.460
     - 0.2659 to 0.2705
     - 0.424 to 0.447
   * - ff
     - 3.544 to 3.827
     - 0.2627 to 0.2681
     - 0.411 to 0.430
   * - sf
     - 3.352 to 3.536
     - 0.2648 to 0.2703
     - 0.415 to 0.437
   * - fs
     - 3.505 to 3.739
     - 0.2634 to 0.2686
     - 0.419 to 0.441
   * - ss_rlow
     - 3.247 to 3.409
     - 0.2674 to 0.2720
     - 0.426 to 0.447
   * - ff_rhigh
     - 3.834 to 4.413
     - 0.2605 to 0.2656
     - 0.407 to 0.429

The least width ratio is 3.247 at ss_rlow, 3.0 V and -40 C, the steepest slope 0.2720 at ss_rlow, 3.0 V and 27 C, and the least dip 0.407 at ff_rhigh, 3.6 V and -40 C. The plan's probe with ideal well sources gave a width ratio of 2.95 at a step of 2.0 V1. The block's figure at tt, 3.3 V and 27 C is 3.455, wider, because at 1 MHz the upper wells are not held at their taps: each varactor sits in series with its bypass, and only the ladder below its tap, 32.6 to 175.9 kohm, takes the well towards its tap. The composite's top is 5.7% under the bank's there (335.4 against 355.7 fF), so its last crossing of the bank's 90% level comes late. The higher the ladder's resistance, the more the upper wells follow ``rf``: at each MOS corner the high-resistance crossing is the wider (ff_rhigh against ff, ss against ss_rlow), and 125 C is wider than -40 C.

The width had little room at the top on the schematic. The bank's 90% level lies 7.27% under its top capacitance at ff_rhigh, 3.6 V and 125 C, and the schematic's composite ended 7.17% under the bank's top there, so it crossed that level with 0.1% of the bank's top to spare (4.54% short at ss_rlow, 3.0 V and -40 C, the least). A composite that stopped short of the level would give no width at all, and the run would fail. At RF the ladder no longer helps the wells, and every varactor would sit in series with its 1 pF bypass, 8% short of its own Cmax. The bypass is sized at 11 times a varactor's Cmax, and a larger one would widen the room but lengthen the ladder's start-up. On the extracted block the row's own 21 fF on ``rf`` lifts the composite, which ends between 2.08% above the bank's top (ss_rlow, 3.0 V, -40 C) and 1.43% under it (ff_rhigh, 3.6 V, 125 C), so 5.8% of room is left.

``signoff sim signoff/varactor_bias.toml cv dc`` on the extracted block gives the figures below at each corner, over the same six points.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - corner
     - width_ratio
     - slope_ratio
     - dip
   * - tt
     - 3.329 to 3.408
     - 0.2641 to 0.2694
     - 0.419 to 0.440
   * - ss
     - 3.469 to 3.550
     - 0.2656 to 0.2704
     - 0.426 to 0.449
   * - ff
     - 3.289 to 3.401
     - 0.2629 to 0.2682
     - 0.413 to 0.433
   * - sf
     - 3.499 to 3.578
     - 0.2647 to 0.2702
     - 0.417 to 0.439
   * - fs
     - 3.257 to 3.361
     - 0.2635 to 0.2687
     - 0.422 to 0.443
   * - ss_rlow
     - 3.470 to 3.547
     - 0.2672 to 0.2719
     - 0.427 to 0.448
   * - ff_rhigh
     - 3.313 to 3.424
     - 0.2606 to 0.2658
     - 0.411 to 0.432

The extracted widths lie closer together than the schematic's, 3.257 to 3.578 against 3.247 to 4.413, because with the composite's top well above the bank's 90% level its last crossing of that level no longer rides on the slow rise that the upper wells' loss gives it.

.. image:: distributor/cv_tt.png
   :alt: the composite C-V of the block at tt against the bank and the tool's prediction

The plot is drawn by ``make plots`` (doc/cv_data.tcl and doc/distributor_cv.gp, with Debian's gnuplot-nox) from the committed run of the extracted block at tt, 3.3 V and 27 C in tests/fixtures/cv/tt_extracted.data, and from the record of ``make distributor``.

Proof rows of the tool
~~~~~~~~~~~~~~~~~~~~~~

Before the layout, ``signoff sim signoff/varactor_bias.toml distributor_proof --schematic --corner tt`` gave a tap error of 0.00006% (the taps within 0.1 mV of the prediction) against 5%, and a C-V error of 1.853% of the composite's swing against 3%, with a prediction of the varactors alone. On the extracted block ``signoff run`` gives 0.049% and 1.265%, with the prediction that counts the row's cell (``-row``). Without the cell the same comparison gave 10.27%, because the row's wiring lifts the whole curve by about 21 fF. The cell's extraction counts 23.7 fF for the sixteen devices, 2.6 fF more than the 21.1 fF on ``rf`` in the block's (test distributor-7.8). The prediction's own figures at tt are a width ratio of 3.772, a slope ratio of 0.256 and a dip of 0.577, against 3.347, 0.269 and 0.426 on the extracted block. One tanh has a flatter dC/dV than the card, whose charge model is a sum of two tanh terms, so the prediction's dips are shallower, as the plan noted. Without the wells' network, with every well held at its tap, the same fit misses the bench's curve by 3.37% of its swing (test distributor-6.9).

The fault v1_halved halves the fitted V1 in ``varactor fit``, and varactor_bias holds it to distributor_cv. It is not caught there: under the fault the C-V error was 2.43% against 3% on the schematic, and ``signoff run`` gives 1.94% on the extracted block. Halving V1 moves the predicted composite by 1.9% of its swing, rms over the sweep (test distributor-6.8), where one varactor's curve moves by 4.8%. The four transitions overlap, and the flat ends of the sweep dilute the rms, so the row cannot fail on this fault alone, whatever the fit's own error. The miss is listed in signoff/pending. The fault is caught by arm_bias's varactor_hvt_cv, which holds the compiled view of one device to the kit's card.

The spread of the top tap
-------------------------

A flat tap takes a PTAT share of about 0.38 of the ladder current, so the mismatch of the reference's core reaches the taps nearly at its full weight. ``make split`` runs the split bench (bench/distributor_split.spice, in the study configuration signoff/split.toml) on 30 samples of the schematic at tt, and ``tclsh doc/tap_split.tcl SPEC_FOLDER 9 14`` splits the spread of ``tap3`` over them into four sources: the PTAT voltage across R1, the CTAT voltage across R2, the legs' copy of the core currents, and the ratio of the ladder to R1 and R2. The split bench reads the currents of R1, R2 and the ladder's bottom strip by their schematic names, so it runs on the schematic only and is kept out of the sign-off. The lines below were run with the dc bench of that time, which printed the same figures, on the schematic of each attempt, the first three in a scratch copy of the project.

.. list-table:: sigma of tap3 over its mean, %, 30 samples at tt
   :header-rows: 1
   :widths: 34 11 11 11 11 11

   * - reference
     - tap3
     - PTAT
     - CTAT
     - legs
     - ratio
   * - as in arm_bias before, PMOS unit 1/10 um, M1 and M2 20/10 um
     - 1.267
     - 0.741
     - 0.242
     - 0.584
     - 0.096
   * - M1 and M2 at 40/20 um
     - 1.258
     - 0.701
     - 0.242
     - 0.581
     - 0.096
   * - M1, M2 at 40/20 um and PMOS unit 2/20 um
     - 0.657
     - 0.370
     - 0.162
     - 0.291
     - 0.096
   * - PMOS unit 2/20 um, as built
     - 0.753
     - 0.500
     - 0.173
     - 0.293
     - 0.096

The PTAT voltage's spread comes from the PMOS units that feed M1 and M2, whose current ratio enters the PTAT voltage as (kT/q) times its error, rather than from M1 and M2 themselves. Four times the area of the PMOS unit halves both it and the legs' term, and the row is met at 2.26% at 3 sigma against 3%. The shared reference cell is built with the 2/20 um unit, and arm_bias's rows were run again with it in CI. Growing M1 and M2 as well would take the figure to 1.97% at 3 sigma, which the row does not need. The terms add up to less than the whole, because the samples correlate them.
