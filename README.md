# ragbias

ragbias is a Tcl sizing tool for diode-based RF switch arms on SKY130. It characterises a diode unit in ngspice, sizes the diode array and its bias driver from the fits, and tiles drawn leaf cells into arrays in Magic. It runs under tclsh, and under Magic 8.3 in batch mode where it draws.

The tool is proved by arm_bias, the bias cell of a shunt-diode T/R arm. A self-biased current reference feeds a complementary driver of pfet_g5v0d10v5 and nfet_g5v0d10v5 devices, which forces 2 mA through a tiled array of 38 p+/n-well diode units in ON mode and reverse-biases the array in OFF mode, from 3.3 V. The second block, varactor_bias, shares that reference and biases the wells of four MOS varactors on a ladder, so that their C-V transitions are staggered. It is laid out, and its sign-off holds the extracted block to every row over the corners, its start-up row still missed.

## Set-up and use

Two commands, run from the repository root on a fresh machine, do all the set-up. Each installs the Debian packages the project uses when they are missing and stops with one line when a tool of the machine image is absent.

| command | what it does |
| --- | --- |
| `make signoff` | builds every layout, GDS, netlist and tool record from source, runs the project's own guard-ring and antenna checks and then `signoff run signoff/arm_bias.toml` and `signoff run signoff/varactor_bias.toml` |
| `make test` | builds the same views and runs the tests, ending with a line `N passed, N failed` |

The project needs these tools of the machine image: Magic 8.3, ngspice, Netgen, KLayout with its Python module (`$PYTHON_EXE`), OpenVAF, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. The project's sign-off is `signoff run signoff/arm_bias.toml` for arm_bias and `signoff run signoff/varactor_bias.toml` for varactor_bias, and CI fails when either fails. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the open list, signoff/pending, which `bash .ci/run` prints at its end.

## The tool

```
bin/ragbias tile -leaf CELL -n N [-cols C] [-name ARRAY]
bin/ragbias diode extract -device D -unit WxL [-corner C] [-vr V] [-temp T] [-keep 1]
bin/ragbias varactor fit -device D [-w W] [-l L] [-corner C] [-temp T] [-vmin V] [-vmax V] [-keep 1]
bin/ragbias arm size -cells N -unit WxL [-device D] [-corner C]
bin/ragbias driver size -ion I -vdd V -tsw T [-iref I] [-device D] [-corner C] [-cells N] [-name CELL] [-keep 1]
bin/ragbias distributor size -varactors N -device D -center V [-step V] [-ivaractor I] [-units M] [-unit WxL] [-corner C] [-keep 1]
bin/ragbias help [COMMAND]
```

`bin/ragbias help` prints every command's options with their defaults and units, and `-help` after a command prints its own.

`tile` reads mag/CELL.mag, places N copies at the leaf's abutment pitch in rows of C (by default the square root of N, rounded up), straps the leaf's ports and writes build/mag/ARRAY.mag and build/netlist/ARRAY.spice. The array is named after the leaf (diode_unit gives diode_array).

`diode extract` simulates one diode unit of the kit with its access network in ngspice, fits Is, n, the junction law and Rs, and writes a record of the unit to build/records. It takes the unit's two devices, pd2nw_05v5 and pw2nd_05v5, and their lvt and hvt variants, which share the unit's layers. `varactor fit` sweeps a kit MOS varactor, fits its C-V with one tanh, records the fit and its series resistance, and writes and compiles a Verilog-A view of it with OpenVAF. `make varactors` runs it for cap_var_hvt and cap_var_lvt. `arm size` gives the Rs, Cj0 and fco of an array of N units from that record and the wiring that `tile` draws. `make records` runs both for the block's 38 units. `driver size` sizes the regulated driver of the arm from the array record, writes its netlist to build/netlist/driver.spice and a prediction of its ON current, settling and OFF figures to build/records/driver.json, and `make driver` runs it for the block. Defaults come from ragbias.settings. `distributor size` sizes the legs, ladder, feeds and bypasses of varactor_bias, the distributor that biases the wells of four MOS varactors, from the varactor record and the reference, predicts the taps and the composite C-V of the four varactors, and `make distributor` runs it for the block. doc/distributor.rst is the guide of varactor_bias, with its benches and figures. The user guide in doc/guide.rst describes the commands and cells, doc/reference.rst the block's current reference, and doc/block.rst the whole block, its dc, switch and startup benches and its figures. The block's schematic is netlist/arm_bias.spice. Its layout is built from source: mag/driver.tcl draws the driver from the device list in the driver record, mag/arm_bias.tcl assembles the top cell, and `make lef` writes its abstract, build/lef/arm_bias.lef, which is committed as lef/arm_bias.lef. Sign-off holds every row to the extracted netlist of the top cell. Two more cells, varactor_hvt and varactor_lvt, each hold one kit varactor drawn by mag/varactor.tcl, and the sign-off's bench varactor_model holds the compiled views of `varactor fit` to the kit devices of those cells. mag/varactor_bias.tcl draws the distributor of varactor_bias from its record and assembles that block around the reference, with a row of varactor_unit cells (mag/varactor.tcl), and `make lef` writes its abstract too, committed as lef/varactor_bias.lef.

The project has two layout checks of its own beside signoff's. `make ringcheck` requires a closed p+ guard ring on `vss` around every anode island of the diode unit and array. `make antenna` runs Magic's `antennacheck` with the kit's tech file on every laid-out cell of both configurations, because signoff runs no antenna rules, and fails on any gate over the kit's ratio. CI runs both.

CI also runs `make proof-sweep`, the project's own check of the driver prediction. It sizes the driver at 0.5, 1.5, 2, 3 and 5 mA, each point in its own copy of the project under build/sweep, runs the driver_proof bench on each at tt, and fails when fewer than four points hold the ON current and both edges within 20% of the prediction or when a missed point is not listed in tests/misses.

Four more targets run studies outside the sign-off, each with `signoff sim` on all cores, and one draws a plot of the guides:

| command | what it does |
| --- | --- |
| `make mc SAMPLES=N SEED=S` | N Monte Carlo samples of every bench that has a Monte Carlo row, on the draw S (30 and 1 by default) |
| `make crossings` | the dc and switch benches at the crossings of MOS, resistor and capacitor corners that the specification does not lock (signoff/crossings.toml, recorded in doc/crossings.rst) |
| `make attempts` | the earlier ON-current attempts, untrimmed and with the composite resistor, of the reference and of the block |
| `make split` | the split of the top tap's Monte Carlo spread into its sources, on 30 samples of varactor_bias's schematic (signoff/split.toml, recorded in doc/distributor.rst) |
| `make plots` | the composite C-V plot of the distributor guide, doc/distributor/cv_tt.png, from a committed run of the cv bench on the extracted block, with gnuplot (Debian's gnuplot-nox, which `bash .ci/setup` installs) |

## Repository

| folder | contents |
| --- | --- |
| bin/ | the `ragbias` launcher |
| lib/ragbias/ | the Tcl package |
| mag/ | drawn leaf cells and Magic scripts |
| lef/ | the committed abstract of the top cell, which sign-off compares with the one it builds |
| bench/ | the proof benches that signoff runs |
| netlist/ | schematics written apart from the layout |
| checks/ | the project's own layout checks |
| signoff/ | sign-off configuration, the locked specification and the open list |
| ragbias.settings | the tool's defaults for this project |
| tests/ | test suites, with inputs in cases/, tool output taken from runs in fixtures/ and planted faults in faults/ |
| doc/ | user guide, the guides of the reference, the block and the distributor, the crossings study and the design review |

Built views go to build/, which is never committed.
