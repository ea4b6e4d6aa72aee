# Column leakage: longer nMOS channels leak more in this kit

The column's idle leakage comes from the few devices that are off with the full supply across them: the write driver's WEN device, the sense amplifier's tail, the output latch's set and reset stack and its keepers, and the two local inverters. The precharge devices are on with no voltage across them.

## What went wrong

The Dattwin architecture (section Budgets) gives longer channels on the write and tail devices as the first lever against leakage. In SG13G2 the lv nMOS does the opposite. Its off-current per micron of width rises with channel length, so a longer WEN device or tail would leak more and drive less.

| Device, off, Vds = 1.32 V, ff, 70 C | L = 0.13 um | 0.16 um | 0.2 um | 0.3 um | 0.5 um |
|---|---|---|---|---|---|
| sg13_lv_nmos, nA per um of width | 1.08 | 1.81 | 3.07 | 5.69 | 7.68 |
| sg13_lv_pmos, nA per um of width | 2.55 | | 0.57 | 0.30 | |

These come from a scratch operating-point deck on single devices with the kit's mos_ff section. Every nMOS in the column that is off in idle therefore stays at 0.13 um and is made as narrow as its job allows, and only the pMOS that are off in idle (keepers, the write driver's inverter) take 0.2 um.

The lv nMOS also leaks through its gate: 4.4 nA per um2 of gate area when fully on at ff, 1.32 V, 70 C, against 0.4 nA per um2 for the pMOS. The sense amplifier's 1 um2 input pair escapes this only because its source (the tail node) floats up to about 1.25 V in idle.

## Result

| Idle column, ff, 1.32 V, 70 C | Current |
|---|---|
| precharge pin (carries the WEN device's 1.6 nA and the tail's 1.0 nA) | 2.95 nA |
| senseamp pin (latch, keepers, SAE inverter) | 2.67 to 2.81 nA |
| wdriver pin (data inverter) | 0.28 to 0.32 nA |
| column, worst of DL and Q both ways | 6.08 nA |

This is a scratch transient with the states set by initial conditions and the bitlines loaded by wire capacitance alone. With 16 real cells on the bitlines the precharge pin carries another 3.9 nA, which is the cells' pass-gate leakage and belongs to the array. The column's share per stored bit in dependable mode is 6.08 / 8 = 0.76 nA, against 0.45 nA in the architecture's budget. It is still under 1 nA, but it leaves less room under the specification's 2.5 nA per bit than the budget assumed. A narrower WEN device (slower writes), a narrower tail (slower sensing) or a per-side latch clock (one more transistor, about 0.8 nA less in a scratch run) are the levers left.
