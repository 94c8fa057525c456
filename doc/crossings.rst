Corner crossings
================

The specification locks seven corners: the five MOS corners, each with its own resistor and capacitor corner, and the two crossings ss with low resistance and ff with high resistance. The kit lets the resistor and capacitor corners fall with any MOS corner, so the dc and switch benches were also run at the 16 crossings that the locked corners leave out, on the block's schematic. Every row that these benches hold is met at every crossing, so no crossing is kept as a corner of the project's own configuration.

The crossings are the corners of signoff/crossings.toml, which includes the block's configuration and adds, for each MOS corner, every pair of low and high resistance and low and high capacitance that no locked corner has. Each row runs at its own supplies and temperatures at every crossing, so slow MOS at -40 C and fast MOS at 125 C and 3.0 V are among the points. The study was run once, outside CI, with ``make crossings``, which is ``signoff sim signoff/crossings.toml dc switch --schematic --samples 0`` over those corners on all cores. It took 7 min 5 s on 8 cores for 144 dc and 64 switch runs.

.. list-table:: Worst figure of each row at each crossing
   :header-rows: 1

   * - crossing
     - trim code
     - ON current, mA
     - OFF to ON, ns
     - ON to OFF, ns
     - OFF supply, uA
     - reverse bias, V
     - ground path, ohm
   * - tt, res low, cap low
     - 1
     - 1.9652 to 2.0310
     - 5.65
     - 2.25
     - 24.04
     - 2.9992
     - 1.479
   * - tt, res low, cap high
     - 1
     - 1.9652 to 2.0310
     - 6.46
     - 2.53
     - 24.04
     - 2.9992
     - 1.479
   * - tt, res high, cap low
     - 7
     - 1.9890 to 2.0546
     - 4.72
     - 2.52
     - 23.40
     - 2.9992
     - 1.479
   * - tt, res high, cap high
     - 7
     - 1.9890 to 2.0546
     - 5.39
     - 2.85
     - 23.40
     - 2.9992
     - 1.479
   * - ss, res low, cap low
     - 1
     - 1.9685 to 2.0353
     - 6.07
     - 2.43
     - 23.97
     - 2.9996
     - 1.542
   * - ss, res high, cap low
     - 7
     - 1.9921 to 2.0590
     - 5.03
     - 2.72
     - 23.32
     - 2.9996
     - 1.542
   * - ff, res low, cap high
     - 1
     - 1.9618 to 2.0267
     - 6.01
     - 2.36
     - 24.28
     - 2.9986
     - 1.418
   * - ff, res high, cap high
     - 7
     - 1.9856 to 2.0503
     - 5.08
     - 2.64
     - 23.64
     - 2.9986
     - 1.418
   * - sf, res low, cap low
     - 1
     - 1.9716 to 2.0380
     - 7.11
     - 2.33
     - 25.20
     - 2.9964
     - 1.412
   * - sf, res low, cap high
     - 1
     - 1.9716 to 2.0380
     - 8.22
     - 2.63
     - 25.20
     - 2.9964
     - 1.412
   * - sf, res high, cap low
     - 7
     - 1.9948 to 2.0627
     - 5.48
     - 2.63
     - 24.56
     - 2.9964
     - 1.412
   * - sf, res high, cap high
     - 7
     - 1.9948 to 2.0627
     - 6.29
     - 2.98
     - 24.56
     - 2.9964
     - 1.412
   * - fs, res low, cap low
     - 1
     - 1.9560 to 2.0221
     - 4.88
     - 2.20
     - 23.69
     - 2.9998
     - 1.552
   * - fs, res low, cap high
     - 1
     - 1.9560 to 2.0221
     - 5.55
     - 2.47
     - 23.69
     - 2.9998
     - 1.552
   * - fs, res high, cap low
     - 7
     - 1.9810 to 2.0446
     - 4.94
     - 2.44
     - 23.05
     - 2.9998
     - 1.552
   * - fs, res high, cap high
     - 7
     - 1.9810 to 2.0446
     - 4.87
     - 2.75
     - 23.05
     - 2.9998
     - 1.552
   * - limit
     -
     - 1.7 to 2.3
     - 20
     - 20
     - 40
     - 2.8
     - 2 (stretch)

The resistor corner decides the trim code, 1 with low resistance and 7 with high, and the trim brings the ON current back within -2.2% and +3.1% of 2 mA at every crossing, against the row's 15%. The capacitor corner moves only the switching times, by up to 1.1 ns at sf with low resistance, where the slowest OFF to ON edge of the study, 8.22 ns at 3.0 V and 125 C, lies 1.3 ns above the slowest locked corner (6.95 ns at ss_rlow). The OFF supply current is highest at sf with low resistance, 25.20 uA at 3.6 V and 125 C, because the reference's core currents go as 1/R and the trim, which scales only the output legs, does not take them back. The reference's own supply current is highest with low resistance as well (ss_rlow in the reference guide). The ground path does not depend on the resistor or capacitor corner, and its figures hold no wiring.
