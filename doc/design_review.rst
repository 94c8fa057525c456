Design review
=============

The plan of arm_bias and ragbias was reviewed once before any design work, a second review of the plan added two cases for the benches, and a third reviewed the regulated driver that replaced the switched mirror. Findings 13 and 14 come from probes of the reference's plan, findings 19 and 20 from a review of the built reference and driver assembled with the array, findings 21 to 25 from a review of the distributor's plan, and finding 26 from a check of the laid-out block with the kit's antenna rules. Each finding is kept below with the case that fails, its severity, the fix taken into the design, and the test or run that covers it. Where the part is not built yet, the row of signoff/pending that stands until it is built is named instead. The block's figures of findings 1 to 20 come from its schematic, because they were taken before its top cell was laid out. Severity says which row of the specification the finding endangers.

.. list-table:: First review
   :header-rows: 1
   :widths: 4 22 26 10 22 16

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The held mirror gate cannot settle from OFF to ON in 20 ns.
     - A 1:200 mirror with about 5 pF of gate, driven through about 28 kohm from the 10 uA input, has a time constant of 140 to 160 ns. The kick of the series switch (140 to 260 mV) kept the current outside the 10% band for 220 to 310 ns.
     - misses settle_on
     - The mirror gate is held by 25 to 40 pF to ``vdd``, sized by ``driver size`` from the kick charge, or the kick is cancelled or buffered in ON mode. Superseded by finding 15: the driver is a regulation loop with no held mirror gate.
     - Finding 15's runs, and the switch bench of the block, which settles from OFF to ON in 3.39 to 6.95 ns at the 28 points of row settle_on on the schematic. The row's layout item stays open: ``arm_bias:spec:settle_on``.
   * - 2
     - The hold capacitance makes start-up slow.
     - 35 pF charged by the 10 uA branch took 2.17 us at ss, -40 C and 3.0 V, and 40 pF took up to 3.3 us.
     - misses startup
     - A start-up assist charges the gate node until the reference is up and then draws nothing. The capacitance goes to ``vdd``.
     - The regulated driver holds no large node (finding 15), so the reference is the slow part. Its start-up acts on the PTAT gate, through a dc device that conducts only while the core is off and a capacitor kick during the ramp, and draws 8.3 pA or less once up. The reference bench's row ref_startup puts the output inside 5% before the ramp ends at all 28 points, after extraction, in the sign-off run of ``bash .ci/run`` (the reference guide). The block's startup bench puts the ON current and the reference's output inside 5% before the ramp ends at all 28 points of row startup on the schematic, so the figure is 0 everywhere (the block guide). The row's layout item stays open: ``arm_bias:spec:startup``.
   * - 3
     - The ON-current budget undercounts the resistor.
     - The current goes as 1/R, so a sheet 10% low gives +11.1%. The n+ diffusion width moves with the MOS corner, so at 1 um width ss MOS with low resistance gives +16.0%.
     - misses ion at the crossings
     - Resistors are 3 um wide or more. The crossings ss_rlow and ff_rhigh are corners of the specification. The attempts are made in order (untrimmed, composite resistor, 3-bit trim) and recorded.
     - The reference uses res_high_po at 1.41 um, whose width moves with the MOS corner by 0.8% only. ``make attempts`` ran the untrimmed reference (8.70 to 11.92 uA) and the composite (8.75 to 11.94 uA), both missing ref_current, and the reference bench's trim search gives 9.83 to 10.28 uA at every corner after extraction, in the sign-off run of ``bash .ci/run`` (the reference guide). The block's dc bench, which searches the code for the ON current nearest 2 mA, gives 1.9618 to 2.0590 mA at the 63 points of row ion on the schematic, and at each crossing of ``make crossings`` (the crossings study). The row's layout item stays open: ``arm_bias:spec:ion``.
   * - 4
     - The MJ reference fails on pw2nd_05v5.
     - Against the capacitance-weighted mj of 0.377, a correct single-junction fit gives 0.324 to 0.330, because the sidewall is a nearly constant 14% of Cj0.
     - misses diode_mj
     - The fit is CT = Cj0/(1+VR/Vbi)^mj + Cp, compared with the bottom junction's mj, on both devices.
     - The diode_proof bench, row diode_mj, on both devices and on their three lvt and hvt variants. The unit's single law gave mj 7.0% under the card's bottom mj for pd2nw_05v5 and 0.14% for pw2nd_05v5, and 10.4% under it for pd2nw_05v5_hvt, whose sidewall grades too. The bottom is now fitted apart, from the unit and a strip of the same area (the user guide, diode extract), and gives the card's bottom mj on all five devices in ``signoff sim signoff/arm_bias.toml diode_proof --corner tt --schematic``.
   * - 5
     - The fco proof cannot measure, or compares the tool with itself.
     - The kit diode's RS is about 1.5e-9 ohm a unit, so the unit alone reaches a Q of 1 only near 2e23 Hz. With the tool's own access network added, a factor of 2 in the spreading term would still pass.
     - blocks diode_fco
     - The AC run includes the access network, and a test compares the tool's Rs with an independent calculation from the kit's sheet and contact resistances.
     - The diode_proof bench, row diode_fco, whose AC run holds the unit's access network, and the test diode-3.2, which holds the tool's Rs to a hand calculation from the kit's sheet and contact resistances within 15%.
   * - 6
     - The Is and n fit is biased at both ends.
     - A default gmin adds 1e-13 A at 0.1 V, and above 0.72 V the high-injection term doubles the current. A window of 0.08 to 0.90 V gives IS +46%. At 27 C instead of the cards' 30 C, IS is 28% lower.
     - misses diode_is and diode_n
     - gmin of 1e-18 in extraction runs, a window from 3kT/q to where the slope leaves its low-current value, and extraction at the card's reference temperature.
     - The diode_proof bench, rows diode_is and diode_n, and the tests diode-2.3 to diode-2.6 of the window on a recorded sweep, which keep the fit through the high-current end as a known case (Is 59% high, n 4.8% high).
   * - 7
     - ``arm size`` and ``driver size`` cannot choose their record.
     - pw2nd_05v5 and pd2nw_05v5 are both extracted for the same unit, and the commands name neither.
     - degrades driver_proof
     - Both commands take ``-device`` and ``-corner`` with defaults from the project's settings, and stop when the record is ambiguous.
     - The test arm-1.3, where ``arm size`` stops on two records, and arm-1.4 and arm-1.5, where ``-device`` or the settings choose one. The test driver-3.9, where ``driver size`` stops on two array records of the same unit.
   * - 8
     - Switching transients stall in ngspice.
     - Probes stopped with "timestep too small" at the series-switch edge, or ran over 5 minutes for 4 us, with a plain diode as well as the kit's.
     - blocks the switch, startup and driver_proof benches
     - The switch bench is built first on the kit diode array, with edges from the block's own inverters, and its options and time per run set the CI budget.
     - The driver_proof bench, which switches the generated driver and the 38 kit units with ``on`` through bench inverters and ``method=gear``. The stall was traced, in probes outside the project, to the kit diode's 6e-10 ohm series resistance: with it, a current step into the 38 units stalled ngspice in every probe, with and without series wiring, with the trapezoidal method and with KLU, while ``rs_int=0`` on each unit ran the whole bench in seconds. The switching run took 7.3 to 7.6 s at tt, ss_rlow and ff_rhigh (the user guide's table). Finding 19 later pinned the stall on the kit diode's series resistance inside each unit. The block's switch bench runs to its end at all 28 points with ``rs_int=0`` set by the bench on every unit, at about 46 s a run, and the startup bench at 2 to 5 s a run. The rows' layout items stay open: ``arm_bias:spec:settle_on`` and ``settle_off``.
   * - 9
     - The start-up figure goes negative.
     - At 3.6 V a good reference settles about 4 us before the ramp ends, so the figure is -3.99 us, which sign-off refuses against a maximum.
     - blocks startup
     - The bench prints zero when both currents settle before the ramp ends, and measures the slower of the two.
     - The reference's own figure is made by bench/reference_startup.tcl, which prints zero before the ramp ends and no figure for a run that ends outside the band (tests wave-4.x and wave-6.x, on waveforms from PWL sources). The block's startup bench prints zero when the ON current and the reference's output are both inside their bands before the ramp ends (28 points on the schematic, all 0), takes the later of the two otherwise (tests block-8.1 and block-8.2, in both orders), and prints no figure for a run that ends outside a band (test block-8.4).
   * - 10
     - Locked open rows are forced out early.
     - A check with nothing configured is not applicable, and an open row under which nothing fails is itself a failure.
     - blocks CI at a landing
     - signoff/arm_bias.toml lists arm_bias with its rebuilt LEF, and lists reference, driver, mirror_unit and mirror_array at their future paths, so their checks fail under their open rows. The driver, and arm_bias since its schematic was assembled, are listed with no layout (``layout = ""``) until they are laid out, because only then does signoff hold a cell's schematic to its rows. signoff then only notes their drc, lvs, pex and lef, and the missing layouts stay open under ``ragbias:cell:driver``, ``ragbias:cell:arm_bias``, the layout item of each of their rows, the area row and the rebuilt LEF. diode_array is a cell of its own. Each fault is planted once its target passes. The rows ``arm_bias:faults:dropped_2pi``, ``swapped_elastance`` and ``half_width_mirror`` were dropped because signoff refuses a row under which nothing fails. dropped_2pi and swapped_elastance are planted with the diode extract command, and half_width_mirror is planted with the driver and caught by the row driver_ion on the driver's schematic.
     - The signoff run of ``bash .ci/run`` at each landing, which ends SIGNOFF OPEN with every failure on the open list.
   * - 11
     - The ground switch has no margin on rgnd.
     - 1600 um at L 0.5 um and Vgs 3.0 V gives 1.81 to 2.05 ohm at 125 C before wiring.
     - degrades the rgnd stretch row
     - The switch is 2000 um wide.
     - ``driver size`` sizes the switch for 1.6 ohm at ss, 125 C and 2.97 V from the kit device's own on-resistance, which gives 2100 um and 1.563 ohm there (the user guide's example). The block's dc bench gives 0.832 to 1.552 ohm on the schematic at 3.0 V, -40 and 125 C (worst at fs, 125 C), without the wiring of the ground path, which the layout adds: ``ragbias:stretch:rgnd``.
   * - 12
     - Monte Carlo would not see resistor mismatch.
     - The kit's n+ diffusion resistor has no mismatch term.
     - weakens spread
     - The reference uses a resistor with a mismatch model, or its bench adds the mismatch from a cited value and the datasheet says so.
     - The reference uses res_high_po, whose card carries a Pelgrom term. The row ref_spread holds the trimmed output with its copy to 1.56% sigma over 30 samples at tt after extraction in the sign-off run, and ``signoff sim`` gives 1.21% to 1.68% at the seven corners. The block's row spread holds the trimmed ON current to 1.49% sigma over 30 samples on the schematic, 4.47% at 3 sigma, and the block guide lists which devices carry a kit mismatch term. The row's layout item stays open: ``arm_bias:spec:spread``.

.. list-table:: Second review
   :header-rows: 1
   :widths: 4 22 26 10 22 16

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The start-up row can pass a reference that never starts.
     - A self-biased reference has a second stable state at low current. If the start-up circuit lets go early at 3.0 V and -40 C and the ON current rests at 0.1 mA, a bench that measures against the waveform's own final value prints zero, and a dc operating point can still land on the 2 mA state.
     - passes a dead block
     - The startup bench takes both final values from the dc bench's 2 mA state at the same corner, supply and temperature, times the last exit from the 5% band around them, and fails a run that ends outside the band.
     - For the reference, the bench takes the final value from an operating point at the run's own supply and temperature, and its script prints no start-up time for a run that ends outside the band (test wave-6.4). The row ref_settled holds the end of the run to 5% of the dc value, and the planted fault startup_removed, a reference whose start-up is held off, misses it by 99.9% while its operating point still passes ref_current. The row ref_states compares supply sweeps from both ends, which a second stable state would split. The block's startup bench runs the dc deck at the same point first and takes both final values from it. The planted fault block_startup_held holds both start-up devices of the reference's schematic off: the dc bench still gives 1.9755 mA at tt, 3.0 V and -40 C, while the start-up run ends 100% from both dc values, prints no start-up time, and fails row startup on the schematic.
   * - S2
     - The settle_on row can take the disturbed current as its final value.
     - With a hold capacitor too small, the kick raises the current by 25% and decays in 300 ns. Against the current at the end of a 50 ns pulse the figure passes, while against 2.0 mA it is about 275 ns. A short OFF pulse before the ON edge also hides the fault.
     - passes a slow block
     - The switch bench holds OFF until the mirror gate has settled before the ON edge, and takes the dc ON current at the same corner, supply and temperature as the final value.
     - The switch bench starts from the OFF operating point and holds OFF for 1 us before the ON edge, holds ON for 1 us, and times both edges against the dc bench's currents at the same corner, supply and temperature, which it runs first (tests block-7.x and block-10.1 of the measurement). On the schematic the ON current stays inside its band from at most 6.95 ns after the edge to the end of the 1 us window at all 28 points. The planted fault tail_isolation_removed feeds the OTA tail's gate from ``nbias`` without its isolation resistor, so the tail's turn-on kicks the Iref copy: at ss_rlow, 3.0 V and 125 C the ON current rises to 2.43 mA about 80 ns after the edge and decays over some 300 ns, and the bench gave 222 ns there on the driver of that review (257 ns on the present driver, with the bench of either step), missing row settle_on on the schematic. Timed against the current at the end of a 50 ns pulse (2.39 mA), the same waveform would have given about 15 ns and passed.

No simulation was run for the second review's cases when they were found. The runs named above came with the block's benches.


.. list-table:: The regulated driver
   :header-rows: 1
   :widths: 4 22 26 10 22 16

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 15
     - The switched mirror cannot settle, whatever holds its gate.
     - With the series switch open, the mirror's output devices fall into triode at zero current, and closing it kicked the held gate by -92 to -108 mV. The current was 26% to 32% high at 20 ns and settled in 1.45 to 1.73 us.
     - misses settle_on
     - A regulation loop: a PMOS pass device with a sense resistor, Rref = 200 Rsense carrying a copy of Iref, and an OTA enabled only in ON mode.
     - The driver_proof bench on the generated driver: 4.40 ns OFF to ON and 1.49 ns ON to OFF at tt, and at most 6.91 and 2.82 ns at ss_rlow and ff_rhigh (the user guide's table). Rows driver_ton and driver_toff on the driver's schematic. With the real reference, the block's switch bench gives 3.39 to 6.95 ns OFF to ON and 0.73 to 3.07 ns ON to OFF at the 28 points of rows settle_on and settle_off on the schematic.
   * - 16
     - The OTA's offset and the copy of Iref use up the Monte Carlo share.
     - With Vr = 0.375 V, an offset of 5.5 mV sigma gave 4.27% at 3 sigma, and 6.88% with a cascoded 4/4 um copy.
     - misses spread
     - Vr of 0.6 to 0.75 V, long loads and sinks, and a copy unit sized for about 2% at 3 sigma.
     - ``driver size`` sets Vr to 0.750 V. The row mirror_match holds the unit pair at 0.661% sigma, and the row spread_driver holds the driver at 0.932% sigma, 2.8% at 3 sigma, with the copy of two units a side (bench driver_mc, 30 samples). With the reference and the trim, the block's row spread gives 1.49% sigma, 4.47% at 3 sigma, on the schematic. The row's layout item stays open: ``arm_bias:spec:spread``.
   * - 17
     - The OFF-current budget left out the reference's output branch.
     - A 10 uA output into a driver-side mirror input is drawn in OFF mode too, which took the untrimmed ss_rlow case at 3.6 V and 125 C to 41.6 uA.
     - misses ioff
     - The reference exports ``nbias``, and the driver copies it 1 to 1 into Rref, with no cascode bias branch.
     - The driver's input is ``nbias`` and its mirror unit is a self-cascode with one gate, so it draws no bias branch. ``driver size`` predicts 10.0 uA of OFF supply current for the driver. The reference's ``nbias`` device is two mirror units in the reference's own output branch, and the row ref_supply holds the reference with its start-up to 12.92 to 13.80 uA at 3.6 V and 125 C after extraction. The block's dc bench gives an OFF supply current of 22.35 to 24.77 uA at the 63 points of row ioff on the schematic, worst at sf, 3.6 V and 125 C. The row's layout item stays open: ``arm_bias:spec:ioff``.
   * - 18
     - The loop's DC error spans more than its budget line.
     - From -2.48% to +2.97% over corners, from 23 to 32 dB of loop gain and the systematic offset.
     - degrades ion
     - Counted as 3% in the ON-current budget, with longer loads for more gain.
     - The current-mirror OTA gives 37.3 dB of loop gain at tt in the prediction and 37.7 dB in the driver_proof bench's AC run, and 33.0 to 41.0 dB at ss_rlow and ff_rhigh. The bench puts the driver's ON current within 0.34% of the prediction at tt, and at 1.9994 and 2.0105 mA at ss_rlow and ff_rhigh from a fixed 10 uA. Row driver_ion on the driver's schematic. In the block, with the trimmed reference, row ion gives 1.9618 to 2.0590 mA on the schematic, so the loop's error and the trim step together stay within -1.9% and +3.0%.


.. list-table:: The reference
   :header-rows: 1
   :widths: 4 22 26 10 22 16

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 13
     - The untrimmed reference misses the ON-current row.
     - res_high_po moves about 14% with its corner, and the output goes as 1/R.
     - misses ion
     - The attempts go on to the trim, set at 27 C and 3.3 V in the same run that measures.
     - ``make attempts`` (untrimmed 8.70 to 11.92 uA, composite 8.75 to 11.94 uA) and the row ref_current of the reference bench (9.83 to 10.28 uA with the trim, at every corner after extraction).
   * - 14
     - A two-loop reference starts far too slowly.
     - The output of a probe with PTAT and CTAT loops sat at half current for 10 us until the CTAT loop came up.
     - misses startup
     - The reference must be up within 1 us of the ramp's end, as a row of its own.
     - The reference has no amplifier loop. The row ref_startup measures zero at all 28 points after extraction, with the last entry into the band at 9.77 us of the 10 us ramp at the slowest point (ss, 3.0 V, -40 C).


.. list-table:: The built reference and driver
   :header-rows: 1
   :widths: 4 22 26 10 22 16

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 19
     - The kit diode's own series resistance stalls every transient of an array that does not set it. This pins the cause left open under finding 8.
     - The pd2nw_05v5 subcircuit puts rs_int = 0.6 nohm in series inside each instance that does not set it. A switching deck of the driver and the 38 units stopped with "timestep too small" 3.6 ns after the ON edge, and the block's start-up aborted at 5.6 to 6.5 us. Twelve option sets did not help. Dc figures agree to five digits either way.
     - blocks settle_on, settle_off and startup
     - Every transient bench of the block sets rs_int=0 on each kit diode instance of the netlist it simulates, schematic or extracted, and stops with one line naming an instance left without it. The benches are command benches, and the rewrite is written once (lib/ragbias/netlist.tcl).
     - The switch and startup benches of the block run to their end at all 28 points each on the schematic, and the dc bench gives the same figures with the rewrite. Tests block-1.1 to block-4.6 cover the rewrite on netlists with the parameter unset, set already, set to another value, on another kit diode (pw2nd_05v5 is set, the _lvt variant has no rs_int and is named), and on garbled and continued lines. Test block-5.1 runs the switch bench on an array with an _lvt unit and sees it stop with one line naming the unit, before any ngspice run and with no figure.
   * - 20
     - The reference bench's copy forward-biases its drain while the supply ramps.
     - The copy's drain sat 0.75 V below a ramped ``vdd``, so at the start of the ramp it was at -0.75 V, and its drain junctions conducted 7.31 mA from the supply at ff, -40 C.
     - cosmetic in the reference bench, would fail startup in the block bench
     - The copy's drain is held at max(``vdd`` - 0.75 V, 0) in the reference bench and in the block's dc and startup benches.
     - A probe of the reference bench at ff, 3.6 V and -40 C on the schematic cells, measuring the largest copy current over the ramp: 7.31 mA at the ramp's start with the old 0.75 V source, 10.3 uA with the held drain. (The extracted mirror unit, whose drain areas are given, showed 10.5 uA both ways.) The reference's rows are met after the change: ref_current 9.83 to 10.28 uA, ref_startup 0 at all 28 points, ref_settled at most 0.016%, ref_supply at most 13.80 uA and ref_spread 1.56%, after extraction (``signoff sim signoff/arm_bias.toml reference``). The block's startup bench ends within 0.23% of the dc values at all 28 points.


.. list-table:: The distributor's plan
   :header-rows: 1
   :widths: 4 22 26 10 22 16

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 21
     - The top tap's spread cannot meet its row with the reference as it was.
     - A flat tap takes a PTAT share of about 0.38, so the core's mismatch reaches the tap nearly at full weight, against about half in the reference's own flat current.
     - misses tap_spread
     - The spread of tap3 is split into its sources over 30 samples (doc/tap_split.tcl). The PMOS units that feed M1 and M2 set the PTAT term, so the shared reference's PMOS unit grew from 1/10 to 2/20 um. Growing M1 and M2 to 40/20 um alone moved the spread from 1.267% to 1.258% sigma.
     - Row tap_spread on the schematic at tt: 0.754% sigma (2.26% at 3 sigma) against 1.267% before, in ``signoff run signoff/varactor_bias.toml``. arm_bias's rows, its spread among them, run again with the grown reference in CI. The split's runs are in the distributor guide.
   * - 22
     - Whole reference segments cannot make the taps.
     - One 27.9 kohm segment below tap0 puts it 8% to 18% low, and two put it far high.
     - misses tap0 or iladder
     - ``distributor size`` cuts strips of the segment's width to their own length from the sheet and end resistance of two strips: 140.2 um below tap0 and 206.2 um between taps, the ends at most 0.85% of a strip.
     - Rows tap0 to tap3 and iladder on the schematic at the seven corners: taps within 2.0% of their targets, iladder 9.38 to 14.07 uA. Tests distributor-1.3 to 1.6.
   * - 23
     - The ladder's start-up takes microseconds, not the 50 ns first budgeted.
     - Each 1 pF bypass charges through the ladder below its tap, 0.35 to 0.39 us, and the reference is still high at the end of the ramp at ss and -40 C.
     - degrades startup
     - The startup bench times every tap into 2% of its operating point after a 10 us ramp, and was run at ss, 3.0 V and -40 C first.
     - Row startup on the schematic: 1.64 us at ss, 3.0 V and -40 C, but 2.42 us at ss, 3.6 V and 125 C, where the reference ends the ramp 3.9% high. After extraction it is 4.75 us there and 14 of 28 points miss, so the row is listed in signoff/pending. Tests taps-3.1 to 3.5 cover the figure.
   * - 24
     - No row could fail for a wrong varactor fit.
     - The composite's width hardly moves with the fitted V1, and the block's fixed step bypasses it.
     - a proof row that cannot fail
     - The proof row compares the whole predicted C-V with the bench's, and the varactor_model rows hold the fit to the card.
     - The varactor_model rows and the fault v1_halved, caught by arm_bias's varactor_hvt_cv. The row distributor_cv is met at tt, 1.853% against 3% on the schematic and 1.265% on the extracted block, where the tool counts the capacitance of the varactor row's cell. It does not catch v1_halved, which gives 2.43% on the schematic and 1.94% after extraction: halving V1 moves the predicted composite by 1.9% of its swing, because the four transitions overlap (test distributor-6.8, distributor guide). The miss is listed in signoff/pending as ``varactor_bias:faults:v1_halved``.
   * - 25
     - The ladder current had too little margin inside its row.
     - At low resistance and -40 C the ladder runs 0.826 of nominal, so 12 uA with a tap 5% high passes 15 uA.
     - degrades iladder
     - A nominal of 11.7 uA, 2.925 uA a varactor (``-ivaractor 2.925u``), from which the whole leg counts give 11.51 uA at tt and 27 C.
     - Row iladder on the schematic at the seven corners: 9.38 to 14.07 uA against 9 to 15 uA.

.. list-table:: The laid-out block
   :header-rows: 1
   :widths: 4 22 26 10 22 16

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 26
     - The trim pins break the kit's antenna rules.
     - Magic's ``antennacheck`` with the kit's tech file finds the three trim gates of the reference in the top cell at a ratio of 536.4 on metal3 against 400. Each gate (1/0.5 um) sees only its trim pin's riser, 158.34 x 0.34 um of metal3 from the reference to the top edge.
     - breaks a rule of the kit that no check of the project ran
     - Each trim spine of the reference carries an n+ diode of 0.42 x 0.42 um (``diode_pw2nd_05v5``) to ``vss``, drawn by the project and listed in the reference's schematic. ``make antenna`` checks every laid-out cell of the configuration with ``antennacheck``.
     - ``make antenna`` passes on every laid-out cell in CI, 14 with varactor_bias, and LVS of the reference and the top cell is clean with the diodes. The planted fault antenna_diodes_removed draws the reference without them and is caught by ``make antenna``. Test antenna-4.1 compares the fault's ratio with a hand calculation from the riser and the gate, and tests antenna-1.1 to antenna-5.3 cover the reading of the report.
