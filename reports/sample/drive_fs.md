# Drive current at fs

Written by icpadlimits.flow from the drive runs of this build: DC operating points with the pad held 0.4 V from the rail that it is driven to, and held at the other rail (fs, vdd 1.2 V, iovdd 3.3 V, 25 C). The figures are reported against the current in each cell's name and gate nothing.

| Cell | Rating (mA) | Sink at 0.4 V (mA) | Sink at iovdd (mA) | Source at iovdd - 0.4 V (mA) | Source at 0 V (mA) |
|---|---:|---:|---:|---:|---:|
| sg13g2_IOPadInOut4mA | 4 | 1.748 | 4.242 | 1.266 | 3.713 |
