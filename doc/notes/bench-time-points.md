# Whole-macro benches: time points in the idle part of a cycle

The checkerboard in normal mode took 1,356 s of analysis on one core (22.6 minutes), over the
15-minute limit that a single run must stay under. Its 100 ps TMAX forced a time point every
100 ps through the 8 ns or so of each 10 ns cycle in which nothing moves.

## What failed

A larger TMAX alone does not work. With TMAX 400 ps or 1 ns the cycle bench stopped with
'timestep too small' 0.57 to 0.68 ns into the supply ramp from zero. The step grows along the
straight 1 ns ramp, and the kit cells' internal nodes then fail to converge as the supply passes
their thresholds.

## Fix

The supply ramp in bench/macro_harness.sp is now a PWL with a corner every 50 ps. ngspice cuts
its step at each PWL corner, so the ramp is taken in small steps whatever TMAX is, and the
whole-macro decks run with TMAX 1 ns. The checkerboard and the cycle bench, which only read
logic levels, also run with reltol 2e-3 in place of 1e-3. The access and energy benches keep
the default.

A first choice of reltol 2e-3 with trtol 10 stopped the cycle bench at sf in dependable mode
with 'timestep too small' 0.2 ns after the inputs changed (45.3 ns). The same deck passed with
trtol at its default of 7 (124 s), with TMAX 500 ps (124 s) and with both tolerances at their
defaults (151 s), so trtol stays at 7.

Scratch copies of the access bench at tt, 0 C, each run alone on one core:

| TMAX | Ramp | reltol, trtol | Time points | Newton iterations | Analysis time | t_access_ns |
|---|---|---|---|---|---|---|
| 50 ps | straight | 1e-3, 7 | 1,619 | 5,618 | 111 s | 1.3359 |
| 1 ns | straight | 1e-3, 7 | stopped at 0.68 ns, 'timestep too small' | | | |
| 1 ns | 50 ps steps | 1e-3, 7 | 746 | 4,310 | 82 s | 1.3396 |
| 1 ns | 50 ps steps | 2e-3, 10 | 482 | 3,207 | 79 s CPU, with seven other runs on the machine | 1.3294 |

TMAX of 200 ps, 500 ps and 2 ns with the stepped ramp gave 923, 797 and 737 points and the
same access time to 0.1 ps. Most of the remaining cost is in the active part of each cycle,
about 600 Newton iterations a cycle at about 19 ms each, so the idle points were only a
quarter of the time. reltol 2e-3 alone gave 3,512 iterations and an access time of 1.3531 ns
(1 % longer), which is why the timed benches keep the default. Trapezoidal integration moved
the access time by 6 % and was not used. itl4 = 30, maxord = 3 and newtrunc left the
iteration count unchanged, and the KLU solver had not finished after ten minutes, so it was
stopped.

## The offset search at TMAX 100 ps

The offset bench's trials first ran with TMAX 100 ps in place of 20 ps. In the 300-sample run
(`make mc` on commit fab9bd2) 4 of the 300 samples at tt stopped with 'timestep too small'
about 0.43 ns after SAE rose, always at the PCHB buffer's internal node, and none of the 1,200
samples at the other corners did. Two of them, rerun alone, passed at TMAX 20 ps and 50 ps.
The trials now run at TMAX 50 ps (about 6 s a sample against 9 s at 20 ps).

The same runs showed a second fault. ngspice goes on with the control script after a failed
analysis, so the search still printed an offset from the stopped trial. signoff voids such a
run, but a report that reads the logs would have taken the figure. The search now checks that
every trial reached 6 ns and prints no figure otherwise, and tools/corners_report.py counts a
run whose log shows an ngspice error as failed.
