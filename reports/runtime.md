# Runtime

Measured runs of the build and of `.ci/run`. The two-core runs of `.ci/run` used a clean clone, `CI=true`,
an empty HOME and no standard input, with the whole job held to cores 0 and 1 by `taskset`, while other
jobs ran on the machine's other six cores. Each run folder keeps the CPU seconds of its ngspice in
`usage.json`, and `tools/run_times.py` sums them.

## CI's sample of the corners issue on two cores

`.ci/run` at commit dc04a5c, with the sample that the corners issue first set: the nine pads at tt,
TriOut4mA and InOut30mA at ss and ff, and InOut16mA at sf, fs, tt_1p5, ss_1p35 and ff_1p65, 18
cell-corners. It took 67 min 8 s, over the 45 minutes that CI may take on two cores.

| Step | Two cores (s) |
|---|---:|
| package installation | 45 |
| tests (`make test`) | 231 |
| build of the sample (simulate 1335, measure 12, limits 826, write 17) | 2191 |
| signoff of the nine pads at tt (logic, arcs and benches side by side, and the planted faults) | 793 |
| signoff of TriOut4mA and InOut30mA at ss and ff | 305 |
| signoff of InOut16mA at the five other corners | 462 |
| whole `.ci/run` | 4028 |

The build of the nine pads at tt and their sign-off alone took about 30 minutes after the tests, so
no sample that keeps them and one pad at each of the seven other corners fits in 45 minutes. The
sample therefore shrinks to one pad of each kind at tt (Out4mA, TriOut16mA, InOut30mA) and InOut4mA
at the seven other corners, 10 cell-corners. From the CPU seconds of the release build below, its
build takes about 2200 CPU seconds, or 18 minutes on two cores, and from the sign-off times above its
sign-off about 15 minutes. Its measured two-core run stands in the next section.

## CI's sample on two cores

`.ci/run` at commit 3001eb0, with the sample of one pad of each kind at tt and InOut4mA at the seven
other corners, 10 cell-corners: 34 min 7 s. Its last step, the cell-by-cell comparison with the
release, failed there only because that commit did not yet hold the release's libraries; everything
before it passed, and both sign-offs ended SIGNOFF OPEN with only signoff's three-state items open.
The release run's sign-off and then the six-core run below held the other six cores during it.

| Step | Two cores (s) |
|---|---:|
| package installation | 30 |
| tests (`make test`) | 285 |
| build of the sample (simulate 605, measure 4, limits 415, write 6) | 1032 |
| signoff of the three pads at tt, with the planted faults | 258 |
| signoff of InOut4mA at the seven other corners | 442 |
| whole `.ci/run` | 2047 |

The same job on six cores, at commit 75105df with the release's libraries, passed in 15 min 15 s,
and the comparison held every cell of the sample equal to the committed release.

That run also found two faults that the release run found too: a floating resistor body failed an
operating point at ff_1p65, and the first secant search left `max_capacitance` too low at ff. Both
are fixed, and the design review lists them.

## CI's sample with the timed paths on two cores

`.ci/run` at commit 4131185, which adds the timed-path and mapping benches to both sample
configurations, the tests of the SPEF writer, the path bench and the mapping bench, and a fourth
planted fault: 41 min 13 s on two cores, inside the 45 minutes. The release run of that commit held
the other six cores during it.

| Step | Two cores (s) |
|---|---:|
| package installation | 43 |
| tests (`make test`), 716 passed and one expected failure | 322 |
| build of the sample (simulate 625, measure 4, limits 489, write 10) | 1128 |
| signoff of the three pads at tt, with the planted faults | 346 |
| signoff of InOut4mA at the seven other corners | 630 |
| whole `.ci/run` | 2473 |

The timed paths themselves are cheap: their ngspice runs at the six timed corners of InOut4mA took
57 CPU seconds in all. In that run the mapping bench mapped every corner's library at each of the
seven corners, and it now maps only the corner that signoff names.

`.ci/run` at commit 3d407b0, the same work with the mapping bench at one corner a run, took 47 min
10 s on two cores, over the 45 minutes. A second `.ci/run` of that commit held the other six cores for
its first 21 minutes, and the same steps ran slower than at 4131185: the tests 348 s, the build 1363 s
(simulate 792, limits 556), the sign-offs 420 and 649 s.

`.ci/run` at commit 71b08b0, which differs from 3d407b0 only in this report and the pending list, took
42 min 19 s on two cores with the machine otherwise idle, inside the 45 minutes: the tests 357 s, the
build simulate 806 s and limits 502 s, and both sign-offs ended SIGNOFF OPEN.

## CI's sample with the levers on two cores

`.ci/run` at commit ef94ada, which holds the package in folders, the taken levers, signoff's
`[[rebuilt]]` entries and the release's sample files, took 33 min 13 s on two cores, inside the 45
minutes and 9 minutes under the 42 min 19 s at commit 71b08b0. It ran on a clean clone with `CI=true`,
an empty HOME and no standard input, held to cores 0 and 1 by `taskset`, while the lever study ran on
the other six cores for most of it. Both sign-offs ended SIGNOFF OPEN with only signoff's three-state
items open, and the rebuilt check passed 5 of 5 and 28 of 28 files.

| Step | Two cores (s) |
|---|---:|
| tests (`make test`), 759 passed and three expected failures | 292 |
| build of the sample (simulate 534, measure 5, limits 309, write 7) | 857 |
| package installation, both sign-offs and the pending list | 844 |
| whole `.ci/run` | 1993 |

## Levers

| Lever | Measured | Taken |
|---|---|---|
| Solver tolerances | `tools/solver_study.py` (`reports/solver_options.md`): no looser setting kept every delay, transition, charge and integral of i squared within 0.5% of the decks' setting | no; the decks keep `reltol=1e-4 abstol=1e-13 chgtol=1e-16`. The signoff configurations set no `[spice] options`, so signoff's own runs keep its defaults, and we measured no other setting there |
| Secant search of `max_capacitance` | the bisection took 69 direct runs for the nine pads at tt (7 or 8 each, build of commit 44fa28e); the secant search that closes on the load took 51 (5 or 6 each), and 397 over the release's 72 cell-corners (4 to 7 each), 1830 CPU seconds in all | yes |
| Balance | each stage takes every cell at every corner at once, the simulate stage hands out the longest runs first, and the timing tables above the kit's index run in the pool after the searches instead of inside them. The release build took 3226 s on five cores against 14439 CPU seconds of ngspice, 2888 s over five cores, so the pool was busy 90% of the time | yes |

## Release build

The release build at commit b7f1d5a, every pad at every corner from an empty build folder, took
53 min 46 s on five cores (simulate 2064 s, measure 16 s, limits 1093 s, write 52 s), while `.ci/run`
held two other cores. Its ngspice runs took 14439 CPU seconds, which over eight cores is 30 minutes
of pool time, inside our target of 45 minutes for the release run on eight cores. We did not run the
release build on eight cores with nothing else running. `reports/release.md` gives the times of the
release run itself, whose build reused these run folders and ran again only the searches of
`max_capacitance` and what follows from them.

The release run at commit 4131185 built the release set again from the start, because the corner
table gained the kit's stdcell Liberty of each corner and every job's record holds its corner. Its
build took 2807 s on six cores and its sign-off, with the timed-path and mapping benches, 2408 s
(`reports/release.md`), while `.ci/run` held the other two cores. Every library came out equal to
the earlier release's but for the two cells that it leaves out at ss.

That release's ngspice runs took 15194 CPU seconds by kind of run: arc tables 7745, toggle runs
2545, the `max_capacitance` search 1830, table entries 1935, pins and drive 1140.

## Release runs of this release

Both runs below built every pad at every corner from an empty build folder on eight cores, and
`reports/release.md` holds the report of the second. Nothing else ran on the machine during the
second. During the first one's sign-off we ran a few ngspice runs of our own at the lowest priority.

| Release run | Build (s) | Sign-off (s) | Whole run (s) | ngspice CPU (s) | Verdict |
|---|---:|---:|---:|---:|---|
| commit 338d76c | 1669 | 1649 | 3439 | 10960 | SIGNOFF FAIL |
| commit b7e8d6c | 1654 | 1575 | 3344 | 10899 | SIGNOFF OPEN |

The run at commit 338d76c simulated antenna diode copies that kept `nbv`, and signoff's operating
points at tt_1p5 and ss_1p35 failed on four three-state pads, as did a playback run of Out4mA at ff.
Its direct runs of two periods also put TriOut4mA's `max_capacitance` at ss 1.9% below the last
release's. Both were undone before the run at commit b7e8d6c, whose every Liberty figure lies within
0.483% of the last release's (`reports/release.md`).

The whole run took 55 min 44 s, over the target of 45 minutes on eight cores. The build took 27 min
34 s (simulate 1008 s, limits 579 s, write 55 s) and the sign-off 26 min 15 s, so sign-off holds 47%
of the run, and no lever of ours shortens it. The build's ngspice time is 0.72 of the last release's,
and its share by kind of run is arc tables 60%, toggle runs 13%, the `max_capacitance` search 11%,
table entries 13% and pins and drive 3%.

The table gives the ngspice CPU seconds of each cell and corner by kind of run, from the run folders
of the release run at commit b7e8d6c.

| Cell | Corner | arc tables | toggle runs | max_capacitance search | table entries | pins and drive | All |
|---|---|---:|---:|---:|---:|---:|---:|
| sg13g2_IOPadInOut16mA | tt | 154 | 30 | 21 | 43 | 6 | 254 |
| sg13g2_IOPadInOut30mA | tt | 197 | 38 | 24 | 0 | 7 | 268 |
| sg13g2_IOPadInOut4mA | tt | 94 | 18 | 15 | 47 | 4 | 178 |
| sg13g2_IOPadOut16mA | tt | 30 | 17 | 13 | 22 | 2 | 83 |
| sg13g2_IOPadOut30mA | tt | 29 | 27 | 14 | 6 | 4 | 80 |
| sg13g2_IOPadOut4mA | tt | 16 | 9 | 7 | 29 | 1 | 62 |
| sg13g2_IOPadTriOut16mA | tt | 106 | 22 | 18 | 33 | 5 | 184 |
| sg13g2_IOPadTriOut30mA | tt | 126 | 29 | 20 | 0 | 7 | 183 |
| sg13g2_IOPadTriOut4mA | tt | 62 | 16 | 10 | 42 | 4 | 134 |
| sg13g2_IOPadInOut16mA | ss | 137 | 25 | 24 | 0 | 6 | 191 |
| sg13g2_IOPadInOut30mA | ss | 138 | 25 | 21 | 0 | 8 | 192 |
| sg13g2_IOPadInOut4mA | ss | 100 | 13 | 16 | 0 | 4 | 133 |
| sg13g2_IOPadOut16mA | ss | 26 | 16 | 13 | 0 | 2 | 57 |
| sg13g2_IOPadOut30mA | ss | 28 | 20 | 14 | 0 | 2 | 64 |
| sg13g2_IOPadOut4mA | ss | 20 | 8 | 9 | 0 | 1 | 37 |
| sg13g2_IOPadTriOut16mA | ss | 87 | 22 | 17 | 0 | 5 | 131 |
| sg13g2_IOPadTriOut30mA | ss | 76 | 21 | 18 | 0 | 8 | 122 |
| sg13g2_IOPadTriOut4mA | ss | 57 | 11 | 11 | 0 | 3 | 82 |
| sg13g2_IOPadInOut16mA | ff | 166 | 27 | 15 | 19 | 6 | 233 |
| sg13g2_IOPadInOut30mA | ff | 211 | 39 | 22 | 70 | 8 | 350 |
| sg13g2_IOPadInOut4mA | ff | 97 | 11 | 11 | 7 | 5 | 131 |
| sg13g2_IOPadOut16mA | ff | 24 | 16 | 9 | 14 | 2 | 65 |
| sg13g2_IOPadOut30mA | ff | 29 | 26 | 11 | 46 | 3 | 115 |
| sg13g2_IOPadOut4mA | ff | 14 | 7 | 6 | 4 | 1 | 32 |
| sg13g2_IOPadTriOut16mA | ff | 107 | 22 | 12 | 14 | 5 | 160 |
| sg13g2_IOPadTriOut30mA | ff | 136 | 27 | 15 | 49 | 8 | 235 |
| sg13g2_IOPadTriOut4mA | ff | 60 | 11 | 7 | 5 | 4 | 87 |
| sg13g2_IOPadInOut16mA | sf | 159 | 25 | 21 | 30 | 7 | 241 |
| sg13g2_IOPadInOut30mA | sf | 209 | 35 | 23 | 7 | 8 | 281 |
| sg13g2_IOPadInOut4mA | sf | 107 | 19 | 13 | 64 | 4 | 208 |
| sg13g2_IOPadOut16mA | sf | 34 | 15 | 12 | 18 | 2 | 81 |
| sg13g2_IOPadOut30mA | sf | 38 | 26 | 17 | 4 | 2 | 88 |
| sg13g2_IOPadOut4mA | sf | 17 | 7 | 6 | 32 | 1 | 63 |
| sg13g2_IOPadTriOut16mA | sf | 109 | 22 | 17 | 24 | 5 | 178 |
| sg13g2_IOPadTriOut30mA | sf | 154 | 30 | 17 | 7 | 9 | 217 |
| sg13g2_IOPadTriOut4mA | sf | 62 | 13 | 8 | 49 | 4 | 137 |
| sg13g2_IOPadInOut16mA | fs | 171 | 22 | 29 | 28 | 7 | 257 |
| sg13g2_IOPadInOut30mA | fs | 213 | 27 | 33 | 0 | 10 | 283 |
| sg13g2_IOPadInOut4mA | fs | 115 | 17 | 17 | 50 | 5 | 204 |
| sg13g2_IOPadOut16mA | fs | 34 | 16 | 13 | 22 | 2 | 87 |
| sg13g2_IOPadOut30mA | fs | 34 | 19 | 16 | 0 | 3 | 73 |
| sg13g2_IOPadOut4mA | fs | 18 | 8 | 7 | 27 | 1 | 61 |
| sg13g2_IOPadTriOut16mA | fs | 105 | 16 | 19 | 23 | 6 | 170 |
| sg13g2_IOPadTriOut30mA | fs | 132 | 27 | 21 | 0 | 7 | 188 |
| sg13g2_IOPadTriOut4mA | fs | 70 | 12 | 14 | 39 | 3 | 138 |
| sg13g2_IOPadInOut16mA | tt_1p5 | 160 | 25 | 23 | 44 | 6 | 257 |
| sg13g2_IOPadInOut30mA | tt_1p5 | 208 | 36 | 32 | 9 | 9 | 294 |
| sg13g2_IOPadInOut4mA | tt_1p5 | 103 | 14 | 15 | 55 | 4 | 190 |
| sg13g2_IOPadOut16mA | tt_1p5 | 35 | 14 | 16 | 24 | 2 | 92 |
| sg13g2_IOPadOut30mA | tt_1p5 | 40 | 20 | 17 | 4 | 4 | 85 |
| sg13g2_IOPadOut4mA | tt_1p5 | 21 | 7 | 7 | 30 | 1 | 65 |
| sg13g2_IOPadTriOut16mA | tt_1p5 | 112 | 19 | 20 | 34 | 8 | 193 |
| sg13g2_IOPadTriOut30mA | tt_1p5 | 145 | 27 | 25 | 7 | 8 | 212 |
| sg13g2_IOPadTriOut4mA | tt_1p5 | 69 | 11 | 11 | 43 | 4 | 139 |
| sg13g2_IOPadInOut16mA | ss_1p35 | 128 | 23 | 29 | 0 | 7 | 187 |
| sg13g2_IOPadInOut30mA | ss_1p35 | 162 | 23 | 36 | 0 | 9 | 230 |
| sg13g2_IOPadInOut4mA | ss_1p35 | 93 | 12 | 16 | 0 | 5 | 126 |
| sg13g2_IOPadOut16mA | ss_1p35 | 27 | 16 | 16 | 0 | 3 | 63 |
| sg13g2_IOPadOut30mA | ss_1p35 | 37 | 17 | 19 | 0 | 4 | 78 |
| sg13g2_IOPadOut4mA | ss_1p35 | 16 | 8 | 9 | 0 | 2 | 35 |
| sg13g2_IOPadTriOut16mA | ss_1p35 | 86 | 17 | 22 | 0 | 6 | 131 |
| sg13g2_IOPadTriOut30mA | ss_1p35 | 95 | 19 | 25 | 0 | 9 | 148 |
| sg13g2_IOPadTriOut4mA | ss_1p35 | 65 | 10 | 17 | 0 | 4 | 97 |
| sg13g2_IOPadInOut16mA | ff_1p65 | 168 | 23 | 22 | 22 | 8 | 243 |
| sg13g2_IOPadInOut30mA | ff_1p65 | 202 | 32 | 29 | 82 | 11 | 357 |
| sg13g2_IOPadInOut4mA | ff_1p65 | 110 | 11 | 15 | 5 | 5 | 145 |
| sg13g2_IOPadOut16mA | ff_1p65 | 27 | 17 | 13 | 11 | 2 | 69 |
| sg13g2_IOPadOut30mA | ff_1p65 | 37 | 21 | 16 | 46 | 3 | 124 |
| sg13g2_IOPadOut4mA | ff_1p65 | 18 | 7 | 7 | 2 | 2 | 36 |
| sg13g2_IOPadTriOut16mA | ff_1p65 | 115 | 20 | 18 | 20 | 7 | 179 |
| sg13g2_IOPadTriOut30mA | ff_1p65 | 121 | 24 | 21 | 64 | 8 | 237 |
| sg13g2_IOPadTriOut4mA | ff_1p65 | 61 | 9 | 12 | 6 | 6 | 93 |
| all | all | 6569 | 1393 | 1205 | 1379 | 353 | 10899 |

## Levers of this release

Each lever changes one kind of run. The section below, written by `tools/lever_study.py`, holds a
fixed sample, the 16 mA pad of each kind and TriOut4mA at tt and ss, built with the package and
decks of the last release (commit a3cb36c) and with those of this release, each from an empty build
folder on eight cores with nothing else running. A lever is taken only where every figure of the
kinds that it moves stays within 0.5% of the decks before it. The c2p and pad-to-p2c tables run the
same decks in both builds, so their ratio of 0.97 shows how far the CPU time of one kind of run moves
between two builds on this machine.

| Lever | Kind of run | Time ratio | Largest change of what it moves | Taken |
|---|---|---:|---|---|
| direct runs at four times the maximum step | direct runs | 0.69 | use 0.045%, table rate 0.065% | yes |
| direct runs over two periods in place of three | direct runs | not timed apart | TriOut4mA's rise at ss did not settle at 12.29 pF, where three periods use 0.9972 of the half period (release run at commit 338d76c) | no |
| enable table with each edge a transient of its own from its own operating point | enable tables | 0.66 | delay 0.051%, transition 0.320% | yes |
| toggle runs over one period from the operating point | toggle runs | 0.63 | charge 0.029%, integral of i squared 0.029%, delay and transition 0.147% | yes |
| capacitance runs at a 20 ps maximum step | capacitance runs | 0.39 | capacitance 0.087% | yes |
| disable table above the kit's index taken from the table at the index, whose deck is the same | disable tables | 0.56 | none | yes |
| c2p, pad-to-p2c and enable tables stopped once the last edge is within 5% of its rail | c2p and pad-to-p2c tables | not timed apart | transition 0.486% (a pad-to-p2c fall transition, study run at commit 0916da2) | no |
| identical parallel fingers merged into one device | all | not measured here | transition 0.78% (the plan's measurement) | no |

Stopping the tables early needs ngspice's `stop when`, whose time condition sets a breakpoint. Where
that breakpoint fell on the source's corner, InOut16mA's c2p table at tt stopped with "timestep too
small", and at the input's 50% point it moved a pad-to-p2c transition by 0.486%, close to the bound,
so the lever is not taken. That study run compared only the last cell and corner of its sample, a
fault of the tool that is mended since. Over the sample the taken levers bring the ngspice time to
0.72 of the last release's decks, as over the whole release set (10899 against 15194 CPU seconds).

## Run-cost levers

Written by tools/lever_study.py. It built sg13g2_IOPadOut16mA, sg13g2_IOPadTriOut16mA, sg13g2_IOPadInOut16mA, sg13g2_IOPadTriOut4mA at tt and ss twice into `build-levers/`, once with the package and decks of commit a3cb36c and once with those of commit 7e15ad3, each from an empty build folder with 8 runs side by side, and compares every figure that both builds hold. A charge or integral of i squared is judged against the larger of its segment's two edges, every other figure against itself. A lever is kept only where every figure of the kinds that it moves stays within 0.5%.

| Figures | Compared | Largest change | Where |
|---|---:|---:|---|
| delays | 2394 | 0.051% | sg13g2_IOPadTriOut16mA ss c2p_pad cell_fall[1][0] |
| transitions | 2394 | 0.320% | sg13g2_IOPadTriOut16mA ss enable rise_transition[5][0] |
| capacitances | 40 | 0.087% | sg13g2_IOPadOut16mA ss c2p rise |
| toggle delays and transitions | 558 | 0.147% | sg13g2_IOPadInOut16mA tt toggle at 1 pF slew_rise |
| charges | 21516 | 0.029% | sg13g2_IOPadTriOut4mA ss toggle at 14.76 pF pad_bar_m2 rise charge |
| integrals of i squared | 21516 | 0.029% | sg13g2_IOPadTriOut4mA ss toggle at 14.76 pF p_c0_r1_pad_m2 rise square |
| uses | 41 | 0.045% | sg13g2_IOPadTriOut16mA tt average entry at 14.76 pF, 1.8698e+08 |
| limits | 145 | 0.065% | sg13g2_IOPadOut16mA tt average toggle rate at 14.76 pF |

Figures that only one build holds: 104. These are the direct runs of the `max_capacitance` search and of the table entries whose loads or rates follow the uses found before them.

| Kind of run | Baseline CPU (s) | Levers CPU (s) | Ratio |
|---|---:|---:|---:|
| c2p and pad-to-p2c tables | 428 | 415 | 0.97 |
| enable tables | 455 | 300 | 0.66 |
| disable tables | 81 | 46 | 0.56 |
| toggle runs | 279 | 175 | 0.63 |
| direct runs | 420 | 292 | 0.69 |
| capacitance runs | 112 | 43 | 0.39 |
| drive runs | 4 | 4 | 1.00 |
| all | 1780 | 1275 | 0.72 |
