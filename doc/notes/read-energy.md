# Read energy: three attempts on the specification's 3 pJ

The first cut drew 3.18 pJ per 16-bit read at tt, 1.2 V, against the specification's 3 pJ (see
"Read energy of the first cut"). A scratch copy of the energy bench with one supply probe per
ctrl and rowdec instance and per column block showed where it went:

| Part | First cut | Attempt 3 |
|---|---|---|
| precharge (bitline and sense-node restore) | 777 fJ | 524 fJ |
| sense amplifiers with output latches | 780 fJ | 786 fJ |
| ctrl | 1,210 fJ | 1,138 fJ |
| rowdec | 421 fJ | 415 fJ |
| whole macro | 3,187 fJ | 2,862 fJ |

The wordline stayed on for 345 ps after SAE at tt, 441 ps at sf, because WLEN was ended by SAE
and the decoder takes about 210 ps to lower a wordline. The bitline kept falling with the sense
nodes already isolated and reached 0.03 to 0.12 V, so the precharge put back almost a full
swing on every read. The split at SAE was 511 mV at tt and 402 mV at sf, 1.08 V, 0 C, where the
sense amplifier needs 150 mV.

Each attempt below was measured with `signoff sim signoff/dattwin.toml energy --corner tt`
(schematic), and the split with a scratch copy of the same bench retargeted to sf, 1.08 V, 0 C,
which also saved the control lines and column 0.

## Attempt 1: wordline ended by the late tap, late tap shortened

WLEN was ended on a read by the late tap itself (a mux2_1 of the late tap and the delayed write
tap, into a nor2_2), not by SAE, and the late tap's dlygate4sd1_1 became a buf_1.

| Figure | Value |
|---|---|
| read energy | 2.959 pJ |
| wordline fall after SAE, tt | 50 ps |
| lowest bitline, tt | 0.53 V |
| split at SAE, sf, 1.08 V, 0 C | 422 to 434 mV (sense nodes 275 to 283 mV) |
| read access, worst of 10 runs | 2.077 ns (ss, 70 C) |
| function (cycle bench, 5 corners x 3 modes) | 0 errors in all 15 runs |

The checkerboard (function_tt) was not rerun on this netlist. SAE still rose 320 ps after the
late tap, through the tap mux, a NAND2 and the two NOR2 drivers, so the wordline stayed on
until SAE.

## Attempt 2: smaller sense-amplifier input pair, one SAE driver, smaller precharge

On top of attempt 1, the input pair went from 2 um x 0.5 um to 1.2 um x 0.5 um, one of the
two NOR2 cells that drive SAE was removed, and the precharge devices went from 0.8 um to
0.5 um (equaliser 0.4 um to 0.3 um), since the precharge has the idle part of the cycle to
recover a bitline.

| Figure | Value |
|---|---|
| read energy | 2.793 pJ |
| sense-amplifier offset sigma, 30 samples | 7.54 mV (ss), 6.14 to 6.97 mV elsewhere; 5.40 mV before |
| SAE against ISOB, tt | ISOB rose 15 ps before SAE |
| split at SAE, sf, 1.08 V, 0 C | 507 to 524 mV (sense nodes 305 to 312 mV) |
| read access, worst of 10 runs | 2.229 ns (ss, 0 C) |
| function_tt | 0 errors in each mode |
| function | 0 errors in 14 runs; sf in dependable mode stopped with 'timestep too small' |

The smaller input pair saved about 110 fJ but raised the offset sigma to 7.5 mV in 30
samples, which leaves no room under the 8 mV that the 300-sample run may reach, so it was
taken back. One SAE driver saved only 15 fJ and made SAE 45 ps slower, so that ISOB closed
before SAE, and it was taken back too. The stopped run was a fault of the bench's looser
tolerances (see "Whole-macro benches: time points in the idle part of a cycle"), not of the
circuit: the same deck with trtol at its default gave 0 errors.

## Attempt 3: wordline ended by the early tap (chosen)

From attempt 2, the 2 um x 0.5 um input pair and the second SAE driver came back, the smaller
precharge stayed, the PCHB driver became an inv_2 for the smaller load, and WLEN is now ended on
a read by the early tap. The wordline then falls about when SAE rises in normal and dependable
mode and the split stops growing there. In high-speed mode SAE fires one buffer earlier, at the
early tap, so the wordline stays on 60 to 100 ps after SAE there (a finding of the review of
this change, in the review table).

| Figure | Value |
|---|---|
| read energy | 2.862 pJ |
| wordline fall at 50 % against SAE, tt and sf | 13 ps and 5 ps before SAE |
| lowest bitline, tt | 0.70 V |
| split at SAE, sf, 1.08 V, 0 C | 376 to 382 mV (sense nodes 274 to 275 mV) |

Its read access, function rows and every other row are in the README, from the sign-off run
of this netlist.

## What is left

The design target of 2.6 pJ is not reached. The largest parts left are fixed by other rows:
the sense nodes' full swing (about 24 fJ a column, set by the 1 um2 input pair that the offset
needs), the output latch driving each Q and its 10 fF load (every bit toggles in this bench),
and in ctrl the four address flip-flops (220 fJ, every address bit toggles between words 5
and 10), the access flip-flop (100 fJ) and the delay cells (about 250 fJ). The rowdec's enable
lines (about 130 fJ) each drive the enable gates of eight wordline drivers, which are sized for
the wordline edge that the high-speed speedup needs.
