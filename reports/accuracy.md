# Accuracy against the kit

Written by icpadlimits.benches.reference from the Liberty of this build and the kit's sg13g2_io Liberty of the same corner. Each entry of our delay and transition tables of the c2p-to-pad, enable and pad-to-p2c arcs is compared with the kit's at the kit's index points, on the plain netlist. Disable arcs stay out, because the kit's follow another definition. An entry's error is ours over the kit's less 1, so a positive error is slower than the kit. The gated figure is the median of the unsigned error over a corner, and its bound is 25%. The signed median gives the side, and the worst entry the largest unsigned error with its sign, table, input slew, load and both values. A kit delay near zero, as on pad-to-p2c arcs with slow pad edges, makes a large relative error of a few ps, which the median passes over. The committed copy comes from the release run that reports/release.md names.

## tt against sg13g2_io_typ_1p2V_3p3V_25C

| Cell | Arc | Delay median (%) | Delay signed median (%) | Transition median (%) | Transition signed median (%) | Worst entry | Entries |
|---|---|---:|---:|---:|---:|---|---:|
| sg13g2_IOPadInOut16mA | c2p to pad, combinational | 9.88 | -9.88 | 8.34 | -8.34 | -16.6% in rise_transition at 0.33 ns, 1 pF (ours 0.4347 ns, kit 0.521 ns) | 168 |
| sg13g2_IOPadInOut16mA | c2p_en to pad, three_state_enable | 12.13 | -12.13 | 7.86 | -7.86 | -19.9% in fall_transition at 2.5 ns, 1 pF (ours 0.3267 ns, kit 0.4078 ns) | 168 |
| sg13g2_IOPadInOut16mA | pad to p2c, combinational | 4.40 | -4.40 | 4.50 | -4.50 | -1048.2% in cell_rise at 3.5 ns, 0.024 pF (ours -0.7892 ns, kit 0.08323 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p to pad, combinational | 9.55 | -9.55 | 6.12 | -6.12 | -17.8% in rise_transition at 0.33 ns, 1 pF (ours 0.4119 ns, kit 0.5014 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p_en to pad, three_state_enable | 11.99 | -11.99 | 7.27 | -7.27 | -18.2% in fall_transition at 2.5 ns, 1 pF (ours 0.3082 ns, kit 0.3768 ns) | 168 |
| sg13g2_IOPadInOut30mA | pad to p2c, combinational | 4.55 | -4.55 | 4.57 | -4.57 | -1049.3% in cell_rise at 3.5 ns, 0.024 pF (ours -0.7892 ns, kit 0.08313 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 9.13 | -9.13 | 6.58 | -6.58 | -18.2% in fall_transition at 2.5 ns, 1 pF (ours 0.8466 ns, kit 1.035 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 12.49 | -12.49 | 6.62 | -6.62 | -20.2% in cell_fall at 0.02 ns, 1 pF (ours 1.165 ns, kit 1.459 ns) | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 4.51 | -4.51 | 4.50 | -4.50 | -1049.2% in cell_rise at 3.5 ns, 0.024 pF (ours -0.7891 ns, kit 0.08314 ns) | 168 |
| sg13g2_IOPadOut16mA | c2p to pad, combinational | 7.90 | -7.90 | 2.82 | -2.82 | -13.5% in cell_fall at 0.02 ns, 1 pF (ours 1.12 ns, kit 1.295 ns) | 168 |
| sg13g2_IOPadOut30mA | c2p to pad, combinational | 7.29 | -7.29 | 3.16 | -3.16 | -11.7% in cell_fall at 0.02 ns, 2 pF (ours 1.466 ns, kit 1.66 ns) | 168 |
| sg13g2_IOPadOut4mA | c2p to pad, combinational | 6.77 | -6.77 | 2.35 | -2.35 | -14.7% in cell_fall at 0.02 ns, 1 pF (ours 1.141 ns, kit 1.337 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p to pad, combinational | 10.71 | -10.71 | 7.66 | -7.66 | -15.1% in cell_fall at 0.02 ns, 1 pF (ours 1.177 ns, kit 1.387 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p_en to pad, three_state_enable | 12.97 | -12.97 | 6.75 | -6.75 | -17.8% in fall_transition at 0.33 ns, 1 pF (ours 0.3298 ns, kit 0.401 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p to pad, combinational | 10.53 | -10.53 | 5.89 | -5.89 | -16.0% in rise_transition at 0.64 ns, 1 pF (ours 0.4136 ns, kit 0.4926 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p_en to pad, three_state_enable | 12.93 | -12.93 | 6.09 | -6.09 | -16.7% in fall_transition at 2.5 ns, 1 pF (ours 0.3107 ns, kit 0.3731 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p to pad, combinational | 9.34 | -9.34 | 5.36 | -5.36 | -18.0% in cell_fall at 0.02 ns, 1 pF (ours 1.184 ns, kit 1.444 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p_en to pad, three_state_enable | 12.72 | -12.72 | 5.33 | -5.33 | -20.5% in cell_fall at 0.02 ns, 1 pF (ours 1.165 ns, kit 1.464 ns) | 168 |

Median over all 3024 entries: 7.95%, signed median -7.95%. Worst entry: sg13g2_IOPadInOut30mA, pad to p2c, combinational, -1049.3% in cell_rise at 3.5 ns, 0.024 pF (ours -0.7892 ns, kit 0.08313 ns).

## ss against sg13g2_io_slow_1p08V_3p0V_125C

| Cell | Arc | Delay median (%) | Delay signed median (%) | Transition median (%) | Transition signed median (%) | Worst entry | Entries |
|---|---|---:|---:|---:|---:|---|---:|
| sg13g2_IOPadInOut16mA | c2p to pad, combinational | 10.06 | -10.06 | 8.06 | -8.06 | -16.8% in rise_transition at 0.33 ns, 1 pF (ours 0.6517 ns, kit 0.7831 ns) | 168 |
| sg13g2_IOPadInOut16mA | c2p_en to pad, three_state_enable | 10.65 | -10.65 | 9.05 | -9.05 | -21.7% in fall_transition at 0.33 ns, 1 pF (ours 0.5254 ns, kit 0.6709 ns) | 168 |
| sg13g2_IOPadInOut16mA | pad to p2c, combinational | 4.05 | -4.05 | 3.84 | -3.84 | -519.5% in cell_rise at 3.5 ns, 0.024 pF (ours -0.5462 ns, kit 0.1302 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p to pad, combinational | 9.49 | -9.49 | 5.74 | -5.74 | -18.0% in rise_transition at 0.17 ns, 1 pF (ours 0.6163 ns, kit 0.7516 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p_en to pad, three_state_enable | 10.43 | -10.43 | 10.29 | -10.29 | -21.4% in fall_transition at 0.1 ns, 1 pF (ours 0.4918 ns, kit 0.6256 ns) | 168 |
| sg13g2_IOPadInOut30mA | pad to p2c, combinational | 4.07 | -4.07 | 3.84 | -3.84 | -519.1% in cell_rise at 3.5 ns, 0.024 pF (ours -0.5461 ns, kit 0.1303 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 9.47 | -9.47 | 6.50 | -6.50 | -18.1% in fall_transition at 0.02 ns, 1 pF (ours 1.338 ns, kit 1.634 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 10.92 | -10.92 | 6.48 | -6.48 | -18.2% in fall_transition at 2.5 ns, 1 pF (ours 1.338 ns, kit 1.635 ns) | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 4.03 | -4.03 | 3.78 | -3.78 | -519.5% in cell_rise at 3.5 ns, 0.024 pF (ours -0.5462 ns, kit 0.1302 ns) | 168 |
| sg13g2_IOPadOut4mA | c2p to pad, combinational | 7.75 | -7.75 | 2.10 | -2.10 | -14.3% in cell_fall at 0.02 ns, 1 pF (ours 2.277 ns, kit 2.656 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p to pad, combinational | 10.97 | -10.97 | 7.38 | -7.38 | -15.4% in rise_transition at 0.33 ns, 1 pF (ours 0.6541 ns, kit 0.7728 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p_en to pad, three_state_enable | 11.46 | -11.46 | 8.36 | -8.36 | -20.2% in fall_transition at 2.5 ns, 1 pF (ours 0.5288 ns, kit 0.6625 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p to pad, combinational | 10.52 | -10.52 | 5.53 | -5.53 | -16.3% in rise_transition at 0.64 ns, 1 pF (ours 0.619 ns, kit 0.7394 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p_en to pad, three_state_enable | 11.28 | -11.28 | 9.57 | -9.57 | -19.9% in fall_transition at 2.5 ns, 1 pF (ours 0.4958 ns, kit 0.6191 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p to pad, combinational | 9.82 | -9.82 | 5.30 | -5.30 | -16.7% in cell_fall at 0.02 ns, 1 pF (ours 2.341 ns, kit 2.812 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p_en to pad, three_state_enable | 11.13 | -11.13 | 5.27 | -5.27 | -17.4% in cell_fall at 0.02 ns, 1 pF (ours 2.312 ns, kit 2.798 ns) | 168 |

Median over all 2688 entries: 8.62%, signed median -8.62%. Worst entry: sg13g2_IOPadInOut16mA, pad to p2c, combinational, -519.5% in cell_rise at 3.5 ns, 0.024 pF (ours -0.5462 ns, kit 0.1302 ns).

## ff against sg13g2_io_fast_1p32V_3p6V_m40C

| Cell | Arc | Delay median (%) | Delay signed median (%) | Transition median (%) | Transition signed median (%) | Worst entry | Entries |
|---|---|---:|---:|---:|---:|---|---:|
| sg13g2_IOPadInOut16mA | c2p to pad, combinational | 10.14 | -10.14 | 8.78 | -8.78 | -16.1% in rise_transition at 0.64 ns, 1 pF (ours 0.3201 ns, kit 0.3815 ns) | 168 |
| sg13g2_IOPadInOut16mA | c2p_en to pad, three_state_enable | 12.75 | -12.75 | 8.13 | -8.13 | -19.7% in fall_transition at 0.17 ns, 1 pF (ours 0.2264 ns, kit 0.282 ns) | 168 |
| sg13g2_IOPadInOut16mA | pad to p2c, combinational | 5.13 | -5.13 | 5.05 | -5.05 | -2020.5% in cell_rise at 3.5 ns, 0.024 pF (ours -1.009 ns, kit 0.05252 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p to pad, combinational | 9.93 | -9.93 | 7.08 | -7.08 | -18.0% in rise_transition at 0.64 ns, 1 pF (ours 0.3003 ns, kit 0.3661 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p_en to pad, three_state_enable | 12.69 | -12.69 | 7.39 | -7.39 | -17.9% in fall_transition at 0.64 ns, 1 pF (ours 0.2132 ns, kit 0.2596 ns) | 168 |
| sg13g2_IOPadInOut30mA | pad to p2c, combinational | 5.14 | -5.14 | 4.98 | -4.98 | -2020.9% in cell_rise at 3.5 ns, 0.024 pF (ours -1.009 ns, kit 0.05251 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 9.09 | -9.09 | 6.83 | -6.83 | -19.0% in cell_fall at 0.02 ns, 1 pF (ours 0.7218 ns, kit 0.8909 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 12.88 | -12.88 | 6.86 | -6.86 | -22.3% in cell_fall at 0.02 ns, 1 pF (ours 0.7054 ns, kit 0.9074 ns) | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 5.11 | -5.11 | 4.95 | -4.95 | -2021.5% in cell_rise at 3.5 ns, 0.024 pF (ours -1.009 ns, kit 0.0525 ns) | 168 |
| sg13g2_IOPadOut16mA | c2p to pad, combinational | 7.94 | -7.94 | 3.37 | -3.37 | -14.2% in cell_fall at 0.02 ns, 1 pF (ours 0.689 ns, kit 0.8029 ns) | 168 |
| sg13g2_IOPadOut30mA | c2p to pad, combinational | 7.35 | -7.35 | 4.21 | -4.21 | -12.1% in cell_fall at 0.33 ns, 2 pF (ours 0.9696 ns, kit 1.103 ns) | 168 |
| sg13g2_IOPadOut4mA | c2p to pad, combinational | 6.48 | -6.48 | 2.58 | -2.58 | -15.0% in cell_fall at 0.02 ns, 1 pF (ours 0.6993 ns, kit 0.8231 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p to pad, combinational | 10.95 | -10.95 | 7.88 | -7.88 | -16.4% in cell_fall at 0.02 ns, 1 pF (ours 0.721 ns, kit 0.8629 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p_en to pad, three_state_enable | 13.62 | -13.62 | 6.86 | -6.86 | -19.1% in cell_fall at 0.02 ns, 1 pF (ours 0.5938 ns, kit 0.7341 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p to pad, combinational | 10.84 | -10.84 | 6.58 | -6.58 | -15.8% in rise_transition at 0.64 ns, 1 pF (ours 0.3021 ns, kit 0.3587 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p_en to pad, three_state_enable | 13.46 | -13.46 | 6.22 | -6.22 | -17.8% in cell_fall at 0.02 ns, 1 pF (ours 0.6296 ns, kit 0.7659 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p to pad, combinational | 9.24 | -9.24 | 5.46 | -5.46 | -19.1% in cell_fall at 0.02 ns, 1 pF (ours 0.7219 ns, kit 0.8927 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p_en to pad, three_state_enable | 13.19 | -13.19 | 5.41 | -5.41 | -22.4% in cell_fall at 0.02 ns, 1 pF (ours 0.7056 ns, kit 0.9098 ns) | 168 |

Median over all 3024 entries: 7.98%, signed median -7.98%. Worst entry: sg13g2_IOPadInOut4mA, pad to p2c, combinational, -2021.5% in cell_rise at 3.5 ns, 0.024 pF (ours -1.009 ns, kit 0.0525 ns).

## sf

The kit ships no sg13g2_io table for sf, so nothing is compared.

## fs

The kit ships no sg13g2_io table for fs, so nothing is compared.

## tt_1p5 against sg13g2_io_typ_1p5V_3p3V_25C

| Cell | Arc | Delay median (%) | Delay signed median (%) | Transition median (%) | Transition signed median (%) | Worst entry | Entries |
|---|---|---:|---:|---:|---:|---|---:|
| sg13g2_IOPadInOut16mA | c2p to pad, combinational | 9.82 | -9.82 | 8.00 | -8.00 | -16.5% in rise_transition at 0.33 ns, 1 pF (ours 0.434 ns, kit 0.5196 ns) | 168 |
| sg13g2_IOPadInOut16mA | c2p_en to pad, three_state_enable | 12.69 | -12.69 | 7.82 | -7.82 | -21.7% in cell_fall at 2.5 ns, 1 pF (ours 0.6924 ns, kit 0.8848 ns) | 168 |
| sg13g2_IOPadInOut16mA | pad to p2c, combinational | 4.87 | -4.87 | 4.60 | -4.60 | -1131.6% in cell_rise at 3.5 ns, 0.024 pF (ours -0.7686 ns, kit 0.0745 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p to pad, combinational | 9.54 | -9.54 | 6.09 | -6.09 | -17.8% in rise_transition at 0.33 ns, 1 pF (ours 0.4103 ns, kit 0.4989 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p_en to pad, three_state_enable | 12.75 | -12.75 | 7.21 | -7.21 | -19.9% in cell_fall at 2.5 ns, 1 pF (ours 0.7546 ns, kit 0.9426 ns) | 168 |
| sg13g2_IOPadInOut30mA | pad to p2c, combinational | 4.87 | -4.87 | 4.65 | -4.65 | -1130.8% in cell_rise at 3.5 ns, 0.024 pF (ours -0.7686 ns, kit 0.07457 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 8.89 | -8.89 | 6.59 | -6.59 | -20.8% in cell_fall at 0.02 ns, 1 pF (ours 0.8461 ns, kit 1.069 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 12.82 | -12.82 | 6.59 | -6.59 | -25.6% in cell_fall at 2.5 ns, 1 pF (ours 0.8402 ns, kit 1.13 ns) | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 4.87 | -4.87 | 4.66 | -4.66 | -1131.4% in cell_rise at 3.5 ns, 0.024 pF (ours -0.7686 ns, kit 0.07452 ns) | 168 |
| sg13g2_IOPadOut16mA | c2p to pad, combinational | 7.83 | -7.83 | 2.80 | -2.80 | -15.1% in cell_fall at 0.02 ns, 1 pF (ours 0.8182 ns, kit 0.9635 ns) | 168 |
| sg13g2_IOPadOut30mA | c2p to pad, combinational | 7.00 | -7.00 | 3.09 | -3.09 | -12.2% in cell_fall at 0.02 ns, 2 pF (ours 1.17 ns, kit 1.333 ns) | 168 |
| sg13g2_IOPadOut4mA | c2p to pad, combinational | 6.27 | -6.27 | 2.37 | -2.37 | -16.3% in cell_fall at 0.02 ns, 1 pF (ours 0.8337 ns, kit 0.9963 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p to pad, combinational | 10.62 | -10.62 | 7.55 | -7.55 | -17.4% in cell_fall at 0.02 ns, 1 pF (ours 0.8489 ns, kit 1.027 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p_en to pad, three_state_enable | 13.41 | -13.41 | 6.75 | -6.75 | -22.6% in cell_fall at 2.5 ns, 1 pF (ours 0.6935 ns, kit 0.8955 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p to pad, combinational | 10.43 | -10.43 | 5.93 | -5.93 | -15.8% in rise_transition at 0.64 ns, 1 pF (ours 0.4128 ns, kit 0.4904 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p_en to pad, three_state_enable | 13.44 | -13.44 | 6.21 | -6.21 | -20.8% in cell_fall at 2.5 ns, 1 pF (ours 0.7551 ns, kit 0.954 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p to pad, combinational | 9.01 | -9.01 | 5.36 | -5.36 | -20.9% in cell_fall at 0.02 ns, 1 pF (ours 0.8465 ns, kit 1.071 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p_en to pad, three_state_enable | 12.95 | -12.95 | 5.35 | -5.35 | -25.6% in cell_fall at 2.5 ns, 1 pF (ours 0.8408 ns, kit 1.13 ns) | 168 |

Median over all 3024 entries: 7.66%, signed median -7.66%. Worst entry: sg13g2_IOPadInOut16mA, pad to p2c, combinational, -1131.6% in cell_rise at 3.5 ns, 0.024 pF (ours -0.7686 ns, kit 0.0745 ns).

## ss_1p35 against sg13g2_io_slow_1p35V_3p0V_125C

| Cell | Arc | Delay median (%) | Delay signed median (%) | Transition median (%) | Transition signed median (%) | Worst entry | Entries |
|---|---|---:|---:|---:|---:|---|---:|
| sg13g2_IOPadInOut16mA | c2p to pad, combinational | 9.53 | -9.53 | 7.73 | -7.73 | -16.6% in rise_transition at 0.02 ns, 1 pF (ours 0.651 ns, kit 0.7809 ns) | 168 |
| sg13g2_IOPadInOut16mA | c2p_en to pad, three_state_enable | 10.55 | -10.55 | 9.07 | -9.07 | -22.6% in fall_transition at 1.26 ns, 1 pF (ours 0.5112 ns, kit 0.6601 ns) | 168 |
| sg13g2_IOPadInOut16mA | pad to p2c, combinational | 4.25 | -4.25 | 3.91 | -3.91 | -570.1% in cell_rise at 3.5 ns, 0.024 pF (ours -0.5368 ns, kit 0.1142 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p to pad, combinational | 9.29 | -9.29 | 5.63 | -5.63 | -17.9% in rise_transition at 0.17 ns, 1 pF (ours 0.6131 ns, kit 0.747 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p_en to pad, three_state_enable | 10.91 | -10.91 | 10.21 | -10.21 | -21.7% in fall_transition at 2.5 ns, 1 pF (ours 0.4842 ns, kit 0.6183 ns) | 168 |
| sg13g2_IOPadInOut30mA | pad to p2c, combinational | 4.26 | -4.26 | 3.94 | -3.94 | -569.8% in cell_rise at 3.5 ns, 0.024 pF (ours -0.5369 ns, kit 0.1143 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 8.71 | -8.71 | 6.42 | -6.42 | -20.0% in cell_fall at 0.02 ns, 1 pF (ours 1.39 ns, kit 1.739 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 10.82 | -10.82 | 6.36 | -6.36 | -21.7% in cell_fall at 0.02 ns, 1 pF (ours 1.354 ns, kit 1.728 ns) | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 4.33 | -4.33 | 3.84 | -3.84 | -569.4% in cell_rise at 3.5 ns, 0.024 pF (ours -0.5368 ns, kit 0.1144 ns) | 168 |
| sg13g2_IOPadOut16mA | c2p to pad, combinational | 7.73 | -7.73 | 2.31 | -2.31 | -14.4% in cell_fall at 0.02 ns, 1 pF (ours 1.339 ns, kit 1.564 ns) | 168 |
| sg13g2_IOPadOut30mA | c2p to pad, combinational | 7.01 | -7.01 | 2.44 | -2.44 | -11.9% in cell_fall at 0.02 ns, 2 pF (ours 1.871 ns, kit 2.122 ns) | 168 |
| sg13g2_IOPadOut4mA | c2p to pad, combinational | 6.32 | -6.32 | 2.13 | -2.13 | -16.0% in cell_fall at 0.02 ns, 1 pF (ours 1.375 ns, kit 1.636 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p to pad, combinational | 10.33 | -10.33 | 7.31 | -7.31 | -16.4% in cell_fall at 0.02 ns, 1 pF (ours 1.385 ns, kit 1.656 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p_en to pad, three_state_enable | 11.21 | -11.21 | 8.40 | -8.40 | -21.0% in fall_transition at 2.5 ns, 1 pF (ours 0.5157 ns, kit 0.6528 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p to pad, combinational | 10.15 | -10.15 | 5.35 | -5.35 | -16.1% in rise_transition at 0.33 ns, 1 pF (ours 0.6164 ns, kit 0.7348 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p_en to pad, three_state_enable | 11.61 | -11.61 | 9.47 | -9.47 | -20.2% in fall_transition at 2.5 ns, 1 pF (ours 0.4894 ns, kit 0.6131 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p to pad, combinational | 8.84 | -8.84 | 5.30 | -5.30 | -20.2% in cell_fall at 0.02 ns, 1 pF (ours 1.391 ns, kit 1.743 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p_en to pad, three_state_enable | 10.83 | -10.83 | 5.28 | -5.28 | -21.7% in cell_fall at 0.02 ns, 1 pF (ours 1.354 ns, kit 1.729 ns) | 168 |

Median over all 3024 entries: 7.60%, signed median -7.60%. Worst entry: sg13g2_IOPadInOut16mA, pad to p2c, combinational, -570.1% in cell_rise at 3.5 ns, 0.024 pF (ours -0.5368 ns, kit 0.1142 ns).

## ff_1p65 against sg13g2_io_fast_1p65V_3p6V_m40C

| Cell | Arc | Delay median (%) | Delay signed median (%) | Transition median (%) | Transition signed median (%) | Worst entry | Entries |
|---|---|---:|---:|---:|---:|---|---:|
| sg13g2_IOPadInOut16mA | c2p to pad, combinational | 10.45 | -10.45 | 8.42 | -8.42 | -16.9% in cell_fall at 0.02 ns, 1 pF (ours 0.585 ns, kit 0.7044 ns) | 168 |
| sg13g2_IOPadInOut16mA | c2p_en to pad, three_state_enable | 13.47 | -13.47 | 7.96 | -7.96 | -26.2% in cell_fall at 2.5 ns, 1 pF (ours 0.4399 ns, kit 0.5963 ns) | 168 |
| sg13g2_IOPadInOut16mA | pad to p2c, combinational | 5.75 | -5.75 | 4.86 | -4.86 | -2043.4% in cell_rise at 3.5 ns, 0.024 pF (ours -0.9608 ns, kit 0.04944 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p to pad, combinational | 10.13 | -10.13 | 7.10 | -7.10 | -17.8% in rise_transition at 0.17 ns, 1 pF (ours 0.3 ns, kit 0.3647 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p_en to pad, three_state_enable | 13.06 | -13.06 | 7.42 | -7.42 | -23.9% in cell_fall at 2.5 ns, 1 pF (ours 0.4787 ns, kit 0.6288 ns) | 168 |
| sg13g2_IOPadInOut30mA | pad to p2c, combinational | 5.92 | -5.92 | 4.87 | -4.87 | -2041.6% in cell_rise at 3.5 ns, 0.024 pF (ours -0.9608 ns, kit 0.04949 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 9.08 | -9.08 | 6.74 | -6.74 | -21.3% in cell_fall at 0.02 ns, 1 pF (ours 0.5789 ns, kit 0.7353 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 13.70 | -13.70 | 6.70 | -6.70 | -28.9% in cell_fall at 2.5 ns, 1 pF (ours 0.5507 ns, kit 0.7749 ns) | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 5.72 | -5.72 | 4.94 | -4.94 | -2043.8% in cell_rise at 3.5 ns, 0.024 pF (ours -0.9608 ns, kit 0.04943 ns) | 168 |
| sg13g2_IOPadOut16mA | c2p to pad, combinational | 8.01 | -8.01 | 3.38 | -3.38 | -15.4% in cell_fall at 0.02 ns, 1 pF (ours 0.5673 ns, kit 0.6705 ns) | 168 |
| sg13g2_IOPadOut30mA | c2p to pad, combinational | 7.21 | -7.21 | 4.11 | -4.11 | -12.6% in cell_fall at 0.02 ns, 2 pF (ours 0.822 ns, kit 0.9404 ns) | 168 |
| sg13g2_IOPadOut4mA | c2p to pad, combinational | 6.63 | -6.63 | 2.60 | -2.60 | -16.3% in cell_fall at 0.02 ns, 1 pF (ours 0.5742 ns, kit 0.6861 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p to pad, combinational | 11.12 | -11.12 | 7.88 | -7.88 | -18.0% in cell_fall at 0.02 ns, 1 pF (ours 0.5849 ns, kit 0.7134 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p_en to pad, three_state_enable | 14.18 | -14.18 | 7.01 | -7.01 | -26.8% in cell_fall at 2.5 ns, 1 pF (ours 0.4407 ns, kit 0.6024 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p to pad, combinational | 11.00 | -11.00 | 6.56 | -6.56 | -15.5% in rise_transition at 0.33 ns, 1 pF (ours 0.3018 ns, kit 0.3571 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p_en to pad, three_state_enable | 13.76 | -13.76 | 6.43 | -6.43 | -24.5% in cell_fall at 2.5 ns, 1 pF (ours 0.4791 ns, kit 0.6346 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p to pad, combinational | 9.17 | -9.17 | 5.45 | -5.45 | -21.2% in cell_fall at 0.02 ns, 1 pF (ours 0.5794 ns, kit 0.7358 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p_en to pad, three_state_enable | 13.88 | -13.88 | 5.45 | -5.45 | -28.9% in cell_fall at 2.5 ns, 1 pF (ours 0.5513 ns, kit 0.7755 ns) | 168 |

Median over all 3024 entries: 7.99%, signed median -7.99%. Worst entry: sg13g2_IOPadInOut4mA, pad to p2c, combinational, -2043.8% in cell_rise at 3.5 ns, 0.024 pF (ours -0.9608 ns, kit 0.04943 ns).

## Timed paths

Written from the release run at commit c4a76ad, by tools/release.py. Each figure is the worst arrival error of its kind of path over every pad of the corner's library, OpenSTA with our Liberty, the kit's stdcell Liberty and our SPEF against ngspice with the wire as 64 pi sections a wire (doc/method.rst, Timed paths). The bound is 10% on the arrival and 0.5% on the SDF IOPATH. Slews at the path's end are printed by the bench and not bounded.

| Corner | Out (%) | Enable (%) | In (%) | Worst out path | SDF IOPATH (%) | OpenSTA clean |
|---|---:|---:|---:|---|---:|---:|
| tt | 7.77 | 1.11 | 3.06 | out_out16ma_5pf rise | 0.0000 | 1 |
| ss | 9.94 | 0.96 | 3.30 | out_out4ma_5pf rise | 0.0000 | 1 |
| ff | 3.74 | 1.18 | 2.56 | out_out30ma_5pf rise | 0.0000 | 1 |
| sf | not timed | | | | | |
| fs | not timed | | | | | |
| tt_1p5 | 2.58 | 1.58 | 1.86 | out_out30ma_5pf rise | 0.0000 | 1 |
| ss_1p35 | 3.69 | 1.45 | 2.02 | out_out30ma_5pf rise | 0.0000 | 1 |
| ff_1p65 | 1.90 | 1.46 | 1.13 | out_out30ma_5pf rise | 0.0000 | 1 |
