# Control logic: early sense tap fired with the wordline

The early tap is the sense timing of a high-speed read, where two cells discharge the bitline.
In the first cut it was one dlygate4sd1_1 behind the wordline start (WON), and the late tap one
dlygate4sd2_1 further on. The control logic had been timed on its own, without a bitline, so
neither tap was set against the real wordline.

## What went wrong

In the whole macro the wordline rises 0.24 ns after WLEN at tt and 0.41 ns at ss, through the
row decoder's enable gates and drivers with the full array as load. The early SAE then rose only
25 to 35 ps after the wordlines. The cycle bench in high-speed mode read 4 bits wrong at ss,
1.08 V, 0 C, and at tt it passed only because the isolation gates close slowly.

| Corner | Bitline split at SAE | Sense-node split at SAE |
|---|---|---|
| ss, first cut | 21 to 111 mV | 2 to 15 mV |
| ss, fixed | 405 to 430 mV | 137 to 147 mV |
| tt, fixed | 596 mV | 235 mV |
| fs, fixed | 560 to 567 mV | 172 to 174 mV |

These come from copies of the cycle bench in high-speed mode that also saved the control lines,
the bitlines and the sense nodes of column 0.

The same runs showed that Q settled only 33 ps before SAE fell at ss, because SAE lasted 0.66 ns
against the sense amplifier's 0.5 to 0.62 ns from SAE to Q.

## Fix

The early tap is now a dlygate4sd2_1 and a buf_1 behind WON, and the late tap a dlygate4sd1_1
behind that. This moves the early SAE to about 0.15 ns after the wordline at tt and 0.17 ns at ss,
and the late SAE by 74 ps (tt) to 120 ps (ss). The buffer before the one-shot's reset is now a
dlygate4sd2_1, which lengthens SAE to 0.8 ns at ss. With both changes the cycle bench passes in
high-speed mode at tt, ss and fs and in normal mode at sf, and Q settles 0.3 ns before SAE falls
at ss. The two cells add 8 transistors to ctrl.
