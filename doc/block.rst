The arm_bias block
==================

arm_bias is the bias cell of a shunt-diode T/R arm. It holds three cells: the current reference (netlist/reference.spice), the regulated driver that ``driver size`` writes (build/netlist/driver.spice, with its mirror arrays) and the tiled array of 38 p+/n-well diode units (diode_array). The reference's output ``nbias`` feeds the driver, and the driver forces 2 mA through the array between ``anode`` and ``cathode`` in ON mode and reverse-biases it in OFF mode. The block's schematic is netlist/arm_bias.spice, and it holds no ideal element. Its layout, build/mag/arm_bias.mag, is assembled from source by ``make mag``, and sign-off holds every row to its extracted netlist.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - pin
     - direction
     - description
   * - ``vdd``
     - supply
     - 3.0 to 3.6 V
   * - ``vss``
     - ground
     - also the substrate
   * - ``on``
     - input
     - mode, 3.3-V CMOS level, high for ON
   * - ``anode``
     - inout
     - array anode, to the RF line's DC feed
   * - ``cathode``
     - inout
     - array cathode, to the RF bypass capacitor
   * - ``trim0`` to ``trim2``
     - input
     - trim code of the reference (``trim[2:0]``), ``trim2`` the most significant bit, set once per part

Operation
---------

The reference is always on, so the driver sees a settled ``nbias`` at every mode change. In ON mode the OTA compares the drop of the Iref copy across Rref with the drop of the array current across Rsense and drives the pass device's gate, so the ON current is Iref Rref / Rsense, and the ground switch ties ``cathode`` to ``vss``. In OFF mode the OTA's tail is off, the pass gate is held at ``vdd``, ``anode`` is pulled to ``vss`` and ``cathode`` to ``vdd``, so the array is reverse-biased by the supply less leakage drops. The user guide describes the driver and the reference guide describes the reference.

The trim code is chosen once per part at 27 C and 3.3 V as the code whose ON current lies nearest 2 mA, and it is then held over supply and temperature. The dc bench makes that search in every run, so each corner, and each Monte Carlo sample, is trimmed as a part would be. The code is 4 at tt, sf and fs, 7 at ss and ff_rhigh, and 1 at ff and ss_rlow, as the table of results shows.

Layout
------

mag/arm_bias.tcl places the three cells and draws their wiring. The driver sits at the origin, the reference to its right with their bottoms in line, and the array above the reference, turned so that its cathode spine faces the driver's ports. A routing channel runs above the cells. Every net has one horizontal trunk at its own height, and every pin rises to it on a metal3 riser from its cell's top edge, so risers and trunks never meet on one layer. The trunks of ``vdd``, ``vss``, ``anode`` and ``cathode`` are metal4, 3 um wide (6 um for ``cathode``), and the others metal2. The reference's pins are 0.32-um metal1 spines, which rise through via stacks. The array's ``vss`` is tapped from the top of its ring.

The pins are labelled as ports on their risers in the top cell: ``vdd``, ``vss``, ``on`` and the trims at the top edge, and ``anode`` and ``cathode`` on the array's risers. ``nbias`` is labelled on its trunk, because the benches probe ``xdut.nbias``. ``make lef`` writes the abstract, build/lef/arm_bias.lef, with Magic's ``lef write -hide``: every pin on its own metal3 and all other metal under obstructions. lef/arm_bias.lef is the committed copy, which sign-off compares with the one it builds. Each trim pin gives its diode as ANTENNADIFFAREA (0.1764 um2). Magic also adds the diode to the pin's ANTENNAGATEAREA, 0.6764 um2 against the switch gate's 0.5 um2, which only makes a router more careful.

signoff runs no antenna rules, so ``make antenna`` checks the kit's with Magic's ``antennacheck`` on every laid-out cell of the configuration, as the user guide describes. The trim pins were the only nets over the limit. Each trim riser is a metal3 line 158.34 um long and 0.34 um wide from the reference's pin to the top edge, and it reaches only the gate of its trim switch (1/0.5 um). Its sidewall, 317.4 um of perimeter times the 0.845 um of metal3, is 268.2 um2, which is 536.3 times the gate's 0.5 um2 against the kit's ratio of 400 for metal3, and Magic reported 536.418 for each of the three gates. The reference now ties each trim spine to an n+ diode of 0.42 x 0.42 um (``diode_pw2nd_05v5``) to ``vss``, drawn by the project and listed in the reference's schematic, so the check passes on every laid-out cell, 14 of them with varactor_bias, and LVS stays clean. A diode protects the gate whatever metal the integration adds to the pin, which a jump to a higher metal inside the block would not. Its junction adds 0.2 fF to an input driven from outside, and no row moves.

The user guide describes the driver's layout. The reference guide describes the reference's.

Benches
-------

The three benches of the block are ngspice decks in bench/ that signoff runs through one command, ``tclsh bench/block.tcl dc|switch|startup``. The command completes a deck with signoff's model header and the block's netlist (schematic or extracted), and it does two things a plain deck cannot.

- It sets ``rs_int=0`` on every kit diode instance of the netlist, as the kit's own ESD wrappers do. The pd2nw_05v5 subcircuit otherwise puts a series resistance of 0.6 nohm inside each unit, and that internal node stalls every transient of the array in ngspice, whatever the options. Dc figures do not depend on it. A kit diode whose subcircuit has no ``rs_int`` (the _lvt and _hvt variants) is left as it is, and the bench then stops before any run with one line that names the instance.
- It defines the array current as the sum of the currents of the kit diodes whose nodes are the block's ``anode`` and ``cathode``, found by walking the netlist's hierarchy. The array sits inside the block, so no source of the bench can sense its current, and the sum holds for the schematic and for a flat extracted netlist alike.

.. list-table::
   :header-rows: 1
   :widths: 12 52 36

   * - bench
     - what it does
     - figures
   * - dc
     - searches the trim code at 27 C and 3.3 V, then takes the ON operating point at the run's own supply and temperature, the ground path from 50 uA into and out of ``cathode``, and the OFF operating point. The loads are the 2 pF cathode bypass and 1 pF coupled into 50 ohm at the anode. A bench copy of ``nbias`` (two mirror units, drain held at max(``vdd`` - 0.75 V, 0)) reads the reference's output.
     - ion_ma, ioff_ua, vrev_v, rgnd_ohm, and iref_ua, ion_supply_ma, iarray_off_ua, trim_code
   * - switch
     - runs the dc deck at the same point, holds its trim code, and switches ``on`` through two thick-oxide inverters built in the bench: OFF from the operating point for 1 us, ON for 1 us, then OFF. Each edge is timed from the 50% point of ``on`` to the last entry into the band of 10% of the step around the dc ON current and the dc OFF current of the array.
     - ton_ns, toff_ns
   * - startup
     - runs the dc deck at the same point, then ramps ``vdd`` from 0 over 10 us with ``on`` tied to ``vdd`` and runs 4 us on. The ON current and the bench copy of ``nbias`` must both end within 5% of their dc values. The figure is the time after the ramp of the later last entry into those bands, zero when both are inside before the ramp ends, and no figure is printed for a run that ends outside a band.
     - tstart_us, current_end_pct, reference_end_pct, current_peak_pct

The switch bench runs ``tran 0.05n 2.2u 0 2n``, so ngspice chooses its own step up to 2 ns, and two sources of the bench set the timepoints across the edges. Vgrid_on has a corner every 0.05 ns over the first 25 ns after the ON edge, and Vgrid_off one every 0.2 ns over the first 25 ns after the OFF edge. They drive 1 kohm in series, on nodes that nothing of the block touches. ngspice places a timepoint on every corner and shortens the steps after it, so in the runs named below the step was at most 0.027 ns across the ON edge and 0.107 ns across the OFF edge. Both grids reach past the row's 20 ns, so every figure that meets the row is timed on them.

The ON edge needs the fine step because the ON current's overshoot can peak just under the band's edge. After extraction it peaks at 1.0996 times its final value at fs, 3.0 V and 125 C, less than 0.5% of the band under the edge, and 0.1 ns steps carry the peak over the edge and move settle_on by 1.7 ns. The OFF edge has no such peak, and its figure moves by under 0.01 ns from 0.025 to 0.1 ns steps. Its grid is coarser on purpose. At 125 C the array current takes an impulse of about 1 fC as the anode falls through 0.31 V, half the kit diode's sidewall potential php at that temperature, and its height grows as the step shrinks. With 0.05 ns corners after the OFF edge, settle_off on the schematic at tt, 3.0 V and 125 C was 3.54 ns against 2.20 ns, set by a spike of 377 uA after a step of 1.7 ps. Corners 0.2 ns apart make such short steps rarer, but cannot rule them out. If you move a grid or the 2 ns limit, repeat the study of the table below at fs, 3.0 V and 125 C, the point nearest the band's edge.

.. list-table:: settle_on and settle_off after extraction, ns, by step
   :header-rows: 1

   * - point
     - 0.025 ns
     - 0.05 ns
     - 0.1 ns
     - bench
   * - fs, 3.0 V, 125 C
     - 6.3416, 3.0878
     - 6.3391, 3.0896
     - 8.0174, 3.0946
     - 6.3411, 3.0895
   * - ss_rlow, 3.0 V, 125 C
     - 8.7536, 3.3914
     - 8.7520, 3.3935
     - 8.7439, 3.4012
     - 8.7531, 3.3924
   * - ff_rhigh, 3.6 V, 125 C
     - 7.0868, 2.2713
     - 7.0855, 2.2730
     - 7.0894, 2.2741
     - 7.0854, 2.2722

The windows stay at 1 us, because the ON current reaches its dc value slowly. The ON edge lifts the gate of the OTA's tail, behind its isolation resistor, by about 0.2 V, and it recovers over microseconds. At ff, 3.6 V and -40 C the ON current is 32% of the band above its dc value 25 ns after the edge, 18% after 300 ns and 13% at the end of the window, and at ss_rlow, 3.0 V and 125 C it is 12%, 10% and 9%. Between the grids the bench follows this tail within 0.01% of the band of a run at 0.05 ns throughout, and the planted fault tail_isolation_removed gives 257 ns on the schematic with either bench.

A switch run takes 24 to 35 s after extraction and 6 to 10 s on the schematic, against 307 to 374 s and 54 to 91 s with 0.05 ns steps throughout, four runs at a time on 8 cores. A dc run takes about 2 s on the schematic and 4 to 9 s after extraction, and a start-up run 2 to 5 s. Every settle_on and settle_off of the bench lies within 0.02 ns of the 0.05 ns bench at all 28 points, after extraction and on the schematic. The figures come from ``signoff sim signoff/arm_bias.toml switch -j 4``, with and without ``--schematic``, on each bench, and from copies of the extracted decks at the points of the table with the step or the grids changed and ``v(xdut.nbias)`` and the tail's gate saved.

A flat extraction of the block holds no ``mirror_unit`` subcircuit, so the bench appends the schematic's (netlist/mirror_unit.spice) for its own copy of ``nbias``, which is test equipment and not part of the block. Magic's resistance extraction fails on the top cell (``parasitics = "rc"`` gave a third pnp device and an extra net), so the block is extracted with capacitance only and its netlist holds no wiring resistance. The dc bench then adds the ground path's wiring to ``rgnd_ohm`` from the calculation that ``make mag`` writes to build/mag/arm_bias.rgnd, and says so in its log. The driver proof bench measures the driver alone and adds nothing.

Results on the schematic
------------------------

``signoff sim signoff/arm_bias.toml dc switch startup --schematic`` runs every row of the block at the seven corners: dc at 63 points and 30 Monte Carlo samples, switch and startup at 28 points each. The tables below hold the figures of ``signoff sim signoff/arm_bias.toml dc switch startup --schematic --samples 0`` at this commit, and the spread of its 30 fixed-seed samples at tt (``--corner tt --samples 30``).

.. list-table::
   :header-rows: 1
   :widths: 14 16 14 32 24

   * - row
     - limit
     - worst
     - where
     - range
   * - ion
     - 1.7 to 2.3 mA
     - 2.0539 mA
     - ss, 3.6 V, 27 C
     - 1.9600 to 2.0539 mA
   * - vrev
     - at least 2.8 V
     - 2.9964 V
     - sf, 3.0 V, 125 C
     - 2.9964 to 3.0000 V
   * - settle_on
     - at most 20 ns
     - 6.78 ns
     - ss_rlow, 3.0 V, 125 C
     - 3.13 to 6.78 ns
   * - settle_off
     - at most 20 ns
     - 2.65 ns
     - ss, 3.0 V, 125 C
     - 0.66 to 2.65 ns
   * - startup
     - at most 2 us
     - 0.202 us
     - ss, 3.0 V, 125 C
     - 0 to 0.202 us
   * - ioff
     - at most 40 uA
     - 24.72 uA
     - sf, 3.6 V, 125 C
     - 22.34 to 24.72 uA
   * - spread
     - 3 sigma within 10%
     - 1.11% sigma, 3.32% at 3 sigma
     - tt, 30 samples
     -
   * - rgnd (stretch)
     - at most 2 ohm
     - 1.552 ohm
     - fs, 3.0 V, 125 C
     - 0.832 to 1.552 ohm, without wiring

.. list-table:: ON current and trim code by corner
   :header-rows: 1

   * - corner
     - trim code
     - ON current over 3.0 to 3.6 V and -40 to 125 C
   * - tt
     - 4
     - 1.9695 to 2.0328 mA
   * - ss
     - 7
     - 1.9865 to 2.0539 mA
   * - ff
     - 1
     - 1.9600 to 2.0227 mA
   * - sf
     - 4
     - 1.9753 to 2.0406 mA
   * - fs
     - 4
     - 1.9616 to 2.0232 mA
   * - ss_rlow
     - 1
     - 1.9668 to 2.0318 mA
   * - ff_rhigh
     - 7
     - 1.9796 to 2.0444 mA

The start-up runs end within 0.27% of the dc ON current and 0.41% of the dc reference output at every point. The ON current's peak during the ramp is at most 22.2% over its final value (ss, 3.6 V, 125 C), so the block holds the reference's own overshoot without a larger spike in the array. The reference alone overshoots by up to 25.4% at the same point on the schematic (``signoff sim signoff/arm_bias.toml reference reference_sweep --schematic --samples 0``).

Two figures were checked against a second simulation at tt, 3.3 V and 27 C. The ground path of 1.0224 ohm agrees with the driver_proof bench's 1.0224 ohm, measured there with a single step of 0.1 mA on the driver alone. The OFF supply current of 23.06 uA agrees within 0.2% with the sum of the reference's own supply current after extraction (13.00 uA, reference bench in the sign-off run below) and the driver's OFF current from a fixed 10 uA (10.03 uA, driver_proof bench). The array current that the benches sum is checked against a forcing source in test block-6.5.

Results after extraction
------------------------

``signoff run signoff/arm_bias.toml`` extracts every cell with Magic (capacitance only) and runs every row on the extracted netlists. Every binding row of the block is met at the seven corners in the sign-off run of ``bash .ci/run`` at this commit, and the tables below hold its figures. The switch bench is the slow one after extraction: a run takes 24 to 35 s against 6 to 10 s on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 30 24

   * - row
     - limit
     - worst
     - where
     - range
   * - ion
     - 1.7 to 2.3 mA
     - 2.0513 mA
     - ss, 3.6 V, 27 C
     - 1.9568 to 2.0513 mA
   * - vrev
     - at least 2.8 V
     - 2.9964 V
     - sf, 3.0 V, 125 C
     - 2.9964 to 3.0000 V
   * - settle_on
     - at most 20 ns
     - 8.75 ns
     - ss_rlow, 3.0 V, 125 C
     - 5.34 to 8.75 ns
   * - settle_off
     - at most 20 ns
     - 3.72 ns
     - ss, 3.0 V, 125 C
     - 1.22 to 3.72 ns
   * - startup
     - at most 2 us
     - 1.043 us
     - ss, 3.0 V, 125 C
     - 0 to 1.043 us
   * - ioff
     - at most 40 uA
     - 24.77 uA
     - sf, 3.6 V, 125 C
     - 22.35 to 24.77 uA
   * - spread
     - 3 sigma within 10%
     - 1.25% sigma, 3.74% at 3 sigma
     - tt, 30 samples
     -
   * - spread_driver
     - 3 sigma within 4%
     - 1.25% sigma, 3.74% at 3 sigma
     - tt, 30 samples
     -
   * - rgnd (stretch)
     - at most 2 ohm
     - 4.148 ohm, missed
     - fs, 3.0 V, 125 C
     - 3.426 to 4.148 ohm, with 2.593 ohm of calculated wiring
   * - area (stretch)
     - at most 20000 um2
     - 100760 um2, missed
     - the top cell's bounding box
     -

The extraction slows both edges. settle_on grows from 6.78 to 8.75 ns at its worst point and settle_off from 2.65 to 3.72 ns, both within the row's 20 ns. It also slows the start-up at ss, where the block settles 1.043 us after the ramp at 3.0 V and 125 C against 0.202 us on the schematic, within the row's 2 us. The dc figures move by under 0.3%, because capacitance does not change the operating points. The tables below give each figure by corner, schematic against extracted, over the row's supplies and temperatures. ``tclsh doc/corner_table.tcl SCHEMATIC EXTRACTED`` printed them from the spec folders of ``signoff sim signoff/arm_bias.toml dc switch startup --schematic --samples 0`` and of the sign-off run above.

.. list-table:: ion, mA, over the row's supplies and temperatures
   :header-rows: 1

   * - corner
     - schematic
     - extracted
   * - tt
     - 1.9695 to 2.0328
     - 1.9667 to 2.0308
   * - ss
     - 1.9865 to 2.0539
     - 1.9833 to 2.0513
   * - ff
     - 1.9600 to 2.0227
     - 1.9589 to 2.0213
   * - sf
     - 1.9753 to 2.0406
     - 1.9746 to 2.0406
   * - fs
     - 1.9616 to 2.0232
     - 1.9568 to 2.0196
   * - ss_rlow
     - 1.9668 to 2.0318
     - 1.9628 to 2.0281
   * - ff_rhigh
     - 1.9796 to 2.0444
     - 1.9782 to 2.0434

.. list-table:: ioff, uA, over the row's supplies and temperatures
   :header-rows: 1

   * - corner
     - schematic
     - extracted
   * - tt
     - 22.53 to 23.56
     - 22.54 to 23.57
   * - ss
     - 22.46 to 23.28
     - 22.47 to 23.29
   * - ff
     - 22.84 to 24.23
     - 22.85 to 24.26
   * - sf
     - 22.65 to 24.72
     - 22.66 to 24.77
   * - fs
     - 22.39 to 23.20
     - 22.40 to 23.22
   * - ss_rlow
     - 22.96 to 23.94
     - 22.98 to 23.96
   * - ff_rhigh
     - 22.34 to 23.58
     - 22.35 to 23.61

.. list-table:: vrev at 3.0 V, V, over the row's supplies and temperatures
   :header-rows: 1

   * - corner
     - schematic
     - extracted
   * - tt
     - 2.9992 to 3.0000
     - 2.9992 to 3.0000
   * - ss
     - 2.9996 to 3.0000
     - 2.9996 to 3.0000
   * - ff
     - 2.9986 to 3.0000
     - 2.9986 to 3.0000
   * - sf
     - 2.9964 to 3.0000
     - 2.9964 to 3.0000
   * - fs
     - 2.9998 to 3.0000
     - 2.9998 to 3.0000
   * - ss_rlow
     - 2.9996 to 3.0000
     - 2.9996 to 3.0000
   * - ff_rhigh
     - 2.9986 to 3.0000
     - 2.9986 to 3.0000

.. list-table:: settle_on, ns, over the row's supplies and temperatures
   :header-rows: 1

   * - corner
     - schematic
     - extracted
   * - tt
     - 3.58 to 5.33
     - 5.49 to 7.75
   * - ss
     - 3.75 to 5.63
     - 5.68 to 7.38
   * - ff
     - 3.49 to 5.13
     - 5.88 to 7.77
   * - sf
     - 4.15 to 6.33
     - 6.47 to 8.15
   * - fs
     - 3.29 to 4.76
     - 5.58 to 7.50
   * - ss_rlow
     - 4.29 to 6.78
     - 5.51 to 8.75
   * - ff_rhigh
     - 3.13 to 4.36
     - 5.34 to 7.87

.. list-table:: settle_off, ns, over the row's supplies and temperatures
   :header-rows: 1

   * - corner
     - schematic
     - extracted
   * - tt
     - 0.80 to 2.20
     - 1.39 to 3.16
   * - ss
     - 0.97 to 2.65
     - 1.60 to 3.72
   * - ff
     - 0.66 to 1.83
     - 1.22 to 2.68
   * - sf
     - 0.81 to 2.28
     - 1.42 to 3.26
   * - fs
     - 0.79 to 2.15
     - 1.37 to 3.09
   * - ss_rlow
     - 0.85 to 2.37
     - 1.49 to 3.39
   * - ff_rhigh
     - 0.74 to 2.03
     - 1.30 to 2.92

.. list-table:: startup, us, over the row's supplies and temperatures
   :header-rows: 1

   * - corner
     - schematic
     - extracted
   * - tt
     - 0.0
     - 0.000 to 0.035
   * - ss
     - 0.000 to 0.202
     - 0.280 to 1.043
   * - ff
     - 0.0
     - 0.0
   * - sf
     - 0.0
     - 0.0
   * - fs
     - 0.0
     - 0.000 to 0.073
   * - ss_rlow
     - 0.0
     - 0.000 to 0.065
   * - ff_rhigh
     - 0.0
     - 0.000 to 0.085

.. list-table:: rgnd at 3.0 V, ohm, over the row's supplies and temperatures
   :header-rows: 1

   * - corner
     - schematic
     - extracted
   * - tt
     - 0.865 to 1.479
     - 3.459 to 4.073
   * - ss
     - 0.898 to 1.542
     - 3.493 to 4.139
   * - ff
     - 0.834 to 1.418
     - 3.427 to 4.010
   * - sf
     - 0.832 to 1.412
     - 3.426 to 4.006
   * - fs
     - 0.901 to 1.552
     - 3.496 to 4.148
   * - ss_rlow
     - 0.898 to 1.542
     - 3.493 to 4.139
   * - ff_rhigh
     - 0.834 to 1.418
     - 3.427 to 4.010

Ground path
~~~~~~~~~~~

Magic's resistance extraction fails on the top cell, so the dc bench adds the ground path's wiring from the calculation in build/mag/arm_bias.rgnd, 2.593 ohm in this commit: 0.811 ohm in the top cell (the cathode's risers, its 6-um metal4 trunk and via3 arrays, and the driver's ``vss`` riser) and 1.782 ohm in the driver (0.973 ohm for ``cathode`` and 0.809 ohm for ``vss``, from the spines through the tracks and contacts of the ground switch's rows, as the user guide describes). The calculation takes the kit's sheet and contact resistances of the ngspice style in its Magic tech file at 27 C. With it the stretch row rgnd is 3.43 to 4.15 ohm, twice its 2 ohm. The switch alone gives 0.83 to 1.55 ohm, which leaves 0.45 ohm for the wiring at fs, 3.0 V and 125 C, and the wiring is spread over the top cell's trunks and risers, the driver's spines and tracks, and the contacts of the switch's fingers.

The calculation of the driver was compared once with a second simulation. Magic's resistance extraction of the driver alone works (``parasitics = "rc"``, 23,532 resistors). On it the driver proof bench's ground path at tt, 3.3 V and 27 C is 2.959 ohm, against 1.023 ohm on the capacitance-only extraction, so the driver's wiring is 1.935 ohm, and the calculation gives 1.782 ohm, 8% less. The driver stays on capacitance-only extraction in sign-off, because the resistance extraction splits the pass device's nets and the proof bench can no longer open the loop at its fingers.

Area
~~~~

The top cell is 370.0 x 272.0 um in Magic and 100760 um2 in sign-off's GDS bounding box (each cell's area below is its GDS bounding box in the same run), five times the stretch row's 20000 um2. The driver takes the most, 44560 um2, then the reference, 22519 um2, of which its resistor array is 7209 um2. The reference grew from 14406 um2 when its PMOS unit went from 1/10 to 2/20 um for the distributor (the distributor guide). The array is 651 um2. The rest is the routing channel above the cells and the space above the reference beside the tall driver. In the driver, the column of MOS groups (248 um tall, set by the ground switch's 114 um) and the channel of 21 spines take more area than the devices. The mended prediction of the tool widened the driver by 12 um, because its tail array grew from 22 to 27 units and its compensation capacitor from 0.35 to 0.40 pF.

Proof rows after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tool's proof rows compare the driver proof bench with the prediction in the driver record at tt. On the extracted driver, the ON current holds (0.0018%), but both edges are slower than predicted and miss the 20% of driver_ton and driver_toff. The layout was redrawn twice against them, and the tool's model was then mended (the user guide gives the causes), each time measured with the driver proof bench on the extracted driver at tt, 3.3 V and 27 C.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - drawing of the driver
     - OFF to ON
     - error
     - ON to OFF
     - error
   * - first: the gate drivers and the OTA in one NMOS and one PMOS group, every track from the group's edge, spines in alphabetical order
     - 9.16 ns
     - 108.8%
     - 2.52 ns
     - 89.0%
   * - second: six groups, tracks from their first pin, the gate drivers apart from the OTA
     - 8.24 ns
     - 87.9%
     - 2.16 ns
     - 62.4%
   * - third: groups in line at the channel, ``sr`` and ``nbias`` spaced from swinging spines
     - 7.60 ns
     - 73.1%
     - 2.20 ns
     - 65.5%
   * - prediction of the first three
     - 4.39 ns
     -
     - 1.33 ns
     -
   * - third drawing of the sizes of an intermediate model with a square-law input pair
     - 6.13 ns
     - 37.7%
     - 2.12 ns
     - 49.2%
   * - prediction of the intermediate model
     - 4.45 ns
     -
     - 1.42 ns
     -
   * - third drawing of the sizes of the mended model (this commit)
     - 7.16 ns
     - 55.3%
     - 1.98 ns
     - 55.6%
   * - prediction of the mended model
     - 4.61 ns
     -
     - 1.27 ns
     -

With every wiring capacitor taken out of the first extraction, the same bench gave 4.46 ns and 1.53 ns, 1.6% and 14.9% off the prediction, and with only the capacitors between two signal nets taken out of the second, 4.93 ns and 1.73 ns. The largest of those are intrinsic to a finger layout: 89 fF from the ground switch's gate to its drain contacts and 33 fF from the pass device's drain to its source (``anode`` to ``sa``). No drawing of the same devices removes them. The mended model counts the devices' overlap capacitances, but it still holds no wiring capacitance, so the rows stay listed as missed with the figures of this commit. The intermediate model came closer after extraction, because it chose 0.50 pF of compensation, which the wiring capacitance loads relatively less than the 0.40 pF of the mended model. It is not used, because it predicted the ON edge 20% fast at 3.0 V and 5 mA on the schematic.

The third drawing also mended a miss of the binding row settle_on. In the first, the ``nbias`` spine ran between those of ``gsw`` and ``on`` (11.5 and 11.6 fF), and each edge kicked ``nbias``, so the Rref copy moved and the ON current sat 10.8% high for 34 ns at ff, 3.6 V and -40 C (33.7 ns against the row's 20 ns). With ``nbias`` and ``sr`` spaced 3 um from quiet spines, the same point settles in 5.88 ns in the sign-off run of ``bash .ci/run`` at this commit.

Monte Carlo
-----------

The spread row runs the dc bench on 30 fixed-seed mismatch samples at tt, each trimmed as a part would be (codes 3 to 5). The ON current's spread is 1.25% sigma over the mean on the extracted block (the sign-off run of ``bash .ci/run``), 3.74% at 3 sigma against the row's 10%, and 1.11% (3.32%) on the schematic (``signoff sim signoff/arm_bias.toml dc --schematic --corner tt --samples 30`` at this commit). The extracted netlist names and orders its devices otherwise, so the same seed need not deal the same samples, and 30 samples estimate a sigma only to about 13%. ``make mc SAMPLES=N SEED=S`` runs N samples of every bench that has a Monte Carlo row (dc, reference, driver_mc, mirror_pair) on the draw S, at tt and on all cores, into build/signoff/mc.

The samples hold the kit's mismatch terms of every device in the DC path of the ON current:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - device
     - kit mismatch term
     - part of the ON current
   * - nfet and pfet_g5v0d10v5
     - threshold and mobility terms of the kit's MOS cards
     - reference core and output legs, the Iref copy, the OTA
   * - res_high_po, res_xhigh_po
     - a Pelgrom term on the sheet and the heads
     - R1 and R2, Rref and Rsense, the tail feed
   * - pnp_05v5_W3p40L3p40
     - Is and beta terms (0.13 and 0.45 times the 0.68-um device's 1.66% and 5.54%)
     - the 1-to-8 pair, the PTAT and CTAT voltages
   * - pd2nw_05v5
     - none
     - the array, whose current the loop forces

The pnp terms are active in the samples: a probe of two single pnp_05v5_W3p40L3p40 devices at 10 uA gave base-emitter differences of -108 to +143 uV over five seeds. The diodes carry no mismatch term, and the ON current does not depend on them. On an earlier size of the driver, the dc deck at tt, 3.3 V and 27 C with the area and perimeter of every unit scaled by 0.9 and by 1.1 moved the ON current from 2.01624 mA to 2.01624 mA and 2.01625 mA, under 0.001%, so their contribution adds nothing to the spread. The kit has no mismatch term for gradients across the die, which the common-centroid pnp pair, the centred R1 and the interleaved resistor units are drawn against, and none is added here.

Run time
--------

The block's benches set the time of CI. In the ``bash .ci/run`` of commit bd42377, on a fresh clone with 8 cores, CI=true and an empty HOME, the whole job took 1221 s against the limit of 60 minutes, with the proof sweep of the user guide and the antenna check after the sign-off. Sign-off printed 441 s for the spec check, 597 s for the planted faults and 48, 11 and 10 s for drc, lvs and pex. A switch run on the extracted block took 27.3 to 35.2 s there. Before the switch bench stepped finely only across its edges, a run took 269 to 374 s, the spec check 1398 to 1616 s and the whole job 1939 to 2301 s. The planted fault tail_isolation_removed is caught by one switch run on the schematic at ss_rlow, 3.0 V and 125 C, because signoff reruns a faulted row on one core.

ON-current attempts
-------------------

The ON current was attempted in the order of the plan: the untrimmed reference, the composite resistor, and the 3-bit trim. ``make attempts`` runs the first two on the block's schematic at the seven corners, with the trim code held at 4, the code that tt takes, and the reference's segments every other one 5.73 um wide for the composite. The third is the dc bench as it stands, with the figures of the schematic run of the results above.

.. list-table::
   :header-rows: 1
   :widths: 24 26 14 36

   * - attempt
     - ON current over 63 points
     - points outside 1.7 to 2.3 mA
     - where it misses
   * - untrimmed, code held at 4
     - 1.7324 to 2.3831 mA
     - 17
     - ff and ss_rlow at all but one supply and temperature (2.301 to 2.383 mA), the low-resistance corners
   * - composite resistor, code held at 4
     - 1.7404 to 2.3892 mA
     - 18
     - ff and ss_rlow at every supply and temperature (2.305 to 2.389 mA)
   * - 3-bit trim, searched at 27 C and 3.3 V
     - 1.9600 to 2.0539 mA
     - 0
     -

The high-resistance corners (ss and ff_rhigh) stay inside the row untrimmed, at 1.732 to 1.794 mA, only 2% above its lower limit. The composite resistor cannot cancel the width term in this poly, because res_high_po's width term is 0.8% at 1.41 um and has one sign (the reference guide), and it moved the ON current by under 1%. The figures come from ``make attempts`` at this commit, and the runs are in build/signoff/attempts_block_untrimmed and attempts_block_composite. The same command repeats the reference's own attempts, which gave 8.68 to 11.89 uA untrimmed and 8.74 to 11.91 uA with the composite resistor, as the reference guide records.
