# Data pattern at max_capacitance

Written by tools/pattern_study.py from its own direct runs on the wired netlist of the build. sg13g2_IOPadOut4mA at tt drives 14.46 pF, its max_capacitance, at its rated 50 toggles per us, once as a square wave and once with high and low levels that alternate between 0.5 and 1.5 times the square wave's half period, which has the same average toggle rate. Each run lasts four periods and is measured over its last.

| Pattern | Current type | Most used segment | Average (mA) | RMS (mA) | Use | Pad low (V) | Pad high (V) |
|---|---|---|---:|---:|---:|---:|---:|
| square wave | average | p_c0_r0_pad_m2 | 1.16 | 1.877 | 0.9766 | 0.037 | 3.208 |
| square wave | rms | n_c0_pad_m2 | 1.922e-05 | 2.674 | 0.8713 | 0.037 | 3.208 |
| half periods of 0.5 and 1.5 times | average | p_c0_r0_pad_m2 | 0.8701 | 1.76 | 0.7324 | -0.001 | 2.368 |
| half periods of 0.5 and 1.5 times | rms | n_c0_pad_m2 | 9.552e-05 | 2.35 | 0.7657 | -0.001 | 2.368 |

The square wave carries the higher use of both current types.

With the square wave, the pad comes to within 10% of both rails (0.037 V and 3.208 V). With the half periods of 0.5 and 1.5 times, the pad stays between -0.001 V and 2.368 V and does not come within 10% of both rails (0.33 V and 2.97 V of the 3.3 V swing), because its shortest half period ends before the pad settles. Its edges are cut short, so their use here is not that of full edges, and a design that needs full edges in this pattern at this load must toggle more slowly.

## Above the settling rate

sg13g2_IOPadOut16mA at tt drives 1 pF with square waves at rates above its settling rate, each run four periods long and measured over its last.

| Toggle rate (toggles per us) | Most used unidirectional segment | Use | Pad low (V) | Pad high (V) |
|---:|---|---:|---:|---:|
| 650 | p_c3_r0_pad_m2 | 0.476 | -0.016 | 3.311 |
| 900 | p_c3_r0_pad_m2 | 0.501 | -0.012 | 3.226 |
| 1204 | p_c0_r0_pad_m2 | 0.242 | -0.019 | 1.147 |
| 2400 | n_s2_iovss_cont | 0.000 | -0.003 | 0.001 |
