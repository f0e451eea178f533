# Drive current at ss_1p35

Written by icpadlimits.flow from the drive runs of this build: DC operating points with the pad held 0.4 V from the rail that it is driven to, and held at the other rail (ss, vdd 1.35 V, iovdd 3 V, 125 C). The figures are reported against the current in each cell's name and gate nothing.

| Cell | Rating (mA) | Sink at 0.4 V (mA) | Sink at iovdd (mA) | Source at iovdd - 0.4 V (mA) | Source at 0 V (mA) |
|---|---:|---:|---:|---:|---:|
| sg13g2_IOPadInOut4mA | 4 | 1.019 | 2.366 | 0.8757 | 2.36 |
