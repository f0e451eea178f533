# Drive current at ss_1p35

Written by icpadlimits.flow from the drive runs of this build: DC operating points with the pad held 0.4 V from the rail that it is driven to, and held at the other rail (ss, vdd 1.35 V, iovdd 3 V, 125 C). The figures gate nothing.

The rating is the current in the cell's name. The kit's drive-strength notebook of the sg13g2_io library (SimOutDriveStrength) measures it with the pad held at the other rail, as our columns at iovdd and at 0 V do. At 0.4 V from its rail the driver's output devices are in their linear region and carry much less: Out4mA sinks 1.019 mA there, 25% of its rating.

| Cell | Rating (mA) | Sink at 0.4 V (mA) | Sink at iovdd (mA) | Source at iovdd - 0.4 V (mA) | Source at 0 V (mA) |
|---|---:|---:|---:|---:|---:|
| sg13g2_IOPadOut4mA | 4 | 1.019 | 2.366 | 0.8757 | 2.36 |
| sg13g2_IOPadOut16mA | 16 | 4.075 | 9.466 | 3.503 | 9.442 |
| sg13g2_IOPadOut30mA | 30 | 7.641 | 17.75 | 6.568 | 17.7 |
| sg13g2_IOPadTriOut4mA | 4 | 1.019 | 2.366 | 0.8757 | 2.36 |
| sg13g2_IOPadTriOut16mA | 16 | 4.075 | 9.466 | 3.503 | 9.442 |
| sg13g2_IOPadTriOut30mA | 30 | 7.641 | 17.75 | 6.568 | 17.7 |
| sg13g2_IOPadInOut4mA | 4 | 1.019 | 2.366 | 0.8757 | 2.36 |
| sg13g2_IOPadInOut16mA | 16 | 4.075 | 9.466 | 3.503 | 9.442 |
| sg13g2_IOPadInOut30mA | 30 | 7.641 | 17.75 | 6.568 | 17.7 |
