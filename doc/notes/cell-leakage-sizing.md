# Bit cell sizing against standby leakage

The 7T cell is a 6T cell built from two half cells (inverter and pass gate) plus one pMOS tie, as in "A Dependable SRAM with 7T/14T Memory Cells", section 3.2. Its sizes balance the dependable-mode read SNM of the 6T cell alone (design target 100 mV, mean - 3 sigma, at every process corner, 1.08 V, 70 C) against standby leakage at ff, 1.32 V, 70 C (target about 0.8 nA a cell). The write margin has plenty of room and sets no size.

| Device | W / L (um) | Reason |
|---|---|---|
| pull-up pMOS | 0.15 / 0.35 | long L cuts leakage, and weakens the pull-up for writes |
| pull-down nMOS | 0.35 / 0.13 | read SNM against leakage |
| pass gate nMOS | 0.20 / 0.13 | drives like a 0.15 um device, but leaks less and matches better |
| tie pMOS | 0.15 / 0.13 | minimum, since it counts as margin only |

## What failed

The first cut (pull-down 0.40/0.13, pass gate 0.15/0.13, pull-up 0.15/0.25) leaked 0.96 nA a cell at ff, 1.32 V, 70 C, which is 20% over the target. We had planned to cut leakage with longer channels, but that does not work for the nMOS in this kit. Three effects of the kit's models caused the miss:

- The nMOS leaks more at longer L (reverse short-channel effect). Per um of width at ff, 1.32 V, 70 C it leaks 1.08 nA at L = 0.13 um, 2.4 nA at 0.18 um and 4.5 nA at 0.25 um. A longer pull-down or pass gate only makes leakage worse.
- The narrowest nMOS is the leakiest and is no weaker. At W = 0.15 um it leaks 0.29 nA, against 0.24 nA at W = 0.20 um, and it drives 79 uA against 82 uA (ff, 1.08 V, Vgs = Vds).
- The pMOS does behave as expected. It leaks 2.5 nA/um at L = 0.13 um and 0.38 nA/um at 0.25 um, so a long pull-up is cheap leakage relief.

Gate tunnelling in the pull-down that is on adds about 0.07 nA a cell (4.4 nA/um2 of gate at 1.32 V).

## Fix

We widened the pass gate to 0.20 um, narrowed the pull-down to 0.35 um, and lengthened the pull-up to 0.35 um. The wider pass gate raised the SNM, because the narrow device was the stronger one, and it cut leakage too. The table below shows the candidates from scratch runs. Each row is 30 mismatch seeds of the same pair that bench/snm.sp builds, ties off, at ff, 1.08 V, 70 C. Leakage is one cell of a tied pair in standby (WL low, bitlines at VDD, CTRLB low) at ff, 1.32 V, 70 C.

| Pull-down | Pass gate | Pull-up | Leakage (nA) | SNM ties off, mean - 3 sigma (mV) |
|---|---|---|---|---|
| 0.40/0.13 | 0.15/0.13 | 0.15/0.25 | 0.96 | 123 |
| 0.40/0.13 | 0.15/0.13 | 0.15/0.35 | 0.89 | 111 |
| 0.30/0.13 | 0.15/0.13 | 0.15/0.35 | 0.77 | 88 |
| 0.40/0.13 | 0.20/0.13 | 0.15/0.35 | 0.84 | 125 |
| 0.35/0.13 | 0.20/0.13 | 0.15/0.35 | 0.78 | 115 (chosen) |
| 0.30/0.13 | 0.20/0.13 | 0.15/0.35 | 0.72 | 105 |

The chosen cell leaks 0.78 nA at ff, 1.32 V, 70 C (a transient from .ic, both data polarities, spice/bitcell7t.sp itself) and 0.03 nA at tt, 1.32 V, 27 C. With the committed bench and signoff's seeds it gives 106.9 mV ties off and 142.8 mV ties on at ff, which is the worst corner (`signoff sim signoff/dattwin.toml snm --corner ff`, 30 samples).
