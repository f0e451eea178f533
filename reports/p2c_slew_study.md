# Pad-to-p2c slew index

Written by tools/p2c_slew_study.py from its own ngspice runs of the pad-to-p2c arc of sg13g2_IOPadInOut4mA on the plain netlist, as the arc tables define it: c2p and c2p_en low, a straight ramp on the pad, delay from the pad's 50% of iovdd to p2c's 50% of vdd and transition from p2c's 10% to its 90%. It runs 170 pad slews, every 0.02 ns from 0.12 to 3.5 ns and every point of both indexes, at 11 p2c loads, every load of the index and the middle of every load interval, at each of the 8 corners. For each index the table is the runs at its own points, and every other run is compared with that table interpolated bilinearly, as a reader does. A use is the error as a share of 5% or 2 ps, whichever is larger, the bound of the untimed bench.

The kit's slew index is 0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5 ns, and ours, in `icpadlimits/data/specification.toml`, is 0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5 ns. Both take the loads 0.024, 0.048, 0.096, 0.144, 0.192, 0.24 pF.

| Corner | Kit index: worst use | Table, slew (ns), load (pF): run, table (ps) | Our index: worst use | Table, slew (ns), load (pF): run, table (ps) |
|---|---:|---|---:|---|
| tt | 1.794 | cell_rise, 0.88, 0.072: -25.81, -29.40 | 0.722 | cell_rise, 0.74, 0.036: -21.80, -23.24 |
| ss | 3.357 | cell_rise, 1.62, 0.072: -39.81, -46.52 | 0.726 | cell_rise, 1.06, 0.036: 24.69, 23.24 |
| ff | 1.213 | cell_rise, 0.82, 0.216: -39.03, -41.46 | 0.520 | cell_rise, 0.18, 0.036: 41.38, 40.30 |
| sf | 1.842 | cell_rise, 0.88, 0.072: -19.76, -23.44 | 0.721 | cell_rise, 0.76, 0.072: 5.65, 4.21 |
| fs | 1.739 | cell_rise, 0.88, 0.072: -31.47, -34.95 | 0.678 | cell_rise, 0.74, 0.036: -28.22, -29.58 |
| tt_1p5 | 1.840 | cell_rise, 0.88, 0.072: -35.52, -39.20 | 0.721 | cell_rise, 0.76, 0.072: -9.45, -10.90 |
| ss_1p35 | 3.294 | cell_rise, 1.72, 0.12: -39.20, -45.79 | 0.720 | cell_rise, 1.1, 0.072: 38.80, 37.36 |
| ff_1p65 | 1.087 | cell_rise, 0.8, 0.24: -41.32, -43.56 | 0.588 | cell_rise, 0.18, 0.036: 38.33, 37.16 |

The worst use over all corners is 3.357 on the kit's index and 0.726 on ours.

## The other bidirectional pads

sg13g2_IOPadInOut16mA and sg13g2_IOPadInOut30mA share sg13g2_IOPadInOut4mA's input stage. The study runs them at every point of our index at every corner and gives the largest difference from sg13g2_IOPadInOut4mA over all four tables.

| Cell | Largest difference (ps) | Table, corner, slew (ns), load (pF) |
|---|---:|---|
| sg13g2_IOPadInOut16mA | 3.443 | rise_transition, fs, 1.2, 0.24 |
| sg13g2_IOPadInOut30mA | 3.460 | rise_transition, fs, 1.2, 0.24 |

The study's runs took 4211 s of ngspice CPU time, and its last invocation 1486 s on 4 workers, reusing the run folders whose inputs had not changed.
