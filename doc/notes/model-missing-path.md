# Model: the access stages were fast at every corner

The model's access time is the control stage (CLK to SAE) plus the column stage (SAE to Q).
In the CI runs of d1dbd71 and 0598bd2 the sum was 4.6 to 11.2 % shorter than the whole
macro's access at every corner, mode and sample, so an SoC's timing closed on it would have
failed on the transistors.

## Where the time went

A copy of the model bench's reference at tt (nominal, no mismatch) saved the control lines
and the row decoder's enables beside CLK and Q. At 1.2 V in normal mode:

| Point after CLK | Whole macro | Control stage | Column stage as it was |
|---|---|---|---|
| SAE at 50 % | 958 ps | 956 ps | replayed at 956 ps |
| SAE 10 to 90 % | 276 ps | | 31 ps (a kit buffer into one sense amplifier) |
| wordline driver enable, rise and fall | ENA at 604, 833 ps | | WLEN at 465, 730 ps |
| wordline rise, fall | 670, 930 ps | | not saved |
| SL against SLB when SAE rises | 320 mV (BL against BLB 509 mV) | | not saved |
| Q (falling, worst bit) | 1,337 ps | | 956 + 308 ps |

The control stage matched the macro to 2 ps. The column stage left out two things. Its
wordline drivers took WLEN directly, while in the macro WLEN reaches them through the row
decoder's enable gates (ENAB and ENA), two gates and about 140 ps later. The wordline pulse
therefore ended about 140 ps earlier before SAE, and the sense nodes behind the isolation
devices had that much longer to follow the bitlines. Its SAE came from a kit buffer driving
one sense amplifier, with a 31 ps edge (10 to 90 %) against the 276 ps that the two NOR2
cells of the control give across sixteen sense amplifiers, and the latch resolves later on
the slow edge. Together they made SAE to Q 308 ps in the stage against 379 ps in the macro.

## Fix

The control stage now records the row decoder's ENA beside PCHB, ISOB and SAE, and keeps each
edge's shape at 2, 10, 20 ... 90 and 98 % of the supply. The column stage drives those four
lines from ideal sources that replay the recorded shapes, so SAE reaches the sense amplifier
with the macro's slope and the wordline drivers are enabled at the macro's time. The kit
buffers on those lines are gone from the stage. With this the model bench at tt (nominal)
gave the model 0.31 % slow in normal mode, 0.09 % in high-speed mode and 0.18 % in dependable
mode (1.342 against 1.338 ns in normal mode), against 5.5 to 6.0 % fast before.

The column stage takes about 9 s a supply against 4 s before, because every replayed point
is a breakpoint.

## Mismatch: one column against the worst of sixteen

The model bench runs each corner at two mismatch samples, and its reference is the slowest Q
bit of the word. The column stage is one column, with its own draw. After the fix the bench
gave (signoff sim ... model, --samples 2, commit e4d282d, run on a busy machine; the CI run of a7a65c6 gave the same figures):

| Corner | Sample 1, normal / high-speed / dependable | Sample 2 |
|---|---|---|
| tt | -2.68 / -3.24 / -2.37 % | +0.39 / -0.01 / -0.96 % |
| ss | -2.72 / -3.92 / -2.39 % | +0.23 / -0.22 / -1.48 % |
| ff | -2.86 / -2.91 / -2.77 % | -0.67 / -0.89 / -1.04 % |
| sf | -1.81 / -3.21 / -2.50 % | +1.28 / -0.20 / +0.05 % |
| fs | -3.31 / -3.78 / -2.48 % | +0.56 / -0.47 / -1.04 % |

Every error is within the 5 % target, but sample 1 is 1.8 to 3.9 % fast at every corner, over
the 2 % that the plan allows. The same seed draws the same devices at every corner, and in
sample 1 the stage's column is a fast one. At tt the whole macro's slowest bit moved from
1.338 ns (nominal) to 1.373 ns (sample 1) and 1.351 ns (sample 2), while the stage's column
gave 1.336 and 1.356 ns.

Scratch copies of sample 1's column stage at tt and 1.2 V with more columns, each a full
column with its own cells, precharge, sense amplifier, write driver and Q load, on the same
replayed lines and shared wordlines:

| Columns in the stage | Slowest SAE to Q, normal | Model against the macro, normal / high-speed / dependable | CPU time of the stage at one supply |
|---|---|---|---|
| 1 (as committed) | 381 ps | -2.76 / -3.21 / -2.36 % | 11 s |
| 4 | 405 ps | -1.03 / -1.41 / -0.79 % | 41 s |
| 16 | 405 ps | -1.00 / -1.41 / -0.80 % | not timed alone (3 minutes of wall time on the busy machine) |

With four columns the model meets the target in this sample, but the stage runs at three
supplies in every model bench run, in make model and in the pass-gate fault's rebuild, so
four columns would add about 30 CPU minutes to CI, which is already over its budget. The
stage stays at one column, and the 2 % target stands missed in signoff/pending with these
three attempts: the missing path (adopted), and four and sixteen columns (measured, not
adopted).
