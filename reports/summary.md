# Summary of the pad limits

Written by icpadlimits.views.summary from the Liberty libraries of this build and the kit's sg13g2_io Liberty of the same corner. Every figure is that of the cell's pad pin. Loads in pF are the total output net capacitance, as our Liberty writes them, and the kit's max_capacitance is the value on the kit's pad pin. The rated toggle rate comes from the icpadlimits specification and is the same at every corner.

## max_capacitance (pF), ours / kit

| Cell | tt (pF) | ss (pF) | ff (pF) | sf (pF) | fs (pF) | tt_1p5 (pF) | ss_1p35 (pF) | ff_1p65 (pF) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_IOPadOut4mA | 14.46 / 1.111 | 12.05 / 0.6612 | 10.73 / 1.690 | 14.46 / none | 14.80 / none | 14.46 / 1.112 | 12.16 / 0.6612 | 10.73 / 1.690 |
| sg13g2_IOPadOut16mA | 29.02 / 4.213 | 19.54 / 2.095 | 22.44 / 6.496 | 28.84 / none | 29.04 / none | 29.09 / 4.215 | 20.25 / 2.065 | 22.44 / 6.497 |
| sg13g2_IOPadOut30mA | 21.86 / 4.532 | 9.166 / 2.628 | 21.36 / 9.694 | 22.71 / none | 20.93 / none | 22.71 / 4.438 | 10.33 / 2.570 | 21.34 / 9.669 |
| sg13g2_IOPadTriOut4mA | 14.57 / 1.112 | 11.93 / 0.6612 | 10.83 / 1.689 | 14.57 / none | 14.91 / none | 14.57 / 1.112 | 12.28 / 0.6612 | 10.83 / 1.689 |
| sg13g2_IOPadTriOut16mA | 29.24 / 4.214 | 19.41 / 2.215 | 22.57 / 6.496 | 29.06 / none | 29.24 / none | 29.28 / 4.214 | 20.42 / 2.153 | 22.58 / 6.493 |
| sg13g2_IOPadTriOut30mA | 22.08 / 4.863 | 9.234 / 0.6985 | 21.71 / 10.08 | 22.93 / none | 20.87 / none | 22.93 / 4.714 | 10.56 / 0.3708 | 21.63 / 10.05 |
| sg13g2_IOPadInOut4mA | 14.59 / 1.076 | 11.95 / 0.5998 | 10.83 / 1.651 | 14.59 / none | 14.91 / none | 14.59 / 1.076 | 12.30 / 0.6352 | 10.83 / 1.651 |
| sg13g2_IOPadInOut16mA | 29.24 / 4.200 | 19.43 / 2.191 | 22.58 / 6.473 | 29.06 / none | 29.24 / none | 29.28 / 4.203 | 20.43 / 2.122 | 22.59 / 6.472 |
| sg13g2_IOPadInOut30mA | 22.10 / 4.835 | 9.252 / 0.6687 | 21.73 / 9.999 | 22.95 / none | 20.89 / none | 22.95 / 4.702 | 10.58 / 0.4548 | 21.65 / 10.00 |

The kit ships no sg13g2_io table at sf and fs, so its entry there is none.

## max_transition (ns), ours

| Cell | tt (ns) | ss (ns) | ff (ns) | sf (ns) | fs (ns) | tt_1p5 (ns) | ss_1p35 (ns) | ff_1p65 (ns) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_IOPadOut4mA | 13.29 | 17.18 | 6.891 | 12.82 | 14.69 | 13.29 | 17.34 | 6.890 |
| sg13g2_IOPadOut16mA | 6.720 | 7.066 | 3.644 | 6.426 | 7.253 | 6.735 | 7.313 | 3.644 |
| sg13g2_IOPadOut30mA | 2.926 | 2.363 | 2.027 | 2.961 | 2.992 | 3.025 | 2.548 | 2.026 |
| sg13g2_IOPadTriOut4mA | 13.29 | 16.85 | 6.888 | 12.82 | 14.70 | 13.29 | 17.34 | 6.888 |
| sg13g2_IOPadTriOut16mA | 6.732 | 6.962 | 3.641 | 6.439 | 7.262 | 6.740 | 7.313 | 3.642 |
| sg13g2_IOPadTriOut30mA | 2.926 | 2.301 | 2.039 | 2.946 | 2.957 | 3.026 | 2.524 | 2.033 |
| sg13g2_IOPadInOut4mA | 13.31 | 16.88 | 6.889 | 12.84 | 14.70 | 13.31 | 17.37 | 6.889 |
| sg13g2_IOPadInOut16mA | 6.732 | 6.968 | 3.641 | 6.438 | 7.263 | 6.740 | 7.319 | 3.643 |
| sg13g2_IOPadInOut30mA | 2.928 | 2.303 | 2.041 | 2.948 | 2.959 | 3.027 | 2.526 | 2.034 |

## Rated toggle rate (toggles per us)

| Cell | all corners (toggles per us) |
|---|---:|
| sg13g2_IOPadOut4mA | 50.00 |
| sg13g2_IOPadOut16mA | 100.0 |
| sg13g2_IOPadOut30mA | 200.0 |
| sg13g2_IOPadTriOut4mA | 50.00 |
| sg13g2_IOPadTriOut16mA | 100.0 |
| sg13g2_IOPadTriOut30mA | 200.0 |
| sg13g2_IOPadInOut4mA | 50.00 |
| sg13g2_IOPadInOut16mA | 100.0 |
| sg13g2_IOPadInOut30mA | 200.0 |
