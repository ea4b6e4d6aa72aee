# DC sweeps that lose a held state

The cell-margin benches follow a stored state by continuation until the cell flips. In ngspice a DC sweep does this only as long as Newton converges from the previous point. When Newton fails at some point, for example where any latch in the circuit folds over, ngspice computes that point again from scratch with gmin stepping. That restart can leave every other latch in either state.

## What failed

- A scratch deck of 30 independent pairs in one DC sweep gave 30 nearly equal SNMs. All the pairs flipped together at the point where the weakest one folded.
- The first bench/wtp.sp ramped BL in a DC sweep. With the ties off, the two rows are independent and flip at different BL voltages. When the first row flipped, the restart flipped the other row with it, so its trip voltage read high. At sf, 0 C, sample 2 gave 380.6 mV untied. Sweeping each row on its own bitline sources gave 356.3 mV, and a slow transient gave 355.4 mV. `.option itl2=500` cut the number of restarts, but it did not remove them, and sample 2 still read 380.6 mV.

## Fix

bench/wtp.sp now ramps BL in a transient, 1.08 V over 4 us. A transient keeps each state by continuity and cannot restart in the middle of a ramp. A flip lags its DC point by under 1 mV, always toward a lower trip. A 1 us ramp lagged by 2.6 mV. The tied pair at tt, 1.08 V, 0 C reads 395.6 mV by the transient and 396.6 mV by the DC sweep.

bench/snm.sp keeps the DC sweep with `.option itl2=500`. In every sweep the figure is the first fold. With the ties on, the pair folds as one. With the ties off, the accessed row folds long before the idle one, whose hold SNM is 388 mV at ff, 1.08 V, 70 C against a read SNM of about 140 mV. Any restart therefore comes after the figure has been taken. We checked the bench in three ways:

- At tt, 1.2 V, 27 C, a butterfly of one half cell, solved for the largest square, gives 213.87 mV. The bench gives 213.46 mV with the ties off.
- At fs, 1.08 V, 70 C, a 0.25 mV step moved sample 9 by 0.4 mV.
- At tt, 1.08 V, 70 C, runs with and without itl2 gave the same 30 samples.
