The varactor bias distributor
=============================

varactor_bias biases the n-wells of four MOS varactors whose gates share the RF node ``rf``. Each well sits at its own voltage, a step of 0.55 V from the next, so the C-V transitions of the four varactors are staggered and the composite curve is wider and less steep than that of one varactor. A ladder of non-silicided poly strips makes the four voltages from a current that the arm_bias reference sets, and each tap reaches its well through a 1.2 kohm poly feed, with a 1 pF MIM capacitor from the well to ``vss`` that holds the well still against the RF swing. The block is built and measured in schematic only: its layout is not drawn yet and is listed in signoff/pending.

The schematic is netlist/varactor_bias.spice. It places the reference of arm_bias with its trim inputs tied to ``vss``, the distributor cell that ``distributor size`` writes to build/netlist/distributor.spice, and the four varactors, each of four ``sky130_fd_pr__cap_var_hvt`` devices of 5 x 0.5 um in one well.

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
     - one well each, gates on ``rf``

Sizing with distributor size
----------------------------

``make distributor`` runs ``bin/ragbias distributor size -varactors 4 -device sky130_fd_pr__cap_var_hvt -center 1.2 -step 0.55 -ivaractor 2.925u``. The user guide gives the command's options and what it does. It prints the table below, and the record build/records/distributor.json holds the same figures with the unit currents and the strip's resistance at each temperature.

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
     predicted C-V          width 3.722, steepest slope 0.256 of a bank at 1.2000 V, dip 0.578, at 1 MHz

The dc bench at tt, 3.3 V and 27 C gives the predicted taps to 0.1 mV, 11.514 uA down the ladder and 22.512 uA from the supply.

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
     - operating point; the ladder current is the current of its bottom strip. It then injects -1 uA and +1 uA into every well and writes each feed's drop, and bench/distributor_dc.tcl prints each feed's resistance as the change of drop over the change of current. It also prints the drops across the reference's R1 and R2 and their currents, for the split below.
     - tap0_v to tap3_v, iladder_ua, isupply_ua, feed_kohm (one a feed), vr1_mv, vr2_mv, ir1_ua, ir2_ua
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

``signoff sim signoff/varactor_bias.toml dc startup --schematic`` at this commit gives the figures below over the seven corners, 3.0 to 3.6 V and -40 to 125 C, and ``signoff run signoff/varactor_bias.toml`` holds the schematic to the same rows in CI.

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

The start-up row is missed at one point of 28. At ss, 3.6 V and 125 C the reference's output ends the ramp high, and the taps follow it: tap0 is 3.9% over its operating point as the ramp ends and returns into the 2% band 2.42 us later, while the ladder's own time constant is about 0.35 us. At ss, 3.0 V and -40 C, where the plan expected the slowest start, the figure is 1.64 us. One attempt is recorded: with the reference's earlier 1/10 um PMOS unit, the run at ss, 3.6 V and 125 C gave no figure, because ngspice's transient stopped on the varactor card's overflow. The row stays listed in signoff/pending with its figure.

The composite C-V
-----------------

The cv bench's script, with lib/ragbias/cv.tcl, measures the two curves as follows.

- The 10% and 90% levels are those of the bank: its least capacitance over the sweep plus 10% and 90% of its swing.
- A curve's width runs from its first crossing of the 10% level to its last crossing of the 90% level, each crossing interpolated between points and counted from either side, because the hvt card is not monotonic at 125 C. width_ratio is the composite's width over the bank's. A curve that never crosses a level, such as a composite whose swing stops short of the bank's 90% level, gives no figure, and the run fails.
- dC/dV is taken by central differences, one-sided at the ends of the sweep. slope_ratio is the composite's greatest dC/dV over the bank's.
- The peaks of dC/dV are its local maxima that reach half of its greatest value. dip is the least dC/dV between the first and the last peak, over the greatest. A curve with one peak has a dip of 1.

The tests cv-1.1 to cv-8.4 hold the reading and each measurement, with curves of tanh terms whose figures the tests' comments calculate from the tanh model: a width ratio of 3.2035 for four transitions at the block's step of 2.2 V1, and 3.3149 where the composite's swing is 3% short of the bank's, curves just inside and just outside each row's limit, and a non-monotonic curve. A second computation of the three figures on the bench's curve at tt, with numpy in place of the project's code, agrees to six digits (cv-6.1).

``signoff sim signoff/varactor_bias.toml cv --schematic`` with the bench added gives the figures below, each the range over 3.0 and 3.6 V and -40, 27 and 125 C at the corner.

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

The width has little room at the top. The bank's 90% level lies 7.27% under its top capacitance at ff_rhigh, 3.6 V and 125 C, and the composite's top is 7.17% under the bank's there, so the composite crosses that level with 0.1% of the bank's top to spare (4.54% short at ss_rlow, 3.0 V and -40 C, the least). A composite that stopped short of the level would give no width at all, and the run would fail. At RF the ladder no longer helps the wells, and every varactor would sit in series with its 1 pF bypass, 8% short of its own Cmax. The bypass is sized at 11 times a varactor's Cmax; a larger one would widen the room but lengthen the ladder's start-up, whose row is already missed. The extracted block, once laid out, is the next test of this margin.

.. image:: distributor/cv_tt.png
   :alt: the composite C-V of the block at tt against the bank and the tool's prediction

The plot is drawn by ``make plots`` (doc/cv_data.tcl and doc/distributor_cv.gp, with Debian's gnuplot-nox) from the committed run at tt, 3.3 V and 27 C in tests/fixtures/cv/tt.data, and from the record of ``make distributor``.

Proof rows of the tool
~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/varactor_bias.toml distributor_proof --schematic --corner tt`` gives a tap error of 0.00006% (the taps within 0.1 mV of the prediction) against 5%, and a C-V error of 1.853% of the composite's swing against 3%. The prediction's own figures at tt are a width ratio of 3.722, a slope ratio of 0.256 and a dip of 0.578, against 3.455, 0.269 and 0.424 simulated. One tanh has a flatter dC/dV than the card, whose charge model is a sum of two tanh terms, so the prediction's dips are shallower, as the plan noted. Without the wells' network, with every well held at its tap, the same fit misses the bench's curve by 3.37% of its swing (test distributor-6.9).

The fault v1_halved halves the fitted V1 in ``varactor fit``, and varactor_bias holds it to distributor_cv. It is not caught there: under the fault, ``signoff run`` gives a C-V error of 2.43% against 3%. Halving V1 moves the predicted composite by 1.9% of its swing, rms over the sweep (test distributor-6.8), where one varactor's curve moves by 4.8%. The four transitions overlap, and the flat ends of the sweep dilute the rms, so the row cannot fail on this fault alone, whatever the fit's own error. The miss is listed in signoff/pending. The fault is caught by arm_bias's varactor_hvt_cv, which holds the compiled view of one device to the kit's card.

The spread of the top tap
-------------------------

A flat tap takes a PTAT share of about 0.38 of the ladder current, so the mismatch of the reference's core reaches the taps nearly at its full weight. ``tclsh doc/tap_split.tcl SPEC_FOLDER 9 14`` splits the spread of ``tap3`` over the 30 samples of a dc run at tt into four sources: the PTAT voltage across R1, the CTAT voltage across R2, the legs' copy of the core currents, and the ratio of the ladder to R1 and R2. Each line below is ``signoff sim signoff/varactor_bias.toml dc --schematic --corner tt`` on the schematic of that attempt, the first three in a scratch copy of the project.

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
