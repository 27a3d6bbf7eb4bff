# Voter feedback in tplatv_1: strikes and write pulse

We ran two cases of the second design review (Design review, section Second
review) on stand-in schematics, since `tplatv_1` is not built yet. All numbers
below come from `python3 nipla/study/feedback_voter/run.py` run from the
repository root on commit 3e12c15, where the folder was still named
`nipla/study/review2`. It writes one run folder per ngspice process under
`build/study/feedback_voter` and stops with an error on a failed simulation or a missing measure.

## Stand-in cells

`cells.sp` holds the stand-ins, with kit PSP models (`cornerMOSlv.lib`).

| subcircuit | contents |
| --- | --- |
| `latch_copy` | the `pl_lat_1` core (pulse inverter, data inverter, pass gate, feedback inverter, keeper), with the keeper input K as a port |
| `inverting_majority` | Y = NOT maj(A, B, C): six nMOS (0.42 um) as three series pairs in parallel, six pMOS (0.64 um) as three parallel pairs in series |
| `plain_latch` | one copy with K = store_b and the output inverter |
| `shared_latch` | three copies and one inverting majority of the stores, whose output is Q and every copy's K |
| `voted_latch` | three copies, a feedback voter per copy driving that copy's K, and a separate voter for Q |

With the stores as inputs, the inverting majority has the sense of store_b and
of Q, so no further inversion is needed. In the voted latches the copies keep
their own feedback inverters, unused, and have no output inverter. D comes from
`sg13g2_inv_1` driven by an ideal source, and P is ideal.

The corners are typical (tt, 1.2 V, 25 C) and slow (ss, 1.08 V, 125 C). Each run
uses one thread, a fixed seed and a maximum step of 2 ps.

## Case 1: one strike on a shared feedback voter

A first pulse writes the held value, D turns to the opposite value at 2 ns, and
P then stays low.
At 3 ns a double-exponential current (5 ps rise, 50 ps fall) strikes the
feedback voter's output towards its wrong value. `strike_shared.sp` strikes the
shared voter (node Q), and `strike_own.sp` strikes the feedback voter of copy 1
(node K1). The injected charge is the integral of the current through a 0 V
source in series with the strike, and the runner stops if it is more than 2 %
from 50 fC. Levels are read at 8 ns, 5 ns after the strike.

| deck | corner | Q held | charge (fC) | store1 (V) | store2 (V) | store3 (V) | Q (V) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| `strike_shared.sp` | typical | 0 | 50.06 | 0.000 | 0.000 | 0.000 | 1.200 |
| `strike_shared.sp` | typical | 1 | 50.06 | 1.200 | 1.200 | 1.200 | 0.000 |
| `strike_shared.sp` | slow | 0 | 50.06 | 0.000 | 0.000 | 0.000 | 1.080 |
| `strike_shared.sp` | slow | 1 | 50.06 | 1.080 | 1.080 | 1.080 | 0.000 |
| `strike_own.sp` | typical | 0 | 50.06 | 1.200 | 1.200 | 1.200 | 0.000 |
| `strike_own.sp` | typical | 1 | 50.06 | 0.000 | 0.000 | 0.000 | 1.200 |
| `strike_own.sp` | slow | 0 | 50.06 | 1.080 | 1.080 | 1.080 | 0.000 |
| `strike_own.sp` | slow | 1 | 50.06 | 0.000 | 0.000 | 0.000 | 1.080 |

With a voter per copy, the struck copy is disturbed and then rewritten. The
extremes from 3 ns to 8 ns are:

| deck | corner | Q held | store1 lowest (V) | store1 highest (V) | Q lowest (V) | Q highest (V) |
| --- | --- | --- | --- | --- | --- | --- |
| `strike_own.sp` | typical | 0 | 0.367 | 1.356 | -0.013 | 0.024 |
| `strike_own.sp` | typical | 1 | -0.180 | 0.798 | 1.132 | 1.237 |
| `strike_own.sp` | slow | 0 | 0.460 | 1.236 | -0.011 | 0.034 |
| `strike_own.sp` | slow | 1 | -0.160 | 0.605 | 1.016 | 1.109 |

The case holds: a 50 fC strike on the shared voter flips all three stores and Q
at both corners and both held values, and they stay flipped 5 ns later, and with a feedback voter per
copy the same strike on one voter leaves the bit in all four runs.

## Case 2: minimum write pulse with voter feedback

A first pulse writes the opposite of the value, D turns to the value at 2 ns,
and a P pulse with linear 150 ps edges (0 to 100 %) rises through 50 % at 3 ns.
Below 150 ps the pulse is a triangle on the same edges, so it does not reach the
rail. A width writes when, at 7 ns, every store is within 10 % of its new rail
and Q within 10 % of the value. The runner stops if a store is within 10 % of
neither rail, and it measures the P width in each run. We bisect between
50 ps and 600 ps to 5 ps. `write_voted.sp` uses `voted_latch`, and
`write_plain.sp` uses `plain_latch`.

Each width in the table is the shortest that wrote; the last column gives the
longest that failed, for the plain copy and for the voted latch.

| corner | value written | plain copy (ps) | voter per copy (ps) | growth (ps) | shorter widths that failed (ps) |
| --- | --- | --- | --- | --- | --- |
| slow | 0 | 130 | 204 | 74 | 126, 199 |
| slow | 1 | 152 | 273 | 121 | 147, 268 |
| typical | 0 | 96 | 143 | 47 | 92, 139 |
| typical | 1 | 118 | 199 | 81 | 113, 195 |

The case holds for writing 1, where the minimum at the slow corner grows by
121 ps to 273 ps, 20 ps below the plan's 293 ps schematic estimate of the pulse
at the far end of a phase line; for writing 0 it grows by only 74 ps, to 204 ps.

## Run time

Each run is one ngspice process on one thread, two at a time. The whole runner
took 3.6 minutes.

| deck | runs | least (s) | mean (s) | most (s) |
| --- | --- | --- | --- | --- |
| `strike_shared.sp` | 4 | 5.1 | 5.6 | 6.3 |
| `strike_own.sp` | 4 | 9.5 | 10.0 | 11.0 |
| `write_voted.sp` | 36 | 6.5 | 8.3 | 9.6 |
| `write_plain.sp` | 36 | 1.2 | 1.6 | 2.1 |
