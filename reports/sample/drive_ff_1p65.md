# Drive current at ff_1p65

Written by icpadlimits.flow from the drive runs of this build: DC operating points with the pad held 0.4 V from the rail that it is driven to, and held at the other rail (ff, vdd 1.65 V, iovdd 3.6 V, -40 C). The figures gate nothing.

The rating is the current in the cell's name. The kit's drive-strength notebook of the sg13g2_io library (SimOutDriveStrength) measures it with the pad held at the other rail, as our columns at iovdd and at 0 V do. At 0.4 V from its rail the driver's output devices are in their linear region and carry much less: InOut4mA sinks 2.457 mA there, 61% of its rating.

| Cell | Rating (mA) | Sink at 0.4 V (mA) | Sink at iovdd (mA) | Source at iovdd - 0.4 V (mA) | Source at 0 V (mA) |
|---|---:|---:|---:|---:|---:|
| sg13g2_IOPadInOut4mA | 4 | 2.457 | 6.066 | 1.991 | 6.27 |
