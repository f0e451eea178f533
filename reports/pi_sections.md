# Pi sections of an RC line

We model every wire segment of a pad as a chain of RC sections. This study finds how many sections a chain
needs for its 50% delay to lie within 5% of a finely divided line, for pi, T and L sections, and it
recomputes the claims of Lecture 2: Wires and Wire Models (slide 30, "Wire Delay", and slide 31,
"Why use π Model") before the decks rely on them.

## Design

The deck `icpadlimits/spice/decks/line.sp` drives a line of total resistance R and capacitance C from a ramp
source through a driver resistance Rtr into a load capacitance Cload. One deck holds one pair of ratios
Rtr/R and Cload/C, and in it every model at every count shares the source with the reference, a chain of
1000 L sections. ngspice runs one deck a process, and the decks run side by side in a process
pool. Delay is the time from the source's 50% to the far end's 50%, interpolated between time points.

| Section | Elements from the near end |
|---|---|
| pi | C/2N to ground, R/N in series, C/2N to ground |
| T | R/2N in series, C/N to ground, R/2N in series |
| L | R/N in series, C/N to ground |

| Input | Value |
|---|---|
| R, C (normalised) | 1000 Ohm, 1 pF, so RC = 1 ns |
| source | ramp from 0 to 1 V in 1 ps |
| Rtr/R and Cload/C | 0, 0.1, 0.3, 1, 3, 10, every pair (36 decks) |
| N | 1, 2, 4, 8, 16, 32, 64, 128 |
| reference | 1000 L sections |
| run length | 12 times the largest Elmore delay in the deck, maximum step 1/1000 of it |
| ngspice reltol | 0.0001 |
| bound | 5% of the reference's delay at every pair of ratios |

## Results

A chain of 2 pi sections is the smallest within 5% at every pair of ratios, and the decks use it
through `pisections.section_count()`.

| Model | Smallest N | Worst error at N | At Rtr/R, Cload/C | Next smaller N | Worst error there | At Rtr/R, Cload/C |
|---|---:|---:|---|---:|---:|---|
| pi | 2 | -1.11% | 0, 0.3 | 1 | -8.59% | 0, 0 |
| T | 2 | -1.12% | 0.3, 0 | 1 | -8.59% | 0, 0 |
| L | 32 | +3.01% | 0, 0 | 16 | +6.11% | 0, 0 |

The worst error of each model and count over all pairs of ratios is below. A positive error is a slow model.

| N | pi | T | L |
|---:|---:|---:|---:|
| 1 | -8.59% | -8.59% | +82.82% |
| 2 | -1.11% | -1.12% | +46.71% |
| 4 | -0.27% | -0.27% | +24.22% |
| 8 | -0.13% | -0.13% | +12.23% |
| 16 | -0.11% | -0.11% | +6.11% |
| 32 | -0.10% | -0.10% | +3.01% |
| 64 | -0.10% | -0.10% | +1.46% |
| 128 | -0.10% | -0.10% | +0.67% |

### 2 pi sections at each pair of ratios

| Rtr/R | Cload/C = 0 | Cload/C = 0.1 | Cload/C = 0.3 | Cload/C = 1 | Cload/C = 3 | Cload/C = 10 |
|---|---:|---:|---:|---:|---:|---:|
| 0 | -1.06% | -1.08% | -1.11% | -0.89% | -0.48% | -0.17% |
| 0.1 | -0.49% | -0.61% | -0.74% | -0.69% | -0.39% | -0.14% |
| 0.3 | +0.17% | -0.02% | -0.26% | -0.40% | -0.26% | -0.10% |
| 1 | +0.44% | +0.33% | +0.15% | -0.06% | -0.09% | -0.04% |
| 3 | +0.24% | +0.19% | +0.12% | +0.03% | -0.01% | -0.01% |
| 10 | +0.08% | +0.07% | +0.05% | +0.02% | +0.00% | -0.00% |

### 1 pi section at each pair of ratios

| Rtr/R | Cload/C = 0 | Cload/C = 0.1 | Cload/C = 0.3 | Cload/C = 1 | Cload/C = 3 | Cload/C = 10 |
|---|---:|---:|---:|---:|---:|---:|
| 0 | -8.59% | -8.34% | -7.31% | -4.51% | -2.05% | -0.70% |
| 0.1 | -4.88% | -5.29% | -5.12% | -3.48% | -1.65% | -0.58% |
| 0.3 | -0.33% | -1.35% | -2.17% | -2.06% | -1.11% | -0.40% |
| 1 | +2.17% | +1.42% | +0.53% | -0.33% | -0.35% | -0.16% |
| 3 | +1.13% | +0.88% | +0.55% | +0.12% | -0.04% | -0.03% |
| 10 | +0.36% | +0.29% | +0.20% | +0.07% | +0.01% | -0.00% |

## How the count is judged

We judge each count over the whole range of ratios, on the delay from the source to the load, because that
is the delay a deck measures. The error of a chain is largest where the wire carries the whole delay (Rtr
or Cload zero) and falls where the driver and load dominate, so the whole range gives the same count as
the points where the wire matters, and a strap is covered whatever its driver and load turn out to be.
Judged instead on the wire's share of the delay (the reference's delay less ln 2 Rtr Cload), the smallest
counts are 2 (pi), 2 (T), 32 (L).

## Elmore delay

`pisections.elmore_delay()` sums each capacitance times the resistance between it and the source. For a bare
line it gives the ratios below to RC/2. The study also integrates the difference between source and far end
of every simulated waveform, which is the first moment of the response, and the largest gap between that
integral and `elmore_delay()` over every circuit and pair of ratios is -6.2e-06 (l1 at Rtr/R
= 0, Cload/C = 0).

| N | L | (N+1)/N | pi | T |
|---:|---:|---:|---:|---:|
| 1 | 2.000000 | 2.000000 | 1.000000 | 1.000000 |
| 2 | 1.500000 | 1.500000 | 1.000000 | 1.000000 |
| 4 | 1.250000 | 1.250000 | 1.000000 | 1.000000 |
| 8 | 1.125000 | 1.125000 | 1.000000 | 1.000000 |
| 16 | 1.062500 | 1.062500 | 1.000000 | 1.000000 |
| 32 | 1.031250 | 1.031250 | 1.000000 | 1.000000 |
| 64 | 1.015625 | 1.015625 | 1.000000 | 1.000000 |
| 128 | 1.007812 | 1.007812 | 1.000000 | 1.000000 |

## Against the lecture

| Claim of the lecture | Our result |
|---|---|
| the Elmore delay of N L sections is (N+1)/N times RC/2 | holds, with the resistor of each section nearer the source as the lecture draws it |
| the Elmore delay of pi and T models is RC/2 at any N | holds |
| 4 pi sections give 5% accuracy | holds, and 2 already do (worst -1.11%); 4 give -0.27% |
| 64 L sections give 5% accuracy | holds, and 32 already do (worst +3.01%); 64 give +1.46% |

With an ideal source and an open end the pi and T chains of equal N give the same delay, to a relative
8e-13 at most, because their transfer functions coincide there. They part once Rtr or Cload is not zero.

## Reference

With Rtr and Cload zero the reference's delay is 0.37914 RC. The series solution of a distributed line
with an ideal step at one end and the other end open gives 0.37875 RC, so the reference is slow by
+0.10%. That offset is the floor that the pi and T errors approach at large N.

## Runtime

The 36 decks took 18 s summed over the decks, which is the time on one
core, and 18 s of wall time on 1 worker.

This report and `icpadlimits/data/pi_sections.toml` are written by `tools/pi_section_study.py`.
