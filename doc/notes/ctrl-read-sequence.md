# Control logic: WLEN end and ISOB rise at the slow corners

With WLEN ended by a delayed copy of the sense tap, the end was a race
between two chains of kit cells rather than a consequence of SAE. At tt
WLEN fell 21 to 25 ps after SAE, at ss 10 to 16 ps and at fs only 2 to
9 ps, so one more corner or a small load change would have ended the
wordline before the sense amplifier fired. In the same runs ISOB rose 63
to 99 ps ahead of SAE at sf, fs and ss, because its read term had one
stage with parallel pMOS while SAE rose through the series pMOS of a NOR2.

On a read, WLEN is now ended by SAE itself: WLEN is a `nor3_2` of SAE,
the delayed tap ANDed with WR (the end of a write), and the inverted start
of the chain. SAE is driven by two `nor2_2` cells in parallel, since a slow
SAE edge delays the WLEN end and, at ss, had let the last wordline stay
above 10 % of VDD 7 ps after PCHB fell. The read term of ISOB takes the tap
through one `buf_1`, so ISOB now rises 13 ps after SAE at tt and 20 ps
after at ss. WLEN now falls 87 to 97 ps after SAE at tt, and 58 to 162 ps
after it over the five corners.

Figures are from scratch runs of the control logic with the decoder and
lumped macro loads, not from committed testbenches.

Later change: to save read energy, WLEN is now ended on a read by the early sense tap, so the
wordline falls just before SAE in normal and dependable mode (see "Read energy: three attempts
on the specification's 3 pJ"). The race described above is then harmless by design, because
the open isolation gates hold the split on the sense nodes once the wordline is off.
