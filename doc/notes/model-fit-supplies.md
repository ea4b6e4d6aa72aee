# Model fit: supplies near the failure, chosen per corner

The first trial ran the snm and wtp benches at fixed low supplies at every corner. A single sample shows why that fails:

| Corner | SNM lobes, ties off, 0.2 V | Write trip (untied), 0.45 / 0.55 V |
|---|---|---|
| tt, 27 C | 27 mV | writes / 53 mV |
| ss, 0 C | 38 mV | no write / 20 mV |
| fs, 70 C | -0.6 mV | 105 / 144 mV |

At ss the cell can't be written at 0.5 V, while at fs the write-trip voltage is still over 100 mV at 0.45 V, and the SNM at fs is already below zero at 0.2 V, where the tt cell holds 27 mV.

## Fix

Each corner searches a 50 mV grid with the first fit seed: the low supply of the fit is the highest grid point at which that sample's lowest figure is below 20 mV (SNM) or 40 mV (write trip), or at which the bench no longer gives a figure. The ten samples then run there and 0.1 V higher. If any sample fails at either supply, both move up one step, at most three times. With the first thresholds of 40 and 80 mV the write fit at fs ran at 0.35 and 0.45 V, where the first sample's write trip was still 77 mV.

## What remains

At fs the write trip falls almost linearly from 0.55 V down to 0.2 V, so the mean joined from 0.2 and 0.3 V reaches zero at -0.026 V. The committed write mu at fs is below zero, which means the model has no write failure at that corner at any supply where the cell still holds data. This is the plan's linear extrapolation applied as written, and no write-failure supply was measured to compare it with.
