# Column sense timing: the latch is slower than the read budget

The sense amplifier is a cross-coupled latch on the sense nodes with an nMOS tail on SAE. Its input pair is 2 um by 0.5 um and its pMOS pair 2 um by 0.15 um, both at the minimum area that the offset target allows.

## What went wrong

The read access budget in the Dattwin architecture (section Budgets) gives the sense amplifier 0.25 ns at ss. From SAE at 50% to Q at 50%, with a 100 mV split and SAE driven by a kit buffer (sg13g2_buf_2) loaded with 16 columns, the column takes:

| Corner | Q rising | Q falling |
|---|---|---|
| tt, 1.2 V, 27 C | 312 ps | 378 ps |
| ss, 1.08 V, 0 C | 500 ps | 618 ps |
| ff, 1.32 V, 70 C | 215 ps | 259 ps |
| sf, 1.08 V, 0 C | 356 ps | 477 ps |
| fs, 1.08 V, 70 C | 443 ps | 502 ps |

These come from a scratch copy of the offset bench with the split fixed at 100 mV and 16 real cells on the bitlines. The losing sense node crosses 50% after 106 ps at tt and 183 ps at ss. The rest is the output latch, which waits for the winning node to recover from its common-mode dip (to 0.71 V at tt and 0.64 V at ss) before the reset side lets go. The SAE edge from one buf_2 over 65 fF takes 215 ps from 10% to 90% at tt and 317 ps at ss, and adds to every figure.

## Fix

The long input pair sets the latch's speed and cannot be shortened without breaking the offset target, so the first levers are outside the column. A sharp SAE edge shortens the tt figures by 50 ps (262 and 327 ps in a scratch run with the SAE load removed), so a stronger SAE driver in ctrl is worth having. That budget should carry about 0.6 ns for sensing and output together. This is recorded here as a budget miss, not a failed limit, because the specification's read access limit is 5 ns.
