# Accuracy against the kit

Written by icpadlimits.benches.reference from the Liberty of this build and the kit's sg13g2_io Liberty of the same corner. Each entry of our delay and transition tables of the c2p-to-pad, enable and pad-to-p2c arcs is compared with the kit's at the kit's index points, on the plain netlist. Disable arcs stay out, because the kit's follow another definition. An entry's error is ours over the kit's less 1, so a positive error is slower than the kit. The gated figure is the median of the unsigned error over a corner, and its bound is 25%. The signed median gives the side, and the worst entry the largest unsigned error with its sign, table, input slew, load and both values. A kit delay near zero, as on pad-to-p2c arcs with slow pad edges, makes a large relative error of a few ps, which the median passes over. The committed copy comes from the release run that reports/release.md names.

## tt against sg13g2_io_typ_1p2V_3p3V_25C

| Cell | Arc | Delay median (%) | Delay signed median (%) | Transition median (%) | Transition signed median (%) | Worst entry | Entries |
|---|---|---:|---:|---:|---:|---|---:|
| sg13g2_IOPadInOut30mA | c2p to pad, combinational | 9.46 | -9.46 | 6.12 | -6.12 | -17.9% in rise_transition at 0.33 ns, 1 pF (ours 0.4114 ns, kit 0.5014 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p_en to pad, three_state_enable | 11.94 | -11.94 | 7.38 | -7.38 | -18.3% in fall_transition at 2.5 ns, 1 pF (ours 0.308 ns, kit 0.3768 ns) | 168 |
| sg13g2_IOPadInOut30mA | pad to p2c, combinational | 4.55 | -4.55 | 4.57 | -4.57 | -1049.3% in cell_rise at 3.5 ns, 0.024 pF (ours -0.7892 ns, kit 0.08313 ns) | 168 |
| sg13g2_IOPadOut4mA | c2p to pad, combinational | 5.37 | -5.15 | 2.29 | -2.29 | -14.7% in cell_fall at 0.64 ns, 1 pF (ours 1.194 ns, kit 1.399 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p to pad, combinational | 10.71 | -10.71 | 7.70 | -7.70 | -15.0% in rise_transition at 0.64 ns, 1 pF (ours 0.4361 ns, kit 0.5132 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p_en to pad, three_state_enable | 12.83 | -12.83 | 6.93 | -6.93 | -18.1% in fall_transition at 2.5 ns, 1 pF (ours 0.3284 ns, kit 0.4011 ns) | 168 |

Median over all 1008 entries: 8.39%, signed median -8.39%. Worst entry: sg13g2_IOPadInOut30mA, pad to p2c, combinational, -1049.3% in cell_rise at 3.5 ns, 0.024 pF (ours -0.7892 ns, kit 0.08313 ns).

## ss against sg13g2_io_slow_1p08V_3p0V_125C

| Cell | Arc | Delay median (%) | Delay signed median (%) | Transition median (%) | Transition signed median (%) | Worst entry | Entries |
|---|---|---:|---:|---:|---:|---|---:|
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 9.32 | -9.32 | 6.50 | -6.50 | -18.1% in fall_transition at 0.02 ns, 1 pF (ours 1.339 ns, kit 1.634 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 10.79 | -10.79 | 6.48 | -6.48 | -18.2% in fall_transition at 2.5 ns, 1 pF (ours 1.337 ns, kit 1.635 ns) | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 4.03 | -4.03 | 3.78 | -3.78 | -519.5% in cell_rise at 3.5 ns, 0.024 pF (ours -0.5462 ns, kit 0.1302 ns) | 168 |

Median over all 504 entries: 7.06%, signed median -7.06%. Worst entry: sg13g2_IOPadInOut4mA, pad to p2c, combinational, -519.5% in cell_rise at 3.5 ns, 0.024 pF (ours -0.5462 ns, kit 0.1302 ns).

## ff against sg13g2_io_fast_1p32V_3p6V_m40C

| Cell | Arc | Delay median (%) | Delay signed median (%) | Transition median (%) | Transition signed median (%) | Worst entry | Entries |
|---|---|---:|---:|---:|---:|---|---:|
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 8.94 | -8.94 | 6.78 | -6.78 | -18.8% in fall_transition at 2.5 ns, 1 pF (ours 0.5956 ns, kit 0.7331 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 12.78 | -12.78 | 6.87 | -6.87 | -22.1% in cell_fall at 0.02 ns, 1 pF (ours 0.707 ns, kit 0.9074 ns) | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 5.11 | -5.11 | 4.95 | -4.95 | -2021.5% in cell_rise at 3.5 ns, 0.024 pF (ours -1.009 ns, kit 0.0525 ns) | 168 |

Median over all 504 entries: 7.40%, signed median -7.40%. Worst entry: sg13g2_IOPadInOut4mA, pad to p2c, combinational, -2021.5% in cell_rise at 3.5 ns, 0.024 pF (ours -1.009 ns, kit 0.0525 ns).

## sf

The kit ships no sg13g2_io table for sf, so nothing is compared.

## fs

The kit ships no sg13g2_io table for fs, so nothing is compared.

## tt_1p5 against sg13g2_io_typ_1p5V_3p3V_25C

| Cell | Arc | Delay median (%) | Delay signed median (%) | Transition median (%) | Transition signed median (%) | Worst entry | Entries |
|---|---|---:|---:|---:|---:|---|---:|
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 8.57 | -8.57 | 6.58 | -6.58 | -20.6% in cell_fall at 0.02 ns, 1 pF (ours 0.8481 ns, kit 1.069 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 12.59 | -12.59 | 6.59 | -6.59 | -24.6% in cell_fall at 0.02 ns, 1 pF (ours 0.8219 ns, kit 1.089 ns) | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 4.87 | -4.87 | 4.66 | -4.66 | -1131.4% in cell_rise at 3.5 ns, 0.024 pF (ours -0.7686 ns, kit 0.07452 ns) | 168 |

Median over all 504 entries: 7.21%, signed median -7.21%. Worst entry: sg13g2_IOPadInOut4mA, pad to p2c, combinational, -1131.4% in cell_rise at 3.5 ns, 0.024 pF (ours -0.7686 ns, kit 0.07452 ns).

## ss_1p35 against sg13g2_io_slow_1p35V_3p0V_125C

| Cell | Arc | Delay median (%) | Delay signed median (%) | Transition median (%) | Transition signed median (%) | Worst entry | Entries |
|---|---|---:|---:|---:|---:|---|---:|
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 8.54 | -8.54 | 6.41 | -6.41 | -19.9% in cell_fall at 0.02 ns, 1 pF (ours 1.393 ns, kit 1.739 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 10.59 | -10.59 | 6.37 | -6.37 | -21.5% in cell_fall at 0.02 ns, 1 pF (ours 1.356 ns, kit 1.728 ns) | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 4.33 | -4.33 | 3.84 | -3.84 | -569.4% in cell_rise at 3.5 ns, 0.024 pF (ours -0.5368 ns, kit 0.1144 ns) | 168 |

Median over all 504 entries: 6.86%, signed median -6.86%. Worst entry: sg13g2_IOPadInOut4mA, pad to p2c, combinational, -569.4% in cell_rise at 3.5 ns, 0.024 pF (ours -0.5368 ns, kit 0.1144 ns).

## ff_1p65 against sg13g2_io_fast_1p65V_3p6V_m40C

| Cell | Arc | Delay median (%) | Delay signed median (%) | Transition median (%) | Transition signed median (%) | Worst entry | Entries |
|---|---|---:|---:|---:|---:|---|---:|
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 8.79 | -8.79 | 6.73 | -6.73 | -21.0% in cell_fall at 0.02 ns, 1 pF (ours 0.5806 ns, kit 0.7353 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 13.45 | -13.45 | 6.70 | -6.70 | -26.8% in cell_fall at 2.5 ns, 1 pF (ours 0.5673 ns, kit 0.7749 ns) | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 5.72 | -5.72 | 4.94 | -4.94 | -2043.8% in cell_rise at 3.5 ns, 0.024 pF (ours -0.9608 ns, kit 0.04943 ns) | 168 |

Median over all 504 entries: 7.40%, signed median -7.40%. Worst entry: sg13g2_IOPadInOut4mA, pad to p2c, combinational, -2043.8% in cell_rise at 3.5 ns, 0.024 pF (ours -0.9608 ns, kit 0.04943 ns).
