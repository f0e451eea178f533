# Accuracy against the kit

Written by icpadlimits.benches.reference from the Liberty of this build and the kit's sg13g2_io Liberty of the same corner. Each entry of our c2p-to-pad delay and transition tables is compared with the kit's at the kit's index points, on the plain netlist, for the c2p-to-pad, enable and pad-to-p2c arcs. Disable arcs stay out, because the kit's follow another definition. The figure is the median of the relative error, and its bound is 25%. The committed copy comes from the release run that reports/release.md names.

## tt against sg13g2_io_typ_1p2V_3p3V_25C

| Cell | Arc | Delay (%) | Transition (%) | Entries |
|---|---|---:|---:|---:|
| sg13g2_IOPadInOut16mA | c2p to pad, combinational | 9.88 | 8.34 | 168 |
| sg13g2_IOPadInOut16mA | c2p_en to pad, three_state_enable | 12.13 | 7.86 | 168 |
| sg13g2_IOPadInOut16mA | pad to p2c, combinational | 4.40 | 4.50 | 168 |
| sg13g2_IOPadInOut30mA | c2p to pad, combinational | 9.55 | 6.12 | 168 |
| sg13g2_IOPadInOut30mA | c2p_en to pad, three_state_enable | 11.99 | 7.27 | 168 |
| sg13g2_IOPadInOut30mA | pad to p2c, combinational | 4.55 | 4.57 | 168 |
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 9.13 | 6.58 | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 12.49 | 6.62 | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 4.51 | 4.50 | 168 |
| sg13g2_IOPadOut16mA | c2p to pad, combinational | 7.90 | 2.82 | 168 |
| sg13g2_IOPadOut30mA | c2p to pad, combinational | 7.29 | 3.16 | 168 |
| sg13g2_IOPadOut4mA | c2p to pad, combinational | 6.77 | 2.35 | 168 |
| sg13g2_IOPadTriOut16mA | c2p to pad, combinational | 10.71 | 7.66 | 168 |
| sg13g2_IOPadTriOut16mA | c2p_en to pad, three_state_enable | 12.97 | 6.75 | 168 |
| sg13g2_IOPadTriOut30mA | c2p to pad, combinational | 10.53 | 5.89 | 168 |
| sg13g2_IOPadTriOut30mA | c2p_en to pad, three_state_enable | 12.93 | 6.09 | 168 |
| sg13g2_IOPadTriOut4mA | c2p to pad, combinational | 9.34 | 5.36 | 168 |
| sg13g2_IOPadTriOut4mA | c2p_en to pad, three_state_enable | 12.72 | 5.33 | 168 |

Median over all 3024 entries: 7.95%.

## ss against sg13g2_io_slow_1p08V_3p0V_125C

| Cell | Arc | Delay (%) | Transition (%) | Entries |
|---|---|---:|---:|---:|
| sg13g2_IOPadInOut16mA | c2p to pad, combinational | 10.06 | 8.06 | 168 |
| sg13g2_IOPadInOut16mA | c2p_en to pad, three_state_enable | 10.65 | 9.05 | 168 |
| sg13g2_IOPadInOut16mA | pad to p2c, combinational | 4.05 | 3.84 | 168 |
| sg13g2_IOPadInOut30mA | c2p to pad, combinational | 9.49 | 5.74 | 168 |
| sg13g2_IOPadInOut30mA | c2p_en to pad, three_state_enable | 10.43 | 10.29 | 168 |
| sg13g2_IOPadInOut30mA | pad to p2c, combinational | 4.07 | 3.84 | 168 |
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 9.47 | 6.50 | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 10.92 | 6.48 | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 4.03 | 3.78 | 168 |
| sg13g2_IOPadOut4mA | c2p to pad, combinational | 7.75 | 2.10 | 168 |
| sg13g2_IOPadTriOut16mA | c2p to pad, combinational | 10.97 | 7.38 | 168 |
| sg13g2_IOPadTriOut16mA | c2p_en to pad, three_state_enable | 11.46 | 8.36 | 168 |
| sg13g2_IOPadTriOut30mA | c2p to pad, combinational | 10.52 | 5.53 | 168 |
| sg13g2_IOPadTriOut30mA | c2p_en to pad, three_state_enable | 11.28 | 9.57 | 168 |
| sg13g2_IOPadTriOut4mA | c2p to pad, combinational | 9.82 | 5.30 | 168 |
| sg13g2_IOPadTriOut4mA | c2p_en to pad, three_state_enable | 11.13 | 5.27 | 168 |

Median over all 2688 entries: 8.62%.

## ff against sg13g2_io_fast_1p32V_3p6V_m40C

| Cell | Arc | Delay (%) | Transition (%) | Entries |
|---|---|---:|---:|---:|
| sg13g2_IOPadInOut16mA | c2p to pad, combinational | 10.14 | 8.78 | 168 |
| sg13g2_IOPadInOut16mA | c2p_en to pad, three_state_enable | 12.75 | 8.13 | 168 |
| sg13g2_IOPadInOut16mA | pad to p2c, combinational | 5.13 | 5.05 | 168 |
| sg13g2_IOPadInOut30mA | c2p to pad, combinational | 9.93 | 7.08 | 168 |
| sg13g2_IOPadInOut30mA | c2p_en to pad, three_state_enable | 12.69 | 7.39 | 168 |
| sg13g2_IOPadInOut30mA | pad to p2c, combinational | 5.14 | 4.98 | 168 |
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 9.09 | 6.83 | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 12.88 | 6.86 | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 5.11 | 4.95 | 168 |
| sg13g2_IOPadOut16mA | c2p to pad, combinational | 7.94 | 3.37 | 168 |
| sg13g2_IOPadOut30mA | c2p to pad, combinational | 7.35 | 4.21 | 168 |
| sg13g2_IOPadOut4mA | c2p to pad, combinational | 6.48 | 2.58 | 168 |
| sg13g2_IOPadTriOut16mA | c2p to pad, combinational | 10.95 | 7.88 | 168 |
| sg13g2_IOPadTriOut16mA | c2p_en to pad, three_state_enable | 13.62 | 6.86 | 168 |
| sg13g2_IOPadTriOut30mA | c2p to pad, combinational | 10.84 | 6.58 | 168 |
| sg13g2_IOPadTriOut30mA | c2p_en to pad, three_state_enable | 13.46 | 6.22 | 168 |
| sg13g2_IOPadTriOut4mA | c2p to pad, combinational | 9.24 | 5.46 | 168 |
| sg13g2_IOPadTriOut4mA | c2p_en to pad, three_state_enable | 13.19 | 5.41 | 168 |

Median over all 3024 entries: 7.98%.

## sf

The kit ships no sg13g2_io table for sf, so nothing is compared.

## fs

The kit ships no sg13g2_io table for fs, so nothing is compared.

## tt_1p5 against sg13g2_io_typ_1p5V_3p3V_25C

| Cell | Arc | Delay (%) | Transition (%) | Entries |
|---|---|---:|---:|---:|
| sg13g2_IOPadInOut16mA | c2p to pad, combinational | 9.82 | 8.00 | 168 |
| sg13g2_IOPadInOut16mA | c2p_en to pad, three_state_enable | 12.69 | 7.82 | 168 |
| sg13g2_IOPadInOut16mA | pad to p2c, combinational | 4.87 | 4.60 | 168 |
| sg13g2_IOPadInOut30mA | c2p to pad, combinational | 9.54 | 6.09 | 168 |
| sg13g2_IOPadInOut30mA | c2p_en to pad, three_state_enable | 12.75 | 7.21 | 168 |
| sg13g2_IOPadInOut30mA | pad to p2c, combinational | 4.87 | 4.65 | 168 |
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 8.89 | 6.59 | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 12.82 | 6.59 | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 4.87 | 4.66 | 168 |
| sg13g2_IOPadOut16mA | c2p to pad, combinational | 7.83 | 2.80 | 168 |
| sg13g2_IOPadOut30mA | c2p to pad, combinational | 7.00 | 3.09 | 168 |
| sg13g2_IOPadOut4mA | c2p to pad, combinational | 6.27 | 2.37 | 168 |
| sg13g2_IOPadTriOut16mA | c2p to pad, combinational | 10.62 | 7.55 | 168 |
| sg13g2_IOPadTriOut16mA | c2p_en to pad, three_state_enable | 13.41 | 6.75 | 168 |
| sg13g2_IOPadTriOut30mA | c2p to pad, combinational | 10.43 | 5.93 | 168 |
| sg13g2_IOPadTriOut30mA | c2p_en to pad, three_state_enable | 13.44 | 6.21 | 168 |
| sg13g2_IOPadTriOut4mA | c2p to pad, combinational | 9.01 | 5.36 | 168 |
| sg13g2_IOPadTriOut4mA | c2p_en to pad, three_state_enable | 12.95 | 5.35 | 168 |

Median over all 3024 entries: 7.66%.

## ss_1p35 against sg13g2_io_slow_1p35V_3p0V_125C

| Cell | Arc | Delay (%) | Transition (%) | Entries |
|---|---|---:|---:|---:|
| sg13g2_IOPadInOut16mA | c2p to pad, combinational | 9.53 | 7.73 | 168 |
| sg13g2_IOPadInOut16mA | c2p_en to pad, three_state_enable | 10.55 | 9.07 | 168 |
| sg13g2_IOPadInOut16mA | pad to p2c, combinational | 4.25 | 3.91 | 168 |
| sg13g2_IOPadInOut30mA | c2p to pad, combinational | 9.29 | 5.63 | 168 |
| sg13g2_IOPadInOut30mA | c2p_en to pad, three_state_enable | 10.91 | 10.21 | 168 |
| sg13g2_IOPadInOut30mA | pad to p2c, combinational | 4.26 | 3.94 | 168 |
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 8.71 | 6.42 | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 10.82 | 6.36 | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 4.33 | 3.84 | 168 |
| sg13g2_IOPadOut16mA | c2p to pad, combinational | 7.73 | 2.31 | 168 |
| sg13g2_IOPadOut30mA | c2p to pad, combinational | 7.01 | 2.44 | 168 |
| sg13g2_IOPadOut4mA | c2p to pad, combinational | 6.32 | 2.13 | 168 |
| sg13g2_IOPadTriOut16mA | c2p to pad, combinational | 10.33 | 7.31 | 168 |
| sg13g2_IOPadTriOut16mA | c2p_en to pad, three_state_enable | 11.21 | 8.40 | 168 |
| sg13g2_IOPadTriOut30mA | c2p to pad, combinational | 10.15 | 5.35 | 168 |
| sg13g2_IOPadTriOut30mA | c2p_en to pad, three_state_enable | 11.61 | 9.47 | 168 |
| sg13g2_IOPadTriOut4mA | c2p to pad, combinational | 8.84 | 5.30 | 168 |
| sg13g2_IOPadTriOut4mA | c2p_en to pad, three_state_enable | 10.83 | 5.28 | 168 |

Median over all 3024 entries: 7.60%.

## ff_1p65 against sg13g2_io_fast_1p65V_3p6V_m40C

| Cell | Arc | Delay (%) | Transition (%) | Entries |
|---|---|---:|---:|---:|
| sg13g2_IOPadInOut16mA | c2p to pad, combinational | 10.45 | 8.42 | 168 |
| sg13g2_IOPadInOut16mA | c2p_en to pad, three_state_enable | 13.47 | 7.96 | 168 |
| sg13g2_IOPadInOut16mA | pad to p2c, combinational | 5.75 | 4.86 | 168 |
| sg13g2_IOPadInOut30mA | c2p to pad, combinational | 10.13 | 7.10 | 168 |
| sg13g2_IOPadInOut30mA | c2p_en to pad, three_state_enable | 13.06 | 7.42 | 168 |
| sg13g2_IOPadInOut30mA | pad to p2c, combinational | 5.92 | 4.87 | 168 |
| sg13g2_IOPadInOut4mA | c2p to pad, combinational | 9.08 | 6.74 | 168 |
| sg13g2_IOPadInOut4mA | c2p_en to pad, three_state_enable | 13.70 | 6.70 | 168 |
| sg13g2_IOPadInOut4mA | pad to p2c, combinational | 5.72 | 4.94 | 168 |
| sg13g2_IOPadOut16mA | c2p to pad, combinational | 8.01 | 3.38 | 168 |
| sg13g2_IOPadOut30mA | c2p to pad, combinational | 7.21 | 4.11 | 168 |
| sg13g2_IOPadOut4mA | c2p to pad, combinational | 6.63 | 2.60 | 168 |
| sg13g2_IOPadTriOut16mA | c2p to pad, combinational | 11.12 | 7.88 | 168 |
| sg13g2_IOPadTriOut16mA | c2p_en to pad, three_state_enable | 14.18 | 7.01 | 168 |
| sg13g2_IOPadTriOut30mA | c2p to pad, combinational | 11.00 | 6.56 | 168 |
| sg13g2_IOPadTriOut30mA | c2p_en to pad, three_state_enable | 13.76 | 6.43 | 168 |
| sg13g2_IOPadTriOut4mA | c2p to pad, combinational | 9.17 | 5.45 | 168 |
| sg13g2_IOPadTriOut4mA | c2p_en to pad, three_state_enable | 13.88 | 5.45 | 168 |

Median over all 3024 entries: 7.99%.

## Timed paths

Written from the release run at commit 04e726c, by tools/release.py. Each figure is the worst arrival error of its kind of path over every pad of the corner's library, OpenSTA with our Liberty, the kit's stdcell Liberty and our SPEF against ngspice with the wire as 64 pi sections a wire (doc/method.rst, Timed paths). The bound is 10% on the arrival and 0.5% on the SDF IOPATH. Slews at the path's end are printed by the bench and not bounded.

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
