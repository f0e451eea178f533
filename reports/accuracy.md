# Accuracy against the kit

Written by icpadlimits.benches.reference from the Liberty of this build and the kit's sg13g2_io Liberty of the same corner. Each entry of our delay and transition tables of the c2p-to-pad, enable and pad-to-p2c arcs is compared with the kit's at the kit's index points, on the plain netlist. Disable arcs stay out, because the kit's follow another definition. An entry's error is ours over the kit's less 1, so a positive error is slower than the kit. The gated figure is the median of the unsigned error over a corner, and its bound is 25%. The signed median gives the side, and the worst entry the largest unsigned error with its sign, table, input slew, load and both values. A kit delay near zero, as on pad-to-p2c arcs with slow pad edges, makes a large relative error of a few ps, which the median passes over. The committed copy comes from the release run that reports/release.md names.

## tt against sg13g2_io_typ_1p2V_3p3V_25C

| Cell | Arc | Delay median (%) | Delay signed median (%) | Transition median (%) | Transition signed median (%) | Worst entry | Entries |
|---|---|---:|---:|---:|---:|---|---:|
| sg13g2_IOPadInOut16mA | c2p to pad, combinational | 9.89 | -9.89 | 8.38 | -8.38 | -16.5% in rise_transition at 0.33 ns, 1 pF (ours 0.4348 ns, kit 0.521 ns) | 168 |
| sg13g2_IOPadInOut16mA | c2p_en to pad, three_state_enable | 12.03 | -12.03 | 7.82 | -7.82 | -19.9% in fall_transition at 1.26 ns, 1 pF (ours 0.3264 ns, kit 0.4077 ns) | 168 |
| sg13g2_IOPadInOut16mA | pad to p2c, combinational | 4.40 | -4.40 | 4.50 | -4.50 | -1048.2% in cell_rise at 3.5 ns, 0.024 pF (ours -0.7892 ns, kit 0.08323 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p to pad, combinational | 9.46 | -9.46 | 6.12 | -6.12 | -17.9% in rise_transition at 0.33 ns, 1 pF (ours 0.4114 ns, kit 0.5014 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p_en to pad, three_state_enable | 11.94 | -11.94 | 7.38 | -7.38 | -18.3% in fall_transition at 2.5 ns, 1 pF (ours 0.308 ns, kit 0.3768 ns) | 168 |
| sg13g2_IOPadInOut30mA | pad to p2c, combinational | 4.55 | -4.55 | 4.57 | -4.57 | -1049.3% in cell_rise at 3.5 ns, 0.024 pF (ours -0.7892 ns, kit 0.08313 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 8.99 | -8.99 | 6.56 | -6.56 | -18.2% in fall_transition at 2.5 ns, 1 pF (ours 0.8463 ns, kit 1.035 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 12.44 | -12.44 | 6.62 | -6.62 | -20.0% in cell_fall at 0.02 ns, 1 pF (ours 1.167 ns, kit 1.459 ns) | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 4.51 | -4.51 | 4.50 | -4.50 | -1049.2% in cell_rise at 3.5 ns, 0.024 pF (ours -0.7891 ns, kit 0.08314 ns) | 168 |
| sg13g2_IOPadOut16mA | c2p to pad, combinational | 7.30 | -7.30 | 2.80 | -2.80 | -13.6% in cell_fall at 0.64 ns, 1 pF (ours 1.174 ns, kit 1.359 ns) | 168 |
| sg13g2_IOPadOut30mA | c2p to pad, combinational | 6.87 | -6.87 | 3.14 | -3.14 | -11.7% in cell_fall at 0.64 ns, 2 pF (ours 1.521 ns, kit 1.723 ns) | 168 |
| sg13g2_IOPadOut4mA | c2p to pad, combinational | 5.37 | -5.15 | 2.29 | -2.29 | -14.7% in cell_fall at 0.64 ns, 1 pF (ours 1.194 ns, kit 1.399 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p to pad, combinational | 10.71 | -10.71 | 7.70 | -7.70 | -15.0% in rise_transition at 0.64 ns, 1 pF (ours 0.4361 ns, kit 0.5132 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p_en to pad, three_state_enable | 12.83 | -12.83 | 6.93 | -6.93 | -18.1% in fall_transition at 2.5 ns, 1 pF (ours 0.3284 ns, kit 0.4011 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p to pad, combinational | 10.45 | -10.45 | 5.96 | -5.96 | -16.0% in rise_transition at 0.64 ns, 1 pF (ours 0.4136 ns, kit 0.4926 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p_en to pad, three_state_enable | 12.78 | -12.78 | 6.25 | -6.25 | -16.8% in fall_transition at 2.5 ns, 1 pF (ours 0.3104 ns, kit 0.3731 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p to pad, combinational | 9.17 | -9.17 | 5.29 | -5.29 | -17.8% in cell_fall at 0.02 ns, 1 pF (ours 1.187 ns, kit 1.444 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p_en to pad, three_state_enable | 12.65 | -12.65 | 5.34 | -5.34 | -20.3% in cell_fall at 0.02 ns, 1 pF (ours 1.167 ns, kit 1.464 ns) | 168 |

Median over all 3024 entries: 7.83%, signed median -7.83%. Worst entry: sg13g2_IOPadInOut30mA, pad to p2c, combinational, -1049.3% in cell_rise at 3.5 ns, 0.024 pF (ours -0.7892 ns, kit 0.08313 ns).

## ss against sg13g2_io_slow_1p08V_3p0V_125C

| Cell | Arc | Delay median (%) | Delay signed median (%) | Transition median (%) | Transition signed median (%) | Worst entry | Entries |
|---|---|---:|---:|---:|---:|---|---:|
| sg13g2_IOPadInOut16mA | c2p to pad, combinational | 9.76 | -9.76 | 8.11 | -8.11 | -16.8% in rise_transition at 0.33 ns, 1 pF (ours 0.6514 ns, kit 0.7831 ns) | 168 |
| sg13g2_IOPadInOut16mA | c2p_en to pad, three_state_enable | 10.57 | -10.57 | 9.04 | -9.04 | -21.7% in fall_transition at 1.26 ns, 1 pF (ours 0.5251 ns, kit 0.6709 ns) | 168 |
| sg13g2_IOPadInOut16mA | pad to p2c, combinational | 4.05 | -4.05 | 3.84 | -3.84 | -519.5% in cell_rise at 3.5 ns, 0.024 pF (ours -0.5462 ns, kit 0.1302 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p to pad, combinational | 9.33 | -9.33 | 5.61 | -5.61 | -18.0% in rise_transition at 0.33 ns, 1 pF (ours 0.6165 ns, kit 0.7516 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p_en to pad, three_state_enable | 10.17 | -10.17 | 10.37 | -10.37 | -21.4% in fall_transition at 2.5 ns, 1 pF (ours 0.4917 ns, kit 0.6256 ns) | 168 |
| sg13g2_IOPadInOut30mA | pad to p2c, combinational | 4.07 | -4.07 | 3.84 | -3.84 | -519.1% in cell_rise at 3.5 ns, 0.024 pF (ours -0.5461 ns, kit 0.1303 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 9.32 | -9.32 | 6.50 | -6.50 | -18.1% in fall_transition at 0.02 ns, 1 pF (ours 1.339 ns, kit 1.634 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 10.79 | -10.79 | 6.48 | -6.48 | -18.2% in fall_transition at 2.5 ns, 1 pF (ours 1.337 ns, kit 1.635 ns) | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 4.03 | -4.03 | 3.78 | -3.78 | -519.5% in cell_rise at 3.5 ns, 0.024 pF (ours -0.5462 ns, kit 0.1302 ns) | 168 |
| sg13g2_IOPadOut16mA | c2p to pad, combinational | 8.08 | -7.68 | 2.35 | -2.35 | +15.8% in cell_rise at 2.5 ns, 1 pF (ours 4.442 ns, kit 3.834 ns) | 168 |
| sg13g2_IOPadOut30mA | c2p to pad, combinational | 7.39 | -7.16 | 2.43 | -2.43 | +13.6% in cell_rise at 2.5 ns, 2 pF (ours 4.925 ns, kit 4.335 ns) | 168 |
| sg13g2_IOPadOut4mA | c2p to pad, combinational | 6.80 | -5.79 | 2.10 | -2.10 | +15.1% in cell_rise at 2.5 ns, 1 pF (ours 4.462 ns, kit 3.875 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p to pad, combinational | 10.70 | -10.70 | 7.39 | -7.39 | -15.4% in rise_transition at 2.5 ns, 1 pF (ours 0.6544 ns, kit 0.7731 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p_en to pad, three_state_enable | 11.36 | -11.36 | 8.42 | -8.42 | -20.2% in fall_transition at 2.5 ns, 1 pF (ours 0.5287 ns, kit 0.6625 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p to pad, combinational | 10.31 | -10.31 | 5.40 | -5.40 | -16.3% in rise_transition at 0.64 ns, 1 pF (ours 0.6189 ns, kit 0.7394 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p_en to pad, three_state_enable | 11.04 | -11.04 | 9.62 | -9.62 | -20.0% in fall_transition at 2.5 ns, 1 pF (ours 0.4955 ns, kit 0.6191 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p to pad, combinational | 9.67 | -9.67 | 5.26 | -5.26 | -16.6% in cell_fall at 0.02 ns, 1 pF (ours 2.345 ns, kit 2.812 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p_en to pad, three_state_enable | 10.99 | -10.99 | 5.26 | -5.26 | -17.3% in cell_fall at 0.02 ns, 1 pF (ours 2.315 ns, kit 2.798 ns) | 168 |

Median over all 3024 entries: 8.12%, signed median -8.07%. Worst entry: sg13g2_IOPadInOut16mA, pad to p2c, combinational, -519.5% in cell_rise at 3.5 ns, 0.024 pF (ours -0.5462 ns, kit 0.1302 ns).

## ff against sg13g2_io_fast_1p32V_3p6V_m40C

| Cell | Arc | Delay median (%) | Delay signed median (%) | Transition median (%) | Transition signed median (%) | Worst entry | Entries |
|---|---|---:|---:|---:|---:|---|---:|
| sg13g2_IOPadInOut16mA | c2p to pad, combinational | 9.93 | -9.93 | 8.76 | -8.76 | -16.2% in rise_transition at 0.64 ns, 1 pF (ours 0.3196 ns, kit 0.3815 ns) | 168 |
| sg13g2_IOPadInOut16mA | c2p_en to pad, three_state_enable | 12.60 | -12.60 | 8.16 | -8.16 | -19.7% in fall_transition at 2.5 ns, 1 pF (ours 0.2264 ns, kit 0.282 ns) | 168 |
| sg13g2_IOPadInOut16mA | pad to p2c, combinational | 5.13 | -5.13 | 5.05 | -5.05 | -2020.5% in cell_rise at 3.5 ns, 0.024 pF (ours -1.009 ns, kit 0.05252 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p to pad, combinational | 9.77 | -9.77 | 7.05 | -7.05 | -18.0% in rise_transition at 0.64 ns, 1 pF (ours 0.3002 ns, kit 0.3661 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p_en to pad, three_state_enable | 12.54 | -12.54 | 7.46 | -7.46 | -17.9% in fall_transition at 0.64 ns, 1 pF (ours 0.2132 ns, kit 0.2596 ns) | 168 |
| sg13g2_IOPadInOut30mA | pad to p2c, combinational | 5.14 | -5.14 | 4.98 | -4.98 | -2020.9% in cell_rise at 3.5 ns, 0.024 pF (ours -1.009 ns, kit 0.05251 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 8.94 | -8.94 | 6.78 | -6.78 | -18.8% in fall_transition at 2.5 ns, 1 pF (ours 0.5956 ns, kit 0.7331 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 12.78 | -12.78 | 6.87 | -6.87 | -22.1% in cell_fall at 0.02 ns, 1 pF (ours 0.707 ns, kit 0.9074 ns) | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 5.11 | -5.11 | 4.95 | -4.95 | -2021.5% in cell_rise at 3.5 ns, 0.024 pF (ours -1.009 ns, kit 0.0525 ns) | 168 |
| sg13g2_IOPadOut16mA | c2p to pad, combinational | 7.28 | -7.28 | 3.39 | -3.39 | -14.3% in cell_fall at 0.33 ns, 1 pF (ours 0.7162 ns, kit 0.8353 ns) | 168 |
| sg13g2_IOPadOut30mA | c2p to pad, combinational | 7.02 | -7.02 | 4.22 | -4.22 | -12.2% in cell_fall at 0.33 ns, 2 pF (ours 0.969 ns, kit 1.103 ns) | 168 |
| sg13g2_IOPadOut4mA | c2p to pad, combinational | 5.06 | -5.06 | 2.57 | -2.57 | -15.1% in cell_fall at 0.33 ns, 1 pF (ours 0.7264 ns, kit 0.8554 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p to pad, combinational | 10.75 | -10.75 | 7.92 | -7.92 | -16.2% in cell_fall at 0.02 ns, 1 pF (ours 0.7234 ns, kit 0.8629 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p_en to pad, three_state_enable | 13.45 | -13.45 | 6.91 | -6.91 | -18.9% in cell_fall at 0.02 ns, 1 pF (ours 0.5955 ns, kit 0.7341 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p to pad, combinational | 10.70 | -10.70 | 6.63 | -6.63 | -15.8% in rise_transition at 1.26 ns, 1 pF (ours 0.3022 ns, kit 0.3587 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p_en to pad, three_state_enable | 13.28 | -13.28 | 6.50 | -6.50 | -17.6% in cell_fall at 0.02 ns, 1 pF (ours 0.6311 ns, kit 0.7659 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p to pad, combinational | 9.09 | -9.09 | 5.43 | -5.43 | -18.9% in cell_fall at 0.02 ns, 1 pF (ours 0.724 ns, kit 0.8927 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p_en to pad, three_state_enable | 13.09 | -13.09 | 5.40 | -5.40 | -22.3% in cell_fall at 0.02 ns, 1 pF (ours 0.7072 ns, kit 0.9098 ns) | 168 |

Median over all 3024 entries: 7.89%, signed median -7.89%. Worst entry: sg13g2_IOPadInOut4mA, pad to p2c, combinational, -2021.5% in cell_rise at 3.5 ns, 0.024 pF (ours -1.009 ns, kit 0.0525 ns).

## sf

The kit ships no sg13g2_io table for sf, so nothing is compared.

## fs

The kit ships no sg13g2_io table for fs, so nothing is compared.

## tt_1p5 against sg13g2_io_typ_1p5V_3p3V_25C

| Cell | Arc | Delay median (%) | Delay signed median (%) | Transition median (%) | Transition signed median (%) | Worst entry | Entries |
|---|---|---:|---:|---:|---:|---|---:|
| sg13g2_IOPadInOut16mA | c2p to pad, combinational | 9.48 | -9.48 | 8.05 | -8.05 | -16.5% in rise_transition at 2.5 ns, 1 pF (ours 0.4354 ns, kit 0.5214 ns) | 168 |
| sg13g2_IOPadInOut16mA | c2p_en to pad, three_state_enable | 12.32 | -12.32 | 7.89 | -7.89 | -20.5% in fall_transition at 0.64 ns, 1 pF (ours 0.3225 ns, kit 0.4057 ns) | 168 |
| sg13g2_IOPadInOut16mA | pad to p2c, combinational | 4.87 | -4.87 | 4.60 | -4.60 | -1131.6% in cell_rise at 3.5 ns, 0.024 pF (ours -0.7686 ns, kit 0.0745 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p to pad, combinational | 9.35 | -9.35 | 6.14 | -6.14 | -17.8% in rise_transition at 0.17 ns, 1 pF (ours 0.4103 ns, kit 0.4989 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p_en to pad, three_state_enable | 12.40 | -12.40 | 7.22 | -7.22 | -18.6% in fall_transition at 2.5 ns, 1 pF (ours 0.3064 ns, kit 0.3765 ns) | 168 |
| sg13g2_IOPadInOut30mA | pad to p2c, combinational | 4.87 | -4.87 | 4.65 | -4.65 | -1130.8% in cell_rise at 3.5 ns, 0.024 pF (ours -0.7686 ns, kit 0.07457 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 8.57 | -8.57 | 6.58 | -6.58 | -20.6% in cell_fall at 0.02 ns, 1 pF (ours 0.8481 ns, kit 1.069 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 12.59 | -12.59 | 6.59 | -6.59 | -24.6% in cell_fall at 0.02 ns, 1 pF (ours 0.8219 ns, kit 1.089 ns) | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 4.87 | -4.87 | 4.66 | -4.66 | -1131.4% in cell_rise at 3.5 ns, 0.024 pF (ours -0.7686 ns, kit 0.07452 ns) | 168 |
| sg13g2_IOPadOut16mA | c2p to pad, combinational | 7.18 | -7.18 | 2.76 | -2.76 | -14.9% in cell_fall at 0.02 ns, 1 pF (ours 0.8198 ns, kit 0.9635 ns) | 168 |
| sg13g2_IOPadOut30mA | c2p to pad, combinational | 6.75 | -6.75 | 3.08 | -3.08 | -12.1% in cell_fall at 0.02 ns, 2 pF (ours 1.172 ns, kit 1.333 ns) | 168 |
| sg13g2_IOPadOut4mA | c2p to pad, combinational | 5.53 | -5.53 | 2.34 | -2.34 | -16.2% in cell_fall at 0.02 ns, 1 pF (ours 0.8352 ns, kit 0.9963 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p to pad, combinational | 10.28 | -10.28 | 7.58 | -7.58 | -17.2% in cell_fall at 0.02 ns, 1 pF (ours 0.851 ns, kit 1.027 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p_en to pad, three_state_enable | 13.08 | -13.08 | 6.89 | -6.89 | -21.1% in cell_fall at 0.02 ns, 1 pF (ours 0.6752 ns, kit 0.8559 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p to pad, combinational | 10.19 | -10.19 | 6.01 | -6.01 | -15.9% in rise_transition at 0.17 ns, 1 pF (ours 0.4125 ns, kit 0.4904 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p_en to pad, three_state_enable | 13.19 | -13.19 | 6.42 | -6.42 | -19.3% in cell_fall at 0.02 ns, 1 pF (ours 0.7372 ns, kit 0.9135 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p to pad, combinational | 8.73 | -8.73 | 5.37 | -5.37 | -20.7% in cell_fall at 0.02 ns, 1 pF (ours 0.8485 ns, kit 1.071 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p_en to pad, three_state_enable | 12.71 | -12.71 | 5.34 | -5.34 | -24.5% in cell_fall at 0.02 ns, 1 pF (ours 0.8225 ns, kit 1.09 ns) | 168 |

Median over all 3024 entries: 7.58%, signed median -7.58%. Worst entry: sg13g2_IOPadInOut16mA, pad to p2c, combinational, -1131.6% in cell_rise at 3.5 ns, 0.024 pF (ours -0.7686 ns, kit 0.0745 ns).

## ss_1p35 against sg13g2_io_slow_1p35V_3p0V_125C

| Cell | Arc | Delay median (%) | Delay signed median (%) | Transition median (%) | Transition signed median (%) | Worst entry | Entries |
|---|---|---:|---:|---:|---:|---|---:|
| sg13g2_IOPadInOut16mA | c2p to pad, combinational | 9.34 | -9.34 | 7.73 | -7.73 | -16.6% in rise_transition at 0.64 ns, 1 pF (ours 0.6511 ns, kit 0.7809 ns) | 168 |
| sg13g2_IOPadInOut16mA | c2p_en to pad, three_state_enable | 10.26 | -10.26 | 9.11 | -9.11 | -22.6% in fall_transition at 2.5 ns, 1 pF (ours 0.5107 ns, kit 0.6601 ns) | 168 |
| sg13g2_IOPadInOut16mA | pad to p2c, combinational | 4.25 | -4.25 | 3.91 | -3.91 | -570.1% in cell_rise at 3.5 ns, 0.024 pF (ours -0.5368 ns, kit 0.1142 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p to pad, combinational | 9.05 | -9.05 | 5.62 | -5.62 | -17.9% in rise_transition at 1.26 ns, 1 pF (ours 0.6134 ns, kit 0.747 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p_en to pad, three_state_enable | 10.74 | -10.74 | 10.27 | -10.27 | -21.8% in fall_transition at 2.5 ns, 1 pF (ours 0.4836 ns, kit 0.6183 ns) | 168 |
| sg13g2_IOPadInOut30mA | pad to p2c, combinational | 4.26 | -4.26 | 3.94 | -3.94 | -569.8% in cell_rise at 3.5 ns, 0.024 pF (ours -0.5369 ns, kit 0.1143 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 8.54 | -8.54 | 6.41 | -6.41 | -19.9% in cell_fall at 0.02 ns, 1 pF (ours 1.393 ns, kit 1.739 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 10.59 | -10.59 | 6.37 | -6.37 | -21.5% in cell_fall at 0.02 ns, 1 pF (ours 1.356 ns, kit 1.728 ns) | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 4.33 | -4.33 | 3.84 | -3.84 | -569.4% in cell_rise at 3.5 ns, 0.024 pF (ours -0.5368 ns, kit 0.1144 ns) | 168 |
| sg13g2_IOPadOut16mA | c2p to pad, combinational | 6.94 | -6.94 | 2.32 | -2.32 | -14.3% in cell_fall at 0.64 ns, 1 pF (ours 1.403 ns, kit 1.637 ns) | 168 |
| sg13g2_IOPadOut30mA | c2p to pad, combinational | 6.43 | -6.43 | 2.43 | -2.43 | -11.7% in cell_fall at 0.02 ns, 2 pF (ours 1.874 ns, kit 2.122 ns) | 168 |
| sg13g2_IOPadOut4mA | c2p to pad, combinational | 5.22 | -5.22 | 2.11 | -2.11 | -15.8% in cell_fall at 0.02 ns, 1 pF (ours 1.377 ns, kit 1.636 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p to pad, combinational | 10.14 | -10.14 | 7.35 | -7.35 | -16.3% in cell_fall at 0.02 ns, 1 pF (ours 1.387 ns, kit 1.656 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p_en to pad, three_state_enable | 10.94 | -10.94 | 8.52 | -8.52 | -21.3% in fall_transition at 1.26 ns, 1 pF (ours 0.5136 ns, kit 0.6528 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p to pad, combinational | 9.98 | -9.98 | 5.54 | -5.54 | -16.1% in rise_transition at 0.64 ns, 1 pF (ours 0.6168 ns, kit 0.7348 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p_en to pad, three_state_enable | 11.45 | -11.45 | 9.49 | -9.49 | -20.6% in fall_transition at 2.5 ns, 1 pF (ours 0.4865 ns, kit 0.6131 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p to pad, combinational | 8.65 | -8.65 | 5.29 | -5.29 | -20.1% in cell_fall at 0.02 ns, 1 pF (ours 1.393 ns, kit 1.743 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p_en to pad, three_state_enable | 10.64 | -10.64 | 5.28 | -5.28 | -21.6% in cell_fall at 0.02 ns, 1 pF (ours 1.356 ns, kit 1.729 ns) | 168 |

Median over all 3024 entries: 7.47%, signed median -7.47%. Worst entry: sg13g2_IOPadInOut16mA, pad to p2c, combinational, -570.1% in cell_rise at 3.5 ns, 0.024 pF (ours -0.5368 ns, kit 0.1142 ns).

## ff_1p65 against sg13g2_io_fast_1p65V_3p6V_m40C

| Cell | Arc | Delay median (%) | Delay signed median (%) | Transition median (%) | Transition signed median (%) | Worst entry | Entries |
|---|---|---:|---:|---:|---:|---|---:|
| sg13g2_IOPadInOut16mA | c2p to pad, combinational | 9.78 | -9.78 | 8.50 | -8.50 | -16.7% in cell_fall at 0.02 ns, 1 pF (ours 0.5869 ns, kit 0.7044 ns) | 168 |
| sg13g2_IOPadInOut16mA | c2p_en to pad, three_state_enable | 13.15 | -13.15 | 8.08 | -8.08 | -23.5% in cell_fall at 2.5 ns, 1 pF (ours 0.4565 ns, kit 0.5963 ns) | 168 |
| sg13g2_IOPadInOut16mA | pad to p2c, combinational | 5.75 | -5.75 | 4.86 | -4.86 | -2043.4% in cell_rise at 3.5 ns, 0.024 pF (ours -0.9608 ns, kit 0.04944 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p to pad, combinational | 9.66 | -9.66 | 7.22 | -7.22 | -17.8% in rise_transition at 0.17 ns, 1 pF (ours 0.2998 ns, kit 0.3647 ns) | 168 |
| sg13g2_IOPadInOut30mA | c2p_en to pad, three_state_enable | 12.78 | -12.78 | 7.50 | -7.50 | -21.2% in cell_fall at 2.5 ns, 1 pF (ours 0.4952 ns, kit 0.6288 ns) | 168 |
| sg13g2_IOPadInOut30mA | pad to p2c, combinational | 5.92 | -5.92 | 4.87 | -4.87 | -2041.6% in cell_rise at 3.5 ns, 0.024 pF (ours -0.9608 ns, kit 0.04949 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 8.79 | -8.79 | 6.73 | -6.73 | -21.0% in cell_fall at 0.02 ns, 1 pF (ours 0.5806 ns, kit 0.7353 ns) | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 13.45 | -13.45 | 6.70 | -6.70 | -26.8% in cell_fall at 2.5 ns, 1 pF (ours 0.5673 ns, kit 0.7749 ns) | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 5.72 | -5.72 | 4.94 | -4.94 | -2043.8% in cell_rise at 3.5 ns, 0.024 pF (ours -0.9608 ns, kit 0.04943 ns) | 168 |
| sg13g2_IOPadOut16mA | c2p to pad, combinational | 7.51 | -7.51 | 3.36 | -3.36 | -15.3% in cell_fall at 0.02 ns, 1 pF (ours 0.5682 ns, kit 0.6705 ns) | 168 |
| sg13g2_IOPadOut30mA | c2p to pad, combinational | 6.95 | -6.95 | 4.09 | -4.09 | -12.6% in cell_fall at 0.17 ns, 2 pF (ours 0.8362 ns, kit 0.9566 ns) | 168 |
| sg13g2_IOPadOut4mA | c2p to pad, combinational | 6.07 | -6.07 | 2.59 | -2.59 | -16.2% in cell_fall at 0.02 ns, 1 pF (ours 0.5751 ns, kit 0.6861 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p to pad, combinational | 10.61 | -10.61 | 8.15 | -8.15 | -17.8% in cell_fall at 0.02 ns, 1 pF (ours 0.5867 ns, kit 0.7134 ns) | 168 |
| sg13g2_IOPadTriOut16mA | c2p_en to pad, three_state_enable | 13.85 | -13.85 | 7.19 | -7.19 | -24.1% in cell_fall at 2.5 ns, 1 pF (ours 0.4574 ns, kit 0.6024 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p to pad, combinational | 10.52 | -10.52 | 6.63 | -6.63 | -15.6% in rise_transition at 0.64 ns, 1 pF (ours 0.3016 ns, kit 0.3571 ns) | 168 |
| sg13g2_IOPadTriOut30mA | c2p_en to pad, three_state_enable | 13.42 | -13.42 | 6.54 | -6.54 | -21.9% in cell_fall at 2.5 ns, 1 pF (ours 0.4957 ns, kit 0.6346 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p to pad, combinational | 8.87 | -8.87 | 5.42 | -5.42 | -21.0% in cell_fall at 0.02 ns, 1 pF (ours 0.5811 ns, kit 0.7358 ns) | 168 |
| sg13g2_IOPadTriOut4mA | c2p_en to pad, three_state_enable | 13.64 | -13.64 | 5.47 | -5.47 | -26.8% in cell_fall at 2.5 ns, 1 pF (ours 0.5678 ns, kit 0.7755 ns) | 168 |

Median over all 3024 entries: 7.91%, signed median -7.91%. Worst entry: sg13g2_IOPadInOut4mA, pad to p2c, combinational, -2043.8% in cell_rise at 3.5 ns, 0.024 pF (ours -0.9608 ns, kit 0.04943 ns).

## Timed paths

Written from the release run at commit 017b67f, by tools/release.py. Each figure is the worst arrival error of its kind of path over every pad of the corner's library, OpenSTA with our Liberty, the kit's stdcell Liberty and our SPEF against ngspice with the wire as 64 pi sections a wire (doc/method.rst, Timed paths). The bound is 10% on the arrival and 0.5% on the SDF IOPATH. Slews at the path's end are printed by the bench and not bounded.

| Corner | Out (%) | Enable (%) | In (%) | Worst out path | SDF IOPATH (%) | OpenSTA clean |
|---|---:|---:|---:|---|---:|---:|
| tt | 2.77 | 0.59 | 3.06 | out_out16ma_2pf rise | 0.0000 | 1 |
| ss | 4.11 | 0.62 | 3.30 | out_out16ma_2pf rise | 0.0000 | 1 |
| ff | 1.54 | 0.55 | 2.56 | out_out16ma_2pf rise | 0.0000 | 1 |
| sf | not timed | | | | | |
| fs | not timed | | | | | |
| tt_1p5 | 1.67 | 1.05 | 1.86 | out_out16ma_2pf rise | 0.0000 | 1 |
| ss_1p35 | 1.92 | 1.00 | 2.02 | out_out16ma_2pf rise | 0.0000 | 1 |
| ff_1p65 | 1.21 | 0.95 | 1.13 | out_out16ma_2pf rise | 0.0000 | 1 |

## Timed paths of each pad

Written from the release run at commit 017b67f, by tools/release.py. Each entry is the worst arrival error in size of the pad's paths at the corner, in %.

| Pad | tt | ss | ff | sf | fs | tt_1p5 | ss_1p35 | ff_1p65 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_IOPadOut4mA | 2.01 | 3.39 | 0.80 | none | none | 0.91 | 1.22 | 0.39 |
| sg13g2_IOPadOut16mA | 2.77 | 4.11 | 1.54 | none | none | 1.67 | 1.92 | 1.21 |
| sg13g2_IOPadOut30mA | 2.34 | 3.60 | 1.28 | none | none | 1.41 | 1.65 | 1.00 |
| sg13g2_IOPadTriOut4mA | 1.07 | 0.94 | 0.82 | none | none | 1.23 | 1.44 | 0.75 |
| sg13g2_IOPadTriOut16mA | 1.24 | 1.07 | 0.94 | none | none | 1.42 | 1.69 | 0.80 |
| sg13g2_IOPadTriOut30mA | 1.05 | 0.96 | 0.84 | none | none | 1.17 | 1.44 | 0.86 |
| sg13g2_IOPadInOut4mA | 3.06 | 3.30 | 2.56 | none | none | 1.84 | 2.01 | 1.13 |
| sg13g2_IOPadInOut16mA | 3.04 | 3.30 | 2.52 | none | none | 1.86 | 2.02 | 1.11 |
| sg13g2_IOPadInOut30mA | 3.04 | 3.30 | 2.51 | none | none | 1.83 | 2.00 | 1.13 |
