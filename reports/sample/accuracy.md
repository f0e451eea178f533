# Accuracy against the kit

Written by icpadlimits.benches.reference from the Liberty of this build and the kit's sg13g2_io Liberty of the same corner. Each entry of our c2p-to-pad delay and transition tables is compared with the kit's at the kit's index points, on the plain netlist, for the c2p-to-pad, enable and pad-to-p2c arcs. Disable arcs stay out, because the kit's follow another definition. The figure is the median of the relative error, and its bound is 25%. The committed copy comes from the release run that reports/release.md names.

## tt against sg13g2_io_typ_1p2V_3p3V_25C

| Cell | Arc | Delay (%) | Transition (%) | Entries |
|---|---|---:|---:|---:|
| sg13g2_IOPadInOut30mA | c2p to pad, combinational | 9.55 | 6.12 | 168 |
| sg13g2_IOPadInOut30mA | c2p_en to pad, three_state_enable | 11.99 | 7.27 | 168 |
| sg13g2_IOPadInOut30mA | pad to p2c, combinational | 4.55 | 4.57 | 168 |
| sg13g2_IOPadOut4mA | c2p to pad, combinational | 6.77 | 2.35 | 168 |
| sg13g2_IOPadTriOut16mA | c2p to pad, combinational | 10.71 | 7.66 | 168 |
| sg13g2_IOPadTriOut16mA | c2p_en to pad, three_state_enable | 12.97 | 6.75 | 168 |

Median over all 1008 entries: 8.47%.

## ss against sg13g2_io_slow_1p08V_3p0V_125C

| Cell | Arc | Delay (%) | Transition (%) | Entries |
|---|---|---:|---:|---:|
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 9.47 | 6.50 | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 10.92 | 6.48 | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 4.03 | 3.78 | 168 |

Median over all 504 entries: 7.07%.

## ff against sg13g2_io_fast_1p32V_3p6V_m40C

| Cell | Arc | Delay (%) | Transition (%) | Entries |
|---|---|---:|---:|---:|
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 9.09 | 6.83 | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 12.88 | 6.86 | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 5.11 | 4.95 | 168 |

Median over all 504 entries: 7.39%.

## sf

The kit ships no sg13g2_io table for sf, so nothing is compared.

## fs

The kit ships no sg13g2_io table for fs, so nothing is compared.

## tt_1p5 against sg13g2_io_typ_1p5V_3p3V_25C

| Cell | Arc | Delay (%) | Transition (%) | Entries |
|---|---|---:|---:|---:|
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 8.89 | 6.59 | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 12.82 | 6.59 | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 4.87 | 4.66 | 168 |

Median over all 504 entries: 7.22%.

## ss_1p35 against sg13g2_io_slow_1p35V_3p0V_125C

| Cell | Arc | Delay (%) | Transition (%) | Entries |
|---|---|---:|---:|---:|
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 8.71 | 6.42 | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 10.82 | 6.36 | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 4.33 | 3.84 | 168 |

Median over all 504 entries: 6.93%.

## ff_1p65 against sg13g2_io_fast_1p65V_3p6V_m40C

| Cell | Arc | Delay (%) | Transition (%) | Entries |
|---|---|---:|---:|---:|
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 9.08 | 6.74 | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 13.70 | 6.70 | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 5.72 | 4.94 | 168 |

Median over all 504 entries: 7.41%.
