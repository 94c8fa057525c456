The current reference
=====================

The reference of arm_bias is a self-biased sum of a PTAT current and a CTAT current. Its output is the voltage ``nbias``, the gate of two diode-connected mirror units inside the cell that carry the reference current Iref of 10 uA. The driver copies ``nbias`` 1 to 1 into Rref and into the OTA's tail, so the reference draws no output branch of its own. A 3-bit code on ``trim0`` to ``trim2`` scales the output once per part. All MOS devices are g5v0d10v5, and the schematic is netlist/reference.spice.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - pin
     - direction
     - description
   * - ``vdd``
     - supply
     - 3.0 to 3.6 V
   * - ``vss``
     - ground
     - also the substrate and the collectors of the PNP pair
   * - ``nbias``
     - output
     - gate of the NMOS device that carries Iref, made of two mirror units (``mirror_unit``, 4/8 um under 4/2 um on one gate)
   * - ``trim0`` to ``trim2``
     - input
     - trim code, 3.3-V CMOS level, ``trim2`` the most significant bit; ``trim[2:0]`` of the block
   * - ``gp``, ``gc``
     - output
     - the gates of the PTAT and CTAT PMOS units, for copies outside the cell; open in arm_bias, the legs of the distributor in varactor_bias

Operation
---------

The PTAT core is a beta multiplier closed through the PNP pair. Two PMOS devices on the gate ``gp`` feed equal currents into the diode-connected NMOS device M1, whose source is the emitter of the single PNP, and into M2, whose source drives R1 in series with the eight PNPs of the other side. M1 and M2 are the same size and carry the same current, so their gate-source voltages cancel and R1 carries the difference of the two base-emitter voltages, Ip = (kT/q) ln 8 / R1. The CTAT branch reuses the gate ``gn``: M3 puts the single PNP's base-emitter voltage, less the difference of two gate-source voltages, across R2, so Ic = Vbe / R2 flows through its own diode-connected PMOS on the gate ``gc``. The output legs are PMOS units on ``gp`` and on ``gc`` whose drains join at ``nbias``, so Iref is a weighted sum of Ip and Ic. R2/R1 is set so that the sum is flat over -40 to 125 C with the resistor's own temperature coefficient included.

The design has no amplifier, so it has no amplifier offset to budget and no compensation. The mismatch that matters is the gate-source offset of M1 and M2, which adds directly to the 54 mV across R1, and they are 20/10 um each for that reason.

.. list-table:: Devices
   :header-rows: 1
   :widths: 26 30 44

   * - part
     - size
     - note
   * - PMOS unit
     - 2/20 um
     - two in parallel for each core branch, every output leg built of units; 2/20 rather than 1/10 um, because the distributor of varactor_bias copies ``gp`` and ``gc`` and the units' mismatch set the spread of its top tap (the distributor guide)
   * - M1, M2
     - 20/10 um each
     - matched pair, their offset goes straight into the PTAT voltage
   * - M3
     - 8/2 um
     - CTAT follower
   * - PNP pair
     - 1 and 8 of ``pnp_05v5_W3p40L3p40``
     - drawn by the project (cell ``pnp_pair``), the single device in the middle of a 3 x 3 array
   * - R1
     - 2 segments
     - ``res_high_po``, 1.41 x 120 um a segment, 27.9 kohm at tt and 27 C
   * - R2
     - 25 segments
     - the same segments, in one row with R1 (cell ``ref_resistors``)
   * - trim switches
     - 1/0.5 um NMOS
     - in series with the drains of the switched units, out of the precision path
   * - trim diodes
     - 0.42 x 0.42 um ``diode_pw2nd_05v5``
     - one from each trim input to ``vss``, the antenna protection of the switches' gates
   * - start-up
     - see below
     - draws leakage only once the reference is up

Trim
----

Each output leg holds 8 always-on units plus switched groups of half a unit (two units in series), one unit and two units, and the code switches the same groups of both legs. The output therefore goes as 8 + code/2 units, from 0.82 to 1.18 of its value at the middle of the range, in steps of 5.1%. The code is set once per part at 27 C and 3.3 V to the value that brings the output nearest to 10 uA, and it is then held over supply and temperature.

The trim scales the output mirror, not the resistors. A switch in series with a resistor adds its own on-resistance, with its own corner and temperature terms, to the quantity it trims, while a switch in the drain of a current-source unit carries the unit's current without changing it. Trimming the mirror keeps R2/R1, and with it the temperature balance, fixed at every code.

Start-up
--------

The start-up has two parts, and neither draws current once the reference is up.

- A PMOS device (0.42/8 um) from ``gp`` to ``vss`` with its gate on ``gn`` conducts whenever ``gp`` is more than a threshold above ``gn``. In the zero-current state ``gp`` sits near ``vdd`` and ``gn`` near ground, so this device pulls ``gp`` down and the core cannot rest at zero. Once the reference is up, ``gp`` stayed at most 0.76 V above ``gn`` (ff_rhigh, 3.6 V, 125 C), and the device carried 8.3 pA or less, in operating points of the schematic with the earlier 1/10 um PMOS unit at every corner, at 3.0 and 3.6 V and at -40, 27 and 125 C. These points were not rerun with the 2/20 um unit.
- A 0.5 pF MIM capacitor couples the supply ramp onto a node ``k``, which turns on an NMOS device (1/1 um) that pulls ``gp`` to ground. A weak NMOS device (0.42/8 um) on ``nbias`` discharges ``k`` as soon as the output flows. This part speeds the start during a ramp and is idle in dc.

Both parts act on ``gp``, the PTAT gate. An early probe released its kick on the output's level, which the CTAT leg alone could reach, and at -40 C the PTAT loop then crept up for over 10 us. The core devices were first made small (PMOS units of 10 um2, M3 of 16 um2) to keep the capacitance on ``gp`` and ``gn`` low. The PMOS units are now 40 um2 each, for the spread of the distributor's taps, and the start-up after extraction is slower for it: 0.96 us at ss, 3.0 V and 125 C against the row's 1 us, where it was zero at every point with the smaller units.

At every corner, at 3.0 and 3.6 V and at -40 and 125 C, the output comes up during the 10 us ramp on the extracted netlist, but at 20 of these 28 points its overshoot is still outside the 5% band when the ramp ends. The slowest point is ss at 3.0 V and 125 C. There the output is zero until 3.9 us, when the supply passes 1.2 V, and the kick lifts it to 8.24 uA at 6.8 us. It sags to 7.75 uA at 7.2 us while the PTAT loop takes over, rises to a peak of 12.16 uA (21.2% over its dc value) at 8.8 us, is 10.9% high when the ramp ends, and enters the 5% band for the last time at 10.96 us. Its start-up time of 0.96 us is the worst of ref_startup, against the row's 1.0 us. The largest overshoot is 31.4%, at ss, 3.6 V and 125 C. These figures come from the reference runs of the sign-off run of ``bash .ci/run`` at this commit. Each run prints the start-up time, the time of the last entry into the band counted from the start of the ramp (settled_us) and the overshoot, and it keeps the waveform of the ramp in startup.data. On the schematic the same point enters the band at 10.12 us (``signoff sim signoff/arm_bias.toml reference reference_sweep --schematic --samples 0``).

A supply sweep from zero up to 3.6 V and back down finds one state only. The bench reference_sweep holds the gap between the two sweeps at 3.0, 3.3 and 3.6 V to 1% in the row ref_states, and it stays under 0.001% at every corner, on the schematic and after extraction. Note that the sweep also finds the running state with both start-up devices removed, because ngspice's dc solution at a low supply grows out of leakage and gmin. The sweep therefore finds no second state, but it cannot show that the start-up is needed. The transient rows do: with both start-up devices held off (the planted fault startup_removed), the output stays under 51 nA through the ramp at every point, while the operating point still lands on the running state and ref_current passes (the fault's run in the sign-off run of ``bash .ci/run`` at this commit). ref_settled then misses by 99.9% and ref_startup has no figure at any point.

Benches and rows
----------------

The bench reference (bench/reference.spice) feeds the cell from ``{vdd}``, searches the code at 27 C and 3.3 V, then measures at its own supply and temperature with that code held, in the same run. A Monte Carlo sample is therefore trimmed as a die would be. The output is the current of a copy made of two mirror units on ``nbias``, into a node held 0.75 V below ``vdd``. The bench prints the output (iref_ua), the supply current of the reference without the copy (isupply_ua), the code, and the resistance of one 1.41 x 120 um segment (rseg_kohm) so that each run shows its resistor corner. It then ramps the supply from zero in 10 us and writes the output current and its dc value. The script bench/reference_startup.tcl reads both and prints how far the output ends from its dc value 3 us after the ramp (end_error_pct), and the start-up time, which is zero when the output settles before the ramp ends. A run that ends outside the band gets no start-up time at all, so its ref_startup point fails as unmeasured, and ref_settled fails it with a figure.

.. list-table:: Rows of the reference
   :header-rows: 1
   :widths: 16 34 20 30

   * - row
     - figure
     - limit
     - points
   * - ref_current
     - reference.iref_ua
     - 8.8 to 11.2 uA
     - 3.0, 3.3, 3.6 V at -40, 27, 125 C
   * - ref_startup
     - reference.tstart_us
     - 1.0 us at most
     - 3.0, 3.6 V at -40, 125 C
   * - ref_settled
     - reference.end_error_pct
     - 5% at most
     - 3.0, 3.6 V at -40, 125 C
   * - ref_supply
     - reference.isupply_ua
     - 17 uA at most
     - 3.6 V at 125 C
   * - ref_spread
     - sigma/mean of reference.iref_ua
     - 0.02 at most (6% at 3 sigma)
     - 30 samples
   * - ref_states
     - reference_sweep.gap_pct
     - 1% at most
     - -40, 27, 125 C

Figures after extraction, from the sign-off run of ``bash .ci/run`` at this commit. The supply current is at 3.6 V and 125 C, the code and the segment at 27 C and 3.3 V, and the spread is over 30 samples at tt, the only corner at which sign-off runs the Monte Carlo row.

.. list-table::
   :header-rows: 1
   :widths: 14 22 12 18 18 16

   * - corner
     - output, uA
     - code
     - supply, uA
     - spread, sigma/mean
     - segment, kohm
   * - tt
     - 9.91 to 10.13
     - 4
     - 13.23
     - 1.33%
     - 27.9
   * - ss
     - 10.03 to 10.26
     - 7
     - 12.98
     - -
     - 31.5
   * - ff
     - 9.83 to 10.05
     - 1
     - 13.68
     - -
     - 24.0
   * - sf
     - 9.96 to 10.19
     - 4
     - 13.29
     - -
     - 27.9
   * - fs
     - 9.85 to 10.07
     - 4
     - 13.16
     - -
     - 27.9
   * - ss_rlow
     - 9.89 to 10.11
     - 1
     - 13.78
     - -
     - 23.6
   * - ff_rhigh
     - 9.97 to 10.20
     - 7
     - 12.88
     - -
     - 32.0

The start-up figure is zero at 8 of the 28 points and at most 0.96 us (ss, 3.0 V, 125 C). On the schematic the output spans 9.83 to 10.26 uA, and the spread at tt is 0.87% (``signoff sim signoff/arm_bias.toml reference reference_sweep --schematic --samples 0``, and ``--corner tt --samples 30`` for the spread). With the earlier 1/10 um PMOS unit, one run of the bench took about 2.1 s (ngspice on the extracted netlist at ss_rlow, 125 C and 3.0 V, timed alone) and the start-up script 0.08 s, and a corner's 9 points and 30 samples about 10 s on 8 cores.

Layout
------

The cell is assembled by mag/reference.tcl, which ``make mag`` runs into build/mag, from the drawn units ``pnp_pair`` (mag/pnp_pair.tcl), ``ref_resistors`` (mag/ref_resistors.tcl) and two ``mirror_unit`` cells. The script draws the PMOS and NMOS groups itself as the cells ``ref_pmos`` and ``ref_nmos``.

- The PNP pair is a 3 x 3 array with the single device in the middle, inside a p+ collector ring on ``vss``.
- The 27 resistor segments lie in one row with R1's two segments near its middle and a dummy segment at each end, inside a p+ ring.
- The PMOS units share one n-well with an n+ ring on ``vdd``, with gp and gc units interleaved and a dummy at each end of every row. Three n+ bars cross the well between its rows, because the 2/20 um units make rows long and tall enough that a p+ diffusion would otherwise lie over 15 um from a tap (LU.3).
- M1 and M2 are each split into two strips placed crosswise (M1 M2 over M2 M1), inside a p+ ring on ``vss``.
- The MIM capacitor has ``k`` on its top plate.
- The resistor row lies along the bottom, turned so that its ports face the routing channel, with the NMOS group, PNP pair and MIM in one column above it and the mirror units and PMOS group in the other.
- Each trim spine has an n+ diode to the substrate under it, 0.9 um below the top edge. The trim pins of the block reach its top edge on metal3 risers 158 um long, which would otherwise put the gates of the trim switches over the kit's antenna ratio (the block guide gives the figures).

The cell is 187.4 x 119.9 um (22519 um2 in ``signoff run``), with the ports on metal1 at the top edge, ``gp`` and ``gc`` among them for the distributor. With the 1/10 um unit it was 127.4 x 112.8 um (14406 um2). It is clean in drc, lvs and pex in ``signoff run``. A first floor plan that stacked the blocks over the resistor row took 22188 um2.

ON-current attempts
-------------------

The attempts were made in the architecture's order, and the first one to meet ref_current is the one built.

.. list-table::
   :header-rows: 1
   :widths: 20 34 20 26

   * - attempt
     - what it is
     - output over all corners
     - verdict
   * - 1, untrimmed
     - the reference with its code held at 4, the code the typical corner takes
     - 8.68 to 11.89 uA (-13.2% to +18.9%)
     - misses at ss, ff, ss_rlow and ff_rhigh
   * - 2, composite resistor
     - as 1, with every other segment of R1 and R2 drawn 5.73 um wide and 487.7 um long for the same value
     - 8.74 to 11.91 uA
     - misses at the same four corners
   * - 3, 3-bit trim
     - the built design, the code searched at 27 C and 3.3 V and then held
     - 9.83 to 10.26 uA
     - met at every corner

The sheet corner of res_high_po (277 to 370 ohm a square around 325) gives nearly all of the untrimmed spread. The resistor's width moves with the MOS corner by only 11 nm, which is 0.8% of a 1.41-um segment, and the two widths of the composite move the same way, so the composite has no width term to cancel and leaves the sheet term as it was. ``make attempts`` at this commit reruns the first two at every corner with ``signoff sim signoff/attempts.toml held``, the second through ``-D schematic=build/netlist/reference_composite.spice``. Both decks are made from the built ones by sed, so they cannot drift from them. The third row is the schematic output given under Benches and rows.

Note that the combined model set that sign-off simulates moves res_xhigh_po by 15% with its corner, like res_high_po. The reference uses res_high_po only, and the trim range covers the whole corner of that resistor: the high-resistance corners take code 7 and the low ones code 1, at the ends of the range.
