# Dattwin corners, mismatch and crossings

The macro writes and reads the full checkerboard and its inverse at all five locked corners in
every mode on its drawn array and column, and the sense amplifier's offset holds at 300
mismatch samples per corner on its drawn cell. The shortest bench of each block also passes at
the four supply and temperature crossings that the locked corners leave out. Below the supply
range, at 0.9 V, the back-to-back cycles pass at every corner and mode, and at 0.8 V five of the
fifteen runs stop in the simulator. None of these runs is part of CI.

The tables were printed by `python3 tools/corners_report.py FOLDER` from the run folders under
runs/, which are not committed. Samples use signoff's fixed seeds, so a rerun of the same
commit gives the same figures. The records of the drawn blocks come first. The earlier record
on the schematic netlists follows under "Schematic record" and is kept as it was.

"Extracted" here means what CI simulates: the capacitance-only extraction of the array and the
three column cells (precharge, sense amplifier, write driver), with the row decoder and the
control as schematics. The checkerboard, the crossings and the runs below the supply range
were made on commit 8bd8304, whose `make extract` merged the drawing's parallel transistor
halves in the column cells into single devices with two fingers. That merge was taken out
again in 096a49f, because it saved 0.7 % of a run and moved the access time at tt by 6 ps
(1.3134 against 1.3196 ns). Those records were not run again on 096a49f. The offset record
was.

The row decoder's pair enables, the sense amplifier's set-reset output latch and the earlier end
of a read's wordline came after those runs. Of the records below only the crossings were run
again on them. The checkerboard at every corner, the 300-sample mismatch runs (the offset is the
sense amplifier's) and the runs below the supply range are of the circuits before that change,
and were not run again.

## Checkerboard at every corner

`make corners` on commit 8bd8304 (extracted, with the merged column devices above):
`signoff sim signoff/dattwin.toml pattern --corner tt,ss,ff,sf,fs --at mode=0,1,2`, 15 runs on 3
cores of a machine that was running other simulations at the same time, so the analysis times
are longer than a quiet machine gives.

| Corner | Normal | High-speed | Dependable | Analysis time, normal / high-speed / dependable |
|---|---|---|---|---|
| tt | 0 errors | 0 errors | 0 errors | 881 / 705 / 696 s |
| ss | 0 errors | 0 errors | 0 errors | 1,148 / 891 / 968 s |
| ff | 0 errors | 0 errors | 0 errors | 955 / 686 / 665 s |
| sf | 0 errors | 0 errors | 0 errors | 833 / 602 / 592 s |
| fs | 0 errors | 0 errors | 0 errors | 772 / 590 / 568 s |

No run stopped, although the checkerboard keeps the loose settings of the cycle bench (reltol
2e-3) with TMAX 1 ns, which this was the first test of at every corner on the extraction.

## Mismatch, 300 samples

The offset part of `make mc` on commit 096a49f (extracted): `make mc MC_BENCHES=offset`, that is
`signoff sim signoff/dattwin.toml offset --corner tt,ss,ff,sf,fs --samples 300`, with the
offset search of 8bd8304 (trials of 4.5 ns from a +-32 mV bracket). The snm and wtp rows are
the 300-sample record on the schematic cell (commit fab9bd2, under "Schematic record"), which
stands: both benches open the loop of the schematic cell, hold no drawn block, and give DC
figures. The CI column is the same figure from the 30 samples of CI.

| Row | Corner | Mean | Sigma | Mean - 3 sigma | Least | 300 samples | Limit |
|---|---|---|---|---|---|---|---|
| dep_read_snm, 1.08 V, 70 C, schematic cell | tt | 206.7 mV | 10.77 mV | 174.4 mV | 175.4 mV | 174.4 mV | 70 mV or more |
| | ss | 236.3 | 10.84 | 203.8 | 205.4 | 203.8 | |
| | ff | 177.4 | 10.80 | 144.9 | 146.4 | 144.9 | |
| | sf | 230.2 | 10.84 | 197.7 | 199.4 | 197.7 | |
| | fs | 183.7 | 10.71 | 151.5 | 152.4 | 151.5 | |
| hs_write_margin, 1.08 V, 0 C, schematic cell | tt | 385.4 mV | 19.15 mV | 328.0 mV | 322.4 mV | 328.0 mV | 100 mV or more |
| | ss | 340.6 | 19.63 | 281.7 | 276.5 | 281.7 | |
| | ff | 429.3 | 19.02 | 372.3 | 367.2 | 372.3 | |
| | sf | 343.0 | 19.46 | 284.7 | 278.7 | 284.7 | |
| | fs | 427.8 | 19.43 | 369.5 | 365.9 | 369.5 | |
| sa_offset_sigma, drawn sense amplifier and precharge | tt | -1.58 mV | 5.02 mV | | -14.75 mV | 5.02 mV | 12 mV or less |
| | ss | -1.16 | 5.29 | | -14.25 | 5.29 | |
| | ff | -1.97 | 5.19 | | -15.25 | 5.19 | |
| | sf | -1.44 | 5.08 | | -14.75 | 5.08 | |
| | fs | -1.11 | 5.01 | | -14.25 | 5.01 | |

All 1,500 offset samples gave a figure, and none misses. The greatest offset was +15.75 mV
(ss), inside the search's +-32 mV bracket. Against the schematic record the sigma fell from
5.15 to 5.80 mV to 5.01 to 5.29 mV, and the mean moved from about -2 mV to about -1.4 mV, the
balance pads of the drawn sense amplifier (design note "Drawn column: precharge, sense
amplifier and write driver"). The offset is still greatest in magnitude on the negative side,
the output latch's pull with the previous Q at 0.

## Crossings

`make -j2 crossings` on commit f910d84 (extracted; the pair-enable row decoder and the sense
amplifier's set-reset output latch): the cycle bench in all three modes and the snm, wtp, offset
and bitline benches, nominal (no mismatch), at each supply and temperature end that the locked
corners leave out. Every case passed, so no crossing became a row of its own.

| Crossing | Why | cycle errors, modes 0 / 1 / 2 | snm | wtp | offset | bitline speedup |
|---|---|---|---|---|---|---|
| ff, 1.08 V, 70 C | fast and hot at low supply | 0 / 0 / 0 | 189.4 mV | 475.3 mV | -0.75 mV | 48.2 % |
| ff, 1.32 V, 0 C | the fastest races: one-shot reset pulse, early tap against the wordline, flag set pulse | 0 / 0 / 0 | 231.4 mV | 595.0 mV | -1.25 mV | 45.7 % |
| sf, 1.08 V, 70 C | sf at the other temperature end | 0 / 0 / 0 | 242.4 mV | 387.5 mV | -0.75 mV | 50.0 % |
| fs, 1.08 V, 0 C | fs at the other temperature end | 0 / 0 / 0 | 221.4 mV | 438.0 mV | -0.75 mV | 45.4 % |

The snm and wtp figures are those of the schematic record to the 0.1 mV, since those benches
hold no drawn block. The bitline speedup is 2 to 7 points lower than on commit 8bd8304, whose
row decoder raised WLB 6.5 ps before WLA in a high-speed read (design note "Read energy in every
mode: the high-speed read over 3 pJ"). The snm and wtp benches set their own supply and
temperature through --at here, so their crossing figures are nominal cells at the crossing's
supply and temperature, not the locked rows' 1.08 V with mismatch.

## Below the supply range

`make low-supply` on commit 8bd8304 (extracted, with the merged column devices above):
`signoff sim signoff/dattwin.toml cycle --corner tt,ss,ff,sf,fs --at vdd=0.9,0.8 --at mode=0,1,2`,
nominal, at each corner's own temperature. These supplies lie under the specification's
1.08 V, so no row judges them.

| Corner | 0.9 V, modes 0 / 1 / 2 | 0.8 V, mode 0 | 0.8 V, mode 1 | 0.8 V, mode 2 |
|---|---|---|---|---|
| tt | 0 / 0 / 0 errors | 0 errors | 0 errors | stopped at 113.4 ns (xb_clk.net1) |
| ss | 0 / 0 / 0 errors | stopped at 2.23 ns (clk) | stopped at 2.23 ns (clk) | stopped at 2.23 ns (clk) |
| ff | 0 / 0 / 0 errors | 0 errors | 0 errors | 0 errors |
| sf | 0 / 0 / 0 errors | 0 errors | 0 errors | 0 errors |
| fs | 0 / 0 / 0 errors | 0 errors | stopped at 63.2 ns (clk) | 0 errors |

A stopped run is ngspice's 'timestep too small'; it gives no error count, so it is neither a
pass nor a failure of the macro. At 0.8 V every run that finished read every word right. The
three stops at ss come at 2.23 ns, 1.2 ns after the supply ramp, while the control is still
leaving the mid-supply state in which the ramp leaves it; before the merge of 8bd8304 the same
ss run in normal mode had stopped at 12.45 ns instead, when that state resolved. The design
note "Cycle bench: the stop at 0.8 V" has the dump of that run and the trials behind it. At
0.9 V and in the supply range no run stopped.

## Schematic record

The record below was made on the schematic netlists before any block was drawn.

### Checkerboard at every corner (schematic)

`make corners` on commit e6e8e47 (the circuits of the later commits up to ff203b1 differ only in
comments): `signoff sim signoff/dattwin.toml pattern --corner tt,ss,ff,sf,fs --at mode=0,1,2`,
15 runs on 4 cores. The locked corners are tt (1.2 V, 27 C), ss (1.08 V, 0 C), ff (1.32 V,
70 C), sf (1.08 V, 0 C) and fs (1.08 V, 70 C).

| Corner | Normal | High-speed | Dependable | Analysis time, normal / high-speed / dependable |
|---|---|---|---|---|
| tt | 0 errors | 0 errors | 0 errors | 708 / 564 / 560 s |
| ss | 0 errors | 0 errors | 0 errors | 777 / 554 / 543 s |
| ff | 0 errors | 0 errors | 0 errors | 682 / 510 / 518 s |
| sf | 0 errors | 0 errors | 0 errors | 718 / 542 / 572 s |
| fs | 0 errors | 0 errors | 0 errors | 704 / 530 / 527 s |

The errors count every Q bit read wrong and every CTRLB line at the wrong level after each
cycle, including the normal-mode read-back of all 16 rows that ends each 14T run.

### Mismatch, 300 samples (schematic)

`make mc`: `signoff sim signoff/dattwin.toml snm wtp offset --corner tt,ss,ff,sf,fs --samples 300`
on commit fab9bd2. In that run 4 of the 300 offset samples at tt stopped with 'timestep too
small' (see "Whole-macro benches: time points in the idle part of a cycle"). The offset was
then run again with the same command narrowed to the offset bench, with the trials at TMAX
50 ps as committed in ff203b1 (that commit also adds the check for a stopped trial, which moves
no figure of a trial that finished). All 1,500 of those samples gave a figure, and the table
below takes the offset from that run. The CI column is the same figure from the 30 samples of
the CI run of commit ff203b1 named in the README.

| Row | Corner | Mean | Sigma | Mean - 3 sigma | Least | 300 samples | 30 samples (CI) | Limit |
|---|---|---|---|---|---|---|---|---|
| dep_read_snm, 1.08 V, 70 C | tt | 206.7 mV | 10.77 mV | 174.4 mV | 175.4 mV | 174.4 mV | 172.3 mV | 70 mV or more |
| | ss | 236.3 | 10.84 | 203.8 | 205.4 | 203.8 | 201.0 | |
| | ff | 177.4 | 10.80 | 144.9 | 146.4 | 144.9 | 142.8 | |
| | sf | 230.2 | 10.84 | 197.7 | 199.4 | 197.7 | 194.9 | |
| | fs | 183.7 | 10.71 | 151.5 | 152.4 | 151.5 | 149.2 | |
| hs_write_margin, 1.08 V, 0 C | tt | 385.4 mV | 19.15 mV | 328.0 mV | 322.4 mV | 328.0 mV | 323.7 mV | 100 mV or more |
| | ss | 340.6 | 19.63 | 281.7 | 276.5 | 281.7 | 286.1 | |
| | ff | 429.3 | 19.02 | 372.3 | 367.2 | 372.3 | 369.7 | |
| | sf | 343.0 | 19.46 | 284.7 | 278.7 | 284.7 | 279.0 | |
| | fs | 427.8 | 19.43 | 369.5 | 365.9 | 369.5 | 364.9 | |
| sa_offset_sigma | tt | -2.04 mV | 5.22 mV | | -17.03 mV | 5.22 mV | 5.07 mV | 12 mV or less |
| | ss | -1.51 | 5.46 | | -18.59 | 5.46 | 5.53 | |
| | ff | -2.35 | 5.80 | | -15.78 | 5.80 | 5.24 | |
| | sf | -1.87 | 5.27 | | -17.66 | 5.27 | 5.26 | |
| | fs | -1.31 | 5.15 | | -16.09 | 5.15 | 5.06 | |

No figure misses at 300 samples. The read SNM is lowest at ff and fs, the corners with fast
nMOS, and the write trip at ss and sf, with slow nMOS pass gates. The offset sigma stays under
the plan's 8 mV at every corner. Its mean of about -2 mV is the output latch's pull on the
sense nodes with the previous Q at 0 (see "Column output latch: previous data moves the
offset"). The least SNM at each corner lies above mean - 3 sigma. The least write trip lies 3.6
to 6.0 mV below it, so that tail is a little longer than a normal one, still far above the limit.

### Crossings (schematic)

`make -j2 crossings` on commit e6e8e47: the cycle bench in all three modes and the snm, wtp,
offset and bitline benches, nominal (no mismatch), at each supply and temperature end that the
locked corners leave out. The offset trials then still ran at TMAX 100 ps. Every case passed,
so no crossing became a row of its own.

| Crossing | Why | cycle errors, modes 0 / 1 / 2 | snm | wtp | offset | bitline speedup |
|---|---|---|---|---|---|---|
| ff, 1.08 V, 70 C | fast and hot at low supply | 0 / 0 / 0 | 189.4 mV | 475.3 mV | -2.03 mV | 52.5 % |
| ff, 1.32 V, 0 C | the fastest races: one-shot reset pulse, early tap against the wordline, flag set pulse | 0 / 0 / 0 | 231.4 mV | 595.0 mV | -3.28 mV | 52.7 % |
| sf, 1.08 V, 70 C | sf at the other temperature end | 0 / 0 / 0 | 242.4 mV | 387.5 mV | -2.03 mV | 53.4 % |
| fs, 1.08 V, 0 C | fs at the other temperature end | 0 / 0 / 0 | 221.4 mV | 438.0 mV | -2.03 mV | 50.0 % |

The snm and wtp benches set their own supply and temperature through --at here, so their
crossing figures are nominal cells at the crossing's supply and temperature, not the locked
rows' 1.08 V with mismatch. The IP holds no resistor or capacitor of the kit, so no passive is
crossed against the transistors.
