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

The table gives the ngspice CPU seconds of each cell and corner by kind of run, from the run folders
of the release build after that second search (14439 s before it, 15194 s after).

| Cell | Corner | arc tables | toggle runs | max_capacitance search | table entries | pins and drive | All |
|---|---|---:|---:|---:|---:|---:|---:|
| sg13g2_IOPadInOut16mA | tt | 179 | 47 | 29 | 56 | 17 | 328 |
| sg13g2_IOPadInOut30mA | tt | 233 | 54 | 31 | 0 | 22 | 340 |
| sg13g2_IOPadInOut4mA | tt | 108 | 25 | 19 | 71 | 11 | 234 |
| sg13g2_IOPadOut16mA | tt | 31 | 29 | 23 | 40 | 6 | 129 |
| sg13g2_IOPadOut30mA | tt | 33 | 39 | 23 | 10 | 10 | 115 |
| sg13g2_IOPadOut4mA | tt | 15 | 18 | 14 | 43 | 3 | 94 |
| sg13g2_IOPadTriOut16mA | tt | 125 | 31 | 33 | 57 | 15 | 261 |
| sg13g2_IOPadTriOut30mA | tt | 150 | 45 | 29 | 0 | 22 | 245 |
| sg13g2_IOPadTriOut4mA | tt | 79 | 25 | 16 | 59 | 12 | 191 |
| sg13g2_IOPadInOut16mA | ss | 161 | 42 | 36 | 0 | 15 | 254 |
| sg13g2_IOPadInOut30mA | ss | 171 | 44 | 32 | 0 | 22 | 270 |
| sg13g2_IOPadInOut4mA | ss | 97 | 24 | 24 | 0 | 15 | 159 |
| sg13g2_IOPadOut16mA | ss | 26 | 21 | 23 | 0 | 6 | 76 |
| sg13g2_IOPadOut30mA | ss | 38 | 25 | 24 | 0 | 8 | 96 |
| sg13g2_IOPadOut4mA | ss | 17 | 11 | 15 | 0 | 3 | 47 |
| sg13g2_IOPadTriOut16mA | ss | 111 | 32 | 34 | 0 | 17 | 193 |
| sg13g2_IOPadTriOut30mA | ss | 110 | 39 | 29 | 0 | 26 | 204 |
| sg13g2_IOPadTriOut4mA | ss | 74 | 17 | 25 | 0 | 10 | 126 |
| sg13g2_IOPadInOut16mA | ff | 220 | 51 | 29 | 24 | 16 | 340 |
| sg13g2_IOPadInOut30mA | ff | 237 | 71 | 30 | 80 | 27 | 445 |
| sg13g2_IOPadInOut4mA | ff | 122 | 28 | 20 | 8 | 11 | 188 |
| sg13g2_IOPadOut16mA | ff | 24 | 28 | 17 | 16 | 5 | 91 |
| sg13g2_IOPadOut30mA | ff | 31 | 45 | 18 | 57 | 7 | 157 |
| sg13g2_IOPadOut4mA | ff | 15 | 12 | 9 | 4 | 3 | 43 |
| sg13g2_IOPadTriOut16mA | ff | 156 | 39 | 22 | 18 | 16 | 251 |
| sg13g2_IOPadTriOut30mA | ff | 171 | 55 | 24 | 61 | 20 | 331 |
| sg13g2_IOPadTriOut4mA | ff | 71 | 22 | 13 | 6 | 9 | 121 |
| sg13g2_IOPadInOut16mA | sf | 171 | 49 | 33 | 45 | 21 | 319 |
| sg13g2_IOPadInOut30mA | sf | 225 | 63 | 39 | 14 | 30 | 371 |
| sg13g2_IOPadInOut4mA | sf | 107 | 33 | 21 | 81 | 13 | 255 |
| sg13g2_IOPadOut16mA | sf | 31 | 28 | 22 | 28 | 8 | 117 |
| sg13g2_IOPadOut30mA | sf | 32 | 41 | 29 | 8 | 11 | 120 |
| sg13g2_IOPadOut4mA | sf | 17 | 19 | 8 | 51 | 5 | 99 |
| sg13g2_IOPadTriOut16mA | sf | 126 | 35 | 31 | 41 | 20 | 253 |
| sg13g2_IOPadTriOut30mA | sf | 168 | 48 | 30 | 9 | 25 | 280 |
| sg13g2_IOPadTriOut4mA | sf | 76 | 26 | 17 | 68 | 14 | 202 |
| sg13g2_IOPadInOut16mA | fs | 170 | 49 | 47 | 45 | 24 | 335 |
| sg13g2_IOPadInOut30mA | fs | 225 | 69 | 43 | 0 | 30 | 366 |
| sg13g2_IOPadInOut4mA | fs | 102 | 32 | 27 | 71 | 16 | 248 |
| sg13g2_IOPadOut16mA | fs | 25 | 28 | 26 | 38 | 8 | 124 |
| sg13g2_IOPadOut30mA | fs | 33 | 44 | 25 | 0 | 10 | 111 |
| sg13g2_IOPadOut4mA | fs | 14 | 16 | 12 | 42 | 4 | 89 |
| sg13g2_IOPadTriOut16mA | fs | 125 | 39 | 38 | 45 | 21 | 267 |
| sg13g2_IOPadTriOut30mA | fs | 146 | 52 | 34 | 0 | 29 | 261 |
| sg13g2_IOPadTriOut4mA | fs | 69 | 27 | 22 | 59 | 14 | 190 |
| sg13g2_IOPadInOut16mA | tt_1p5 | 190 | 49 | 33 | 58 | 24 | 354 |
| sg13g2_IOPadInOut30mA | tt_1p5 | 274 | 67 | 39 | 10 | 32 | 423 |
| sg13g2_IOPadInOut4mA | tt_1p5 | 113 | 32 | 23 | 78 | 17 | 263 |
| sg13g2_IOPadOut16mA | tt_1p5 | 25 | 29 | 23 | 40 | 8 | 124 |
| sg13g2_IOPadOut30mA | tt_1p5 | 27 | 46 | 34 | 11 | 12 | 129 |
| sg13g2_IOPadOut4mA | tt_1p5 | 13 | 19 | 12 | 44 | 4 | 92 |
| sg13g2_IOPadTriOut16mA | tt_1p5 | 126 | 39 | 31 | 50 | 21 | 267 |
| sg13g2_IOPadTriOut30mA | tt_1p5 | 180 | 53 | 33 | 9 | 28 | 303 |
| sg13g2_IOPadTriOut4mA | tt_1p5 | 70 | 27 | 16 | 64 | 13 | 189 |
| sg13g2_IOPadInOut16mA | ss_1p35 | 185 | 43 | 37 | 0 | 24 | 289 |
| sg13g2_IOPadInOut30mA | ss_1p35 | 224 | 42 | 35 | 0 | 33 | 333 |
| sg13g2_IOPadInOut4mA | ss_1p35 | 124 | 22 | 26 | 0 | 17 | 190 |
| sg13g2_IOPadOut16mA | ss_1p35 | 21 | 22 | 25 | 0 | 8 | 76 |
| sg13g2_IOPadOut30mA | ss_1p35 | 30 | 29 | 25 | 0 | 12 | 97 |
| sg13g2_IOPadOut4mA | ss_1p35 | 14 | 11 | 12 | 0 | 5 | 42 |
| sg13g2_IOPadTriOut16mA | ss_1p35 | 119 | 33 | 33 | 0 | 23 | 208 |
| sg13g2_IOPadTriOut30mA | ss_1p35 | 147 | 37 | 31 | 0 | 30 | 245 |
| sg13g2_IOPadTriOut4mA | ss_1p35 | 74 | 21 | 21 | 0 | 14 | 130 |
| sg13g2_IOPadInOut16mA | ff_1p65 | 221 | 42 | 29 | 30 | 24 | 345 |
| sg13g2_IOPadInOut30mA | ff_1p65 | 254 | 57 | 31 | 95 | 30 | 468 |
| sg13g2_IOPadInOut4mA | ff_1p65 | 133 | 21 | 20 | 6 | 17 | 197 |
| sg13g2_IOPadOut16mA | ff_1p65 | 26 | 26 | 17 | 17 | 7 | 94 |
| sg13g2_IOPadOut30mA | ff_1p65 | 37 | 39 | 19 | 59 | 12 | 166 |
| sg13g2_IOPadOut4mA | ff_1p65 | 19 | 13 | 11 | 3 | 5 | 51 |
| sg13g2_IOPadTriOut16mA | ff_1p65 | 154 | 36 | 24 | 27 | 21 | 263 |
| sg13g2_IOPadTriOut30mA | ff_1p65 | 185 | 56 | 26 | 74 | 31 | 373 |
| sg13g2_IOPadTriOut4mA | ff_1p65 | 89 | 20 | 15 | 4 | 14 | 143 |
| all | all | 7745 | 2545 | 1830 | 1935 | 1140 | 15194 |

## Levers of this release

Each lever changes one kind of run. The section below, written by `tools/lever_study.py`, holds a
fixed sample built with the decks of commit cfa6891 and with those of this release, each from an
empty build folder on an otherwise idle machine. A lever is taken only where every figure of the
kinds that it moves stays within 0.5% of the decks before it. The c2p and pad-to-p2c tables run the
same decks in both builds, so their ratio of 0.89 shows how far the CPU time of one kind of run moves
between two builds on this machine.

| Lever | Kind of run | Time ratio | Largest change of what it moves | Taken |
|---|---|---:|---|---|
| direct runs over two periods, at four times the maximum step | direct runs | 0.48 | use 0.070%, table rate 0.044% | yes |
| enable table with each edge a transient of its own from its own operating point | enable tables | 0.65 | delay 0.042%, transition 0.232% | yes |
| toggle runs over one period from the operating point | toggle runs | 0.56 | charge 0.016%, integral of i squared 0.014%, delay 0.048% | yes |
| capacitance runs at a 20 ps maximum step | capacitance runs | 0.41 | capacitance 0.030% | yes |
| disable table above the kit's index taken from the table at the index, whose deck is the same | disable tables | 0.47 | none | yes |
| c2p, pad-to-p2c and enable tables stopped once the last edge is within 5% of its rail | c2p and pad-to-p2c tables | not timed apart | transition 0.486% (a pad-to-p2c fall transition, study run at commit 0916da2) | no |
| identical parallel fingers merged into one device | all | not measured here | transition 0.78% (the plan's measurement) | no |

Stopping the tables early needs ngspice's `stop when`, whose time condition sets a breakpoint. Where
that breakpoint fell on the source's corner, InOut16mA's c2p table at tt stopped with "timestep too
small", and at the input's 50% point it moved a pad-to-p2c transition by 0.486%, close to the bound,
so the lever is not taken. Over the sample the taken levers bring the ngspice time to 0.64 of the
decks before them.

## Run-cost levers

Written by tools/lever_study.py. It built sg13g2_IOPadOut16mA, sg13g2_IOPadTriOut16mA, sg13g2_IOPadInOut16mA at tt and ss twice into `build-levers/`, once with the package and decks of commit cfa6891 and once with those of commit 666659b, each from an empty build folder with 8 runs side by side, and compares every figure that both builds hold. A charge or integral of i squared is judged against the larger of its segment's two edges, every other figure against itself. A lever is kept only where every figure of the kinds that it moves stays within 0.5%.

| Figures | Compared | Largest change | Where |
|---|---:|---:|---|
| delays | 462 | 0.042% | enable extension cell_fall[6][2] |
| transitions | 462 | 0.232% | enable rise_transition[1][1] |
| capacitances | 6 | 0.030% | c2p fall |
| toggle delays and transitions | 72 | 0.048% | toggle at 1 pF delay_rise |
| charges | 3264 | 0.016% | toggle at 40.5 pF pad_bar_m2 rise charge |
| integrals of i squared | 3264 | 0.014% | toggle at 40.5 pF p_c0_r1_pad_via1 rise square |
| uses | 14 | 0.070% | direct run at 34.0539 pF |
| limits | 26 | 0.044% | average toggle rate at 20.66 pF |

Figures that only one build holds: 72. These are the direct runs of the `max_capacitance` search and of the table entries whose loads or rates follow the uses found before them.

| Kind of run | Baseline CPU (s) | Levers CPU (s) | Ratio |
|---|---:|---:|---:|
| c2p and pad-to-p2c tables | 368 | 329 | 0.89 |
| enable tables | 359 | 235 | 0.65 |
| disable tables | 61 | 29 | 0.47 |
| toggle runs | 229 | 129 | 0.56 |
| direct runs | 355 | 171 | 0.48 |
| capacitance runs | 86 | 35 | 0.41 |
| drive runs | 3 | 3 | 0.94 |
| all | 1462 | 930 | 0.64 |
