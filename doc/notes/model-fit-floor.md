# Model fit: read and write mu held inside the supplies run

The read and write fits join the mean figure of ten samples at two supplies with a straight line and take its zero as mu. The figure is the SNM (snm bench) or the write-trip voltage (wtp bench) of the mode. When that zero lies below every supply at which the bench ran, mu is an extrapolation past the data. At fs the write line ran through 0.2 and 0.3 V and reached zero at -0.026 V, so the model had no write failure at any supply. At ff the read lines ran through 0.25 and 0.35 V and reached zero at 0.094 to 0.136 V. In both cases a search now walks down the 50 mV grid below the fit and holds mu at the supply where it stops.

## The search

A fit is searched when its line's zero lies below the lowest supply that its bench has run, the first seed's supply search included. A fit whose zero lies at or above that supply is not searched and does not change. The search starts at the fit's low supply and stops at the first of these:

| Stop | mu held at |
|---|---|
| A sample fails its operation | that supply |
| The mean figure is within 3 sigma of zero | that supply |
| A sample loses its data one step lower | the supply above the loss |
| The next step would be below 0.1 V | 0.1 V |

The search never lowers mu. A line whose zero lies above the stop keeps it, so mu is the larger of the two. The fit itself moves down to the lowest supply at which every sample passed, together with the supply 0.1 V above it, and s is the sigma over the slope of that pair. The grid and its 0.1 V end are those of the supply search.

The parameter file gets a comment line ahead of a held mu, naming the operation, the mode, the held supply, the reason, the fit's two supplies and the line's own zero:

```
// read hs: mu held at 0.15 V, where 1 of 10 samples flip when read; the line through 0.2 and 0.3 V reaches zero at 0.1272 V
localparam real READ_HS_MU = 0.15;
```

mismatch.json keeps the line's zero as mu, the held supply and reason under floor, and the lowest supply that the fit ran under lowest. The fit picture of make model-plots draws the line down to its zero and marks a held supply with a square.

## Failure and lost data

A sample fails its operation, or loses its data, by the bench's own checks:

| Operation | Fails | Loses its data |
|---|---|---|
| Write (wtp) | A row never flipped while BL fell to 0 V ("never flipped"), or a trip at or below 0 mV | A row no longer holds the first write when BL starts to fall ("did not hold the first write") |
| Read (snm) | A SNM at or below 0 mV, which means the read flips the cell with no noise | A sweep does not start in its state or never flips ("sweep did not start in its state", "never flipped") |

The write bench checks the hold with both wordlines on and both bitlines at the supply, so it is a hold under access and stricter than a standby retention test.

The snm bench has no hold part. Each sweep starts with the noise source at minus the supply, where only the wanted state exists, and ends at 0.6 times the supply, past any SNM the pair can have. It fails a sweep whose ends are not half the supply apart, and then prints no figure. At low supply this happens because the pair no longer has the gain to set either state at half the supply, even with the noise source helping, so we count it as lost data. A SNM below zero is still printed. The bench reports a flip before zero noise as a negative lobe, and a butterfly without a second eye as two lobes of equal size and opposite sign, so both are read failures.

bench/snm.sp prints no figure of any of its three cases when one sweep fails. A sample that loses its data in one read mode therefore stops the search of all three, as a lost write does for every write mode.

## What the SNM bench does below 0.25 V

We ran the fit's own snm decks at ff for the ten fit seeds with only the supply changed, outside signoff (sample 2's header and cells, one ngspice thread a deck).

| Supply | Lost | Normal: mean / sigma, at or below 0 | High-speed | Dependable |
|---|---|---|---|---|
| 0.25 V | 0 | 26.7 / 10.6 mV, 0 | 31.1 / 5.1 mV, 0 | 48.4 / 6.7 mV, 0 |
| 0.2 V | 0 | 14.4 / 10.1 mV, 1 | 18.3 / 4.9 mV, 0 | 31.3 / 6.2 mV, 0 |
| 0.15 V | 0 | 2.3 / 9.0 mV, 4 | 5.2 / 4.6 mV, 1 | 13.8 / 4.9 mV, 0 |
| 0.1 V | 0 | -6.8 / 7.4 mV, 7 | -6.4 / 4.2 mV, 10 | -2.3 / 4.0 mV, 6 |
| 0.05 V | 5 | every printed figure at or below 0 | | |

The read margin falls to zero along the line. The dependable line through 0.15 and 0.25 V reaches zero at 0.110 V, and the measured mean crosses zero between 0.1 and 0.15 V. The pair first loses its states at 0.05 V, below the end of the search, so at ff no read search gets that far.

## What the write-trip bench does below 0.2 V

The same kind of run of the wtp decks at fs:

| Supply | Trip figures | Not written | Lost | Mean over sigma (ties off) |
|---|---|---|---|---|
| 0.2 V | 10 | 0 | 0 | 59.0 / 17.9 mV = 3.3 |
| 0.15 V | 8 | 2 (seeds 1001, 1009) | 0 | |
| 0.1 V | 3 | 6 | 1 (seed 1008) | |
| 0.05 V | 0 | 6 | 4 | |

The write trip does not go to zero along the line. At 0.2 V the lowest sample still trips at 35 mV, and at 0.15 V two samples can't be written at all.

## Results

Each result is sample 2 of `signoff sim signoff/dattwin.toml model_fit --corner CORNER --samples 2 -j 2`. Before is the committed parameter file.

| fs | Before | After |
|---|---|---|
| Write mu, normal | -0.02614 V | 0.15 V, two samples not written |
| Write mu, high-speed and dependable | -0.02623 V | 0.15 V, two samples not written |
| Write s, normal / others | 0.06849 / 0.06851 V | unchanged |
| Write supplies run | 0.2 to 0.5 V | 0.15 to 0.5 V |

The read fits at fs have not been run with the read search. Their lines through 0.35 and 0.45 V reach zero at 0.20 to 0.24 V, below the 0.3 V probe, so they will be searched.

| ff | Before | After |
|---|---|---|
| Read mu / s, normal | 0.1364 / 0.04502 V | 0.25 / 0.04502 V, within 3 sigma at 0.25 V |
| Read mu / s, high-speed | 0.1205 / 0.02136 V | 0.15 / 0.01948 V, one sample flips at 0.15 V |
| Read mu / s, dependable | 0.094 / 0.02172 V | 0.15 / 0.01419 V, within 3 sigma at 0.15 V |
| Write mu / s, every mode | 0.2083 / 0.04142 V | 0.3 / 0.05277 V, within 3 sigma at 0.3 V |
| Read supplies run | 0.25 to 0.35 V | 0.15 to 0.35 V |
| Write supplies run | 0.35 to 0.5 V | 0.3 to 0.5 V |
| snm and wtp decks | 21 and 22 | 50 and 41 |

The write at ff moves with the write search alone, which the read search leaves as it is. Its line through 0.35 and 0.45 V reached zero at 0.2083 V, and at 0.3 V the mean trip is 41.0 mV against a sigma of 16.8 mV.

The held mu is pessimistic where the search stops on the 3 sigma rule. The normal read at ff is held at 0.25 V, where no sample fails, while its mean SNM is still 2.3 mV at 0.15 V.

At sf and ss every read fit already ran at 0.15 and 0.25 V and stops at its low supply, so no deck is added there:

| Corner | Read mu before, normal / high-speed / dependable | After, every mode | Stop at 0.15 V |
|---|---|---|---|
| sf | 0.1253 / 0.1126 / 0.1133 V | 0.15 V | one sample flips (normal), within 3 sigma (others) |
| ss | 0.0951 / 0.09967 / 0.09626 V | 0.15 V | one sample flips (normal), within 3 sigma (others) |

The s values at sf and ss do not change. The sf write line reaches zero at 0.5094 V, above the 0.5 V probe, and is not searched. The ss write moves with the write search alone, from 0.475 to 0.55 V.

The 29 snm decks that the read search adds at ff cost about 0.8 s of CPU each (50 of them at 0.05 to 0.25 V took 38 s). Sample 2 at ff was timed alone, outside signoff, with the signoff run's header and cells, in two pairs of runs while other work loaded all eight cores:

| Sample 2 at ff, CPU (user + system) | Write search only | Read and write search |
|---|---|---|
| First pair | 115.7 s | 114.2 s |
| Second pair | 91.3 s | 99.1 s |

The load spreads these times by more than the read search adds.

## The check in make model

make model's params step checks every fit of every corner before it writes the corner's parameter file. A mu (the held supply where there is one) below the fit's lowest supply run, or a mismatch.json without the fields that show it, stops make model with an error.

## Rounding in the supply search

The supply search compared 0.15 - 0.05 with the 0.1 V limit unrounded, found it below, and never tried 0.1 V. Grid points are now rounded before they meet the limits. No committed result came from a search that got that far, since it would have stopped with an error.
