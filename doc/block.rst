The arm_bias block
==================

arm_bias is the bias cell of a shunt-diode T/R arm. It holds three cells: the current reference (netlist/reference.spice), the regulated driver that ``driver size`` writes (build/netlist/driver.spice, with its mirror arrays) and the tiled array of 38 p+/n-well diode units (diode_array). The reference's output ``nbias`` feeds the driver, and the driver forces 2 mA through the array between ``anode`` and ``cathode`` in ON mode and reverse-biases it in OFF mode. The block's schematic is netlist/arm_bias.spice, and it holds no ideal element.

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

The switch bench steps at 0.05 ns at most. At ff_rhigh, 3.6 V and 125 C the ON current overshoots to 1.0989 times its final value, 0.1% under the band's edge, so a coarser step moves the figure: 0.1 ns steps gave 4.85 ns against 3.78 ns, while 0.025 ns steps gave 3.7783 ns against 3.7778 ns. A switch run takes about 46 s, a dc run 2 s and a start-up run 2 to 5 s.

Results on the schematic
------------------------

``signoff sim signoff/arm_bias.toml dc switch startup --schematic`` runs every row of the block at the seven corners: dc at 63 points and 30 Monte Carlo samples, switch and startup at 28 points each. It took 3 min 31 s on 8 cores. The sign-off run of ``bash .ci/run`` on a fresh clone gave the same 246 values, figure for figure, and the tables below hold them.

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
     - 2.0590 mA
     - ss, 3.6 V, 27 C
     - 1.9618 to 2.0590 mA
   * - vrev
     - at least 2.8 V
     - 2.9964 V
     - sf, 3.0 V, 125 C
     - 2.9964 to 3.0000 V
   * - settle_on
     - at most 20 ns
     - 6.95 ns
     - ss_rlow, 3.0 V, 125 C
     - 3.39 to 6.95 ns
   * - settle_off
     - at most 20 ns
     - 3.07 ns
     - ss, 3.0 V, 125 C
     - 0.73 to 3.07 ns
   * - startup
     - at most 2 us
     - 0
     - every point
     - 0
   * - ioff
     - at most 40 uA
     - 24.77 uA
     - sf, 3.6 V, 125 C
     - 22.35 to 24.77 uA
   * - spread
     - 3 sigma within 10%
     - 1.49% sigma, 4.47% at 3 sigma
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
     - 1.9755 to 2.0392 mA
   * - ss
     - 7
     - 1.9921 to 2.0590 mA
   * - ff
     - 1
     - 1.9618 to 2.0267 mA
   * - sf
     - 4
     - 1.9819 to 2.0468 mA
   * - fs
     - 4
     - 1.9657 to 2.0297 mA
   * - ss_rlow
     - 1
     - 1.9685 to 2.0353 mA
   * - ff_rhigh
     - 7
     - 1.9856 to 2.0503 mA

The start-up runs end within 0.15% of the dc ON current and 0.23% of the dc reference output at every point. The ON current's peak during the ramp is at most 5.8% over its final value (ss, -40 C), so the block holds the reference's own overshoot of up to 21% without a current spike in the array.

Two figures were checked against a second simulation at tt, 3.3 V and 27 C. The ground path of 1.0225 ohm agrees with the driver_proof bench's 1.0224 ohm, measured there with a single step of 0.1 mA on the driver alone. The OFF supply current of 23.09 uA agrees within 0.2% with the sum of the reference's own supply current after extraction (13.02 uA, reference bench) and the driver's OFF current from a fixed 10 uA (10.03 uA, driver_proof bench). The array current that the benches sum is checked against a forcing source in test block-6.5.

Monte Carlo
-----------

The spread row runs the dc bench on 30 fixed-seed mismatch samples at tt, each trimmed as a part would be (codes 3 to 5). The ON current's spread is 1.49% sigma over the mean, 4.47% at 3 sigma against the row's 10%. ``make mc SAMPLES=N SEED=S`` runs N samples of every bench that has a Monte Carlo row (dc, reference, driver_mc, mirror_pair) on the draw S, at tt and on all cores, into build/signoff/mc.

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

The pnp terms are active in the samples: a probe of two single pnp_05v5_W3p40L3p40 devices at 10 uA gave base-emitter differences of -108 to +143 uV over five seeds. The diodes carry no mismatch term, and the ON current does not depend on them. The dc deck at tt, 3.3 V and 27 C with the area and perimeter of every unit scaled by 0.9 and by 1.1 moved the ON current from 2.01624 mA to 2.01624 mA and 2.01625 mA, under 0.001%, so their contribution adds nothing to the 4.47%. The kit has no mismatch term for gradients across the die, which the common-centroid pnp pair, the centred R1 and the interleaved resistor units are drawn against, and none is added here.

Run time
--------

The block's benches set the time of CI. In the ``bash .ci/run`` of the commit that brought them, on a fresh clone with 8 cores, the tests took about 1 min, the spec check 264 s for every row of the project (the block's 63 dc points, 30 samples, 28 switch and 28 start-up runs among them), and the planted faults 137 s, for 457 s in all against the limit of 60 minutes. The planted fault tail_isolation_removed is caught by one switch run at ss_rlow, 3.0 V and 125 C, because signoff reruns a faulted row on one core, and the row's 28 switch runs took 21 minutes that way.

ON-current attempts
-------------------

The ON current was attempted in the order of the plan: the untrimmed reference, the composite resistor, and the 3-bit trim. ``make attempts`` runs the first two on the block's schematic at the seven corners, with the trim code held at 4, the code that tt takes, and the reference's segments every other one 5.73 um wide for the composite. The third is the dc bench as it stands.

.. list-table::
   :header-rows: 1
   :widths: 24 26 14 36

   * - attempt
     - ON current over 63 points
     - points outside 1.7 to 2.3 mA
     - where it misses
   * - untrimmed, code held at 4
     - 1.7371 to 2.3896 mA
     - 18
     - ff and ss_rlow at every supply and temperature (2.304 to 2.390 mA), the low-resistance corners
   * - composite resistor, code held at 4
     - 1.7451 to 2.3961 mA
     - 18
     - the same points (2.319 to 2.396 mA)
   * - 3-bit trim, searched at 27 C and 3.3 V
     - 1.9618 to 2.0590 mA
     - 0
     -

The high-resistance corners (ss and ff_rhigh) stay inside the row untrimmed, at 1.737 to 1.805 mA, only 2% above its lower limit. The composite resistor cannot cancel the width term in this poly, because res_high_po's width term is 0.8% at 1.41 um and has one sign (the reference guide), and it moved the ON current by under 1%. The figures come from ``make attempts`` at this commit, and the runs are in build/signoff/attempts_block_untrimmed and attempts_block_composite. The same command repeats the reference's own attempts, which gave 8.70 to 11.92 uA untrimmed and 8.75 to 11.94 uA with the composite resistor, as the reference guide records.
