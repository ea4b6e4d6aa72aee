# Model fit: the write mu held at the lowest supply run

The write fit joins the mean write-trip voltage of ten samples at two supplies with a straight line and takes its zero as mu. At fs that line ran through 0.2 and 0.3 V and reached zero at -0.026 V, so the model had no write failure at any supply. That mu lies below every supply the fit ran, which makes it an extrapolation past the data.

## What the write-trip bench does below 0.2 V

We ran the fit's own wtp decks at fs for the ten fit seeds with only the supply changed, outside signoff (sample 2's header and cells, one ngspice thread a deck). A sample is "not written" when a row never flipped while BL fell all the way to 0 V, so its trip is at or below 0 mV. It has "lost" its data when a row no longer held the first write (a 1, written with BLB low) at the moment BL starts to fall.

| Supply | Trip figures | Not written | Lost | Mean over sigma (ties off) |
|---|---|---|---|---|
| 0.2 V | 10 | 0 | 0 | 59.0 / 17.9 mV = 3.3 |
| 0.15 V | 8 | 2 (seeds 1001, 1009) | 0 | |
| 0.1 V | 3 | 6 | 1 (seed 1008) | |
| 0.05 V | 0 | 6 | 4 | |

The write trip does not go to zero along the line. At 0.2 V the lowest sample still trips at 35 mV, and at 0.15 V two samples can't be written at all.

## Holding floor

We take the lowest supply at which the cell still holds its data as the lowest grid supply at which every sample passes the bench's own check, "did not hold the first write". That check is made with both wordlines on and both bitlines back at the supply, so it is a hold under access and stricter than a standby retention test. Below it the bench has no meaningful write trip, because the pair has lost its data before the write begins. At fs the floor is 0.15 V. The search keeps the 50 mV grid and stops at 0.1 V, as the supply search does.

## The search

When the line's zero lies below every supply the write fit has run (the low-supply search with the first seed included), the fit walks down the grid from its low supply and stops at the first of these:

| Stop | mu |
|---|---|
| The mean trip is within 3 sigma of zero | that supply |
| A sample is not written | that supply |
| A sample loses its data one step lower | the supply above the loss |
| The next step would be below 0.1 V | 0.1 V |

mu is never lowered, so a line whose zero is already above the stop keeps it. s stays the sigma over the slope, from the lowest supply with ten trip figures and the one 0.1 V above it. The parameter file gets a comment line naming the operation, the mode, the supply and the reason. mismatch.json keeps the line's own zero as mu and the held supply under floor, because the fit picture of make model-plots draws that line and checks mu against it. A fit whose zero already lies at or above the lowest supply run is not searched, so its result does not change. A deck that gave no figures is no longer run a second time when the search meets it again.

At fs the search stops at 0.15 V, where two samples are not written. The check run was `signoff sim signoff/dattwin.toml model_fit --corner fs --samples 2 -j 2`, sample 2.

| Write parameter at fs | Before | After |
|---|---|---|
| mu, normal | -0.02614 V | 0.15 V |
| mu, high-speed and dependable | -0.02623 V | 0.15 V |
| s, normal / others | 0.06849 / 0.06851 V | unchanged |
| Supplies run | 0.2 to 0.5 V | 0.15 to 0.5 V |
| wtp decks | 27 | 37 |

The ten extra decks add about 14 to 20 s of CPU to sample 2. In two paired runs at the same machine load it took 64 and 74 s before and 78 and 94 s after.

The supply search also had a rounding fault. It compared 0.15 - 0.05 with the 0.1 V limit unrounded, found it below, and never tried 0.1 V. Grid points are now rounded before they meet the limits. No committed result came from a search that got that far, since it would have stopped with an error.

## What remains

The read fits have the same extrapolation. At fs they ran at 0.35 and 0.45 V (after a probe at 0.3 V) and put mu at 0.20 to 0.24 V. At ff every read mu and at sf the dependable read mu is below 0.1 V, the lowest supply any search runs. The read fits are unchanged here.
