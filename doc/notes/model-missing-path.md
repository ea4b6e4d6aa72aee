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
