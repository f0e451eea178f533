# Driver waveforms of c2p

The tables of c2p and c2p_en are made with the edge of a real driver rather than a straight ramp. This
report gives that edge, one for each corner and direction, from an ngspice run of sg13g2_buf_4 through
1000 um of minimum-width Metal2 into c2p of sg13g2_IOPadOut16mA. `tools/driver_waveforms.py` ran the 16
decks and wrote this report, the plot `reports/driver_waveforms.svg` and the data
`icpadlimits/data/driver_waveforms.toml`, which `icpadlimits/spice/waveforms.py` reads and scales.

## Circuit

| Element | Value |
|---|---|
| input A of sg13g2_buf_4 | straight ramp of 0.1 ns from 10% to 90%, from vss to vdd (rise) or vdd to vss (fall) |
| driver | sg13g2_buf_4 of the kit's sg13g2_stdcell netlist, on vdd and vss |
| wire | Metal2, 0.2 um wide, 1000 um long, as 2 pi sections |
| receiver | c2p of sg13g2_IOPadOut16mA, the plain netlist of the netlist stage, on vdd, vss, iovdd and iovss |
| pad load | 5 pF |
| recorded edge | v(c2p) |
| run | 1 ns before the input edge and 6 ns after, maximum step 1 ps |
| options | `.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16 gmin=1e-11` |

The wire takes 2 pi sections, the count that the pi-section study gives (`reports/pi_sections.md`).
Its resistance is the corner's sheet resistance at the corner's temperature, and its capacitance is the area
and fringe capacitance of the corner, as `icpadlimits.views.spef.wire_rc` gives them for the timed paths and
the SPEF.

| Corner | vdd (V) | iovdd (V) | Temperature (C) | Wire resistance (Ohm) | Wire capacitance (fF) |
|---|---:|---:|---:|---:|---:|
| tt | 1.2 | 3.3 | 25 | 474.9 | 121.8 |
| ss | 1.08 | 3 | 125 | 751.8 | 146.8 |
| ff | 1.32 | 3.6 | -40 | 303.7 | 96.7 |
| sf | 1.2 | 3.3 | 25 | 474.9 | 121.8 |
| fs | 1.2 | 3.3 | 25 | 474.9 | 121.8 |
| tt_1p5 | 1.5 | 3.3 | 25 | 474.9 | 121.8 |
| ss_1p35 | 1.35 | 3 | 125 | 751.8 | 146.8 |
| ff_1p65 | 1.65 | 3.6 | -40 | 303.7 | 96.7 |

## Waveform

Each edge is stored at 21 shares of the swing, 0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.65, 0.7, 0.75, 0.8, 0.84, 0.9, 0.95, 0.97, 0.98, 0.99, 0.995, 1. The share
of a fall is 1 - v/vdd. Share 0 is the last point before the edge's middle at which it lies within 0.1% of
its first rail, and share 1 the first point after the middle at which it comes within 0.1% of the other
rail. Time counts from share 0 in units of the edge's own 10% to 90% time, so that scaling to a slew is one
multiplication. We keep to about 20 points because a 56-point waveform once stalled ngspice
with "timestep too small" while 21 points agreed within 0.5 ps. The last column of the results is the
largest gap in share between the recorded edge and straight lines through the stored points.

## Results

We compare each waveform with a ramp of the same 10% to 90% time whose 50% point lies on the waveform's. The
largest gap is the largest difference in share between the two at equal time, positive where the waveform
lies above the ramp, and the share beside it is the waveform's there. The lag at 0.84 is the time by which
the waveform reaches share 0.84 after the ramp, in units of the 10% to 90% time. The level shifter behind
c2p flips at 0.84 of vdd at ss.

| Corner | Edge | 10% to 90% (ns) | Largest gap to the ramp | At share | Lag at 0.84 (slews) | Points against the run |
|---|---|---:|---:|---:|---:|---:|
| tt | rise | 0.3040 | -0.159 | 0.020 | +0.082 | 0.0050 |
| tt | fall | 0.2258 | -0.122 | 0.050 | +0.069 | 0.0044 |
| ss | rise | 0.5213 | -0.148 | 0.020 | +0.075 | 0.0044 |
| ss | fall | 0.4097 | -0.117 | 0.050 | +0.063 | 0.0064 |
| ff | rise | 0.1765 | -0.163 | 0.020 | +0.086 | 0.0058 |
| ff | fall | 0.1370 | -0.128 | 0.050 | +0.076 | 0.0059 |
| sf | rise | 0.2780 | -0.159 | 0.020 | +0.088 | 0.0046 |
| sf | fall | 0.2375 | -0.112 | 0.050 | +0.060 | 0.0076 |
| fs | rise | 0.3291 | -0.157 | 0.020 | +0.074 | 0.0059 |
| fs | fall | 0.2178 | -0.131 | 0.050 | +0.078 | 0.0050 |
| tt_1p5 | rise | 0.2534 | -0.180 | 0.020 | +0.080 | 0.0080 |
| tt_1p5 | fall | 0.1810 | -0.134 | 0.050 | +0.073 | 0.0059 |
| ss_1p35 | rise | 0.4132 | -0.171 | 0.020 | +0.078 | 0.0072 |
| ss_1p35 | fall | 0.3134 | -0.130 | 0.050 | +0.067 | 0.0053 |
| ff_1p65 | rise | 0.1503 | -0.174 | 0.050 | +0.091 | 0.0077 |
| ff_1p65 | fall | 0.1152 | -0.135 | 0.050 | +0.078 | 0.0059 |

Every edge starts later than the ramp and reaches 0.84 after it. The rise at ss reaches 0.99 of
its swing 1.56 slews after its 50% point and comes within 0.1% of vdd 3.35 slews after it,
while the ramp reaches vdd 0.625 slews after it.

## Runtime

The 16 runs took 154 s of ngspice CPU time summed over the runs, and 78 s of wall
time on 2 workers at niceness 19 beside other work. A rerun whose
decks are unchanged reuses the runs and gives the CPU time that they recorded.

## Use

The arc, enable, disable, toggle and direct decks drive c2p and c2p_en with these edges, and the Liberty
names them on both pins (doc/method.rst, Driver waveforms). This report measures no path delay itself.
reports/accuracy.md gives the timed paths of each pad with and without them.
