# Summary of the pad limits

Written by icpadlimits.views.summary from the Liberty libraries of this build and the kit's sg13g2_io Liberty of the same corner. Every figure is that of the cell's pad pin. Loads in pF are the total output net capacitance, as our Liberty writes them, and the kit's max_capacitance is the value on the kit's pad pin. The rated toggle rate comes from the icpadlimits specification and is the same at every corner.

## max_capacitance (pF), ours / kit

| Cell | tt (pF) | ss (pF) | ff (pF) | sf (pF) | fs (pF) | tt_1p5 (pF) | ss_1p35 (pF) | ff_1p65 (pF) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_IOPadOut4mA | 14.46 / 1.111 | not run / 0.6612 | not run / 1.690 | not run / none | not run / none | not run / 1.112 | not run / 0.6612 | not run / 1.690 |
| sg13g2_IOPadTriOut16mA | 29.24 / 4.214 | not run / 2.215 | not run / 6.496 | not run / none | not run / none | not run / 4.214 | not run / 2.153 | not run / 6.493 |
| sg13g2_IOPadInOut4mA | not run / 1.076 | 11.95 / 0.5998 | 10.83 / 1.651 | 14.59 / none | 14.91 / none | 14.59 / 1.076 | 12.30 / 0.6352 | 10.83 / 1.651 |
| sg13g2_IOPadInOut30mA | 22.10 / 4.835 | not run / 0.6687 | not run / 9.999 | not run / none | not run / none | not run / 4.702 | not run / 0.4548 | not run / 10.00 |

The kit ships no sg13g2_io table at sf and fs, so its entry there is none.

A cell whose entry is not run was not characterised for that corner's library in this build.

## max_transition (ns), ours

| Cell | tt (ns) | ss (ns) | ff (ns) | sf (ns) | fs (ns) | tt_1p5 (ns) | ss_1p35 (ns) | ff_1p65 (ns) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_IOPadOut4mA | 13.29 | not run | not run | not run | not run | not run | not run | not run |
| sg13g2_IOPadTriOut16mA | 6.732 | not run | not run | not run | not run | not run | not run | not run |
| sg13g2_IOPadInOut4mA | not run | 16.88 | 6.889 | 12.84 | 14.70 | 13.31 | 17.37 | 6.889 |
| sg13g2_IOPadInOut30mA | 2.928 | not run | not run | not run | not run | not run | not run | not run |

## Rated toggle rate (toggles per us)

| Cell | all corners (toggles per us) |
|---|---:|
| sg13g2_IOPadOut4mA | 50.00 |
| sg13g2_IOPadTriOut16mA | 100.0 |
| sg13g2_IOPadInOut4mA | 50.00 |
| sg13g2_IOPadInOut30mA | 200.0 |
