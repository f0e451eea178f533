# Drive current at sf

Written by icpadlimits.flow from the drive runs of this build: DC operating points with the pad held 0.4 V from the rail that it is driven to, and held at the other rail (sf, vdd 1.2 V, iovdd 3.3 V, 25 C). The figures gate nothing.

The rating is the current in the cell's name. The kit's drive-strength notebook of the sg13g2_io library (SimOutDriveStrength) measures it with the pad held at the other rail, as our columns at iovdd and at 0 V do. At 0.4 V from its rail the driver's output devices are in their linear region and carry much less: Out4mA sinks 1.612 mA there, 40% of its rating.

| Cell | Rating (mA) | Sink at 0.4 V (mA) | Sink at iovdd (mA) | Source at iovdd - 0.4 V (mA) | Source at 0 V (mA) |
|---|---:|---:|---:|---:|---:|
| sg13g2_IOPadOut4mA | 4 | 1.612 | 3.761 | 1.493 | 4.287 |
| sg13g2_IOPadOut16mA | 16 | 6.446 | 15.04 | 5.974 | 17.15 |
| sg13g2_IOPadOut30mA | 30 | 12.09 | 28.21 | 11.2 | 32.15 |
| sg13g2_IOPadTriOut4mA | 4 | 1.612 | 3.761 | 1.493 | 4.287 |
| sg13g2_IOPadTriOut16mA | 16 | 6.446 | 15.04 | 5.974 | 17.15 |
| sg13g2_IOPadTriOut30mA | 30 | 12.09 | 28.21 | 11.2 | 32.15 |
| sg13g2_IOPadInOut4mA | 4 | 1.612 | 3.761 | 1.493 | 4.287 |
| sg13g2_IOPadInOut16mA | 16 | 6.446 | 15.04 | 5.974 | 17.15 |
| sg13g2_IOPadInOut30mA | 30 | 12.09 | 28.21 | 11.2 | 32.15 |
