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

The tile command
----------------

``bin/ragbias tile -leaf CELL -n N [-cols C] [-name ARRAY]`` reads mag/CELL.mag in the current project and plans the array in tclsh. The pitch is the leaf's bounding box. A port whose metal reaches two opposite edges of the leaf is joined by abutment and needs no strap. Every other port gets a met2 strap on each row and a met3 spine, the first on the west side, the second on the east side, and so on outwards. The tool then re-runs itself in Magic (``magic -dnull -noconsole`` with the PDK's magicrc) in a run folder under build/runs, draws the array, and writes build/mag/ARRAY.mag and build/netlist/ARRAY.spice. The netlist is made from the plan, not from the layout, so LVS compares the two.

Outputs are written in the run folder and moved into place only when Magic has drawn every unit, so a failed run leaves the earlier array intact. On bad input, such as an unknown leaf, an ``-n`` that is not a positive integer, a garbled leaf or a missing ``PDK_ROOT``, the command prints one line and exits with 1. When Magic fails, the message names the run folder's log.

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
   * - open_diode_units
     - leaves four units off the tiler's straps
     - LVS of diode_array
