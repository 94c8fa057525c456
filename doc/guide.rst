ragbias user guide
==================

The diode unit
--------------

diode_unit is the leaf of the diode array. A p+ anode island of 0.64 um x 0.64 um (``sky130_fd_pr__diode_pd2nw_05v5``, area 0.4096 um2, perimeter 2.56 um) sits in an n-well that carries an n+ cathode tap ring. A p+ substrate guard ring, tied to ``vss``, surrounds the n-well. The cell is drawn in Magic and kept as mag/diode_unit.mag, and its schematic is netlist/diode_unit.spice.

.. list-table::
   :header-rows: 1

   * - feature
     - drawn size, um from the cell centre
   * - anode island (p+ diffusion, 2 x 2 contacts)
     - 0.32
   * - cathode tap ring, inner and outer edge
     - 0.59 and 1.00
   * - n-well edge
     - 1.18
   * - guard ring, inner and outer edge (0.51 wide)
     - 1.31 and 1.82
   * - cell pitch
     - 3.64

The guard ring is 0.51 um wide, not the 0.29 um a contacted tap needs, because abutted units must keep their n-wells 1.27 um apart (rule nwell.2a). Each unit has its own whole ring, so two abutted rings form a bar 1.02 um wide.

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - label
   * - ``anode``
     - met1 pad over the island
     - at the pad centre, where no mcon is placed
   * - ``cathode``
     - met1 over the tap ring
     - at the middle of the ring's top side, where no mcon is placed
   * - ``vss``
     - met1 over the guard ring
     - on the ring's bottom side

The labels of strapped ports mark where the tiler lands its vias, so a leaf must keep a via1 landing of pure met1 under each such label.

The diode array
---------------

diode_array is ``bin/ragbias tile -leaf diode_unit -n 38``, built by ``make mag``. The 38 units are placed in 6 rows of 7, filled from the bottom row. Each row has a met2 strap for ``anode`` and one for ``cathode``, dropped to every unit by a via1 on its label. The anode straps end on a met3 spine on the west side and the cathode straps on one on the east side, and the port labels are on the spines. The guard rings abut into one grid, which carries ``vss``, labelled in the array's top cell over the first unit's ring.

The mirror unit and its arrays
------------------------------

mirror_unit copies the reference current. It is a self-cascode of two nfet_g5v0d10v5 devices with one gate, ``g``: M1 (W 4 um, L 8 um) sits on ``vss`` and M2 (W 4 um, L 2 um) on top of it, so the cascode needs no bias of its own and draws no branch. The cell is drawn in Magic as mag/mirror_unit.mag (redrawn by mag/mirror_unit.tcl) and its schematic is netlist/mirror_unit.spice. It is 12.39 um x 5.785 um, with both devices on one diffusion and a p+ tap ring on ``vss`` whose met1 reaches every edge, so abutted units share their rings.

.. list-table::
   :header-rows: 1

   * - port
     - use
     - label
   * - ``d``
     - output (drain of M2)
     - met1 over the drain contacts, 2.78 um above the cell's bottom
   * - ``g``
     - gate of both devices
     - met1 over the gate contact, 5.01 um above the cell's bottom
   * - ``vss``
     - sources of M1 and the substrate
     - met1 ring

The unit was sized for a copy error of about 2% at 3 sigma at 10 uA. A unit copies a unit with a spread of 0.661% sigma over the bench mirror_pair's 30 fixed-seed samples (``signoff sim signoff/arm_bias.toml mirror_pair --samples 30``), which the row mirror_match holds under 0.667%. Longer devices lower the spread and wider ones barely change it, because the unit runs in strong inversion.

The driver uses two arrays of the unit, both built by ``make mag`` from the counts that ``driver size`` writes. mirror_copy (2 units) copies Iref into Rref, and mirror_array (27 units for the block) is the OTA's tail. The reference's ``nbias`` device is counted as two units, so the copy is 1 to 1 and a tail unit carries Iref/2.

Help and options
----------------

``bin/ragbias help`` prints the usage of every command with a table of its options, their defaults and their units, and ``bin/ragbias help driver size`` prints the usage of that command alone. A command followed by ``-help`` prints the same usage and runs nothing. A default that comes from ragbias.settings is shown with the value that the settings of the current folder give. Options come in pairs of ``-name value``. An unknown option or a stray word stops the command with one line that names the options it knows, and a missing value after the last option stops it with one line too. In each case the exit status is 1.

The tile command
----------------

``bin/ragbias tile -leaf CELL -n N [-cols C] [-name ARRAY]`` reads mag/CELL.mag in the current project and plans the array in tclsh. The pitch is the leaf's bounding box. A port whose metal reaches two opposite edges of the leaf is joined by abutment and needs no strap. Every other port gets a met2 strap on each row and a met3 spine, the first on the west side, the second on the east side, and so on outwards. The tool then re-runs itself in Magic (``magic -dnull -noconsole`` with the PDK's magicrc) in a run folder under build/runs, draws the array, and writes build/mag/ARRAY.mag and build/netlist/ARRAY.spice. The netlist is made from the plan, not from the layout, so LVS compares the two.

Outputs are written in the run folder and moved into place only when Magic has drawn every unit, so a failed run leaves the earlier array intact. On bad input, such as an unknown leaf, an ``-n`` that is not a positive integer, a garbled leaf or a missing ``PDK_ROOT``, the command prints one line and exits with 1. When Magic fails, the message names the run folder's log.

The diode extract command
-------------------------

``bin/ragbias diode extract -device D -unit WxL [-corner C] [-vr V] [-temp T] [-keep 1]`` characterises one diode unit of the kit in ngspice and fits the textbook models to it, after sections 2.2.2 and 2.4.2 of the CMOS diode dissertation. D is the kit's full device name, and W and L are the island's size in um. It runs three single-threaded ngspice decks, each in its own folder under build/runs, and writes a record of the unit to build/records.

.. list-table::
   :header-rows: 1

   * - run
     - circuit
     - what is taken from it
   * - one-port
     - the unit's access network and junction, behind a probe resistance of 1 ohm and a pad of 5 fF, with the open and short structures of the same fixture, at 10 GHz and zero bias
     - Rs and Cj0 by the open and short de-embedding of equations 2-15 to 2-20
   * - forward sweep
     - the kit diode behind the Rs just found, 0 to 1.0 V in 5 mV steps
     - Is and n from the ideal-diode law, from 3kT/q up to where the local ideality leaves its low-current value by more than 0.5%
   * - reverse C-V sweep
     - one copy of the kit diode for each reverse bias from 0 to ``-vr`` (3.3 V by default) in steps of about 50 mV, at 1 MHz, for the unit and for a strip of the unit's area a quarter of its shorter side wide
     - Cj, mj, Vbi and Cp of the unit's CT = Cj / (1 + VR/Vbi)^mj + Cp, with Cp held at zero or above, and the bottom and sidewall laws apart

The access network is drawn from the unit's geometry. The island, its contacts and a contacted ring 0.27 um away follow the rules of the drawn leaf, so a 0.64 x 0.64 um unit gets the 4 island contacts and 16 ring contacts that mag/diode_unit.mag has. The well under and around the island is a resistor mesh of cells of about 0.04 um, drained at the ring's inner edge, and the island's own diffusion is a second mesh over it. The junction is split over the island's cells as kit diodes whose areas and perimeters add up to the unit's. Sheet and contact resistances are the kit's own figures for the corner (rnw, sw_pw_rs, sw_rdp, sw_rdn, rcp, rcn and rcl1), taken at the run's temperature with the kit's temperature coefficients.

The command prints a table of the extracted figures beside the kit card's, with fco = 1/(2 pi Rs Cj0) and fcd = (Smax - Smin)/(2 pi Rs), where Smin is the elastance at zero bias and Smax the elastance at ``-vr``, both from the fitted junction law. It runs at the card's reference temperature (30 C for the kit's diodes) unless you give ``-temp``. The record is named after the device, unit and corner, for example build/records/sky130_fd_pr__diode_pd2nw_05v5-0.64x0.64-tt.json, and the access network is kept beside it as a SPICE subcircuit ``ragbias_unit`` so that you can simulate the same one-port again. ``-keep 1`` keeps the run folders with their decks and logs.

The unit's single junction law lumps the bottom and the sidewall together. Where the sidewall grades as the bottom does, its mj lies under the bottom's: on pd2nw_05v5, whose sidewall is 45% of Cj0 and grades at 0.298, the unit's mj is 0.3221 against the card's bottom mj of 0.3463, 7% under it. The strip has the same area and about twice the perimeter, so the two sweeps give the bottom capacitance per um2 and the sidewall capacitance per um at each bias (C = A Ca + P Cs, solved for Ca and Cs), and each is fitted with the junction law on its own. The record holds both, as ``bottom`` and ``sidewall``, beside the unit's law, which fcd uses.

The following is the output of ``bin/ragbias diode extract -device sky130_fd_pr__diode_pd2nw_05v5 -unit 0.64x0.64 -corner tt``, as ``make records`` runs it, at this commit::

      figure       extracted     kit card  unit
      Is          2.0686e-15   2.0670e-15  A
      n               1.3633       1.3632
      Cj0             0.5587       0.5587  fF
      Cj              0.5587               fF
      mj              0.3221
      Vbi             0.6817               V
      Cp              0.0000               fF
      mj bottom       0.3463       0.3463
      mj side         0.2978       0.2978
      Rs              347.94               ohm
      fco             0.8187               THz
      fcd             0.6268               THz
    diode extract: forward window 0.080 to 0.690 V, 123 points

The same command on ``sky130_fd_pr__diode_pw2nd_05v5`` gives Rs = 544.7 ohm, Cj0 = 0.6464 fF, mj = 0.4394 and a bottom mj of 0.4400 against the card's 0.44, Cp = 0.0914 fF and fco = 0.452 THz, because its p-well spreads the current at 3816 ohm/sq. The diode_proof bench of the sign-off compares these figures with the kit's cards, the bottom mj with the card's mj, and fco with the frequency at which an AC run of the saved one-port has a Q of 1.

Devices
~~~~~~~

The access network is that of the drawn unit, so the command takes the unit's own two devices and the variants that share their diffusion, well and contacts and differ only by an implant. For a variant it says so in one line of its progress. The thick-oxide devices are drawn in a diffusion of their own under HVI, with their own rules, and the command stops on them in one line that names the layer. Any other device of the kit stops it too.

.. list-table::
   :header-rows: 1

   * - device
     - access network
     - what differs from the unit
   * - sky130_fd_pr__diode_pd2nw_05v5
     - its own
     -
   * - sky130_fd_pr__diode_pd2nw_05v5_lvt
     - pd2nw_05v5's
     - the low-Vt implant (LVTN)
   * - sky130_fd_pr__diode_pd2nw_05v5_hvt
     - pd2nw_05v5's
     - the high-Vt implant (HVTP)
   * - sky130_fd_pr__diode_pw2nd_05v5
     - its own
     -
   * - sky130_fd_pr__diode_pw2nd_05v5_lvt
     - pw2nd_05v5's
     - the low-Vt implant (LVTN)
   * - sky130_fd_pr__diode_pw2nd_05v5_nvt
     - none, refused
     - native thick-oxide n+ diffusion (nndiode)
   * - sky130_fd_pr__diode_pd2nw_11v0
     - none, refused
     - thick-oxide p+ diffusion (mvpdiode)
   * - sky130_fd_pr__diode_pw2nd_11v0
     - none, refused
     - thick-oxide n+ diffusion (mvndiode)

The cards of the three variants fix their series resistance of a few nano-ohms inside their model and take no ``rs_int``, and the forward sweep's operating point does not converge with it (see Simulator settings). The command therefore simulates a copy of the variant's subcircuit, renamed ``ragbias_diode_..._rs0``, with only its ``rs`` set to 0, and says so. The copy is written into the run decks and into the saved access network, never into the project.

The diode_proof bench extracts all five devices on the unit of diode_unit. In ``signoff sim signoff/arm_bias.toml diode_proof --corner tt --schematic`` at this commit every one of them is within 0.09% of its card in Is, 0.02% in n and 0.002% in CJ0, its bottom mj is the card's to the four decimals that the bench prints, and fco is within 2.8% of the Q of 1 of the saved one-port.

The model-card reader
~~~~~~~~~~~~~~~~~~~~~

lib/ragbias/card.tcl reads the kit's ngspice library ($PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice) for one corner and evaluates its ``.param`` expressions. For a unit of area A and perimeter P it returns the card's IS = js A + jsw P, N, CJ0 = cj A + cjsw P and the bottom junction's MJ at a given temperature, scaled as ngspice 45 scales a level-3 diode. Note that ngspice scales the junction capacitance from 27 C, not from the card's reference temperature of 30 C, so CJ0 of the pd2nw_05v5 unit is 0.5587 fF at 30 C and 0.5573 fF at 27 C. The reader also gives the list of the kit's files that a deck needs for one device. The tool's decks include those files directly, because a deck that loads the whole library takes about 8 s, and one that loads these files about 0.03 s, in the test card-4.5, which shows that both give the same diode current.

Simulator settings
~~~~~~~~~~~~~~~~~~

The tool's decks set gmin to 1e-18 and use the KLU solver, which solves the meshes much faster than ngspice's default solver. Each kit diode is instanced with ``rs_int=0``. The kit's own series resistance of 6e-10 ohm is nil for the unit, but it puts a conductance of 1.6e9 S into the matrix, and ngspice then returns the real parts of small-signal currents with errors that swamp the unit's Rs below about 100 GHz.

Limits of the model
~~~~~~~~~~~~~~~~~~~

The one-port holds no wiring capacitance. Magic's extraction of diode_unit (``signoff extract signoff/arm_bias.toml diode_unit``) gives 0.41 fF between the anode and cathode metal, which adds to Cp in silicon. The well mesh uses one sheet resistance under the island and under the trench isolation, and the parasitic substrate transistor of the unit is not modelled.

The varactor fit command
------------------------

``bin/ragbias varactor fit -device D [-w W] [-l L] [-corner C] [-temp T] [-vmin V] [-vmax V] [-keep 1]`` characterises one of the kit's MOS varactors, ``sky130_fd_pr__cap_var_hvt`` or ``sky130_fd_pr__cap_var_lvt``, at a gate width and length (5 um and 0.5 um by default) and fits it with a charge model of one tanh, after chapter 5 of the CMOS diode dissertation:

    Q(V) = C0 V + C1 V1 ln(cosh((V - V0) / V1)), so C(V) = C0 + C1 tanh((V - V0) / V1)

V is the gate-to-well bias, from ``-vmin`` to ``-vmax`` (-3 to 3 V by default). The command writes the record build/records/DEVICE-WxL-CORNER.json, with the fit, the sweep it was made from and the series resistance, and a Verilog-A view of the fit, build/va/DEVICE.va, which it compiles with OpenVAF into build/va/DEVICE.osdi. All three are written under temporary names and renamed at the end, so a run that fails leaves the earlier ones in place. ``make varactors`` runs it for both varactors at 5 x 0.5 um and tt.

.. list-table::
   :header-rows: 1

   * - run
     - circuit
     - what is taken from it
   * - C-V sweep
     - one copy of the kit varactor for each bias in steps of about 20 mV, gate against the well, the well and the substrate terminal at AC ground, at 1 MHz
     - C(V) from the AC current, and Cmin and Cmax with the biases where they fall
   * - one-port
     - two copies, at the biases of Cmin and of Cmax, at 1 GHz
     - the series resistance at each end, as the real part of the impedance
   * - load
     - the compiled view at ``-vmin``, V0 and ``-vmax``
     - a check that ngspice loads the view and that it gives the fit's C within 0.1%

The decks include only the kit's files that the varactor needs: the corner's parameter files, its resistor and capacitor file, and the varactor's model file. The run temperature is the card's reference temperature, 30 C, unless you give ``-temp``. The kit states a gate limit of 2.301 V for the varactors (2.071 V for 100 ns), and the command says so when the range passes it, because the ends of the sweep are then the model's and not safe operation.

The fit is made on C(V), the derivative of the charge, because the model check holds C(V). It starts from a least-squares fit and then refits with weights that grow with the residual to the power 2 and 6, which approaches the fit of the least worst difference, and keeps whichever fit has the least. The charge of the sweep, integrated by the trapezoid rule, is compared with the fitted Q(V) as a further figure, the rms difference in % of the charge's swing. The series resistance of the view runs from its value at Cmin to its value at Cmax along the same tanh. Because the sweep puts the card's 0.15 fF from gate to substrate across the port, the resistance is that of the two-terminal device, about 5% under the card's own rg at Cmin (test varactor-3.4 holds both ends to a hand calculation from the card within 1%).

The following is the output of ``bin/ragbias varactor fit -device sky130_fd_pr__cap_var_hvt -corner tt``, as ``make varactors`` runs it, at this commit::

      figure                value  unit
      C0                  13.7139  fF
      C1                   8.0531  fF
      V0                   0.2273  V
      V1                   0.2385  V
      Cmin                 5.1269  fF
      Cmax                22.2338  fF
      Cmax/Cmin            4.3367
      Cmax/Cmin fit        3.8452
      Rs at Cmin           260.36  ohm
      Rs at Cmax           285.20  ohm
      worst dC              2.401  % of Cmax
      ratio error          11.333  %
      charge error          0.561  % of swing, rms
    varactor fit: fit: reweighted, power 4; worst difference of C at -3 V

The same command on ``sky130_fd_pr__cap_var_lvt`` gives C0 = 13.188 fF, C1 = 8.942 fF, V0 = 0.2815 V, V1 = 0.1813 V, Cmax/Cmin = 5.205 against the fit's 5.2125, Rs of 245.87 and 298.61 ohm, and a worst difference of 1.542% of Cmax at 0.3 V, where the least-squares start is already the best.

The model check
~~~~~~~~~~~~~~~

The views are held to the kit by the sign-off. Two cells, varactor_hvt and varactor_lvt, each hold one varactor of 5 x 0.5 um drawn with the kit's Magic generator (mag/varactor.tcl, built by ``make mag``), with ports ``gate``, ``well`` and ``vss``. The bench varactor_model (bench/varactor_model.tcl) reads the varactor and its size from the cell's netlist, schematic or extracted, finds the record of that size and corner, and sweeps the kit device and the compiled view side by side over the record's biases at its temperature, in one ngspice run under the sign-off's models. The compiled views reach ngspice through the configuration's ``[spice] osdi``. It prints the worst difference of C(V) in % of the kit's Cmax, ``cv_error_pct``, and the difference of the two Cmax/Cmin ratios in % of the kit's, ``ratio_error_pct``, and the project's rows varactor_hvt_cv, varactor_lvt_cv (3% at most) and varactor_hvt_ratio, varactor_lvt_ratio (2% at most) hold them at tt. This is the second simulation of the view. In ``signoff sim signoff/arm_bias.toml varactor_model_hvt varactor_model_lvt --corner tt --schematic`` at this commit the bench gives 2.4015% and 11.3335% for hvt and 1.542% and 0.1439% for lvt, where ``varactor fit`` prints 2.401%, 11.333%, 1.542% and 0.144% from the fit alone.

The ratio of cap_var_hvt misses its row. Below -0.8 V its card adds a depletion term whose capacitance falls linearly, by 1.0 fF (4.5% of Cmax) from -0.8 to -3 V, which no single tanh follows. A fit that follows the tail's end for the ratio leaves the plateau above it, and the other way round. ``tclsh doc/varactor_fits.tcl build/records/sky130_fd_pr__cap_var_hvt-5x0.5-tt.json`` prints three fits of the same sweep:

.. list-table:: Three fits of cap_var_hvt, 5 x 0.5 um, tt, 30 C, -3 to 3 V
   :header-rows: 1

   * - fit
     - V0
     - V1
     - worst difference of C, of Cmax
     - Cmax/Cmin error
   * - least squares
     - 0.239 V
     - 0.261 V
     - 2.634% at -3 V
     - 10.48%
   * - the tool's, reweighted
     - 0.227 V
     - 0.238 V
     - 2.401% at -3 V
     - 11.33%
   * - the tool's V0 and V1, C0 and C1 pinned to the kit's Cmin and Cmax
     - 0.227 V
     - 0.238 V
     - 4.589% at -0.42 V
     - 0.00%

The tool keeps the fit that holds C(V), and the ratio row stays open in signoff/pending with these figures. Magic's full rules flag the gate region of the lvt varactor as an uncontacted tap (licon.16), which the kit's generator draws and KLayout's deck passes, so the drc item of varactor_lvt is open too, and ``make mag`` lets that one error through and no other.

What the model leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~

The view holds one tanh, so the card's two transitions of 0.15 V and 0.35 V width become one, and its dC/dV is less peaked than the card's. The depletion tail below -0.8 V is left out, as above. The view has no temperature term: the card moves only its tail and its resistance with temperature, so refit at the temperature you need. The view has no substrate terminal, so the card's 0.15 fF from each terminal to the substrate is folded into C0 and the resistance, and it has no noise and no gate limit.

The distributor size command
----------------------------

``bin/ragbias distributor size -varactors N -device D -center V [-step V] [-ivaractor I] [-units M] [-unit WxL] [-corner C] [-keep 1]`` sizes the distributor of varactor_bias: the legs that copy the reference's PTAT and CTAT currents into a ladder, the ladder's strips, the feeds from its taps to the varactors' wells, and a bypass capacitor a well. It reads the record that ``varactor fit`` wrote for the device at the size ``-unit`` (5x0.5 by default) and corner, and stops in one line, naming the command that writes it, when there is none. The reference is read from netlist/reference.spice with its cells netlist/pnp_pair.spice and netlist/mirror_unit.spice, and the legs repeat its PMOS unit, the one size of ``pfet_g5v0d10v5`` on ``gp`` and ``gc`` in that schematic. A schematic with no such device or with two sizes of it stops the command.

The N taps are centred on ``-center`` a step apart, and the step is twice the fitted V1 unless you give it. The ladder current is N times ``-ivaractor`` (2.925 uA by default). The command stops in one line when the lowest tap would lie at or below ``vss``, when the top tap lies above the lowest supply of 3.0 V, and when a leg unit at 3.0 V gives more than 1% less current with its drain at the top tap than 0.5 V deeper in saturation, at any of the three temperatures.

.. list-table::
   :header-rows: 1

   * - run
     - circuit
     - what is taken from it
   * - reference units, at -40, 27 and 125 C
     - the reference at 3.3 V and at 3.0 V, each with a PMOS unit on ``gp`` and one on ``gc`` with their drains held at the top tap and 0.5 V below it, and two strips of 10 and 120 um
     - the unit currents, the reference's supply current, the legs' headroom, and the strips' resistance
   * - MIM capacitors, at 27 C
     - squares of 10 and 30 um at 1 MHz
     - the capacitance per area and per perimeter

The taps are a resistor ratio times the sum of the unit currents weighted by the unit counts, times the strip's resistance over its value at 27 C. The command finds the ratio of the two counts for which that sum is the same at -40 and 125 C, scales it to the ladder current at 27 C, and then tries the whole counts around it that keep the current within 15% of its target, keeping the one whose largest drift over the three temperatures, plus a quarter of its miss of the current, is least. The strips are cut to the resistance below each tap at the resulting current, from the sheet and end resistance of the two strips, and the feeds to 1.2 kohm in the same way. Each bypass is 11 times the varactor's Cmax (M devices of the record's size), rounded up to 0.1 pF.

``-row CELL`` names the drawn cell of one device of the varactor row, a .mag with ports ``rf``, ``well`` and ``vss``. The command extracts it with Magic in its run folder, flat and with every capacitance, and adds its capacitance from ``rf`` to ``vss`` and from ``rf`` to its well to each device of the prediction. For varactor_bias the cell is varactor_unit (mag/varactor.tcl): one varactor_hvt with its gate taken up to a 1 um piece of the ``rf`` trunk as wide as the row's pitch, 3.3 um, and its well on a metal2 pad. It adds 0.901 fF to ``vss`` and 0.582 fF to the well, and the sixteen devices add 23.7 fF, against 21.1 fF on ``rf`` in signoff's extraction of the whole block (test distributor-7.8). Without ``-row`` the prediction holds the varactors alone, which is what the schematic measures.

The command then predicts the composite C-V that varactor_bias's cv bench measures: ``rf`` from -0.3 to 3.3 V in 20 mV steps at 1 MHz. Each varactor is M times the fitted C(V) of the record, c0 + c1 tanh((V - V0) / V1), at ``rf`` less its tap at 27 C. At 1 MHz a well is not held at its tap: the varactor sits in series with the well's bypass, in parallel with the feed and the ladder below the tap, and the top of the ladder is a current source. The command solves that network at each point and takes the capacitance from the current into ``rf``. It does the same for a bank of the same N varactors with their wells on one ideal source at the mean tap, as the bench does, and gives the composite's width ratio, slope ratio and dip against that bank with the measurement of the cv bench (lib/ragbias/cv.tcl). On the schematic at tt, the same fit with the wells held ideally at their taps would miss the bench's curve by 3.37% of its swing, and with the network it misses by 1.85% (test distributor-6.9). On the extracted block at tt the prediction with the row's cell misses by 1.27%, and without it by 10.27%, because the row's 21 fF on ``rf`` lifts the whole curve.

It writes build/netlist/distributor.spice, the subcircuit ``distributor`` with pins ``vdd vss gp gc``, the taps and the wells, and the record build/records/distributor.json. The record holds the targets, the unit counts, the strips in ohm and um, the feed and bypass, and the predicted taps, ladder current and supply current at each temperature. It also holds the composite's prediction: the table ``cv`` of ``volts_v``, ``block_f`` and ``bank_f``, the row's cell and its ``row_rf_vss_f`` and ``row_rf_well_f``, the bank's well voltage, the drawn bypass's capacitance, and ``cv_width_ratio``, ``cv_slope_ratio`` and ``cv_dip``. ``make distributor`` runs it for varactor_bias, and the distributor guide (doc/distributor.rst) gives its output and the block's figures.

The arm size command
--------------------

``bin/ragbias arm size -cells N -unit WxL [-device D] [-corner C]`` takes the unit record of the device, unit and corner, plans the array as ``ragbias tile`` would draw it from the leaf named in the settings, and gives the array's Rs, Cj0 and fco. Rs is the unit's Rs over N plus the wiring of each strap. The wiring is counted with equal unit currents, each wire piece weighted by the square of the share of the array's current that it carries: one via1 a unit, the met2 rail of each row from the spine to its last unit, the via2 cuts where each rail meets its spine, and the met3 spine from its label to each row. Cj0 is N times the unit's. The anode and cathode spines lie on opposite sides, so both straps are counted. The command writes a record of the array, for example build/records/diode_array-38-sky130_fd_pr__diode_pd2nw_05v5-0.64x0.64-tt.json.

The command checks the record against the leaf: the leaf's schematic must hold the record's device, and its island must have the record's size. If more than one unit record could serve, because two devices were extracted for the same unit and corner and neither ``-device`` nor the settings name one, the command stops and names them.

The following is the output of ``bin/ragbias arm size -cells 38 -unit 0.64x0.64`` after the extraction above::

      figure              value  unit
      Rs of units         9.156  ohm
      anode wiring        1.042  ohm
      cathode wiring      1.070  ohm
      Rs                 11.269  ohm
      Cj0                21.232  fF
      fco                0.6652  THz

The wiring capacitance of the array is not counted in Cj0.

The driver size command
-----------------------

``bin/ragbias driver size -ion I -vdd V -tsw T [-iref I] [-device D] [-corner C] [-cells N] [-name CELL] [-keep 1]`` sizes the regulated driver of the arm for an ON current ``-ion`` from a supply ``-vdd``, with ``-tsw`` as the settling time it must allow, and writes the driver's netlist (build/netlist/CELL.spice, ``driver`` by default) and a JSON prediction beside the records (build/records/CELL.json). Values take SI suffixes (``2m``, ``20n``). It reads the array record that ``arm size`` wrote for the device and corner, with the same defaults from ragbias.settings, and stops and names the records when more than one could serve. The netlist says that it is generated and names its command line. Change a size by changing the tool's rules, never by editing the netlist. ``make driver`` runs the command for the block (``-ion 2m -vdd 3.3 -tsw 20n``).

The driver
~~~~~~~~~~

A PMOS pass device feeds ``anode`` from ``vdd`` through the sense resistor Rsense in its source. A copy of Iref (mirror_copy, from the reference's ``nbias``) flows through Rref from ``vdd``, and Rref is the ratio ``-ion``/``-iref`` times Rsense, built from the same res_high_po units (Rsense in parallel, Rref in series). The OTA compares the two drops and drives the pass gate ``pg``, so the ON current is Iref Rref / Rsense less the loop-gain error. In OFF mode the OTA's tail is switched off and ``pg`` is pulled to ``vdd``. The ground switch, the cathode pull-up and the anode pull-down are plain switches.

The OTA is of the current-mirror type: an NMOS pair with diode-connected PMOS loads, mirrored 1 to 2 onto ``pg`` directly and through an NMOS mirror. A five-transistor OTA cannot pull ``pg`` below its input pair's source less a threshold, and the pass device needs ``pg`` at about 0.6 V at the slow corner and 3.0 V. The current-mirror type swings to within a saturation drop of either rail, and its gain is set by its output devices alone.

Two parts guard the settling against kicks. The tail array's gate is fed from ``nbias`` through a 1 Mohm res_xhigh_po, because switching the tail units on and off kicks their gate node through the drain overlap, and on ``nbias`` that kick moved the Rref copy, and with it the ON current, for microseconds. The kick lands on the tail's own gate instead, so the tail current starts at about twice its DC value after an OFF period (277 uA against 135 uA in the tool's tail run for the block, ``tail_kick_a`` in the record), which the prediction counts. A 1 pF MIM capacitor holds the Rref node (``sr``) against the kick of the input pair when the tail turns on. The rest of that kick decays with Rref's time constant of about 75 ns. In the gate drivers, the middle stage of the ground switch's chain has a starved pull-up, so the switch opens about 5 ns after ``on`` falls. Opened earlier, its gate charge pulled ``cathode`` below ``vss`` while the pass device still conducted, and the array current rose again before it fell. The tool's timing run puts that kick at -0.22 V on the bypass capacitor alone (``cathode_kick_v`` in the record).

.. list-table::
   :header-rows: 1

   * - part
     - rule
     - block (``make driver``)
   * - Vr
     - as large as the headroom at 0.9 ``-vdd``, ss and -40 C allows, after the array drop at ``-ion``, the ground path and 0.6 V across the pass device, with 15% for the resistor, at most 0.75 V
     - 0.750 V
   * - Rsense, Rref
     - res_high_po units 1.41 um wide, Rsense the fewest parallel units that carry 0.2 mA each, Rref the rest of the ratio in series, the length from Vr at the prediction corner
     - 10 and 20 units, 15.08 um, 3750.9 ohm
   * - pass device
     - 80 um fingers at L 0.5 um, enough to carry 1.2 ``-ion`` with ``pg`` at 0.5 V at 0.9 ``-vdd``, ss and -40 C
     - 3 fingers, 240 um
   * - ground switch
     - 100 um fingers at L 0.5 um, for 1.6 ohm at 0.9 ``-vdd``, ss and 125 C
     - 21 fingers, 2100 um
   * - tail
     - mirror units for the current that slews ``pg`` from ``vdd`` to its ON level in 0.2 ``-tsw``
     - 27 units, 135 uA DC
   * - OTA
     - input pair W 10 um, L 1 um, loads at 3.75 uA/um with L 1 um, sinks at 7.5 uA/um with L 2 um, output mirrors 1 to 2
     - loads 18 um, sinks 9 um
   * - compensation
     - the least MIM capacitor on ``pg`` for which the predicted overshoot is 5% or less, from 0.2 pF in steps of 0.05 pF
     - 0.40 pF
   * - pull-up of ``pg``
     - its on-resistance times the gate capacitance within 0.05 ``-tsw``
     - 4 um
   * - cathode pull-up, anode pull-down
     - on-resistance times the node's capacitance within 0.25 and 0.1 ``-tsw``
     - 3 and 2 um
   * - gate drivers
     - a chain with fan-out 4 to the ground switch, ending at a sixteenth of its width
     - 8, 33 and 131 um NMOS

Prediction
~~~~~~~~~~

The command characterises single kit devices in ngspice, each run single-threaded in its own folder under build/runs: the pass device's current against its gate drop, the switches' on-resistance, the OTA's devices at their currents, the resistor and MIM units, and the array's forward drop, at ss, 0.9 ``-vdd``, -40 C and 125 C for the sizes and at the prediction corner (``-corner``, 27 C, ``-vdd``) for the figures. Two more runs time the gate drivers with their loads and switch the tail on alone, because the gate kick of the tail is too large to leave out.

The ON current is the copy of Iref times Rref, less the OTA's input error, over Rsense. The copy's ratio comes from the reference's two units and mirror_copy simulated at the drain voltage of the Rref node. The loop settles where the OTA's two output currents balance with ``pg`` at its ON level, so the input error is their difference there over the pair's gm, and it holds the finite-gain error of the loop. The loop gain itself is the pair's gm over the output devices' conductance, times the pass device's degeneration gm Rsense/(1+gm Rsense).

The settling figures come from a macromodel of the loop that the tool integrates in 10 ps steps. Its parts are the following:

- The OTA's output currents come from DC sweeps of whole OTAs in the characterisation run. Copies on the DC tail and on twice it have the Rref input at its level, the other input swept, and the output held at the gate's ON level and 0.1 V under ``-vdd``. The model reads the currents that the output sources and sinks at the input difference, between the two tails for the tail that flows and between the two levels for the gate's level. The sweeps hold the pair's large-signal law with its body effect, and the headroom of the loads and of the output devices.
- The sourcing output follows one mirror lag, and the sinking output follows two mirrors in series with a lag each. The lags are the mirror nodes' capacitance over the diode devices' gm, shortened by sqrt(Itail/Itail,DC) because the mirrors carry the kicked tail. On the ON edge the output starts after a dead time, in which the kicked tail brings the sinking mirrors' gates from their OFF levels to the levels where they carry a hundredth of their current.
- The pass device is its own current table at the anode's ON voltage. Its gate capacitance is interpolated between gate drops of 0, 0.7 and 1.4 V. The part to the source and bulk follows the sense node, and the gate-drain part follows the anode, each a step behind.
- The sense node is solved in each step where the pass current through Rsense meets the table.
- The ``pg`` pull-up is a saturating switch, and the anode pull-down is the switch's own drain sweep at full gate drive.
- The anode and cathode nodes carry the array's junction law, with the unit record's ideality and the saturation current that gives the array's drop at ``-ion`` at the prediction's temperature. The junction and the ground path are stepped implicitly.
- The switches act with the delays of the timing run, and the cathode gets its kick when the ground switch opens.

Every capacitance comes from AC currents at 1 MHz in the characterisation run, not from the operating point's cgg and cdd, because those leave out the overlap capacitances. Settling is timed from the 50% point of ``on`` to the last exit from the band of 10% of ``-ion``, as the benches time it. Steps of 2 ps give the same ton and toff as 10 ps within 0.12% (test driver-4.5).

The following is the output of ``make driver`` in the CI run of this commit::

      figure                    predicted  unit
      ON current                   2.0024  mA
      loop gain                      36.7  dB
      unity-gain frequency          125.7  MHz
      gate slew                      2.94  ns
      OFF to ON                      4.61  ns
      ON to OFF                      1.27  ns
      OFF reverse bias              3.300  V
      ground path, tt               1.027  ohm
      ground path, ss 125 C         1.563  ohm
      OFF supply current           10.000  uA

The gate slew is the swing of ``pg`` from ``vdd`` to its ON level at the rate of the swing's middle half. A hand calculation, C dV/(2 Itail) with the gate's capacitance at its ON level and the kicked tail current of the record, gives 2.68 ns (test driver-5.2). The macromodel's 2.94 ns is 10% slower, because the input pair does not steer the whole kicked tail and the sourcing output still sources part of it. The OFF supply current is the Rref copy and the pass device's leakage. The reference's own current comes on top of it.

The command prints its wall time and the part of it that its ngspice runs took. A run of ``make driver`` at this commit, with nothing else running on the machine, printed 28.10 s of 29.43 s, a ratio of 1.05. Before the mend the command spent as long again outside ngspice: the macromodel took 2 to 5 s a transient in 2 ps steps, with a bisection of the sense node in every step and a whole run for each compensation candidate, and the model files of the two thick-oxide MOS devices were parsed in full, about 1 s each, to find which files the decks include. The macromodel now takes about 0.4 s a transient, stops a candidate once it overshoots, and the files are found by a search for the subcircuit's name.

On bad input the command prints one line and exits with 1: a missing or garbled ``-ion``, ``-vdd`` or ``-tsw``, a value of zero or below, a ``-vdd`` above the 5.5 V rating of the g5v0d10v5 devices, an ``-ion`` that is not a whole multiple of ``-iref`` of 2 or more, an unknown device or corner (no array record), two array records that could serve, or a ``-keep`` other than 0 or 1.

The prediction over ON currents
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make proof-sweep`` holds the prediction away from the block's own point. It sizes the driver at 0.5, 1.5, 2, 3 and 5 mA with ``-vdd 3.3 -tsw 20n``, each point in its own copy of the project under build/sweep. In each copy it tiles that driver's mirror arrays and runs the driver_proof bench on the generated netlist with ``signoff sim signoff/arm_bias.toml driver_proof --schematic --corner tt``. The points run in parallel on all cores, each ngspice run single-threaded. checks/proof_sweep.tcl then prints one line a point with the errors against the prediction of the ON current, both edges, the loop gain and the unity-gain frequency, and the number of points that hold ion, ton and toff within the 20% of the rows driver_ion, driver_ton and driver_toff. The sweep fails when fewer than four points hold, when a point's figures cannot be read, or when a point misses and is not listed in tests/misses as ``proof_sweep-CURRENT`` with its figure. CI runs it after the sign-off. Other points are set with ``make proof-sweep SWEEP="1m 4m" VDD=3.0 TSW=10n``.

.. list-table:: Errors against the prediction at tt, ``-vdd 3.3 -tsw 20n``, before the mend (the same steps on the tree of commit a30871d) and after it (``make proof-sweep`` in the CI run of this commit), in %
   :header-rows: 1

   * - ON current
     - ion
     - ton
     - toff
     - loop gain
     - unity-gain frequency
   * - 0.5 mA
     - 0.34, 0.26
     - 2.39, 6.38
     - 31.05, 0.45
     - 4.73, 1.71
     - 13.94, 17.84
   * - 1.5 mA
     - 0.35, 0.25
     - 0.96, 6.62
     - 18.34, 2.34
     - 5.69, 0.00
     - 19.02, 9.50
   * - 2 mA
     - 0.34, 0.14
     - 0.21, 6.93
     - 12.09, 1.73
     - 4.29, 0.41
     - 21.34, 9.33
   * - 3 mA
     - 0.27, 0.07
     - 2.15, 6.74
     - 3.76, 1.93
     - 4.22, 0.96
     - 25.28, 9.10
   * - 5 mA
     - 0.19, 0.06
     - 2.36, 5.26
     - 1.14, 3.94
     - 4.46, 1.47
     - 29.13, 8.59

Before the mend, four of the five points held ion, ton and toff within 20%, and the 0.5 mA point missed toff by 31%. After it, all five hold, and the prediction of the ON edge is 5 to 7% slow at every point. The unity-gain frequency is the weakest figure at 0.5 mA, where the compensation is the least, 0.2 pF, and the prediction is 18% high.

The same command at other points of this commit, each set in a copy of its own, gave the largest errors below. Every point held ion, ton and toff within 20%.

.. list-table:: Largest errors of ``make proof-sweep`` at other points, in %
   :header-rows: 1

   * - points
     - ion
     - ton
     - toff
     - loop gain
     - unity-gain frequency
   * - ``SWEEP="1m 4m 8m"``
     - 0.28
     - 6.11
     - 6.22
     - 1.94
     - 10.92
   * - ``SWEEP="0.5m 2m 5m" TSW=10n``
     - 0.27
     - 4.21
     - 4.91
     - 1.56
     - 25.36
   * - ``SWEEP="0.5m 2m 5m" TSW=40n``
     - 0.32
     - 7.36
     - 6.10
     - 37.11
     - 12.09
   * - ``SWEEP="0.5m 2m 5m" VDD=3.0``
     - 0.25
     - 14.89
     - 10.99
     - 3.09
     - 17.48
   * - ``SWEEP="0.5m 2m 5m" VDD=3.6``
     - 0.23
     - 8.80
     - 2.32
     - 3.42
     - 16.45

Two figures outside the rows stay weak, and their causes were not looked for. The loop gain is predicted 37% low at 0.5 mA with ``-tsw 40n``, where the OTA runs on 8 tail units (20 uA a side), and the unity-gain frequency is 25% off at 0.5 mA with ``-tsw 10n``. The ON edge at 3.0 V and 5 mA is the closest of the three rows to its bar, 14.9%.

Before the mend the errors grew away from the block's point. Comparing the macromodel's waveforms of ``pg``, the sense node, the anode and the cathode with those of the bench at each point showed these causes:

- The gate capacitance was taken from the operating point's cgg, which leaves out the overlap capacitances. An 80 um pass finger at its ON bias has a cgg of 67 fF, and 101 fF from the AC current of its gate at 10 MHz. The missing part grows with the pass device, so the unity-gain frequency was predicted 14% high at 0.5 mA and 29% high at 5 mA. The output devices' drain capacitance was also counted at one mirror width instead of two.
- The OFF edge at low currents was predicted fast. The anode pull-down was a linear resistor at its 50 mV on-resistance, but near the anode's 0.8 V it sinks less, and at 0.5 mA its current is of the order of the ON current. The model drained the anode, and with it the diode current, 0.2 ns early. The junction's saturation current was also the unit record's at 30 C, which put the model's anode 16 mV below the bench's at 27 C.
- The gate's ON level was taken from a pass table at 0.6 V across the device, the sizing headroom, while the ON anode sits 1.7 V below the sense node. This put ``pg`` about 40 mV low. The source part of the gate capacitance follows the sense node when the device conducts, which slowed the model's gate in the OFF edge.
- The ON edge's slew came from a linear input pair with the DC gm, clipped at the tail, and the output devices were taken as ideal current sources. In the bench the pair does not steer the whole kicked tail: at 3.0 V and 2 mA, the load diode's drop pins the pair's drain, and with it the tail node, so the Rref side kept 95 of 505 uA while ``pg`` slewed (a probe of the bench's OTA currents). Near ``vdd`` the sourcing output device has no headroom and sources little. Intermediate models showed how much this matters. A square-law pair predicted the ON edge 19 to 20% fast at 3.0 V, and the DC sweeps at the ON level alone predicted it 8 to 14% slow at 3.3 V.
- The mirrors were timed at the DC tail current while they carry the kicked one, so the model rang more than the bench. Before the lags were shortened, the tool chose 0.8 pF of compensation at 2 mA for a predicted overshoot of 4.5%, where the bench overshot 2%.
- The OTA's output conductance puts a pole near 2 MHz, far below the unity-gain frequency. It sets the loop gain, which was within 6%, but it moves neither edge, so the transient leaves it out.
- The ground switch opens about 5 ns after ``on`` falls, after the ON to OFF edge has settled, so its turn-off does not enter the proof bench's toff. Its kick on the cathode is kept in the model.

The mended model is the one described under Prediction. The sizes that it gives for the block changed too: the compensation grew from 0.35 to 0.40 pF and the tail from 22 to 27 units. In the switching waveform of the sweep's 2 mA point (build/sweep/2m), the ON current overshoots its final value by 1.8%. The same point on the tree of commit a30871d overshot by 6.8%, beyond the 5% that the compensation rule allows, because that model predicted less overshoot than the bench showed.

The driver layout
~~~~~~~~~~~~~~~~~

``make mag`` draws the driver with mag/driver.tcl from the record that ``driver size`` writes, so a new size rebuilds the layout without redrawing. The record lists every device of the netlist with its part (``driver`` or the gate drivers' ``driver_gates``), model, nets, W and L. The script draws the MOS devices itself and the resistors with the kit's Magic generators, and reads no layout cell of the kit.

Parallel devices of one part are merged and cut into fingers of at most 10 um, or 20 um for the pass device and the ground switch, in strips on shared diffusion. The strips are packed into rows of at most 60 um, and those of the pass device and the ground switch into rows of 22 um, so that no diffusion lies more than 15 um from a substrate tap (rule LU.2). The devices form six groups, each in its own tap ring: the gate drivers' PMOS and NMOS, the OTA's and switches' PMOS and NMOS, the pass device in an n-well of its own tied to ``sa`` (its bulk), and the ground switch. Source and drain contacts drop to metal2 tracks below each row and gates rise to tracks above it. The tracks of the pass device and the ground switch are 2 um wide, and every track starts at its first pin to keep its coupling short.

The groups are stacked on the left with their right edges in line. A channel of one metal3 spine a net runs beside them: 6 um for ``vss`` and ``cathode``, 3 um for ``anode``, ``sa`` and ``vdd``, and 0.5 um for the rest. ``sr`` (the hold node of Rref) and ``nbias`` run between quiet spines with 3 um of space on each side, because a kick on either moves the ON current for tens of ns. Group tracks reach their spines on metal2 through via2 arrays. The passive cells are stacked on the right of the channel, and their ports rise to metal4 and run over the spines to theirs. The driver's ports are the spines' ends at the top edge, on metal3.

.. list-table:: Cells of the driver, from ``make mag`` at this commit
   :header-rows: 1

   * - cell
     - contents
     - size
   * - drv_ground
     - the ground switch, 105 fingers of 20 um in 4 rows
     - 25.1 x 114.2 um
   * - drv_pass
     - the pass device, 12 fingers of 20 um
     - 13.0 x 30.5 um
   * - drv_nmos, drv_pmos
     - the OTA, the tail switch, the pull-up of ``pg`` and the anode and cathode switches
     - 23.3 x 22.5 and 23.7 x 19.9 um
   * - drv_gates_nmos, drv_gates_pmos
     - the gate drivers
     - 28.7 x 20.2 and 39.8 x 21.7 um
   * - drv_resistors
     - Rsense and Rref as one row of 30 res_high_po_1p41 units and a dummy at each end, in a guard ring
     - 62.0 x 28.2 um
   * - drv_isolation
     - the tail's res_xhigh_po, 17 segments of 7.98 um (135.66 um against 135.59 um)
     - 15.7 x 16.5 um
   * - drv_cap_sr, drv_cap_pg
     - the hold and compensation MIM capacitors (cap_mim_m3_1, 22.03 and 13.93 um square)
     -
   * - mirror_copy, mirror_array
     - the arrays of mirror units from ``ragbias tile``
     -
   * - driver
     - all of the above and the channel
     - 179.6 x 248.0 um

Rsense and Rref are built from one unit, so their ratio holds over the resistor corners. The Rsense units sit in slots 1, 4, 7 and so on up to 28 of the 30, mirrored about the row's centre, so both resistors share the row's gradients. The top ends of every Rsense unit and of Rref's first unit join at one ``vdd`` tap in the middle of the row, so the 2 mA of Rsense flows in no wire that Rref's end shares, and no wiring drop of it lands in the sensed voltage. The straps of Rsense are 2.5 um wide.

The script also writes build/mag/driver.rgnd, a hand calculation of the ground path's wiring inside the driver, from the kit's sheet and contact resistances in its Magic tech file. Each row of the ground switch is a branch of its contact columns in parallel (diffusion contacts, the column's metal1, its stub and via1), its metal2 track collecting the current along its length (a third of the track's resistance), the track's run to the spine and a via2 array. The branches hang off the 6 um metal3 spine, worked up from the farthest (ragbias::wiring::ladder, tests wiring-3.x). The block guide gives the figures.

The driver proof benches
~~~~~~~~~~~~~~~~~~~~~~~~

bench/driver_proof.tcl simulates the generated driver under signoff's models with the 38 kit units of the array, the 2 pF cathode bypass and the 1 pF anode coupling into 50 ohm, and ``nbias`` from a 10 uA bench source into two diode-connected mirror units. ``on`` comes through two thick-oxide inverters built in the bench. It takes the ON current and the ground path from operating points with ``on`` high (the path from 0.1 mA more into ``cathode``), the driver's OFF supply current (less the bench's 10 uA) and the reverse bias from one with ``on`` low, and times both edges of a transient that starts from the OFF operating point, switches ON at 50 ns and OFF at 250 ns (``method=gear``, 0.05 ns steps at most). It also opens the loop at the pass gates, driven from their ON operating point with a copy of the pass fingers as the OTA's load, and runs an AC sweep for the loop gain and its unity-gain frequency. At the prediction's corner it prints each figure's error against the prediction, and elsewhere only the measured figures. bench/driver_mc.spice holds the ON current at 30 fixed-seed mismatch samples (row spread_driver).

.. list-table:: Schematic of the driver, ``signoff sim signoff/arm_bias.toml driver_proof --schematic --corner C`` at this commit
   :header-rows: 1

   * - figure
     - tt, 3.3 V, 27 C
     - error against the prediction
     - ss_rlow, 3.0 V, 125 C
     - ff_rhigh, 3.6 V, -40 C
   * - ON current
     - 2.0051 mA
     - 0.14%
     - 1.9938 mA
     - 2.0098 mA
   * - OFF to ON
     - 4.29 ns
     - 6.9%
     - 6.73 ns
     - 3.15 ns
   * - ON to OFF
     - 1.30 ns
     - 1.7%
     - 2.43 ns
     - 0.75 ns
   * - OFF supply current of the driver
     - 10.03 uA
     - 0.32%
     - 10.16 uA
     - 10.03 uA
   * - OFF reverse bias
     - 3.300 V
     - 0
     - 3.000 V
     - 3.600 V
   * - ground path
     - 1.022 ohm
     - 0.40%
     - 1.542 ohm
     - 0.756 ohm
   * - loop gain
     - 36.7 dB
     - 0.41%
     - 32.0 dB
     - 40.0 dB
   * - unity-gain frequency
     - 114.0 MHz
     - 9.3%
     - 75.8 MHz
     - 160.3 MHz
   * - switching run
     - 13.7 s
     -
     - 10.8 s
     - 11.7 s

The unity-gain frequency is the prediction's weakest figure, 9.3% high at the block's point. On the schematic the first three errors lie within the 20% of the rows driver_ion, driver_ton and driver_toff. Sign-off holds the rows to the extracted driver, where the two edges miss, because the prediction holds no wiring capacitance. The block guide records the figures and the attempts. The switching runs above were timed while other simulations shared the cores.

The ON current's spread is 0.861% sigma over the mean in the 30 samples of driver_mc on the schematic (``signoff sim signoff/arm_bias.toml driver_mc --schematic --corner tt --samples 30`` at this commit), so the driver takes 2.6% of the block's 10% at 3 sigma, within its 4% share. The sign-off run gives 1.25% sigma on the extracted driver, 3.7% at 3 sigma. The samples hold the mismatch of the copy (two units a side), the OTA and the resistor units. The kit's diode cards carry none.

The kit library loads in about 0.4 s a run through signoff's header of the kit's combined models, against the 9 to 15 s that the probes spent on the kit's own library file. The block's own switch bench, which holds OFF for 1 us and ON for 1 us, takes 6 to 10 s a run on the schematic and 24 to 35 s after extraction, because it steps finely only across the edges, and the block guide gives the CI time that its benches set.

The block benches
~~~~~~~~~~~~~~~~~

The dc, switch and startup benches of arm_bias are decks in bench/ that signoff runs through ``tclsh bench/block.tcl dc|switch|startup``, on the block's schematic now and on its extracted netlist once the top cell is laid out. The block guide gives what each bench does and its figures.

The command rewrites the netlist that signoff gives it before any run. It sets ``rs_int=0`` on every instance of a kit diode whose subcircuit has that parameter, as the kit's own ESD wrappers do (lib/ragbias/netlist.tcl). Left unset, the pd2nw_05v5 subcircuit puts a series resistance of 0.6 nohm inside each unit, and that internal node stalls every transient of the array in ngspice: a current step into the 38 units stopped with "timestep too small", whatever the solver and options. The resistance is nil for the unit, so the dc figures do not depend on it, and the dc bench runs on the same rewritten netlist as the transient benches. A kit diode whose subcircuit has no ``rs_int``, such as pd2nw_05v5_lvt, cannot be mended this way, and the bench stops before any run with one line that names the instance.

The array sits inside the block, so no source of a bench can sense its current. The command walks the netlist's hierarchy from arm_bias, finds the kit diodes whose two nodes are the block's ``anode`` and ``cathode``, and hands the decks the sum of their currents as ``$array_current``, with the list of vectors to save as ``$array_saves``.

Project settings
----------------

The tool reads ragbias.settings in the folder where you run it, a setting a line as ``name value``, with ``#`` for comments. A missing file gives the defaults below, and an unknown setting is refused.

.. list-table::
   :header-rows: 1

   * - setting
     - default
     - used for
   * - ``device``
     - none
     - the device of ``arm size`` when ``-device`` is not given
   * - ``corner``
     - ``tt``
     - the corner when ``-corner`` is not given
   * - ``records``
     - ``build/records``
     - where records are written and read
   * - ``leaf``
     - ``diode_unit``
     - the leaf whose array ``arm size`` plans

The guard-ring check
--------------------

``$PYTHON_EXE checks/guard_ring.py GDS [--cell NAME] [--min-width UM]`` reads a GDS file and requires every p+ anode island to be enclosed by a closed p+ substrate ring that is tied to ``vss``. The hierarchy is flattened first, so you can check diode_array in the same way as the unit. If the file holds more than one top cell, you must name one with ``--cell``. ``make ringcheck`` runs it on both cells.

An anode island is diffusion, psdm and n-well that touches areaid.diode (81/23). Its ring is tap and psdm outside the n-well, and the island must lie inside a hole of one ring polygon. The ring must be at least 0.51 um wide everywhere, the unit's drawn width, unless you give another value with ``--min-width``. It must also reach a li1 or met1 label named ``vss`` through licon, li1, mcon and met1. DRC and LVS do not catch a missing ring, because the substrate stays connected through the other taps.

.. list-table::
   :header-rows: 1

   * - exit code
     - meaning
   * - 0
     - every island passes
   * - 1
     - at least one island fails
   * - 2
     - the check cannot decide (missing or unreadable file, unknown cell, no anode island, or no ``vss`` label)

The antenna check
-----------------

``make antenna`` runs ``tclsh checks/antenna.tcl signoff/arm_bias.toml signoff/varactor_bias.toml``. It takes every cell of the configurations that has a Magic layout, extracts it with the kit's Magic set-up in a run folder of its own under build/antenna, and runs ``antennacheck`` on it, which applies the kit's partial antenna model to every gate. It prints one line a gate over its limit, with the cell, the layer, the ratio and its limit, the gate's rectangle in um and the placed cell that holds the gate, then a line a cell and a summary that names the worst gate, the one furthest past its own limit. The last line is ``antenna: PASS`` or ``antenna: FAIL``. Name more configurations on the command line to check their cells too. A cell named in two of them must have the same layout in both.

The check fails on any violation, on a cell whose layout is missing or that Magic cannot read or loads empty, on a run of ``antennacheck`` that does not reach its end, on any line of its report that it cannot read, and on a reported violation whose ratio is not above its limit. Note that the check reads Magic's verdict and applies no rule of its own. A gate is protected when its net reaches diffusion of a non-FET type, such as a diode or a tap, on the layer being checked or below, and the kit then lifts the limit by the diode's area. signoff's drc runs no antenna rules.

Tests and planted faults
------------------------

``make test`` runs the Tcl suites (tests/*.test) and the Python suites (tests/test_*.py) through tests/run, which ends with ``N passed, N failed``. A failing case that is kept on purpose is listed in tests/misses with its reason, and is reported there without failing the run.

Each planted fault is a patch under tests/faults, which signoff applies to a copy of the project:

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - guard_ring_removed
     - deletes the guard ring's tap and contacts in diode_unit
     - ``make ringcheck``
   * - antenna_diodes_removed
     - draws the reference without the diodes of its trim gates
     - ``make antenna``, which finds the three trim gates of the top cell at a ratio of 536.4 on metal3
   * - open_diode_units
     - leaves four units off the tiler's straps
     - LVS of diode_array
   * - dropped_2pi
     - drops 2 pi from the tool's fco
     - the spec row diode_fco
   * - swapped_elastance
     - takes Smin less Smax in fcd
     - the test diode-2.18, against a hand calculation of fcd
   * - half_width_mirror
     - gives the Rref copy one mirror unit instead of two, in the netlist and in mirror_copy
     - the spec row driver_ion on the driver's schematic
   * - half_width_mirror_ion
     - the same patch as half_width_mirror
     - the spec row ion on the block's schematic
   * - block_startup_held
     - holds both start-up devices of the reference's schematic off
     - the spec row startup on the block's schematic, whose run ends outside its band and prints no figure
   * - tail_isolation_removed
     - feeds the OTA tail's gate from ``nbias`` directly, without the 1 Mohm isolation resistor
     - the switch bench at ss_rlow, 3.0 V and 125 C, which misses the spec row settle_on on the block's schematic
   * - startup_removed
     - draws the reference with both start-up devices held off
     - the spec row ref_settled after extraction
   * - ctat_legs_removed
     - has ``distributor size`` put every leg unit on ``gp`` and none on ``gc``, and the layout is drawn from that record
     - the spec row tap3 of varactor_bias after extraction, as the taps rise with temperature
   * - feed_unmarked
     - places the first feed of the distributor as a copy of the feed cell with its resistor layers swapped for plain poly and poly contacts
     - LVS of the distributor, which finds ``tap0`` and ``well0`` shorted
   * - v1_halved
     - halves the fitted V1 that ``varactor fit`` writes into the record and the Verilog-A view
     - the spec row varactor_hvt_cv of arm_bias. varactor_bias's entry of the same name holds it to distributor_cv, which does not catch it (1.94% against 3% on the extracted block): the predicted composite moves by 1.9% of its swing, and the miss is listed in signoff/pending
