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

## CI's sample with the antenna sources and the build records on two cores

`.ci/run` at commit 79a525d, which holds the antenna diode source on `darea`, the records of figures
and limits and the release run at commit 04e726c, took 34 min 18 s on two cores, inside the 45
minutes and 65 s over the run at commit ef94ada. It ran on a clean clone with `CI=true`, an empty
HOME and no standard input, held to cores 0 and 1 by `taskset`, while `make run` on another clone
held the other six cores for its first six minutes. Both sign-offs ended SIGNOFF OPEN with only
signoff's three-state items open, and the rebuilt check passed 5 of 5 and 28 of 28 files.

| Step | Two cores (s) |
|---|---:|
| tests (`make test`), 838 passed | 321 |
| build of the sample (simulate 514, measure 4, limits 365, write 9) | 892 |
| package installation, both sign-offs and the pending list | 845 |
| whole `.ci/run` | 2058 |

## CI's sample with the driver waveforms on two cores

`.ci/run` at commit 6eed6df, whose decks drive `c2p` and `c2p_en` with the driver waveforms and whose
out and enable paths add a 2 pF load, took 46 min 57 s on two cores, 1 min 57 s over the 45 minutes
and 12 min 39 s over the run at commit 79a525d. It ran on a clean clone with `CI=true`, an empty HOME
and no standard input, held to cores 0 and 1 by `taskset`, while the same job on a second clone held
cores 2 to 7 for its first 20 minutes. Both ended with exit 0, and both sign-offs SIGNOFF OPEN with
only signoff's three-state items open. The six-core run took 20 min 12 s.

| Step | Two cores (s) |
|---|---:|
| tests (`make test`), 920 passed | 336 |
| build of the sample (simulate 701, measure 6, limits 488, write 11) | 1205 |
| package installation, both sign-offs and the pending list | 1276 |
| whole `.ci/run` | 2817 |

The build grew by 313 s and the sign-offs by 431 s. On one idle core the same deck with the ramp and
with the driver waveform took 27.9 and 33.9 s for Out16mA's c2p table at ss, 35.4 and 40.8 s for
TriOut16mA's enable table, 6.9 and 8.1 s for its disable table, and 3.2 and 4.3 s for Out16mA's first
toggle run. The sample has not been shrunk yet, and `signoff/pending` lists the overrun.

## CI's sample with the added pad-to-p2c slews on two cores

`.ci/run` at commit c39769f, whose pad-to-p2c tables hold four more slews and whose untimed benches
run the middle of every pad-to-p2c slew interval, took 24 min 33 s on two cores, inside the 45
minutes. It ran on a clean clone with `CI=true`, an empty HOME and no standard input, held to cores 0
and 1 by `taskset`, while the same job on a second clone held cores 2 to 7 for its first 11 minutes
and took 11 min 19 s there. Both ended with exit 0, both sign-offs SIGNOFF OPEN with only signoff's
three-state items open, and the rebuilt check passed 6 of 6 and 28 of 28 files.

| Step | Two cores (s) |
|---|---:|
| tests (`make test`), 936 passed | 199 |
| build of the sample (simulate 410, measure 3, limits 243, write 7) | 663 |
| package installation, both sign-offs and the pending list | 611 |
| whole `.ci/run` | 1473 |

This machine ran the tests in 199 s where the run at commit 6eed6df took 336 s, so the two runs do
not measure the change between their commits alone.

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

Each run below built every pad at every corner from an empty build folder on eight cores, and
`reports/release.md` holds the report of the last. During the sign-off of the run at commit 338d76c
we ran a few ngspice runs of our own at the lowest priority. During most of the build and sign-off
of the run at commit 1b4f16e we ran our tests at the lowest priority beside it, so its times are
high. Nothing else of ours ran during the other two.

| Release run | Build (s) | Sign-off (s) | Whole run (s) | ngspice CPU (s) | Verdict |
|---|---:|---:|---:|---:|---|
| commit 338d76c | 1669 | 1649 | 3439 | 10960 | SIGNOFF FAIL |
| commit b7e8d6c | 1654 | 1575 | 3344 | 10899 | SIGNOFF OPEN |
| commit 1b4f16e | 2031 | 1663 | 3823 | 12959 | SIGNOFF OPEN |
| commit 04e726c | 1901 | 1496 | 3560 | 11333 | SIGNOFF OPEN |
| commit c4a76ad | 3235 | 2530 | 6022 | 18981 | SIGNOFF OPEN |
| commit 5bc3dd3 | 2856 | 2371 | 5469 | 17296 | SIGNOFF OPEN |
| commit 017b67f | 1674 | 1113 | 2928 | 8223 | SIGNOFF OPEN |

The run at commit 338d76c simulated antenna diode copies that kept `nbv`, and signoff's operating
points at tt_1p5 and ss_1p35 failed on four three-state pads, as did a playback run of Out4mA at ff.
Its direct runs of two periods also put TriOut4mA's `max_capacitance` at ss 1.9% below the last
release's. Both were undone before the run at commit b7e8d6c, whose every Liberty figure lies within
0.483% of the last release's.

The runs at commits 1b4f16e and 04e726c simulate antenna diode copies that carry `darea`'s soft
breakdown in a behavioural source (`doc/method.rst`). Their operating points all passed. In the
first, each of the four cards with `nbv` had a source. The second keeps a source on `darea` alone,
and its ngspice time is 1.04 of that at commit b7e8d6c. Its Liberty figures lie within 0.680% of the
last release's, the largest change a disable fall transition of InOut16mA at fs
(`reports/release.md`). That is over the 0.5% that issue 16 set for its changes, and
`signoff/pending` lists it. Every other library stays within 0.356%.

The run at commit 04e726c took 59 min 20 s, over the target of 45 minutes on eight cores. The build
took 31 min 41 s (simulate 1037 s, limits 721 s, write 128 s) and the sign-off 24 min 56 s. Its
limits and write stages took 142 s and 73 s longer than at commit b7e8d6c, because each read of a
figures file then built every deck of that file's runs again to check its record. Commit cfa6dc9
checks each file against the decks once per process and content. We have not run a release since.
Its ngspice time by kind of run is arc tables 60%, toggle runs 11%, the `max_capacitance` search
12%, table entries 13% and pins and drive 4%.

The run at commit c4a76ad changed only what a user reads, and its every Liberty figure equals the
run's at commit 04e726c (`reports/release.md`). It shared the machine with our tests and a tt and an
ss build during its build, and with the build of the next release run during its sign-off, so its
times say nothing of the budget.

The run at commit 5bc3dd3 drives `c2p` and `c2p_en` with the driver waveforms and times each
plain output pad at 2 pF as well. Its build shared the machine with the sign-off of the run at
commit c4a76ad and with a few direct runs of ours, so its times say nothing of the budget either. Its
ngspice time by kind of run is arc tables 11086 s, toggle runs 1810 s, the `max_capacitance` search
1920 s, table entries 1887 s and pins and drive 593 s.

The run at commit 017b67f gives the pad-to-p2c tables four more slews. During the first 25 minutes of
its build `tools/p2c_slew_study.py` ran four workers beside it, so its 48 min 48 s are over the
target of 45 minutes on a machine that was not idle. Its ngspice time by kind of run is arc tables
5194 s, toggle runs 885 s, the `max_capacitance` search 914 s, table entries 973 s and pins and
drive 257 s, from `tools/run_times.py` on its build folder.

The table gives the ngspice CPU seconds of each cell and corner by kind of run, from the run folders
of the release run at commit 04e726c.

| Cell | Corner | arc tables | toggle runs | max_capacitance search | table entries | pins and drive | All |
|---|---|---:|---:|---:|---:|---:|---:|
| sg13g2_IOPadInOut16mA | tt | 167 | 22 | 26 | 44 | 7 | 266 |
| sg13g2_IOPadInOut30mA | tt | 193 | 32 | 33 | 0 | 12 | 270 |
| sg13g2_IOPadInOut4mA | tt | 110 | 18 | 21 | 49 | 6 | 204 |
| sg13g2_IOPadOut16mA | tt | 25 | 15 | 16 | 27 | 2 | 86 |
| sg13g2_IOPadOut30mA | tt | 28 | 20 | 23 | 4 | 4 | 81 |
| sg13g2_IOPadOut4mA | tt | 15 | 9 | 9 | 25 | 1 | 60 |
| sg13g2_IOPadTriOut16mA | tt | 112 | 18 | 22 | 35 | 7 | 193 |
| sg13g2_IOPadTriOut30mA | tt | 119 | 25 | 29 | 0 | 8 | 181 |
| sg13g2_IOPadTriOut4mA | tt | 68 | 12 | 13 | 40 | 4 | 138 |
| sg13g2_IOPadInOut16mA | ss | 123 | 20 | 33 | 0 | 7 | 183 |
| sg13g2_IOPadInOut30mA | ss | 146 | 21 | 27 | 0 | 10 | 205 |
| sg13g2_IOPadInOut4mA | ss | 95 | 12 | 24 | 0 | 5 | 135 |
| sg13g2_IOPadOut16mA | ss | 21 | 16 | 18 | 0 | 2 | 58 |
| sg13g2_IOPadOut30mA | ss | 27 | 18 | 18 | 0 | 4 | 66 |
| sg13g2_IOPadOut4mA | ss | 14 | 8 | 11 | 0 | 1 | 35 |
| sg13g2_IOPadTriOut16mA | ss | 86 | 21 | 23 | 0 | 6 | 136 |
| sg13g2_IOPadTriOut30mA | ss | 90 | 22 | 21 | 0 | 9 | 143 |
| sg13g2_IOPadTriOut4mA | ss | 68 | 13 | 14 | 0 | 5 | 100 |
| sg13g2_IOPadInOut16mA | ff | 174 | 25 | 20 | 18 | 8 | 245 |
| sg13g2_IOPadInOut30mA | ff | 214 | 35 | 29 | 68 | 9 | 354 |
| sg13g2_IOPadInOut4mA | ff | 109 | 14 | 16 | 8 | 5 | 153 |
| sg13g2_IOPadOut16mA | ff | 23 | 14 | 13 | 15 | 2 | 66 |
| sg13g2_IOPadOut30mA | ff | 31 | 24 | 15 | 47 | 2 | 119 |
| sg13g2_IOPadOut4mA | ff | 15 | 8 | 9 | 4 | 1 | 37 |
| sg13g2_IOPadTriOut16mA | ff | 116 | 19 | 15 | 15 | 6 | 170 |
| sg13g2_IOPadTriOut30mA | ff | 133 | 25 | 19 | 49 | 9 | 236 |
| sg13g2_IOPadTriOut4mA | ff | 62 | 11 | 9 | 6 | 4 | 92 |
| sg13g2_IOPadInOut16mA | sf | 175 | 23 | 32 | 31 | 9 | 270 |
| sg13g2_IOPadInOut30mA | sf | 236 | 32 | 33 | 9 | 9 | 320 |
| sg13g2_IOPadInOut4mA | sf | 115 | 19 | 15 | 63 | 7 | 219 |
| sg13g2_IOPadOut16mA | sf | 40 | 14 | 14 | 16 | 3 | 88 |
| sg13g2_IOPadOut30mA | sf | 45 | 21 | 23 | 6 | 3 | 99 |
| sg13g2_IOPadOut4mA | sf | 19 | 8 | 7 | 35 | 2 | 70 |
| sg13g2_IOPadTriOut16mA | sf | 126 | 19 | 23 | 28 | 7 | 203 |
| sg13g2_IOPadTriOut30mA | sf | 155 | 29 | 25 | 7 | 9 | 225 |
| sg13g2_IOPadTriOut4mA | sf | 80 | 17 | 13 | 50 | 4 | 164 |
| sg13g2_IOPadInOut16mA | fs | 162 | 21 | 33 | 30 | 8 | 254 |
| sg13g2_IOPadInOut30mA | fs | 192 | 29 | 34 | 0 | 10 | 264 |
| sg13g2_IOPadInOut4mA | fs | 108 | 18 | 22 | 44 | 7 | 198 |
| sg13g2_IOPadOut16mA | fs | 38 | 14 | 18 | 22 | 2 | 94 |
| sg13g2_IOPadOut30mA | fs | 46 | 19 | 22 | 0 | 3 | 89 |
| sg13g2_IOPadOut4mA | fs | 24 | 10 | 11 | 25 | 2 | 71 |
| sg13g2_IOPadTriOut16mA | fs | 115 | 20 | 25 | 23 | 7 | 190 |
| sg13g2_IOPadTriOut30mA | fs | 124 | 23 | 25 | 0 | 8 | 181 |
| sg13g2_IOPadTriOut4mA | fs | 73 | 13 | 15 | 37 | 5 | 142 |
| sg13g2_IOPadInOut16mA | tt_1p5 | 173 | 20 | 26 | 44 | 7 | 271 |
| sg13g2_IOPadInOut30mA | tt_1p5 | 211 | 30 | 34 | 11 | 11 | 296 |
| sg13g2_IOPadInOut4mA | tt_1p5 | 100 | 16 | 18 | 55 | 7 | 196 |
| sg13g2_IOPadOut16mA | tt_1p5 | 39 | 12 | 17 | 25 | 2 | 94 |
| sg13g2_IOPadOut30mA | tt_1p5 | 42 | 21 | 21 | 6 | 3 | 93 |
| sg13g2_IOPadOut4mA | tt_1p5 | 21 | 8 | 7 | 30 | 1 | 68 |
| sg13g2_IOPadTriOut16mA | tt_1p5 | 115 | 16 | 24 | 36 | 8 | 199 |
| sg13g2_IOPadTriOut30mA | tt_1p5 | 153 | 24 | 22 | 8 | 9 | 217 |
| sg13g2_IOPadTriOut4mA | tt_1p5 | 71 | 13 | 13 | 44 | 5 | 145 |
| sg13g2_IOPadInOut16mA | ss_1p35 | 138 | 22 | 26 | 0 | 7 | 193 |
| sg13g2_IOPadInOut30mA | ss_1p35 | 156 | 18 | 27 | 0 | 9 | 210 |
| sg13g2_IOPadInOut4mA | ss_1p35 | 100 | 12 | 21 | 0 | 5 | 138 |
| sg13g2_IOPadOut16mA | ss_1p35 | 33 | 13 | 17 | 0 | 2 | 65 |
| sg13g2_IOPadOut30mA | ss_1p35 | 39 | 15 | 17 | 0 | 4 | 75 |
| sg13g2_IOPadOut4mA | ss_1p35 | 21 | 6 | 8 | 0 | 2 | 37 |
| sg13g2_IOPadTriOut16mA | ss_1p35 | 95 | 18 | 20 | 0 | 7 | 139 |
| sg13g2_IOPadTriOut30mA | ss_1p35 | 108 | 19 | 23 | 0 | 7 | 157 |
| sg13g2_IOPadTriOut4mA | ss_1p35 | 63 | 11 | 12 | 0 | 4 | 90 |
| sg13g2_IOPadInOut16mA | ff_1p65 | 173 | 23 | 15 | 24 | 8 | 243 |
| sg13g2_IOPadInOut30mA | ff_1p65 | 205 | 33 | 19 | 92 | 9 | 359 |
| sg13g2_IOPadInOut4mA | ff_1p65 | 103 | 15 | 11 | 6 | 5 | 140 |
| sg13g2_IOPadOut16mA | ff_1p65 | 39 | 14 | 12 | 12 | 2 | 78 |
| sg13g2_IOPadOut30mA | ff_1p65 | 42 | 21 | 13 | 54 | 3 | 133 |
| sg13g2_IOPadOut4mA | ff_1p65 | 21 | 5 | 6 | 3 | 2 | 36 |
| sg13g2_IOPadTriOut16mA | ff_1p65 | 113 | 17 | 12 | 20 | 7 | 169 |
| sg13g2_IOPadTriOut30mA | ff_1p65 | 129 | 23 | 16 | 69 | 10 | 247 |
| sg13g2_IOPadTriOut4mA | ff_1p65 | 63 | 9 | 9 | 7 | 4 | 93 |
| all | all | 6826 | 1299 | 1381 | 1423 | 404 | 11333 |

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
